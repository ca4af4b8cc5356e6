IVERILOG ?= iverilog
VVP ?= vvp

YOSYS ?= yosys
PYTHON ?= python3

CONTROL_RTL := rtl/okerep_control.sv
CONTROL_GATES := build/okerep_control_gates.sp

.PHONY: gates logic

# okerep_control as XSPICE gates, included by cells/controller.sp
gates: $(CONTROL_GATES)

build/okerep_control.json: $(CONTROL_RTL) rtl/okerep_control.ys
	mkdir -p build
	$(YOSYS) -q -l build/okerep_control_yosys.log rtl/okerep_control.ys

$(CONTROL_GATES): build/okerep_control.json rtl/write_xspice.py
	$(PYTHON) rtl/write_xspice.py $< $@

logic: build/logic/okerep_control_tb.vvp build/logic/okerep_reset_tb.vvp
	$(VVP) -n build/logic/okerep_control_tb.vvp
	$(VVP) -n build/logic/okerep_reset_tb.vvp

build/logic/okerep_control_tb.vvp: $(CONTROL_RTL) tests/logic/okerep_slices.sv tests/logic/okerep_control_tb.sv
	mkdir -p build/logic
	$(IVERILOG) -g2012 -s okerep_control_tb -o $@ $^

build/logic/okerep_reset_tb.vvp: $(CONTROL_RTL) tests/logic/okerep_reset_tb.sv
	mkdir -p build/logic
	$(IVERILOG) -g2012 -s okerep_reset_tb -o $@ $^

.PHONY: all stimulus stimulus-check test pytest regulation null crossed regulation-mismatch offset-mc

all: gates stimulus-check

# MDAC stimulus and bench timing; the generated files are committed
stimulus:
	python3 tests/cases/make_stimulus.py

stimulus-check:
	python3 tests/cases/make_stimulus.py --check

test: gates stimulus-check logic pytest

# python3 on the PATH may lack pytest, so the runner finds or installs one
pytest:
	tests/run_pytest.sh tests

# main regulation bench at the typical corner
regulation: gates
	signoff sim signoff/okerep.toml regulation --corner tt

# Comparator null with mismatch, 16 fixed-seed samples at one corner, as CI runs
# it at tt, ss_cold and ss_hot
CORNER ?= tt
null: gates
	signoff sim signoff/okerep.toml null --corner $(CORNER) --samples 16

# Block benches at the crossed corners (benches/crossed_corners.toml), outside
# CI. The whole set is 54 runs, most of the time in trim; CROSSED=ff_hot runs one
# crossing. Runs land in build/crossed/make, which each run empties first.
CROSSED_CORNERS := ss_cold,ff_hot_low_supply,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low_rc,ff_cold_high_rc
CROSSED ?= $(CROSSED_CORNERS)
CROSSED_BENCHES ?= packet switches precharge resolve pairs trim
crossed:
	signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j 2 --out build/crossed/make

# Regulation with mismatch at ss_cold, four fixed-seed samples that each null themselves, at the
# settings that converge a mismatched comparator, outside CI (results in
# doc/regulation_mismatch.md)
regulation-mismatch: gates
	signoff sim benches/regulation_mismatch.toml regulation --corner ss_cold --samples 4 -j 2 --out build/regulation_mismatch

# Comparator offsets, eight copies of each type a sample, four samples at one corner, outside CI
offset-mc:
	signoff sim benches/offset_mc.toml offset_mc --corner $(CORNER) --samples 4 -j 2 --out build/offset_mc

# Controller sign-off as signoff runs it: the Icarus bench and reset test, then the stock
# OpenROAD flow (about two minutes on two cores, in build/flow)
.PHONY: logic-bench flow
logic-bench:
	$(PYTHON) measure/logic_bench.py

flow:
	NUM_CORES=2 flow/okerep_control/run_flow.sh

.PHONY: model agreement

# Real-number model: its block runs, start-up and noisy run at one corner
model:
	signoff sim signoff/okerep.toml model --corner $(CORNER)

# Model against one transistor regulation run at tt, about 35 CPU minutes
agreement: gates
	signoff sim signoff/okerep.toml agreement --corner tt
