PYTHON ?= python3
LIGHT ?= tests/cases/light_step_100p.txt

.PHONY: all rtl model gmid layout run test placement-yield threshold-window flat-field flow records receptor-sweep crossings power-up model-contrast clean

all: rtl model gmid layout

# The comparator's clock gate is the kit's own cell, so every build takes its functional model
# from the PDK.
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_SOURCES = $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
RTL_SOURCES = rtl/ocore_ctrl.sv rtl/ocore_cosim.sv
IVERILOG = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ocore_cosim

rtl: build/rtl/ocore_ctrl.vvp build/rtl/ocore_ctrl_bench.vvp build/rtl/ocore_ctrl_trim.vvp

build/rtl/ocore_ctrl.vvp: $(RTL_SOURCES) $(CELL_SOURCES)
	mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

# The channel bench's controller: a 4-cycle power-up hold, the rest of it spent with the clock stopped
build/rtl/ocore_ctrl_bench.vvp: $(RTL_SOURCES) $(CELL_SOURCES)
	mkdir -p build/rtl
	$(IVERILOG) -P ocore_cosim.HOLD_CYCLES=4 -o $@ $^

# The trim bench's controller: a 2-cycle wait and no boost, since that bench starts from its
# operating point
build/rtl/ocore_ctrl_trim.vvp: $(RTL_SOURCES) $(CELL_SOURCES)
	mkdir -p build/rtl
	$(IVERILOG) -P ocore_cosim.RELEASE_CYCLES=1 -P ocore_cosim.WAIT_CYCLES=2 -o $@ $^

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
	@echo "open items, signoff/pending:"
	@cat signoff/pending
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

# Threshold window at slow, 30 samples a pattern, too long for CI
# Only the step's runs take the DAC ladder, which the bright pixel's runs share sample by sample.
# Each run's status is ignored, since the bright pixel misses the placement rows by design. The
# script fails unless every sample left its logs.
WINDOW_SAMPLES ?= 30
WINDOW_JOBS ?= 2
WINDOW_SIM = signoff sim signoff/ocore.toml placement --corner slow --samples $(WINDOW_SAMPLES) -j $(WINDOW_JOBS)
WINDOW_STEP = $(WINDOW_SIM) --at ladder=1 --out build/threshold-window/step
WINDOW_BRIGHT = $(WINDOW_SIM) $(foreach pixel,0 1 2 3 4 5 6 7 9 10 11 12 13 14 15,--at iph$(pixel)=1e-11) \
	--at iph8=1e-10 --out build/threshold-window/bright
WINDOW_DIRECT = $(WINDOW_SIM) --at thr=6,12 --out build/threshold-window/direct

threshold-window: rtl layout
	-$(WINDOW_STEP)
	-$(WINDOW_BRIGHT)
	-$(WINDOW_DIRECT)
	$(PYTHON) tools/threshold_window.py --expect $(WINDOW_SAMPLES) \
		--step build/threshold-window/step/spec/placement \
		--bright build/threshold-window/bright/spec/placement \
		--direct build/threshold-window/direct/spec/placement \
		--command "$(WINDOW_STEP)" --command "$(WINDOW_BRIGHT)" --command "$(WINDOW_DIRECT)" \
		--out doc/threshold_window.md

# flat fields of 100 pA and 1 nA at slow, over CI's 30 samples
# The runs' status is ignored, since the placement rows expect an edge that a flat field lacks.
# The script fails unless every sample of both runs left its log.
PIXELS = 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
FLAT_JOBS ?= 3
FLAT_RUN = signoff sim signoff/ocore.toml placement --corner slow --samples 30 -j $(FLAT_JOBS) \
	$(foreach pixel,$(PIXELS),--at iph$(pixel)=$(1)) --out build/flat-field/$(2)

flat-field: layout
	rm -rf build/flat-field
	-$(call FLAT_RUN,1e-10,100p)
	-$(call FLAT_RUN,1e-9,1n)
	$(PYTHON) tools/flat_field.py --expect 30 --out doc/flat_field.md \
		--level "100 pA" build/flat-field/100p/spec/placement --level "1 nA" build/flat-field/1n/spec/placement \
		--command "$(call FLAT_RUN,1e-10,100p)" --command "$(call FLAT_RUN,1e-9,1n)"

# logic on the stock flow, from a clean folder
FLOW_CORES ?= 2
FLOW_WORK ?= $(CURDIR)/build/flow

flow:
	rm -rf $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
		NUM_CORES=$(FLOW_CORES)

# Records outside CI, each written to doc/ with its commands and results, misses too
RECORD = $(PYTHON) tools/record.py
CROSSINGS = --config records/crossings.toml
SWEEP = --at iph=1e-11,1e-10,1e-9,1e-8
SAMPLES = --samples 30 -j 2

records: receptor-sweep crossings power-up model-contrast

receptor-sweep:
	$(RECORD) --title "Receptor loop over the light range" --out doc/receptor_light_sweep.md \
		--intro "The receptor loop bench at each decade of light from 10 pA to 10 nA, at the three corners. \
out_v is the receptor output and pd_v the photodiode node. The phase margin and crossover are the \
loop's, by Tian's method, and the overshoot is that of a small light step in transient." \
		--folder build/records/receptor_sweep \
		--names out_v,pd_v,pd_dark_pa,phase_margin_deg,crossover_hz,step_overshoot_pct \
		"receptor_loop:tt:$(SWEEP)" "receptor_loop:slow:$(SWEEP)" "receptor_loop:fast:$(SWEEP)"

# Figures that the crossings page tabulates, a list a bench; every row verdict is kept
CROSSING_NAMES = \
	--names channel=cal_cycles,trim_code,trim_code_dim,code_shift,wrong_decisions,wrong_decisions_dim,right,lobe_min_mv,nonedge_max_mv,window_mv,early_valids,fires_off_decisions,vref_first_mv,vref_v,vsrc_v,idd_ua,scan_start_us,scan_start_dim_us \
	--names reset_release=cal_cycles,trim_code,run_us,first_compare_us,vref_first_mv,vref_release_mv,bias_first_mv,bias_settle_us \
	--names cal_offset=code,cal_cycles,offset_before_mv,offset_after_mv,vref_v \
	--names placement=trim_code,right,wrong_decisions,margin_mv,margin_pixel,margin_negative_compare,compare_gain,lobe_min_mv,nonedge_max_mv,window_mv \
	--names edge_light=peak_10p_mv,peak_100p_mv,peak_1n_mv,peak_spread_pct,tail_pct,peak_3to1_mv,peak_10to1_mv,peak_100to1_mv,dark_10p_mv,dark_100p_mv,dark_1n_mv,decade_10p_mv,decade_10n_mv,flat_offset_mv,gate_min_v,follower_headroom_v,vsrc_v,vref_v \
	--names readout_dc=gain,lsb_mv,trim_range_mv,offset_mid_mv,cm_v,out_cm_v,pair_vds_v \
	--names receptor_loop=out_v,pd_v,sm_v,vsrc_v,pd_dark_pa,decade_10p_mv,decade_10n_mv,phase_margin_deg,crossover_hz,step_mv,step_overshoot_pct \
	--names level_loop=vref_v,vsrc_v,level_10p_v,level_10n_v,vsrc_10p_v,vsrc_10n_v,sm8_10p_v,sm8_10n_v,phase_margin_deg,crossover_hz \
	--names trimdac_settle=settle_us,unit_na \
	--names startup=settle_us,settle_pixel,final_drift_mv,step_lobe_mv,start_mv,pd_parked_v,vsrc_parked_v \
	--names start_line=start_mv,out_min_v,isat_v,vsrc_v

crossings: rtl layout
	$(RECORD) $(CROSSINGS) --title "Runs at the crossings of the corner ranges" --out doc/crossing_runs.md \
		--intro "The signoff corners pair the slow process with the low supply and cold, and the fast \
process with the high supply and hot. These runs take the supply to the other end (fast_low: ff, \
1.62 V, 70 C; slow_high: ss, 1.98 V, 0 C) and the resistors and capacitors to the other corner \
from the transistors (fast_rc_high: ff, 1.98 V, 70 C, res and cap high; slow_rc_low: ss, 1.62 V, \
0 C, res and cap low), with the corners of records/crossings.toml. Rows are judged as in CI." \
		--folder build/records/crossings --jobs 3 $(CROSSING_NAMES) \
		channel:fast_low channel:slow_high reset_release:fast_low reset_release:slow_high \
		"cal_offset:fast_low:$(SAMPLES)" "cal_offset:slow_high:$(SAMPLES)" \
		"placement:fast_low:$(SAMPLES)" "placement:slow_high:$(SAMPLES)" \
		edge_light:fast_rc_high edge_light:slow_rc_low edge_light:fast_low edge_light:slow_high \
		readout_dc:fast_rc_high readout_dc:slow_rc_low readout_dc:fast_low \
		"receptor_loop:fast_rc_high:$(SWEEP)" "receptor_loop:slow_rc_low:$(SWEEP)" \
		level_loop:fast_rc_high level_loop:slow_rc_low trimdac_settle:fast_rc_high trimdac_settle:slow_rc_low \
		startup:fast_rc_high startup:slow_rc_low startup:fast_low \
		"start_line:fast_low:$(SAMPLES)" "start_line:fast_rc_high:$(SAMPLES)"

power-up: rtl layout
	$(RECORD) $(CROSSINGS) --title "Power-up: row settling and the first valid flag" --out doc/power_up.md \
		--folder build/records/power_up \
		--intro "startup releases the parked row on a 10:1 step on 10 pA and on 100 pA and gives the \
time after cal_done until every pixel stays within 0.5 mV of its final response. channel powers up \
on a 10:1 step on 100 pA and then, after a power cycle, on a 10:1 step on 10 pA. scan_start_us and \
scan_start_dim_us are the first valid flag of each, from the start of its supply ramp. startup \
also runs at fast_rc_high, the slowest settling of the crossings, on 5 pA and 10 pA, which gives \
the dimmest background that the 1100-cycle hold covers." \
		--names settle_us,start_mv,step_lobe_mv,cal_cycles,scan_start_us,scan_start_dim_us,early_valids,wrong_decisions,wrong_decisions_dim \
		"startup:tt:--at background=1e-11,1e-10" "startup:slow:--at background=1e-11,1e-10" \
		"startup:fast:--at background=1e-11,1e-10" "startup:fast_rc_high:--at background=5e-12,1e-11" \
		channel:tt channel:slow channel:fast

model-contrast: model layout
	$(RECORD) --config records/model.toml --title "Edge peak against contrast, model and transistors" \
		--out doc/model_contrast.md --folder build/records/model_contrast \
		--names peak_error_pct,element_k,element_ibias_na,element_n,receptor_slope_mv,peak_c1p2_mv,model_peak_c1p2_mv,peak_c1p5_mv,model_peak_c1p5_mv,peak_c2_mv,model_peak_c2_mv,peak_c3_mv,model_peak_c3_mv,peak_c5_mv,model_peak_c5_mv,peak_c10_mv,model_peak_c10_mv,peak_c30_mv,model_peak_c30_mv,peak_c100_mv,model_peak_c100_mv,peak_c300_mv,model_peak_c300_mv,peak_c1000_mv,model_peak_c1000_mv \
		--intro "The model bench fits the Verilog-A blocks at each corner, then runs the Verilog-A row \
and the transistor row (extracted network) on steps of 1.2:1 to 1000:1 on 10 pA between pixels 7 and \
8. peak_cR_mv is the transistors' edge peak at contrast R (p for the decimal point) and \
model_peak_cR_mv the model's." \
		model_contrast:tt model_contrast:slow model_contrast:fast
	$(PYTHON) tools/datasheet_plots.py build/records/model_contrast --contrast --run "make model-contrast"

clean:
	rm -rf build
