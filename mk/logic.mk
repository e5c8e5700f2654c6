# the sequencer's own bench around the model and its reset test, both under Icarus

.PHONY: sequencer-bench reset-test

sequencer-bench:
	python3 benches/logic.py sequencer build/logic/sequencer

reset-test:
	python3 benches/logic.py reset build/logic/reset
