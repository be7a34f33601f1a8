# CALIBRATION LOGIC
# Verilator bench of turnip_cal around the channel model, and the Icarus reset test
VERILATOR ?= verilator
LOGIC_DIR := build/logic
LOGIC_SOURCES := rtl/turnip_cal.sv model/turnip_model.sv benches/logic/turnip_bench.sv

.PHONY: logic logic-build logic-run reset reset-run

logic-build: $(LOGIC_DIR)/turnip_bench

# -O3 without -march=native, so the binary runs on any machine that builds it. Registers
# without a reset start at 0, or at a power-up state drawn from N with
# +verilator+rand+reset+2 +verilator+seed+N.
$(LOGIC_DIR)/turnip_bench: $(LOGIC_SOURCES) mk/logic.mk
	mkdir -p $(LOGIC_DIR)
	$(VERILATOR) --binary --timing --timescale 1ps/1fs -O3 -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
	  --x-assign unique --x-initial unique \
	  --top-module turnip_bench --Mdir $(LOGIC_DIR)/obj -o $(CURDIR)/$@ \
	  -CFLAGS -O2 $(LOGIC_SOURCES) > $(LOGIC_DIR)/build.log 2>&1 \
	  || { tail -30 $(LOGIC_DIR)/build.log; exit 1; }

logic: logic-run

# The cases, and periodic hits every 50 ppm out to 300 ppm from simple fractions of 625 MHz
logic-run: logic-build
	bash benches/logic/run_cases.sh $(LOGIC_DIR)/turnip_bench tests/cases/logic 50

reset: reset-run

reset-run:
	bash benches/reset/run_reset.sh

# HIT SWEEP
# The periodic hits every 5 ppm, at the three corners; not part of sign-off. Outcomes go
# to build/hit_sweep.
SWEEP_JOBS ?= 2

.PHONY: hit-sweep
hit-sweep: logic-build
	python3 benches/logic/hit_sweep.py --bench $(LOGIC_DIR)/turnip_bench --step-ppm 5 \
	  --jobs $(SWEEP_JOBS) --out build/hit_sweep

# MODEL SEEDS
# 200 mismatch draws of each corner's parameter set calibrated in the trim mode; not part
# of sign-off. Per-bin error quantiles go to build/model_seeds.
SEED_SAMPLES ?= 200

.PHONY: model-seeds
model-seeds: logic-build venv
	for corner in tt slow_cold fast_hot; do \
	  $(PYTHON) benches/logic/model_seeds.py --corner $$corner --samples $(SEED_SAMPLES) \
	    --jobs 2 --out build/model_seeds || exit 1; \
	done
