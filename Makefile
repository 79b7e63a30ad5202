# KAHTI build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/kahti.sim
export PYTHONPATH := $(CURDIR)/model

.PHONY: all loop tuning plots test unit signoff behavioural crossings clean

all: loop

# simulate the loop at typical and plot the lock transient
loop:
	$(SIGNOFF) sim signoff/kahti.toml loop --corner typ
	$(PYTHON) doc/plots.py lock $(SIM).loop/spec/loop/typ doc/lock_transient.png

# simulate the bands at typical and plot the tuning curves
tuning:
	$(SIGNOFF) sim signoff/kahti.toml vco --corner typ
	$(PYTHON) doc/plots.py tuning $(SIM).vco/spec/vco/typ doc/tuning_curves.png

plots: loop tuning

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

behavioural:
	cd benches && ngspice -b loop_behavioural.sp

clean:
	rm -rf build
