# MUNA build and tests

.PHONY: all test test-tools demo clean

all: ctrl

include mk/ctrl.mk

# the whole sign-off, then what is still open
test: all test-ctrl synth-ctrl test-tools
	signoff run signoff/muna.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

# short tests of the project's own measurement scripts
test-tools:
	python3 -m unittest discover -s tests/tools -p 'test_*.py'

demo: all
	python3 tools/demo.py

clean:
	rm -rf build
