# khuskewrx receiver lane

PYTHON ?= python3
# a verdict piped through tee must still fail the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CROSSED_BENCHES := rl tb_ctle tb_rx_bias tb_dfe_half err_threshold tb_clkswap tb_cml_div tb_hbt_demux14 tb_cml2cmos tb_cmos_demux14 tb_cmos_div4
BLOCK_BENCHES := tb_ctle tb_rx_bias tb_dfe_half tb_err_latch err_threshold tb_clkswap tb_cml_div tb_hbt_demux14 tb_cml2cmos tb_cmos_demux14 tb_cmos_div4

.PHONY: test unit signoff lane lane-swapped lane-start blocks corners crossed model logic logic-r1 synth training-trace layout layout-png extract clean

test: unit synth model extract signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

lane: model
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	@cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.png build/lane_eye_$(CORNER).png && echo "eye: build/lane_eye_$(CORNER).png"

lane-swapped: model
	signoff sim signoff/lane.toml lane_swapped --corner $(CORNER)

# settled states that start the lane and SOA benches, after any change to a block, the lane or the trained codes
# (signoff sim reports every row unmeasured, because these runs stop after the settle)
LANE_STARTS := lane_tt lane_ss_hot lane_ss_cold lane_ff_cold soa_tt soa_ss_hot soa_ss_cold soa_ff_cold lane_swapped_tt
lane-start: model
	rm -f $(LANE_STARTS:%=bench/lane_start/%.ic)
	-LANE_WRITE_START=1 signoff sim signoff/lane.toml lane soa --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/lane-start
	-LANE_WRITE_START=1 signoff sim signoff/lane.toml lane_swapped --corner tt --out build/lane-start-swapped
	@for name in $(LANE_STARTS); do test -f bench/lane_start/$$name.ic || { echo "bench/lane_start/$$name.ic was not written"; exit 1; }; done

# starting guesses for the lane and SOA benches at 25 C, after any change to a block
blocks:
	@for bench in $(BLOCK_BENCHES); do signoff sim signoff/lane.toml $$bench --corner $(CORNER) || exit 1; done

corners:
	signoff sim signoff/lane.toml lane rl trim soa --corner tt,ss_hot,ss_cold,ff_cold

# Crossed corners live outside signoff/*.toml, so CI never runs them. Two benches run at a time.
crossed:
	signoff sim signoff/crossed/lane_crossed.toml $(CROSSED_BENCHES) -j 2 --out build/signoff/crossed \
	  | tee build/crossed.log

# logic and the model
RTL := $(sort $(wildcard rtl/*.sv))
MODEL_SOURCES := $(sort $(wildcard model/*.sv))
VERILATOR_JOBS ?= 2

model: build/model/Vtb_top

build/model/Vtb_top: tb/tb_top.sv $(RTL) $(MODEL_SOURCES)
	@test -n "$(MODEL_SOURCES)" || { echo "model/rx_model.sv is missing"; exit 1; }
	@mkdir -p build/model
	verilator --binary --timing -j $(VERILATOR_JOBS) -Wno-fatal --top-module tb_top \
	  -Mdir build/model -o Vtb_top tb/tb_top.sv $(RTL) $(MODEL_SOURCES)

logic: model
	signoff sim signoff/lane.toml logic --corner tt

# the cases with unequal clock-path and half-bound skew alone, failing unless both pass
logic-r1: model
	@mkdir -p build/logic-r1
	SIGNOFF_DIR=build/logic-r1 $(PYTHON) tb/run_cases.py --only skew_c_pos_d_neg skew_c_neg_d_pos | tee build/logic-r1/run.log
	@grep -q '^failed_cases = 0$$' build/logic-r1/run.log

# codes during the model bench's training at tt, without mismatch and on a seed whose trim moves
# The samples run from seed 1, so seeds 1 to 3 run as well.
TRAINING_SEED := 4
TRAINING_RUNS := build/training-trace/spec/model

training-trace: model
	signoff sim signoff/lane.toml model --corner tt --samples $(TRAINING_SEED) -j 2 --out build/training-trace
	$(PYTHON) bench/plot_training.py doc/plots/training_trace.png \
	  --trace $(TRAINING_RUNS)/tt/train_trace.csv "model bench, tt, no mismatch, extracted dfe_half" \
	  --trace $(TRAINING_RUNS)/tt_sample_$(TRAINING_SEED)/train_trace.csv \
	  "model bench, tt, mismatch seed $(TRAINING_SEED), extracted dfe_half"

# drawn dfe_half: the script needs the klayout module and the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/dfe_half.py build/gds/dfe_half.gds

# Magic's extraction with each MOS transistor's fingers merged back into one device, which the
# lane, skew and SOA benches simulate (the split fingers cost 1.6 times the CPU in the tt lane)
extract: layout
	signoff extract layout/extract.toml dfe_half
	$(PYTHON) layout/extraction.py build/extracted/dfe_half.spice build/extracted/dfe_half_merged.spice blocks/dfe_half.sp

layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/dfe_half.gds doc/plots/dfe_half_layout.png

synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c tb/synth.tcl

clean:
	rm -rf build spec
