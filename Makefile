PYTHON ?= python3
LIGHT ?= tests/cases/light_step_100p.txt

.PHONY: all rtl gmid layout run test clean

all: rtl gmid layout

rtl: build/rtl/ocore_ctrl.vvp

build/rtl/ocore_ctrl.vvp: rtl/ocore_ctrl.sv rtl/ocore_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ocore_cosim -o $@ $^

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

layout:
	$(PYTHON) layout/network.py

run: rtl
	$(PYTHON) tools/run_channel.py $(LIGHT)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/network.toml
	signoff run signoff/ocore.toml

clean:
	rm -rf build
