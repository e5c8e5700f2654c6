# sequencer through the stock OpenROAD flow, written into build/flow

.PHONY: flow

flow:
	python3 flow/run.py build/flow
