# Core layout (build/gds/muna_core.gds) and its picture, doc/layout.png

.PHONY: layout

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the picture's title names RUN, or else the commit that the layout scripts were drawn from
LAYOUT_COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
LAYOUT_EDITS = $(shell git diff --quiet HEAD -- layout 2>/dev/null || echo ', layout/ changed since')
LAYOUT_LABEL = $(if $(RUN),$(RUN),drawn from the tree of commit $(LAYOUT_COMMIT)$(LAYOUT_EDITS))

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/muna_core.py -rd png=doc/layout.png -rd "label=$(LAYOUT_LABEL)"
