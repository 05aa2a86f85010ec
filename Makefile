# MUNA build and tests

.PHONY: all test signoff demo clean

all: ctrl

include mk/ctrl.mk

# the whole sign-off, then what is still open
test: all test-ctrl synth-ctrl
	signoff run signoff/muna.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

demo: all
	python3 tools/demo.py

clean:
	rm -rf build
