# Layout views: Magic Tcl generators -> build/mag/<cell>.mag (with every subcell beside it) and build/gds/<cell>.gds.
#   make layout     every layout cell (mk/discover.mk: a generator cells/<cell>/<cell>.tcl beside its schematic)
# One Magic run of flow/magic_build.tcl draws a cell and writes both files; its log is build/logs/magic_<cell>.log.
# A cell is drawn with the generators of the cells it places and the libraries they source (libs.<cell>), and it
# rewrites its subcells' .mag files (same content): it runs after their own runs (order only) so that two runs
# never write one file at once.

LAYOUT_DRIVER := $(TOP)/flow/magic_build.tcl
LAYOUT_RC      = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout_files   = $(BUILD)/mag/$1.mag $(BUILD)/gds/$1.gds
layout_subtree = $(filter $(CELLS_LAYOUT),$(subtree.$1))

.PHONY: layout
layout: $(foreach c,$(CELLS_LAYOUT),$(call layout_files,$(c)))

# Magic exits 0 on a script error: the driver exits 1 itself and checks its outputs; the log shows why.
$(BUILD)/mag/%.mag $(BUILD)/gds/%.gds: $(LAYOUT_DRIVER)
	@if [ ! -f "$(LAYOUT_RC)" ]; then echo "nokit: no $(PDK) magicrc under \$$PDK_ROOT"; exit 1; fi
	@mkdir -p $(BUILD)/logs
	@cd $(TOP) && CELL=$* BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(LAYOUT_RC) $(LAYOUT_DRIVER) \
		</dev/null > $(BUILD)/logs/magic_$*.log 2>&1 \
		|| { tail -20 $(BUILD)/logs/magic_$*.log; exit 1; }
	@grep '^magic_build:' $(BUILD)/logs/magic_$*.log

# A generator may read its cell's committed netlist view (devices and sizes from the schematic): that is an input too.
define layout_rule
$(call layout_files,$1): $(foreach c,$1 $(call layout_subtree,$1) $(libs.$1),$(call cell_dir,$(c))/$(c).tcl) \
	$(call cell_dir,$1)/$1.spice \
	| $(foreach c,$(call layout_subtree,$1),$(call layout_files,$(c)))
endef
$(foreach c,$(CELLS_LAYOUT),$(eval $(call layout_rule,$(c))))
