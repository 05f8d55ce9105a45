# Schematic views: xschem netlists of every schematic cell (LVS form, hierarchical: a cell's netlist holds its
# subcells'). The cells come from mk/discover.mk.
#   make netlist          build/netlist/<cell>.spice for every schematic cell
#   make netlist-check    VERDICT netlist <cell> PASS|FAIL: the committed cells/<cell>/<cell>.spice equals the
#                         fresh build
#   make netlist-update   rewrite the committed views from the fresh build (then review and commit them)
# A schematic drawn by a generator (cells/<cell>/<cell>_sch.tcl: a cell sized by a parameter) is checked against it
# by netlist-check too (flow/schgen.tcl check: VERDICT schgen <cell>); `make sch-update` reruns the generators.

NETLIST_DIR  := $(BUILD)/netlist
NETLIST_TCL  := $(TOP)/flow/netlist.tcl
SCH_NETLISTS := $(CELLS_SCH:%=$(NETLIST_DIR)/%.spice)
sch_view      = $(call cell_dir,$1)/$1.spice

.PHONY: netlist netlist-check netlist-update
netlist: $(SCH_NETLISTS)

# A cell's netlist carries its subcells' subcircuits, so it is made after theirs and again whenever one is remade
# (which also covers their own subcells).
define sch_netlist_rule
$(NETLIST_DIR)/$1.spice: $(addprefix $(call cell_dir,$1)/$1,.sch .sym) $(subcells.$1:%=$(NETLIST_DIR)/%.spice) \
		$(NETLIST_TCL)
	tclsh $(NETLIST_TCL) build $(call cell_dir,$1)/$1.sch $$@
endef
$(foreach c,$(CELLS_SCH),$(eval $(call sch_netlist_rule,$(c))))

SCH_GENERATORS := $(sort $(wildcard $(TOP)/cells/*/*_sch.tcl))

netlist-check: $(SCH_NETLISTS)
	@rc=0; $(foreach c,$(CELLS_SCH),tclsh $(NETLIST_TCL) check $(c) $(NETLIST_DIR)/$(c).spice $(call sch_view,$(c)) \
		|| rc=1;) $(foreach g,$(SCH_GENERATORS),tclsh $(TOP)/flow/schgen.tcl check $(g) || rc=1;) exit $$rc

.PHONY: sch-update
sch-update:
	$(foreach g,$(SCH_GENERATORS),tclsh $(g) &&) true

netlist-update: $(SCH_NETLISTS)
	$(foreach c,$(CELLS_SCH),tclsh $(NETLIST_TCL) view $(NETLIST_DIR)/$(c).spice $(call sch_view,$(c)) &&) true
