# Sign-off of the layout views: DRC on two decks, LVS, PEX, the ladder guard ring, planted faults.
#   make drc       Magic full DRC of build/mag/X.mag and KLayout sky130A_mr.drc of build/gds/X.gds, X in LEAVES TILES
#   make lvs       build/ext/X.spice (Magic) against build/netlist/X.spice (netgen), X in LEAVES TILES
#   make pex       build/pex/lvga_n2.spice, RC-extracted, pins named as the schematic's
#   make guard     closed tap ring around every ladder_unit of build/gds/lvga_n2.gds
#   make faults    plants each fault in build/faults/<fault>/ and checks that its gate catches it (with fault-tap-ratio)
# Each report build/reports/<check>_X.txt starts with its VERDICT line. A report is remade only when its inputs
# change, so the summary targets print every VERDICT line and fail on any FAIL, also when nothing was rerun.
# LEAVES and TILES come from mk/layout.mk (which makes build/mag/X.mag and build/gds/X.gds). A tile's layout run
# rewrites its leaves' .mag files too, so no check starts before every layout file is made (order-only SO_ALL).

SO_CELLS   := $(LEAVES) $(TILES)
SO_FLOW    := $(TOP)/flow
SO_LIB     := $(SO_FLOW)/signoff_lib.tcl
SO_REPORTS := $(BUILD)/reports
SO_LAYOUT   = $(BUILD)/gds/$1.gds $(BUILD)/mag/$1.mag
SO_ALL     := $(foreach c,$(SO_CELLS),$(call SO_LAYOUT,$(c)))

SO_DRC_REPORTS := $(foreach c,$(SO_CELLS),$(SO_REPORTS)/drc_magic_$(c).txt $(SO_REPORTS)/drc_klayout_$(c).txt)
SO_LVS_REPORTS := $(SO_CELLS:%=$(SO_REPORTS)/lvs_%.txt)
SO_PEX_REPORTS := $(SO_REPORTS)/pex_lvga_n2.txt
SO_GUARD_REPORTS := $(SO_REPORTS)/guard_lvga_n2.txt

# Print the verdict lines of the reports; fail when one is not PASS or a report is missing.
so_summary = @rc=0; for f in $1; do if [ -s $$f ]; then grep -h '^VERDICT' $$f; else echo "VERDICT missing $$f FAIL"; rc=1; fi; \
	done; ! grep -q '^VERDICT [^ ]* [^ ]* FAIL' $1 && exit $$rc

# A driver's FAIL is a result, not a make error: the rule succeeds once the report holds a verdict.
so_report = rm -f $2; $1 > /dev/null; grep -q '^VERDICT' $2

.PHONY: drc lvs pex guard faults
drc: $(SO_DRC_REPORTS)
	$(call so_summary,$^)

lvs: $(SO_LVS_REPORTS)
	$(call so_summary,$^)

pex: $(BUILD)/pex/lvga_n2.spice
	$(call so_summary,$(SO_PEX_REPORTS))

guard: $(SO_GUARD_REPORTS)
	$(call so_summary,$^)

define so_cell_rules
$(SO_REPORTS)/drc_magic_$1.txt: $(call SO_LAYOUT,$1) $(SO_FLOW)/drc_magic.tcl $(SO_LIB) | $(SO_ALL)
	@$$(call so_report,tclsh $(SO_FLOW)/drc_magic.tcl -mag $(BUILD)/mag -report $$@ $1,$$@)

$(SO_REPORTS)/drc_klayout_$1.txt: $(BUILD)/gds/$1.gds $(SO_FLOW)/drc_klayout.tcl $(SO_LIB) | $(SO_ALL)
	@$$(call so_report,tclsh $(SO_FLOW)/drc_klayout.tcl -gds $$< -report $$@ $1,$$@)

$(BUILD)/ext/$1.spice: $(call SO_LAYOUT,$1) $(SO_FLOW)/lvs.tcl $(SO_LIB) | $(SO_ALL)
	@tclsh $(SO_FLOW)/lvs.tcl -step extract -mag $(BUILD)/mag -ext $(BUILD)/ext $1

$(SO_REPORTS)/lvs_$1.txt: $(BUILD)/ext/$1.spice $(BUILD)/netlist/$1.spice $(SO_FLOW)/lvs.tcl $(SO_LIB)
	@$$(call so_report,tclsh $(SO_FLOW)/lvs.tcl -step compare -ext $(BUILD)/ext -ref $(BUILD)/netlist/$1.spice \
		-report $$@ $1,$$@)
endef
$(foreach c,$(SO_CELLS),$(eval $(call so_cell_rules,$(c))))

$(BUILD)/pex/lvga_n2.spice: $(call SO_LAYOUT,lvga_n2) $(BUILD)/netlist/lvga_n2.spice $(SO_FLOW)/pex.tcl $(SO_LIB) \
		| $(SO_ALL)
	@$(call so_report,tclsh $(SO_FLOW)/pex.tcl -mag $(BUILD)/mag -ref $(BUILD)/netlist/lvga_n2.spice -out $@ \
		-report $(SO_PEX_REPORTS) lvga_n2,$(SO_PEX_REPORTS))

$(SO_GUARD_REPORTS): $(BUILD)/gds/lvga_n2.gds $(SO_FLOW)/guard.py | $(SO_ALL)
	@$(call so_report,$(PYTHON_EXE) $(SO_FLOW)/guard.py $< lvga_n2 ladder_unit $@,$@)

# Every fault is planted anew in build/faults/ on each run: the target is the check itself. The ladder-ratio fault
# is caught by a spec row, not a sign-off gate: its rule lives with the benches (mk/bench.mk).
faults: $(SO_ALL) $(BUILD)/netlist/lvga_n2.spice fault-tap-ratio
	tclsh $(SO_FLOW)/faults.tcl
