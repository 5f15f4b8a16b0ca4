# ============================================================================
# Makefile               Builds and benches of duct-fanout
# ============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

.PHONY: all cosim soa layout ctrl flow unit test waves crossed crossed-whole curves offset model-records model-curve

all: cosim soa layout

# ---------------------------------------------------------------- logic

# Image of the sequencer that d_cosim loads through ivlng (ip/dfo_ctrl.sp)
cosim: $(BUILD)/dfo_ctrl.vvp

$(BUILD)/dfo_ctrl.vvp: rtl/dfo_ctrl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s dfo_ctrl_cosim -o $@ $<

# Self-checking testbench of the sequencer, after the tests of its log reader
ctrl:
	@$(PYTHON) -m unittest -q tests/ctrl/test_run_ctrl.py
	@$(PYTHON) tests/ctrl/run_ctrl.py

# Stock ORFS flow of the sequencer at 50 MHz, after the tests of its report reader
flow:
	@$(PYTHON) -m pytest -q tests/test_flow_report.py 1>&2
	@bash flow/run.sh

# ---------------------------------------------------------------- layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Drawn core for signoff/dfo_core.toml; Magic's rppd cells get their EXTBlock
layout: $(BUILD)/layout/dfo_core.gds $(BUILD)/layout/dfo_core_ext.spice

$(BUILD)/layout/dfo_core.gds: layout/dfo_core.tcl layout/extblock.py | $(BUILD)
	rm -rf $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dfo_core.tcl > $(BUILD)/layout.log 2>&1
	$(PYTHON) layout/extblock.py $(BUILD)/layout/dfo_core_magic.gds $@

# Magic's extraction of the core, reduced for the whole-circuit benches of dfo.toml
$(BUILD)/layout/dfo_core_ext.spice: $(BUILD)/layout/dfo_core.gds layout/reduce.py ip/dfo_core.sp
	signoff extract signoff/dfo_core.toml dfo_core
	$(PYTHON) layout/reduce.py $(BUILD)/extracted/dfo_core.spice $@ ip/dfo_core.sp

# Picture of the drawn core for the datasheet
doc/dfo_core_layout.png: $(BUILD)/layout/dfo_core.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# Picture of the routed sequencer, from the last `make flow`
doc/dfo_ctrl_layout.png: $(BUILD)/flow/results/ihp-sg13g2/dfo_ctrl/base/6_final.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# ---------------------------------------------------------------- benches

# Stress measures for every npn13G2 and hv MOS of dfo_top (main5)
soa: $(BUILD)/soa_top.inc

$(BUILD)/soa_top.inc: benches/soa.py benches/top_fixture.inc $(wildcard ip/*.sp) | $(BUILD)
	$(PYTHON) benches/soa.py --top dfo_top --deck benches/top_fixture.inc --instance xtop --drawn dfo_core --start 30e-9 ip/*.sp > $@.tmp
	mv $@.tmp $@

# Tests of the measurement scripts and the sequencer's log reader
unit:
	$(PYTHON) -m pytest -q tests

# Everything CI runs: the tests, then sign-off on every configuration; the
# others run beside the whole circuit's and their logs follow its own
test: all unit
	@status=0; pids=; logs=; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/dfo.toml) continue;; esac; \
	  log=$(BUILD)/signoff_$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; logs="$$logs $$log"; \
	done; \
	signoff run signoff/dfo.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do cat $$log; done; \
	exit $$status

# The whole circuit at typical, five-way, and its waveforms
# (signoff sim exits non-zero on a missed row, such as hv_vgs_max in
# signoff/pending; the plot then fails only if the run left no waveforms)
waves: all
	-signoff sim signoff/dfo.toml main5 --corner tt
	$(PYTHON) benches/plot_waves.py build/signoff/dfo.sim.main5/spec/main5/tt/edges.txt \
	  $(BUILD)/main5_tt.png --start 780 --stop 926 --title "main5, tt: 1.5 pe and 11 pe pulses, five-way"
	@echo wrote $(BUILD)/main5_tt.png

$(BUILD):
	mkdir -p $@

# ---------------------------------------------------------------- outside CI

# Each block's shortest bench at the crossed corners of corners/crossed.toml
CROSSED_CORNERS := ff_hot_low,ss_hot_high,sf_cold_low,fs_cold_low,sf_hot_high,fs_hot_high,ss_bcs_cold,ff_wcs_cold
CROSSED_BENCHES := ls_check disc_trip padpulse startup loop core_bw
JOBS            ?= 4

crossed: all
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	  -j $(JOBS) --out $(BUILD)/crossed
	@echo tables in $(BUILD)/crossed/spec/table.md and values.csv

# The whole circuit's shorter benches at the same corners, one sample each
WHOLE_BENCHES := iin bw disp trip recovery noise

crossed-whole: all
	signoff sim corners/crossed.toml $(WHOLE_BENCHES) --corner $(CROSSED_CORNERS) \
	  --samples 0 -j $(JOBS) --out $(BUILD)/crossed-whole
	@echo tables in $(BUILD)/crossed-whole/spec/table.md and values.csv

# ---------------------------------------------------------------- datasheet curves

CURVE_CORNERS ?= tt
TRIP          ?= $(BUILD)/signoff/dfo/spec/trip

# Copies of bw and noise with their wrdata lines; includes point back to benches/
$(BUILD)/curves/%.sp: benches/%.sp doc/plots/%_write.inc
	mkdir -p $(BUILD)/curves
	sed -e 's|^\.include \([^/]*\)$$|.include ../../benches/\1|' \
	    -e 's|^\.endc|.include ../../doc/plots/$*_write.inc\n.endc|' $< > $@

# Response and noise at CURVE_CORNERS (commas between them), delay at tt
curves: all $(BUILD)/curves/bw.sp $(BUILD)/curves/noise.sp
	signoff sim doc/plots/curves.toml bw_curve noise_curve --corner $(CURVE_CORNERS) -j 2 \
	  --out $(BUILD)/curves/spectra
	signoff sim doc/plots/curves.toml delay_sweep --corner tt --out $(BUILD)/curves/delay
	$(PYTHON) doc/plots/plot_bw.py $(BUILD)/curves/spectra/spec/bw_curve doc/bw_response.png \
	  --corners $(CURVE_CORNERS) --title "bw_curve (bw.sp with wrdata), extracted core"
	$(PYTHON) doc/plots/plot_noise.py $(BUILD)/curves/spectra/spec/noise_curve doc/noise_spectrum.png \
	  --corners $(CURVE_CORNERS) --title "noise_curve (noise.sp with wrdata), five-way, extracted core"
	$(PYTHON) doc/plots/plot_delay.py $(BUILD)/curves/delay/spec/delay_sweep/tt/delay_sweep.txt \
	  doc/delay_overdrive.png --title "delay_sweep at tt, five-way, extracted core"

# Offset histogram of the 30 samples of a signoff run of dfo.toml at TRIP
offset:
	$(PYTHON) doc/plots/plot_offset.py $(TRIP) doc/offset_histogram.png \
	  --title "trip at tt, 30 mismatch samples, extracted core"

# Long records of the model (delay against overdrive beside the transistors'
# delay_sweep, peak-time RMS against amplitude, charge estimator from 0.5 to
# 60 pe) from the model bench's own characterisation at CORNER
CORNER       ?= tt
MODEL_PARAMS := $(BUILD)/signoff/dfo.sim.model/spec/model/$(CORNER)/params.json
SWEEP        := $(BUILD)/curves/delay/spec/delay_sweep/$(CORNER)/delay_sweep.txt

model-records: all
	signoff sim signoff/dfo.toml model --corner $(CORNER)
	signoff sim doc/plots/curves.toml delay_sweep --corner $(CORNER) --out $(BUILD)/curves/delay
	$(PYTHON) -m model.records $(MODEL_PARAMS) $(SWEEP) doc/model_records_$(CORNER).md

# The model's time over threshold and charge error against amplitude, from
# the model bench at CORNER
model-curve: all
	signoff sim signoff/dfo.toml model --corner $(CORNER)
	$(PYTHON) doc/plots/plot_model.py $(MODEL_PARAMS) doc/model_curves.png \
	  --title "model with the model bench's parameters at $(CORNER)"
