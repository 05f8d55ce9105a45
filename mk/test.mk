# Gates and reports.
#   make              the default goal all: build, sign off, simulate, write docs/datasheet.md, judge every row
#   make test         tests/run.tcl: every step in order, the unmet list, "N passed, N failed" (STEPS="drc lvs": some)
#   make verdicts     flow/verdict.tcl: VERDICT spec <id> <view> <corner> ... (VIEWS=sch: the schematic view only)
#   make unmet        flow/unmet.tcl: the one list of figures not yet met
#   make release      flow/release.tcl: git tag TAG=... only when the unmet list is empty
#   make datasheet    flow/datasheet.tcl: docs/datasheet.md from spec/spec.tsv and build/results/, and
#                     flow/xcheck_report.tcl: docs/xcheck.md, the report of the method cross-checks
#   make plan         flow/plan.tcl write: the expected figures and run line of docs/measurement-plan.md from
#                     docs/datasheet.md (tests/test_plan.tcl checks they agree)

.PHONY: all test verdicts unmet release datasheet plan

# The others' targets carry their own dependencies; .WAIT keeps the kit check first and the reports after the runs.
# postsim before sim: make starts jobs in the order of its goals, and the extracted view's benches are the longest.
# The datasheet is written before the verdicts so that a failing row still shows in it.
all: kit .WAIT synth pnr layout drc lvs guard pex postsim sim sta poststa mc hand .WAIT plots .WAIT datasheet .WAIT plan .WAIT verdicts

# '+': the harness calls make for its steps, which then share this make's -j job slots.
test:
	+@tclsh $(TOP)/tests/run.tcl $(STEPS)

verdicts:
	@tclsh $(TOP)/flow/verdict.tcl $(if $(VIEWS),-views $(VIEWS))

unmet:
	@tclsh $(TOP)/flow/unmet.tcl

release:
	@tclsh $(TOP)/flow/release.tcl $(TAG)

datasheet:
	@tclsh $(TOP)/flow/datasheet.tcl
	@tclsh $(TOP)/flow/xcheck_report.tcl

plan:
	@tclsh $(TOP)/flow/plan.tcl write
