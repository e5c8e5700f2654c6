# the real-number model: its bench at typ, and the transfer curve at the four corners

TRANSFER_CORNERS := typ slow cold fast
TRANSFER_RUNS := $(foreach corner,$(TRANSFER_CORNERS),build/transfer/transfer.$(corner).log)

.PHONY: model transfer

model: cosim layout
	$(SIGNOFF) sim $(CONFIG) model --corner typ --out build/model

transfer: cosim layout $(TRANSFER_RUNS)
	cp build/transfer/transfer.typ/spec/transfer/typ/transfer.csv build/transfer/transfer.csv
	@grep -h "^transfer " $(TRANSFER_RUNS)

build/transfer/%.log: $(DESIGN) signoff/vtia.toml
	$(design_run)
