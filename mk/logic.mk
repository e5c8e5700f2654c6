# the sequencer's own bench around the model, the model with its trim static from time zero,
# and the sequencer's reset test, all under Icarus

.PHONY: sequencer-bench static-trim reset-test

sequencer-bench:
	python3 benches/logic.py sequencer build/logic/sequencer

static-trim:
	python3 benches/logic.py static_trim build/logic/static_trim

reset-test:
	python3 benches/logic.py reset build/logic/reset
