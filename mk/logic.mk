# Test logic: d_cosim library and Icarus bench

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/acrx_bist_cosim.so
COSIM_RTL := rtl/acrx_bist_cosim.sv rtl/acrx_bist.sv
VLNGGEN ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: cosim logic

cosim: $(COSIM_LIB)

# vlnggen names its output after a .v source and writes a bare .so for .sv files, so the library is renamed.
# Its default compiler flags are kept, because -march=native miscompiles on some hosts.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b -q $(abspath $(VLNGGEN)) -- --top-module acrx_bist_cosim $(abspath $(COSIM_RTL))
	mv $(COSIM_DIR)/.so $@

logic:
	python3 tests/logic/run_logic.py
