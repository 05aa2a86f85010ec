# Core layout (build/gds/muna_core.gds) and its picture, doc/layout.png

.PHONY: layout

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/muna_core.py -rd png=doc/layout.png
