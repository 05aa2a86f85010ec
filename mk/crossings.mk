# Crossings of the specified ranges, outside CI: results to doc/crossings.md

.PHONY: crossings

crossings: ctrl layout
	python3 tools/crossings.py
