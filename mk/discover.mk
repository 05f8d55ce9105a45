# discover.mk: what cells/ and spec/spec.tsv hold, as make variables; the rules of the other fragments are made from
# them, so a new block folder or spec row takes effect without an edit here. flow/cells.tcl states the rules and
# rewrites $(DISCOVERED) on every make run (it is cheap); the Makefile includes this fragment first.
#   BENCH_VIEWS     the views a bench runs on (sch: xschem netlist, pex: RC-extracted layout)
#   CELLS_SCH       schematic cells (cells/<c>/<c>.sch), every cell after the cells it places
#   CELLS_LAYOUT    layout cells (a generator <c>.tcl beside <c>.sch), same order
#   CELLS_PEX       blocks with an RC-extracted view (a spec row of one of their benches lists view pex)
#   CELLS_GUARD     blocks whose signoff.tcl declares a guard unit; guard.<c>: the units
#   pex_lumped.<c>  nets the pex view of <c> leaves without resistance (its signoff.tcl); pex_full.<c>: the full
#                   extraction beside it (only for a block that declares some)
#   subcells.<c>    the cells <c>'s schematic places; subtree.<c>: and theirs, leaves first
#   lvs_ref.<c>     the netlist <c>'s layout is compared with; lvs_pins.<c>: the file whose pin order it keeps
#   libs.<c>        library folders (a generator without a schematic) <c>'s layout is drawn with
#   BENCHES         every bench (<bench>.spice with <bench>.tcl in a block folder); BENCHES_MC: the Monte Carlo ones
#   block.<b>       the block (DUT) of bench <b>; reads.<b>: the benches whose results it reads; srcs.<b>: the files
#                   outside its folder it reads (its script's sources); with.<v>.<b>: the netlists, in view <v>, of
#                   the other blocks its deck simulates with the DUT (its script's with)
#   corners.<v>.<b> corners of the spec rows that name bench <b> and list view <v>
DISCOVERED := $(BUILD)/make/cells.mk
discover_error := $(shell cd $(TOP) && tclsh flow/cells.tcl make $(DISCOVERED) 2>&1)
$(if $(discover_error),$(error $(discover_error)))
include $(DISCOVERED)

cell_dir = $(TOP)/cells/$1
# The spec tables a run reads (its measures, corners, conditions, timing): its results depend on these, not on the
# records beside them (spec/limits.tsv, spec/misses.tsv, spec/unbuilt.tsv, spec/feeds.tsv), which only the
# verdicts, the unmet list and the reports read.
SPEC_READ := $(addprefix $(TOP)/spec/,spec.tsv corners.tsv conditions.tsv timing.tsv)
