# fusain-sar build

PYTHON ?= python3

BUILD := build
RTL := rtl/sar_ctrl.sv
COSIM := $(BUILD)/rtl/sar_ctrl_cosim.so
NGSPICE_SRC := $(dir $(shell command -v ngspice))../share/ngspice/scripts/src

.PHONY: all cosim deps test signoff clean

all: cosim

include mk/logic.mk

# The installed vlnggen shim tests output bits with an int mask (1 << i), which
# garbles bits 32 and up of the wrapper's 40-bit vector. A run-time copy in
# build/ takes a 64-bit mask, and vlnggen finds it first on its source path.
$(BUILD)/rtl/verilator_shim.cpp: $(NGSPICE_SRC)/verilator_shim.cpp
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cp -r $(NGSPICE_SRC)/ngspice $(NGSPICE_SRC)/verilator_main.cpp $(BUILD)/rtl/
	sed 's/(1 << /((uint64_t) 1 << /g' $< > $@
	grep -q 'uint64_t) 1 << i' $@

# vlnggen names the library after the first .v file, so the wrapper is linked
# under that ending and read as SystemVerilog
cosim: $(COSIM)

$(COSIM): rtl/sar_ctrl_cosim.sv $(RTL) $(BUILD)/rtl/verilator_shim.cpp
	rm -rf $(BUILD)/rtl/sar_ctrl_cosim* $(BUILD)/rtl/*.v $(BUILD)/rtl/*.sv
	ln -s ../../rtl/sar_ctrl_cosim.sv $(BUILD)/rtl/sar_ctrl_cosim.v
	ln -s ../../rtl/sar_ctrl.sv $(BUILD)/rtl/sar_ctrl.sv
	cd $(BUILD)/rtl && ngspice vlnggen -- -sv --top-module sar_ctrl_cosim sar_ctrl_cosim.v sar_ctrl.sv > vlnggen.log 2>&1
	grep -q ' \.\./verilator_shim.cpp' $(BUILD)/rtl/vlnggen.log
	test -f $@

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) ;; *) signoff run -j $$(nproc) $$config || status=1 ;; esac; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
