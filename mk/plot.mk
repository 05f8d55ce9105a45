# Plots: docs/plots/<bench>_<view>_<key>[_<corner>].png and docs/plots/index.tsv by flow/plot.tcl, from every
# curve_ and samples_ key of the result files under build/results.
#   make plots    replots when a result file (or the plotter) is newer than docs/plots/index.tsv
# The result files are listed by a sub-make reading only this file: under `make all` they are made by the same run,
# after the top make has read its makefiles, and the bench rules stay out of reach, so `make plots` plots whatever
# result files exist and never starts a simulation to refresh one.

PLOT_INDEX := $(TOP)/docs/plots/index.tsv
PLOT_DEPS  := $(addprefix $(TOP)/flow/,plot.tcl verdict.tcl spec.tcl)

ifndef PLOT_SUBMAKE
.PHONY: plots
plots:
	+@$(MAKE) --no-print-directory -f $(TOP)/mk/plot.mk PLOT_SUBMAKE=1 TOP=$(TOP) BUILD=$(BUILD) plots
else
# the empty recipe keeps make from printing "up to date" with a host path
.PHONY: plots
plots: $(PLOT_INDEX)
	@:
PLOT_RESULTS := $(shell find $(BUILD)/results -name '*.txt' 2>/dev/null | LC_ALL=C sort)
$(PLOT_INDEX): $(PLOT_RESULTS) $(PLOT_DEPS)
	@cd $(TOP) && tclsh flow/plot.tcl -results $(BUILD)/results -o $(dir $@)
endif
