# KAHTI build and test

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/kahti.sim
# Run six simulations at a time. A run's CPU time grows with the number running beside it, and
# CI's budget counts CPU time, while four at a time made signoff/kahti.toml alone take 104 minutes.
SIGNOFF_CORES ?= 6
# signoff prints nothing until a bench ends, so each sim target follows the bench's log as it grows
FOLLOW := bash tools/follow_bench.sh
sim_log = $(SIM).$(1)/spec/$(1)/$(2)/command.log
export PYTHONPATH := $(CURDIR)/model
# one BLAS thread a process, because the benches already run one process a core
export OPENBLAS_NUM_THREADS := 1

.PHONY: all deps loop tuning noise plots logic model noise-corners pn-checks flow lostref crossings freqstep test unit signoff datasheet behavioural layout extracted layout-check layout-plot clean

all: loop

# install the Python packages the scripts and tests import
DEPS := build/deps.stamp
deps: $(DEPS)
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# simulate the loop at typical and plot the lock transient
loop: $(DEPS)
	$(FOLLOW) $(call sim_log,loop,typ) $(SIGNOFF) sim signoff/kahti.toml loop --corner typ
	$(PYTHON) doc/plots.py lock $(SIM).loop/spec/loop/typ doc/lock_transient.png

# simulate the bands at typical and plot the tuning curves
# The vco deck logs no progress of its own, so the list of points that it has finished is followed.
tuning: $(DEPS)
	$(FOLLOW) $(SIM).vco/spec/vco/typ/vco_points.txt $(SIGNOFF) sim signoff/kahti.toml vco --corner typ
	$(PYTHON) doc/plots.py tuning $(SIM).vco/spec/vco/typ doc/tuning_curves.png

# simulate the model at typical and plot its phase noise by source (estimated)
noise: $(DEPS)
	$(FOLLOW) $(call sim_log,model,typ) $(SIGNOFF) sim signoff/kahti.toml model --corner typ
	$(PYTHON) doc/plots.py noise $(SIM).model/spec/model/typ doc/phase_noise.png

plots: loop tuning noise

# draw vco_core and cap_bank in Magic from the kit's generators (GDS in build/layout)
# Magic goes on after a Tcl error, so the old GDS is removed first and each cell's GDS is checked.
layout:
	rm -rf build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null
	test -s build/layout/cap_bank.gds && test -s build/layout/vco_core.gds

# extract the drawn core and merge its fingers for the benches
# Magic writes one device a finger. Each group is merged with m, never ng, because the kit
# divides the outer fringe capacitance by ng.
extracted: layout
	$(SIGNOFF) extract signoff/kahti_vco.toml vco_core cap_bank -D merged=""
	mkdir -p build/merged
	for cell in vco_core cap_bank; do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# DRC, LVS and extraction of the drawn cells
layout-check: extracted
	$(SIGNOFF) run signoff/kahti_vco.toml --only drc,lvs,pex

# plot the drawn core
layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout_png.py build/layout/vco_core.gds vco_core doc/vco_layout.png

# the logic bench alone (cocotb on Icarus around the phase-domain model)
logic: $(DEPS)
	$(FOLLOW) $(call sim_log,logic,typ) $(SIGNOFF) sim signoff/kahti.toml logic

# the logic through the kit's OpenROAD flow (about 4 minutes on two cores, run folder build/flow)
flow: $(DEPS)
	$(FOLLOW) $(call sim_log,flow,typ) $(SIGNOFF) sim signoff/kahti.toml flow

# the transistor loop started in lock with the reference stopped, at typical
lostref: $(DEPS)
	$(FOLLOW) $(call sim_log,lostref,typ) $(SIGNOFF) sim signoff/kahti.toml lostref --corner typ

# the model bench at every corner
model: $(DEPS)
	for corner in typ slow fast; do \
	  $(FOLLOW) $(call sim_log,model,$$corner) $(SIGNOFF) sim signoff/kahti.toml model --corner $$corner || exit 1; \
	done

# the noise parts that CI runs only where a row judges them: pn and the model's jitter at every corner
noise-corners: $(DEPS)
	for corner in typ slow fast; do \
	  KAHTI_NOISE_CORNERS=all $(FOLLOW) $(call sim_log,pn,$$corner) $(SIGNOFF) sim signoff/kahti.toml pn --corner $$corner || exit 1; \
	  KAHTI_NOISE_CORNERS=all $(FOLLOW) $(call sim_log,model,$$corner) $(SIGNOFF) sim signoff/kahti.toml model --corner $$corner || exit 1; \
	done

# the pn bench with its checks of c0 (a steady current after the kicks, and kicks into outp and
# outn in opposition) at the corners where a pn row is judged, outside CI
pn-checks: $(DEPS)
	for corner in typ slow; do \
	  KAHTI_PN_CHECKS=1 $(FOLLOW) $(call sim_log,pn,$$corner) $(SIGNOFF) sim signoff/kahti.toml pn --corner $$corner || exit 1; \
	done

# each block's shortest bench and the loop model at the crossing corners, outside CI; writes doc/crossings.md
crossings: $(DEPS) extracted
	$(PYTHON) crossings/run.py

# the transistor loop on a frequency step from the window's bottom end at slow, against the
# large-signal and linear models, outside CI (about an hour on two cores, on build/merged)
# signoff's summary line shortens a long list of figures, so the bench's own lines are printed after it.
freqstep: $(DEPS)
	$(FOLLOW) build/freqstep/spec/freqstep/slow/command.log $(SIGNOFF) sim steps/kahti_steps.toml freqstep --corner slow --out build/freqstep
	@grep -E '^[a-z0-9_]+ = ' build/freqstep/spec/freqstep/slow/command.log

# the datasheet's tables from the last whole run of signoff/kahti.toml
datasheet: $(DEPS)
	$(PYTHON) doc/datasheet.py build/signoff/kahti

# what CI runs
test: unit signoff

unit: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) extracted
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_CORES) $$config || exit 1; \
	done

behavioural:
	cd benches && ngspice -b loop_behavioural.sp

clean:
	rm -rf build
