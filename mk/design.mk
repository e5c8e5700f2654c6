# design benches outside the sign-off: crossing corners, shifter and sequencer co-simulation

DESIGN := benches/design.toml
CROSSING_CORNERS := ss_bcs ff_wcs ff_hot sf_cold
CROSSING_BENCHES := tia threshold shifter
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
SHIFTER_RUNS := $(foreach corner,typ slow cold fast,build/shifter/shifter.$(corner).log)

.PHONY: crossings shifter sequencer-cosim threshold-mismatch bias

crossings: cosim $(CROSSING_RUNS)
	@grep -h "^[a-z_]* [a-z_]*:" $(CROSSING_RUNS)

shifter: $(SHIFTER_RUNS)
	@grep -h -E "^(rise_ns|fall_ns|enh_ns|ron_ohm|iq_ua|wake_low|wake_low_vdd_first|lv_max_v|function_ok) " \
		$(foreach corner,typ slow cold fast,build/shifter/shifter.$(corner)/spec/shifter/$(corner)/run.log)

# the threshold's ten fixed-seed mismatch samples at the two ss corners, where its margin is thinnest
threshold-mismatch: layout
	$(SIGNOFF) sim signoff/vtia.toml threshold --corner cold,slow --samples 10 --out build/threshold_mismatch

sequencer-cosim: cosim
	$(SIGNOFF) sim $(DESIGN) sequencer_cosim --corner typ --out build/sequencer_cosim

# one run folder for every bench and corner, so that make -j can run them side by side
define design_run
mkdir -p $(@D)
$(SIGNOFF) sim $(DESIGN) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --out $(@D)/$* > $@.part
mv $@.part $@
endef

build/crossings/%.log: $(DESIGN) signoff/vtia.toml
	$(design_run)

build/shifter/%.log: $(DESIGN) signoff/vtia.toml
	$(design_run)

# the bias leaf on its loads, at the four sign-off corners
BIAS_RUNS := $(foreach corner,typ slow cold fast,build/bias/bias.$(corner).log)

bias: $(BIAS_RUNS)
	@grep -h "^bias " $(BIAS_RUNS)

build/bias/%.log: $(DESIGN) signoff/vtia.toml
	$(design_run)
