# TURNIP channel: benches, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/turnip.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SIM_DIR = build/signoff/turnip.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all sweep sweep-duty cell jitter blocks bias-settle test signoff pending check clean

all: sweep

# MAIN JOB
# Channel sweep at one corner with the hand-set codes, bin edges and a plot
sweep:
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(CORNER)
	SIGNOFF_DIR=$(call SIM_DIR,sweep) SIGNOFF_CORNER=$(CORNER) \
	  $(PYTHON) benches/sweep_post.py --edges --plot build/sweep_codes_$(CORNER).png
	@echo "plot: build/sweep_codes_$(CORNER).png"

# Hit high for 40 and 60 % of its period, at slow_cold
sweep-duty:
	$(SIGNOFF) sim $(CONFIG) sweep --corner slow_cold --at hit_duty=0.4,0.6

cell jitter:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# BLOCK BENCHES
# Sense flop and hit tree alone, at the three corners; not part of sign-off
blocks:
	for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim benches/blocks.toml flop --corner $$corner || exit 1; \
	  $(SIGNOFF) sim benches/blocks.toml hit_tree --corner $$corner || exit 1; \
	done

# Bias start-up at slow_cold: ibias switched on at t = 0, settling of vbp and vbc
bias-settle:
	$(SIGNOFF) sim benches/blocks.toml bias_settle --corner slow_cold

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
