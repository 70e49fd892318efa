PYTHON ?= python3
LIGHT ?= tests/cases/light_step_100p.txt

.PHONY: all rtl gmid run test clean

all: rtl gmid

rtl: build/rtl/ocore_ctrl.vvp build/rtl/ocore_ctrl_bench.vvp

build/rtl/ocore_ctrl.vvp: rtl/ocore_ctrl.sv rtl/ocore_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ocore_cosim -o $@ $^

# The channel bench's controller: a 4-cycle power-up hold, the rest of it spent with the clock stopped
build/rtl/ocore_ctrl_bench.vvp: rtl/ocore_ctrl.sv rtl/ocore_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ocore_cosim -P ocore_cosim.HOLD_CYCLES=4 -o $@ $^

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

run: rtl
	$(PYTHON) tools/run_channel.py $(LIGHT)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ocore.toml

clean:
	rm -rf build
