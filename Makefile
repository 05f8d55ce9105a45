# iprssi_tile: `make` builds, signs off and writes the datasheet; `make test` runs every gate.
# The kit must be at $PDK_ROOT (sky130A); Magic comes with the machine.
SHELL := /bin/bash
TOP   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(TOP)/build
PDK   ?= sky130A
export PDK
NPROC := $(shell nproc 2>/dev/null || echo 2)

.DEFAULT_GOAL := all
# A recipe that fails must not leave its target behind looking made (the drivers also write under a temporary name
# and rename on success only).
.DELETE_ON_ERROR:
# discover.mk first: the other fragments make their rules from the cells and benches it finds
include $(TOP)/mk/discover.mk
include $(filter-out $(TOP)/mk/discover.mk,$(sort $(wildcard $(TOP)/mk/*.mk)))
