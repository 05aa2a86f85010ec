# Stock OpenROAD flow on the controller, outputs in build/flow

.PHONY: flow

flow:
	flow/run.sh build/flow
