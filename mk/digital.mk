# Digital blocks (mk/discover.mk: CELLS_DIGITAL, a block folder with its RTL <b>.v and no schematic), made by
# flow/digital.tcl, each step from the one before:
#   build/digital/<b>/<b>.syn.v .syn.spice          <- cells/<b>/<b>.v                  synthesis (Yosys)
#   build/digital/<b>/<b>.def .route.v .route.pg.v  <- <b>.syn.v                        place and route (OpenROAD),
#       .route.spice .min.spef .nom.spef .max.spef                                      RC extraction per corner
#   build/mag/<b>.mag build/gds/<b>.gds             <- <b>.def                          layout (Magic, kit cells)
#   make synth    VERDICT synth <b>: every instance a kit standard cell (report build/reports/synth_<b>.txt)
#   make pnr      VERDICT pnr <b>: placement legal, no routing violation (report build/reports/pnr_<b>.txt)
# `make layout` makes their layout too; DRC, LVS (against <b>.route.spice) and the benches (views sch: the
# synthesized netlist, pex: the routed one) come from signoff.mk and bench.mk like every other cell's.

DIG_FLOW    := $(addprefix $(TOP)/flow/,digital.tcl signoff_lib.tcl files.tcl)
DIG_REPORTS := $(BUILD)/reports
dig_file     = $(BUILD)/digital/$1/$1.$2
dig_spefs    = $(foreach rc,min nom max,$(call dig_file,$1,$(rc).spef))
DIG_LAYOUT  := $(foreach b,$(CELLS_DIGITAL),$(BUILD)/mag/$(b).mag $(BUILD)/gds/$(b).gds)
# what the planted faults and the benches read of the digital blocks
DIG_NETLISTS := $(foreach b,$(CELLS_DIGITAL),$(foreach v,syn.v route.v syn.spice route.spice,$(call dig_file,$(b),$(v))))

.PHONY: synth pnr layout
synth: $(CELLS_DIGITAL:%=$(DIG_REPORTS)/synth_%.txt)
	@tclsh $(TOP)/flow/verdict_lines.tcl $^

pnr: $(CELLS_DIGITAL:%=$(DIG_REPORTS)/pnr_%.txt)
	@tclsh $(TOP)/flow/verdict_lines.tcl $^

layout: $(DIG_LAYOUT)

# Each step writes its outputs under temporary names and renames them once checked; a check that fails leaves its
# report (with the FAIL line) and no outputs, and the step exits 1.
define dig_rules
$(call dig_file,$1,syn.v) $(call dig_file,$1,syn.spice) $(call dig_file,$1,syn.area) $(DIG_REPORTS)/synth_$1.txt &: \
		$(call cell_dir,$1)/$1.v $(DIG_FLOW)
	@cd $(TOP) && tclsh flow/digital.tcl synth $1 > /dev/null

$(call dig_file,$1,def) $(call dig_file,$1,route.v) $(call dig_file,$1,route.pg.v) $(call dig_file,$1,route.spice) \
		$(call dig_spefs,$1) $(DIG_REPORTS)/pnr_$1.txt &: \
		$(call dig_file,$1,syn.v) $(call dig_file,$1,syn.area) $(DIG_FLOW) $(TOP)/flow/openroad_pnr.tcl
	@cd $(TOP) && tclsh flow/digital.tcl pnr $1 > /dev/null

$(BUILD)/mag/$1.mag $(BUILD)/gds/$1.gds &: $(call dig_file,$1,def) $(DIG_FLOW)
	@cd $(TOP) && tclsh flow/digital.tcl layout $1
endef
$(foreach b,$(CELLS_DIGITAL),$(eval $(call dig_rules,$(b))))
