# bench.mk: simulation benches (ngspice decks, Verilog benches). One result file per (view, bench, corner), so `make -j` runs them in parallel:
#   build/results/<view>/<bench>/<corner>.txt  <- the DUT netlist of the view (dut.<view>.<bench>; sch:
#       build/netlist/<block>.spice, pex: build/pex/<block>.spice; a digital block's synthesized and routed netlist;
#       or the kit's library of a kit cell), the bench's deck and script (cells/<block>/<bench>.spice or .v, .tcl),
#       the driver, the spec tables, the result the bench reads (reads.<bench>) of the same view and corner; a
#       digital block's benches also its RTL and the flow files its scripts read; a bench with `beside` also its
#       block's netlist of that view; a bench with `with` also the netlists, in its view, of the other blocks its
#       deck simulates with the DUT (with.<view>.<bench>); the files outside the block's folder its script or deck
#       reads (srcs.<bench>, the script's `sources`)
# Benches, their blocks and their corners per view come from mk/discover.mk (the spec rows that name a bench):
# nothing is restated here.
#   make sim                 every bench of view sch at its corners
#   make postsim             every bench of view pex at its corners
#   make mc RUNS=200         the Monte Carlo benches with 200 runs (rebuilt whenever RUNS changes; default mc_runs
#                            of spec/conditions.tsv)
RUNS ?=
# RUNS is kept in a stamp rewritten only when it changes, so the Monte Carlo result is rebuilt exactly when the run
# count asked for differs from the one it was made with (empty = mc_runs of spec/conditions.tsv)
MC_RUNS_STAMP := $(BUILD)/results/.mc_runs
$(shell mkdir -p $(dir $(MC_RUNS_STAMP)) && { [ -f $(MC_RUNS_STAMP) ] && [ "$$(cat $(MC_RUNS_STAMP))" = "$(RUNS)" ] || echo "$(RUNS)" > $(MC_RUNS_STAMP); })
BENCH_DEPS := $(addprefix $(TOP)/flow/,bench.tcl corners.tcl spec.tcl cells.tcl files.tcl timing.tcl liberty.tcl loglaw.tcl) \
	$(SPEC_READ)
bench_is_mc = $(filter $1,$(BENCHES_MC))
# view, bench -> what a bench of a digital block's netlist (not of a kit cell) also reads: the RTL (a Verilog bench
# runs it beside the netlist) and the flow files its scripts read (named here: this fragment's rules are made
# before mk/digital.mk is read)
bench_digital = $(if $(and $(filter $(block.$2),$(CELLS_DIGITAL)),$(filter $(TOP)/%,$(dut.$1.$2))),\
	$(call cell_dir,$(block.$2))/$(block.$2).v $(addprefix $(TOP)/flow/,digital.tcl signoff_lib.tcl))
# view, bench -> its result files
bench_results = $(patsubst %,$(BUILD)/results/$1/$2/%.txt,$(corners.$1.$2))

# view, bench -> rule for its result files, and the list of them in BENCH_RESULTS_<view>
define bench_rule
BENCH_RESULTS_$1 += $(call bench_results,$1,$2)
$(BUILD)/results/$1/$2/%.txt: $(dut.$1.$2) $(beside.$2) $(with.$1.$2) $(srcs.$2) $(call bench_digital,$1,$2) \
		$(call cell_dir,$(block.$2))/$(deck.$2) $(call cell_dir,$(block.$2))/$2.tcl $(BENCH_DEPS) $(if $(call bench_is_mc,$2),$(MC_RUNS_STAMP)) $(foreach r,$(reads.$2),$(BUILD)/results/$1/$(r)/%.txt)
	cd $(TOP) && tclsh flow/bench.tcl $2 $1 $$* $(if $(call bench_is_mc,$2),$(if $(RUNS),-runs $(RUNS)))
endef
$(foreach v,$(BENCH_VIEWS),$(foreach b,$(BENCHES),$(eval $(call bench_rule,$(v),$(b)))))

.PHONY: sim postsim mc
sim: $(BENCH_RESULTS_sch)
postsim: $(BENCH_RESULTS_pex)
mc: $(foreach v,$(BENCH_VIEWS),$(foreach b,$(BENCHES_MC),$(call bench_results,$(v),$(b))))
