SIGNOFF ?= signoff
CONFIG := signoff/vtia.toml
VENV := build/venv

.PHONY: all cosim channel tia test pytest signoff clean

all: cosim

include mk/cosim.mk

# main job: the whole channel at the typical corner
channel: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner typ

tia:
	$(SIGNOFF) sim $(CONFIG) tia --corner typ

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# the test command: own tests, then the whole sign-off, then the open items
test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
