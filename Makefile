SIGNOFF ?= signoff
CONFIG := signoff/vtia.toml
CORE_CONFIG := signoff/core.toml
VENV := build/venv

.PHONY: all cosim channel tia test pytest rules plots signoff clean

all: cosim layout

include mk/cosim.mk
include mk/layout.mk
include mk/design.mk
include mk/model.mk
include mk/flow.mk
include mk/logic.mk

# main job: the whole channel at the typical corner
channel: cosim layout
	$(SIGNOFF) sim $(CONFIG) channel --corner typ

tia: layout
	$(SIGNOFF) sim $(CONFIG) tia --corner typ

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest klayout matplotlib

pytest: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# the project's own measure of LU.b and the wide-metal spacing rules on the drawn core
rules: layout $(VENV)/bin/pytest
	$(VENV)/bin/python layout/rules.py build/gds/vtia_core.gds vtia_core

# datasheet curves, after make transfer and a whole sign-off run
plots: $(VENV)/bin/pytest
	$(VENV)/bin/python doc/plots.py build/signoff/vtia --transfer build/transfer/transfer.csv --out doc

signoff: cosim layout
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# the test command: own tests, the own rule checks, then every configuration, then the open items
test: pytest rules signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
