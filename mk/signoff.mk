# Sign-off of the layout views: DRC on two decks, LVS, PEX, guard rings, planted faults. The cells come from
# mk/discover.mk; what cannot be derived from the views (guard units, lumped nets) from cells/<block>/signoff.tcl;
# the planted faults from tests/faults/<block>/<fault>.tcl (flow/faults.tcl finds them).
#   make drc       Magic full DRC of build/mag/X.mag and KLayout sky130A_mr.drc of build/gds/X.gds, every layout cell
#                  and digital block (Magic checks a digital block flat: its well taps are tap cells beside the
#                  logic cells, which Magic would otherwise judge one by one)
#   make lvs       build/ext/X.spice (Magic) against build/netlist/X.spice (netgen), every layout cell; a digital
#                  block against its routed netlist (lvs_ref.X); the reference's pin order against lvs_pins.X (the
#                  symbol, or a digital block's synthesized netlist)
#   make pex       build/pex/X.spice, RC-extracted, pins named as the schematic's, every cell of CELLS_PEX
#   make guard     a closed tap ring around every instance of each guard unit U of X (build/gds/X.gds), X in
#                  CELLS_GUARD
#   make faults    plants every fault of tests/faults/ in build/faults/<fault>/ and checks that its gate catches
#                  it (FAULTS="a b": those only), and that no product view carries a planted copy's marker
# Each report build/reports/<check>_X.txt starts with its VERDICT line. A report is remade only when its inputs
# change, so the summary targets print every VERDICT line and fail on any that is not PASS, also when nothing was
# rerun. A cell's layout run rewrites its subcells' .mag files too, so no check starts before every layout file is
# made (order-only SO_ALL).

SO_CELLS   := $(CELLS_LAYOUT) $(CELLS_DIGITAL)
SO_FLOW    := $(TOP)/flow
SO_LIB     := $(SO_FLOW)/signoff_lib.tcl
SO_REPORTS := $(BUILD)/reports
SO_LAYOUT   = $(BUILD)/gds/$1.gds $(BUILD)/mag/$1.mag
SO_ALL     := $(foreach c,$(SO_CELLS),$(call SO_LAYOUT,$(c)))

SO_DRC_REPORTS   := $(foreach c,$(SO_CELLS),$(SO_REPORTS)/drc_magic_$(c).txt $(SO_REPORTS)/drc_klayout_$(c).txt)
SO_LVS_REPORTS   := $(SO_CELLS:%=$(SO_REPORTS)/lvs_%.txt)
SO_PEX_REPORTS   := $(CELLS_PEX:%=$(SO_REPORTS)/pex_%.txt)
SO_GUARD_REPORTS := $(foreach c,$(CELLS_GUARD),$(foreach u,$(guard.$(c)),$(SO_REPORTS)/guard_$(c)_$(u).txt))

# Print the verdict lines of the reports; fail when one is not PASS or a report is missing.
so_summary = @tclsh $(SO_FLOW)/verdict_lines.tcl $1

# A driver's FAIL is a result, not a make error: the rule succeeds once the report holds a verdict.
so_report = rm -f $2; $1 > /dev/null; grep -q '^VERDICT' $2

.PHONY: drc lvs pex guard faults
drc: $(SO_DRC_REPORTS)
	$(call so_summary,$^)

lvs: $(SO_LVS_REPORTS)
	$(call so_summary,$^)

pex: $(CELLS_PEX:%=$(BUILD)/pex/%.spice)
	$(call so_summary,$(SO_PEX_REPORTS))

guard: $(SO_GUARD_REPORTS)
	$(call so_summary,$^)

define so_cell_rules
$(SO_REPORTS)/drc_magic_$1.txt: $(call SO_LAYOUT,$1) $(SO_FLOW)/drc_magic.tcl $(SO_LIB) | $(SO_ALL)
	@$$(call so_report,tclsh $(SO_FLOW)/drc_magic.tcl -mag $(BUILD)/mag -report $$@ \
		$(if $(filter $1,$(CELLS_DIGITAL)),-flat 1) $1,$$@)

$(SO_REPORTS)/drc_klayout_$1.txt: $(BUILD)/gds/$1.gds $(SO_FLOW)/drc_klayout.tcl $(SO_LIB) | $(SO_ALL)
	@$$(call so_report,tclsh $(SO_FLOW)/drc_klayout.tcl -gds $$< -report $$@ $1,$$@)

$(BUILD)/ext/$1.spice: $(call SO_LAYOUT,$1) $(SO_FLOW)/lvs.tcl $(SO_LIB) | $(SO_ALL)
	@tclsh $(SO_FLOW)/lvs.tcl -step extract -mag $(BUILD)/mag -ext $(BUILD)/ext $1

$(SO_REPORTS)/lvs_$1.txt: $(BUILD)/ext/$1.spice $(TOP)/$(lvs_ref.$1) $(TOP)/$(lvs_pins.$1) $(SO_FLOW)/lvs.tcl \
		$(SO_LIB)
	@$$(call so_report,tclsh $(SO_FLOW)/lvs.tcl -step compare -ext $(BUILD)/ext -ref $(TOP)/$(lvs_ref.$1) \
		-report $$@ $1,$$@)
endef
$(foreach c,$(SO_CELLS),$(eval $(call so_cell_rules,$(c))))

# a cell with pex_lumped nets (its signoff.tcl) gets the reduced netlist as its pex view and the full one beside it
define so_pex_rule
$(BUILD)/pex/$1.spice: $(call SO_LAYOUT,$1) $(BUILD)/netlist/$1.spice $(SO_FLOW)/pex.tcl $(SO_LIB) \
		$(if $(pex_lumped.$1),$(call cell_dir,$1)/signoff.tcl) | $(SO_ALL)
	@$$(call so_report,tclsh $(SO_FLOW)/pex.tcl -mag $(BUILD)/mag -ref $(BUILD)/netlist/$1.spice -out $$@ \
		-report $(SO_REPORTS)/pex_$1.txt $(if $(pex_lumped.$1),-lumped "$(pex_lumped.$1)" -full $(pex_full.$1)) \
		$1,$(SO_REPORTS)/pex_$1.txt)
$(if $(pex_lumped.$1),$(pex_full.$1): $(BUILD)/pex/$1.spice)
endef
$(foreach c,$(CELLS_PEX),$(eval $(call so_pex_rule,$(c))))

# cell, unit
define so_guard_rule
$(SO_REPORTS)/guard_$1_$2.txt: $(BUILD)/gds/$1.gds $(SO_FLOW)/guard.py $(call cell_dir,$1)/signoff.tcl | $(SO_ALL)
	@$$(call so_report,$(PYTHON_EXE) $(SO_FLOW)/guard.py $$< $1 $2 $$@,$$@)
endef
$(foreach c,$(CELLS_GUARD),$(foreach u,$(guard.$(c)),$(eval $(call so_guard_rule,$(c),$(u)))))

# Every fault is planted anew in build/faults/ on each run: the target is the check itself. Faults on a netlist
# are judged by a spec row's bench, so the netlists are inputs too.
FAULTS ?=
# worker processes of make faults (flow/faults.tcl -j): make test runs the step alone, so it may take every core
FAULT_JOBS ?= $(NPROC)
faults: $(SO_ALL) $(SCH_NETLISTS) $(DIG_NETLISTS)
	tclsh $(SO_FLOW)/faults.tcl -j $(FAULT_JOBS) $(FAULTS)
