# timing.mk: static timing of the digital blocks (flow/sta.tcl, OpenSTA), one result per (view, STA bench, corner):
#   build/results/<view>/sta_<block>/<corner>.txt  <- dut.<view>.<bench> (the digital flow's synthesized netlist
#       for sch, routed netlist for pex), spef.pex.<bench>.<corner> (the SPEF of the corner's RC corner), the spec
#       tables (spec/timing.tsv: clock, delays, derates, Liberty and RC of each corner) and the drivers
# The benches sta_<block> (a spec row names one; its block is a digital block), their corners per view, netlists and SPEF
# files come from mk/discover.mk: nothing is restated here. The digital flow's own fragment makes the netlists.
#   make sta        every STA bench of view sch at its corners
#   make poststa    every STA bench of view pex at its corners
STA_DEPS := $(addprefix $(TOP)/flow/,sta.tcl sdc.tcl timing.tcl liberty.tcl cells.tcl spec.tcl files.tcl) \
	$(SPEC_READ)

# view, bench, corner -> the rule of one result, listed in STA_RESULTS_<view>
define sta_rule
STA_RESULTS_$1 += $(BUILD)/results/$1/$2/$3.txt
$(BUILD)/results/$1/$2/$3.txt: $(dut.$1.$2) $(spef.$1.$2.$3) $(STA_DEPS)
	cd $(TOP) && tclsh flow/sta.tcl $2 $1 $3
endef
$(foreach v,$(BENCH_VIEWS),$(foreach b,$(STA_BENCHES),$(foreach c,$(corners.$v.$b),$(eval $(call sta_rule,$v,$b,$c)))))

.PHONY: sta poststa
sta: $(STA_RESULTS_sch)
poststa: $(STA_RESULTS_pex)

# The SDC a digital block is placed, routed and timed with, for the digital flow's fragment to use as a prerequisite:
#   build/digital/<block>/<block>.sdc  <- spec/timing.tsv (flow/sta.tcl writes its own copy into each run folder)
define sdc_rule
$(BUILD)/digital/$1/$1.sdc: $(TOP)/spec/timing.tsv $(addprefix $(TOP)/flow/,sdc.tcl timing.tcl spec.tcl files.tcl)
	cd $(TOP) && tclsh flow/sdc.tcl $$@
endef
$(foreach b,$(STA_BENCHES),$(eval $(call sdc_rule,$(block.$(b)))))
