# Layout views: hand-drawn Magic Tcl generators -> build/mag/<cell>.mag (with every subcell beside it) and
# build/gds/<cell>.gds.
#   make layout     every leaf of LEAVES and every tile of TILES
# One Magic run of flow/magic_build.tcl draws a cell and writes both files; its log is build/logs/magic_<cell>.log.
# A tile lvga_n<N> is drawn by cells/lvga/lvga.tcl from the leaf generators, and rewrites the leaves' .mag files
# (same content): it runs after the leaves (order only) so that two runs never write one file at once.

LEAVES := ladder_unit seg_pair conv_stage fs_load
TILES  := lvga_n2

LAYOUT_DRIVER := $(TOP)/flow/magic_build.tcl
LAYOUT_RC      = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_LEAF_TCL := $(foreach c,$(LEAVES),$(TOP)/cells/$(c)/$(c).tcl)
layout_files = $(BUILD)/mag/$1.mag $(BUILD)/gds/$1.gds

.PHONY: layout
layout: $(foreach c,$(LEAVES) $(TILES),$(call layout_files,$(c)))

# Magic exits 0 on a script error: the driver exits 1 itself and checks its outputs; the log shows why.
$(BUILD)/mag/%.mag $(BUILD)/gds/%.gds: $(LAYOUT_DRIVER)
	@if [ ! -f "$(LAYOUT_RC)" ]; then echo "nokit: no $(PDK) magicrc under \$$PDK_ROOT"; exit 1; fi
	@mkdir -p $(BUILD)/logs
	@cd $(TOP) && CELL=$* BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(LAYOUT_RC) $(LAYOUT_DRIVER) \
		</dev/null > $(BUILD)/logs/magic_$*.log 2>&1 \
		|| { tail -20 $(BUILD)/logs/magic_$*.log; exit 1; }
	@grep '^magic_build:' $(BUILD)/logs/magic_$*.log

$(foreach c,$(LEAVES),$(eval $(call layout_files,$(c)): $(TOP)/cells/$(c)/$(c).tcl))
$(foreach t,$(TILES),$(eval $(call layout_files,$(t)): $(TOP)/cells/lvga/lvga.tcl $(LAYOUT_LEAF_TCL) \
	| $(foreach c,$(LEAVES),$(call layout_files,$(c)))))
