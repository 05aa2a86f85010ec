# MUNA build and tests

.PHONY: all test test-tools demo plots venv clean ripple electrode

all: ctrl

VENV := build/venv
PYTHON := $(VENV)/bin/python

include mk/ctrl.mk
include mk/flow.mk
include mk/layout.mk
include mk/crossings.mk

# every Python package that the project imports, from requirements.txt
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the whole sign-off, then what is still open
test: all venv layout synth-ctrl test-tools
	signoff run signoff/muna_core.toml
	signoff run signoff/muna.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

# short tests of the project's own measurement scripts
test-tools: venv
	$(PYTHON) -m unittest discover -s tests/tools -p 'test_*.py'

demo: all venv
	$(PYTHON) tools/demo.py

# datasheet plots from the last sign-off run; RUN names that run in every title
plots: venv
	@test -n "$(RUN)" || { echo "make plots RUN='the run that made the figures'" >&2; exit 1; }
	$(PYTHON) tools/plots.py --label "$(RUN)"

clean:
	rm -rf build

# supply rejection at typical, outside CI (about 5 minutes)
ripple: all venv
	$(PYTHON) tools/ripple.py

# the channel against the electrode's capacitance at typical, outside CI (about 15 minutes)
electrode: all venv
	@test -n "$(RUN)" || { echo "make electrode RUN='the run that made the figures'" >&2; exit 1; }
	$(PYTHON) tools/electrode.py --label "$(RUN)"
