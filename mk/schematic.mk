# Schematic views: xschem netlists of the lvga cells (LVS form, hierarchical for lvga_n2).
#   make netlist          build/netlist/<cell>.spice for every leaf and lvga_n2
#   make netlist-check    VERDICT netlist <cell> PASS|FAIL: the committed cells/*/<cell>.spice equals the fresh build
#   make netlist-update   rewrite the committed views from the fresh build (then review and commit them)

NETLIST_DIR  := $(BUILD)/netlist
NETLIST_TCL  := $(TOP)/flow/netlist.tcl
SCH_LEAVES   := ladder_unit seg_pair conv_stage fs_load
SCH_CELLS    := $(SCH_LEAVES) lvga_n2
SCH_NETLISTS := $(SCH_CELLS:%=$(NETLIST_DIR)/%.spice)

# lvga_n2 lives in cells/lvga/ (with the tiler); each leaf in its own folder.
sch_dir     = $(TOP)/cells/$(if $(filter lvga_n2,$1),lvga,$1)
sch_sources = $(call sch_dir,$1)/$1.sch $(call sch_dir,$1)/$1.sym
sch_view    = $(call sch_dir,$1)/$1.spice

.PHONY: netlist netlist-check netlist-update
netlist: $(SCH_NETLISTS)

define sch_netlist_rule
$(NETLIST_DIR)/$1.spice: $(call sch_sources,$1) $2 $(NETLIST_TCL)
	tclsh $(NETLIST_TCL) build $(call sch_dir,$1)/$1.sch $$@
endef
$(foreach c,$(SCH_LEAVES),$(eval $(call sch_netlist_rule,$(c))))
# lvga_n2 is netlisted with the leaves' subcircuits inside: it depends on their sources too.
$(eval $(call sch_netlist_rule,lvga_n2,$(foreach c,$(SCH_LEAVES),$(call sch_sources,$(c)))))

netlist-check: $(SCH_NETLISTS)
	@rc=0; $(foreach c,$(SCH_CELLS),tclsh $(NETLIST_TCL) check $(c) $(NETLIST_DIR)/$(c).spice $(call sch_view,$(c)) || rc=1;) exit $$rc

netlist-update: $(SCH_NETLISTS)
	$(foreach c,$(SCH_CELLS),tclsh $(NETLIST_TCL) view $(NETLIST_DIR)/$(c).spice $(call sch_view,$(c)) &&) true
