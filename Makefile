PYTHON ?= python3
LIGHT ?= tests/cases/light_step_100p.txt

.PHONY: all rtl model gmid layout run test placement-yield clean

all: rtl model gmid layout

rtl: build/rtl/ocore_ctrl.vvp build/rtl/ocore_ctrl_bench.vvp

build/rtl/ocore_ctrl.vvp: rtl/ocore_ctrl.sv rtl/ocore_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ocore_cosim -o $@ $^

# The channel bench's controller: a 4-cycle power-up hold, the rest of it spent with the clock stopped
build/rtl/ocore_ctrl_bench.vvp: rtl/ocore_ctrl.sv rtl/ocore_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ocore_cosim -P ocore_cosim.HOLD_CYCLES=4 -o $@ $^

MODEL = $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODEL)

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

layout:
	$(PYTHON) layout/network.py

run: rtl layout
	$(PYTHON) tools/run_channel.py $(LIGHT)

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/network.toml
	signoff run signoff/ocore.toml

# 100 mismatch samples at slow, too long for CI
# The run's status is ignored so that a missed margin row still gives a count. The script fails
# unless all 100 samples left their logs.
YIELD_RUN = signoff sim signoff/ocore.toml placement --corner slow --samples 100 -j 3 --out build/placement-yield

placement-yield:
	rm -rf build/placement-yield
	-$(YIELD_RUN)
	$(PYTHON) tools/placement_yield.py build/placement-yield/spec/placement --expect 100 \
		--command "$(YIELD_RUN)" --out doc/placement_yield.md

clean:
	rm -rf build
