# bench.mk: ngspice benches of lvga_n2. One result file per (view, bench, corner), so `make -j` runs them in parallel:
#   build/results/<view>/<bench>/<corner>.txt  <- DUT netlist of the view, benches/<bench>.spice, driver, spec tables
# The corners of a bench are those of the spec rows that name it (spec/spec.tsv), per view: nothing is restated here.
#   make sim                 every bench of view sch at its corners
#   make postsim             every bench of view pex at its corners
#   make mc RUNS=200         Monte Carlo with 200 runs (rebuilt whenever RUNS changes; default mc_runs of conditions.tsv)
#   make fault-tap-ratio     spec row lvga_step must catch a 30 % ladder ratio error
# SCH_NETLIST / PEX_NETLIST override the DUT files (e.g. a scratch netlist under build/).
SCH_NETLIST ?= $(BUILD)/netlist/lvga_n2.spice
PEX_NETLIST ?= $(BUILD)/pex/lvga_n2.spice
DUT_sch = $(abspath $(SCH_NETLIST))
DUT_pex = $(abspath $(PEX_NETLIST))
RUNS ?=
# RUNS is kept in a stamp rewritten only when it changes, so the Monte Carlo result is rebuilt exactly when the run
# count asked for differs from the one it was made with (empty = mc_runs of spec/conditions.tsv)
MC_RUNS_STAMP := $(BUILD)/results/.mc_runs
$(shell mkdir -p $(dir $(MC_RUNS_STAMP)) && { [ -f $(MC_RUNS_STAMP) ] && [ "$$(cat $(MC_RUNS_STAMP))" = "$(RUNS)" ] || echo "$(RUNS)" > $(MC_RUNS_STAMP); })
LVGA_BENCHES := tb_lvga_ac tb_lvga_sweep tb_lvga_mc tb_lvga_tran
BENCH_DEPS := $(addprefix $(TOP)/flow/,bench.tcl corners.tcl spec.tcl) $(wildcard $(TOP)/spec/*.tsv)
# benches checked against the tb_lvga_ac result of the same view and corner (reads_ac of flow/bench.tcl) run after it
AC_READERS := $(shell echo 'source $(TOP)/flow/bench.tcl; puts $$bench::reads_ac' | tclsh)

# corner ids of the spec rows that name bench $(1) and list view $(2)
bench_corners = $(shell echo 'source $(TOP)/flow/spec.tcl; set c {}; foreach r [spec::rows] { if {[dict get $$r bench] eq "$(1)" && "$(2)" in [spec::row_views $$r]} { lappend c {*}[spec::row_corners $$r] } }; puts [lsort -unique $$c]' | tclsh)

# view, bench -> rule for its result files, and the list of them in BENCH_RESULTS_<view>
define bench_rule
BENCH_RESULTS_$(1) += $(patsubst %,$(BUILD)/results/$(1)/$(2)/%.txt,$(call bench_corners,$(2),$(1)))
$(BUILD)/results/$(1)/$(2)/%.txt: $(DUT_$(1)) $(TOP)/benches/$(2).spice $(BENCH_DEPS) $(if $(filter tb_lvga_mc,$(2)),$(MC_RUNS_STAMP)) \
		$(if $(filter $(AC_READERS),$(2)),$(BUILD)/results/$(1)/tb_lvga_ac/%.txt)
	cd $(TOP) && tclsh flow/bench.tcl $(2) $(1) $$* -netlist $(DUT_$(1)) $(if $(filter tb_lvga_mc,$(2)),$(if $(RUNS),-runs $(RUNS)))
endef
$(foreach v,sch pex,$(foreach b,$(LVGA_BENCHES),$(eval $(call bench_rule,$(v),$(b)))))

.PHONY: sim postsim mc fault-tap-ratio
sim: $(BENCH_RESULTS_sch)
postsim: $(BENCH_RESULTS_pex)

mc: $(patsubst %,$(BUILD)/results/sch/tb_lvga_mc/%.txt,$(call bench_corners,tb_lvga_mc,sch))

fault-tap-ratio: $(DUT_sch) $(TOP)/benches/tb_lvga_ac.spice $(BENCH_DEPS) $(TOP)/flow/fault_tap_ratio.tcl
	cd $(TOP) && tclsh flow/fault_tap_ratio.tcl $(DUT_sch)
