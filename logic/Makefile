# d_cosim model of the logic, built by Verilator through ngspice's vlnggen

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/logic
SOURCES := $(ROOT)/logic/homingtimer_cosim.sv $(ROOT)/logic/homingtimer_logic.sv \
           $(ROOT)/logic/homingtimer_clock_gate.sv
MODEL   := $(BUILD)/homingtimer_cosim.so

.PHONY: all clean

all: $(MODEL)
	@echo "model: $(MODEL)"

# vlnggen names its output after the first argument that ends in .v, so the top file is linked
# in under that name and Verilator is told that it is SystemVerilog.
$(MODEL): $(SOURCES)
	rm -rf $(BUILD)/homingtimer_cosim_obj_dir $(BUILD)/homingtimer_cosim.v $@
	mkdir -p $(BUILD)
	ln -s $(ROOT)/logic/homingtimer_cosim.sv $(BUILD)/homingtimer_cosim.v
	cd $(BUILD) && ngspice vlnggen -- -sv --top-module homingtimer_cosim homingtimer_cosim.v \
		$(ROOT)/logic/homingtimer_logic.sv $(ROOT)/logic/homingtimer_clock_gate.sv \
		> vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(BUILD)/vlnggen.log; exit 1; }

clean:
	rm -rf $(BUILD)/homingtimer_cosim_obj_dir $(BUILD)/homingtimer_cosim.v $(MODEL)
