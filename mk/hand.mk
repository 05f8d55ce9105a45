# The design note: hand/hand.tcl computes every number of docs/hand-analysis.md (single kit devices at every spec
# corner, the formulas of the note, ngspice's speed on our signed-off views, the behavioural loop model).
#   make hand         a fresh run in build/hand; on success docs/hand-analysis.md is rewritten (review, commit)
#   make hand-check   a fresh run; VERDICT hand <spec row> for every row with a hand figure, and VERDICT hand note:
#                     the committed note against the fresh one (run times left out)
#   make model        the behavioural loop model alone, on the note's parameters when make hand has written them
# The CI-time section times ngspice on the views of the signed-off cells, so both need the netlists and PEX.
HAND_DIR := $(BUILD)/hand
HAND_TCL := $(TOP)/hand/hand.tcl

.PHONY: hand hand-check model
hand: netlist pex
	tclsh $(HAND_TCL) -out $(HAND_DIR)
	cp $(HAND_DIR)/hand-analysis.md $(TOP)/docs/hand-analysis.md

hand-check: netlist pex
	tclsh $(HAND_TCL) -out $(HAND_DIR) -check $(TOP)/docs/hand-analysis.md

model:
	tclsh $(TOP)/hand/loop_model.tcl -out $(HAND_DIR)/model \
		$(if $(wildcard $(HAND_DIR)/model_params.tsv),-params $(HAND_DIR)/model_params.tsv)
