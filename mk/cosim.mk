# d_cosim library of the sequencer, built by vlnggen from the project root

COSIM_DIR := build/cosim
COSIM_RTL := rtl/vtia_sequencer_cosim.sv rtl/vtia_sequencer.sv
COSIM_VERILATOR_FLAGS := --top-module vtia_sequencer_cosim --x-initial 0 --build-jobs 2

.PHONY: cosim cosim-clean

cosim: $(COSIM_DIR)/vtia_sequencer.so

# vlnggen names its output after a *.v argument. Given only *.sv sources it
# writes a bare .so beside _obj_dir, so the library is renamed afterwards.
$(COSIM_DIR)/vtia_sequencer.so: $(COSIM_RTL) mk/cosim.mk
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- $(COSIM_VERILATOR_FLAGS) $(addprefix ../../,$(COSIM_RTL))
	mv $(COSIM_DIR)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)
