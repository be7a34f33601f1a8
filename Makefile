# TURNIP channel: benches, tests and sign-off

SIGNOFF ?= signoff
VENV := build/venv
PYTHON ?= $(VENV)/bin/python

# Bench posts run as python3, so the venv comes first for every target
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/turnip.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 4

.PHONY: all venv sweep sweep-duty cell jitter blocks bias-settle crossings test signoff pending check clean

all: sweep

# PYTHON PACKAGES
# A venv of its own, so the main job runs on a fresh machine with the system's python3
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test,plot]"
	touch $@

# MAIN JOB
# Channel sweep at one corner with the hand-set codes: bin edges and a plot, printed
# even when a row is missed; the exit status still reports the miss
sweep: venv
	$(PYTHON) benches/sweep_job.py --corner $(CORNER)

# Hit high for 40 and 60 % of its period, at slow_cold
sweep-duty: venv
	$(SIGNOFF) sim $(CONFIG) sweep --corner slow_cold --at hit_duty=0.4,0.6

cell jitter: venv
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# BLOCK BENCHES
# Sense flop and hit tree alone, at the three corners; not part of sign-off
blocks: venv
	for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim benches/blocks.toml flop --corner $$corner || exit 1; \
	  $(SIGNOFF) sim benches/blocks.toml hit_tree --corner $$corner || exit 1; \
	done

# Bias start-up at slow_cold: ibias switched on at t = 0, settling of vbp and vbc
bias-settle: venv
	$(SIGNOFF) sim benches/blocks.toml bias_settle --corner slow_cold

# Mismatch at tt and slow_cold with fixed seeds: DAC steps over 32 samples, slice delay
# over 16 and the sense flop's offset with the slice's edges over 12; not part of
# sign-off. Figures go to build/mismatch/figures.md.
.PHONY: mismatch
mismatch: venv
	for corner in tt slow_cold; do \
	  $(SIGNOFF) sim -j $(JOBS) benches/mismatch.toml dac_mismatch --corner $$corner --samples 32 \
	    --out build/mismatch/dac_$$corner || exit 1; \
	  $(SIGNOFF) sim -j $(JOBS) benches/mismatch.toml slice_mismatch --corner $$corner --samples 16 \
	    --out build/mismatch/slice_$$corner || exit 1; \
	  $(SIGNOFF) sim -j $(JOBS) benches/mismatch.toml flop_offset --corner $$corner --samples 12 \
	    --at window_runs=0 --out build/mismatch/flop_$$corner || exit 1; \
	done
	$(PYTHON) benches/mismatch_post.py build/mismatch > build/mismatch/figures.md
	@cat build/mismatch/figures.md

# POWER BY BLOCK
# The channel with a supply for each block, at the three corners; not part of sign-off
.PHONY: power
power: venv extract
	PYTHONPATH=$(CURDIR) python3 -m turnip.power_split circuits/turnip_channel.sp build/power/turnip_channel_split.sp
	$(SIGNOFF) sim benches/power.toml power --corner tt,slow_cold,fast_hot -j 3 --out build/power/runs

# CHANNEL EDGES
# The channel at tt with the hit stepped 1 ps across each edge in the running state, and
# the cell bench at tt, whose decision delays the edge post compares with the edges;
# not part of sign-off. Runs in build/edges.
.PHONY: edges
edges: venv
	$(SIGNOFF) sim $(CONFIG) cell --corner tt --at hand_anchors=1 --out build/edges/cell
	$(SIGNOFF) sim benches/edges.toml edges --corner tt --out build/edges/channel

# CROSSED CORNERS
# Each block's shortest bench at the crossings of process, supply, temperature and
# passives in benches/crossings.toml; results in build/crossings, recorded in doc/
CROSSINGS := ff_hot_low,ss_cold_high,ss_hot_low,sf_cold_low,fs_cold_low,ss_cold_fast_rc,ff_hot_slow_rc
crossings: venv extract
	$(SIGNOFF) sim benches/crossings.toml slice op pins flop hit_tree --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/crossings

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv extract logic-build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

# CALIBRATION LOGIC, MODEL, TRIM AND FLOW
include $(wildcard mk/*.mk)

clean:
	rm -rf build

# SLICE LAYOUT
# Magic draws the slice from the kit's device generators into build/layout
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout extract layout-png

layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/turnip_slice.tcl < /dev/null

# Magic's extraction of the drawn slice, matched against its schematic, then its parallel
# fingers folded into instances with m; the channel benches simulate the folded netlist
extract: layout
	$(SIGNOFF) extract layout/extract.toml turnip_slice --out build/signoff/extract --to build/extracted
	PYTHONPATH=$(CURDIR) python3 -m turnip.extract build/extracted/turnip_slice.spice build/extracted/turnip_slice.folded.spice

layout-png: layout
	$(KLAYOUT_PYTHON) doc/layout.py build/layout/turnip_slice.gds doc/slice_layout.png
