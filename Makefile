# ==============================================================================
# Makefile    Build, test and sign-off targets for satloop
# ==============================================================================
PYTHON       ?= python3
CONFIG       := signoff/satloop.toml
CORNER       ?= tt
SIMDIR        = build/signoff/satloop.sim
RING_NETLIST  = build/ring/ring.spice

.PHONY: deps test layout ring-netlist layout-plot lock signoff sizing blocks model tran10 timing-run loop-full crossing logic relock relock-all relock-plot crossings range-hot block-crossings power-up sizing-corners noise-plot tuning-plot flow clean

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# ------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/ring.gds

build/gds/ring.gds: layout/ring.py
	$(KLAYOUT_PYTHON) layout/ring.py $@

# The extraction comes from the drawn ring's configuration, and fails where
# the layout does not match spice/ring.sp. Every target that simulates the
# loop depends on it, so a fresh clone draws and extracts the ring first.
ring-netlist: $(RING_NETLIST)

$(RING_NETLIST): build/gds/ring.gds spice/ring.sp layout/netlist.py
	signoff extract signoff/ring.toml ring
	$(PYTHON) layout/netlist.py build/extracted/ring.spice spice/ring.sp $@

layout-plot: build/gds/ring.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/ring.gds doc/img/ring_layout.png

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

signoff: $(RING_NETLIST)
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
# The plot is drawn whatever the rows' verdict, and fails only where the run
# left no trajectory. The sign-off keeps a bench's output in its command.log, so
# the simulations' start and end lines are followed there. A background job
# ignores Ctrl-C, so an interrupt or a SIGTERM is passed on to it as SIGTERM.
# The follower runs in the background as well, because the shell takes a trap
# only after its foreground command ends, while wait returns at once.
LOCK_LOG = $(SIMDIR).loop/spec/loop/$(CORNER)/command.log

lock: deps $(RING_NETLIST)
	@rm -f $(LOCK_LOG); \
	signoff sim $(CONFIG) loop --corner $(CORNER) & sim=$$!; \
	trap 'kill $$sim 2>/dev/null; wait $$sim; exit 130' INT; \
	trap 'kill $$sim 2>/dev/null; wait $$sim; exit 143' TERM; \
	tail -n +1 -F --pid=$$sim $(LOCK_LOG) 2>/dev/null | grep --line-buffered -E '^[0-9:]{8} ngspice ' & \
	wait $$sim || echo "lock: signoff sim ended with exit $$?"; \
	wait
	$(PYTHON) benches/plot_lock.py $(SIMDIR).loop/spec/loop/$(CORNER)/settle_n20.csv doc/img/lock_transient.png $(CORNER)

blocks: $(RING_NETLIST)
	signoff sim $(CONFIG) blocks --corner $(CORNER)

model: $(RING_NETLIST)
	signoff sim $(CONFIG) model --corner $(CORNER)

tran10: $(RING_NETLIST)
	signoff sim $(CONFIG) tran10 --corner $(CORNER)

sizing: deps
	$(PYTHON) -m model.sizing

# after `make model` at tt, ss and ff
sizing-corners: deps
	$(PYTHON) -m model.sizing $(foreach c,tt ss ff,$(SIMDIR).model/spec/model/$(c)/fit.json)

timing-run: $(RING_NETLIST)
	signoff sim benches/extra.toml timing --corner tt

loop-full: $(RING_NETLIST)
	signoff sim benches/extra.toml loop_full --corner tt

crossing: $(RING_NETLIST)
	signoff sim benches/extra.toml blocks --corner ss_cold

# ------------------------------------------------------------------------------
# logic around the plant
# ------------------------------------------------------------------------------
# LADDER may also name the fit.json of a model run
LADDER ?= tests/cases/ladder_$(CORNER).json

logic: deps
	$(PYTHON) benches/logic.py

relock: deps
	$(PYTHON) benches/relock.py $(LADDER) --workdir build/relock_$(CORNER)

relock-all: deps
	$(PYTHON) benches/relock.py $(LADDER) --all --workdir build/relock_all_$(CORNER)

# after `make model` at tt, ss and ff; RELOCK_WALKS may name the walks that
# benches/relock.py --all wrote from each corner's fit.json instead
RELOCK_WALKS ?= $(foreach c,tt ss ff,$(SIMDIR).model/spec/model/$(c)/relock/relock_all_steps.json)

relock-plot: deps
	$(PYTHON) benches/plot_relock.py $(RELOCK_WALKS) doc/img/relock_steps.png

# one crossing at a time, each in its own folder; a failing one does not stop the rest
CROSSINGS := ss_cold ff_hot_low ff_hot ss_bcs ff_wcs

crossings: $(RING_NETLIST)
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/extra.toml blocks --corner $$corner --out build/signoff/crossing_$$corner || status=1; \
	done; exit $$status

# every row of benches/extra.toml: range and band overlap (blocks) and the
# cold start (model) fast and hot at both supply ends, and the relock from
# several N = 12 states (model) at ss
range-hot: $(RING_NETLIST)
	signoff run benches/extra.toml --only spec

# ------------------------------------------------------------------------------
# block benches at the crossings, one run at a time
# ------------------------------------------------------------------------------
# Each run gets its own folder, because the sign-off empties a run's folder
# before it starts.
BLOCK_BENCHES := pfd pump dac spine bias divider

block-crossings: $(RING_NETLIST)
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/extra.toml $$bench --corner $$corner --samples 0 \
	      --out build/signoff/crossing_$${corner}_$$bench || status=1; \
	  done; \
	done; \
	exit $$status

# bias settling after supply ramps of 1 us to 1 ms, at the sign-off corners
# and the crossings, for the time rst_n must stay low after power-up
power-up: $(RING_NETLIST)
	@status=0; \
	for corner in tt ss ff $(CROSSINGS); do \
	  signoff sim benches/extra.toml powerup --corner $$corner \
	    --out build/powerup/$$corner || status=1; \
	done; \
	exit $$status

noise-plot: deps $(RING_NETLIST)
	signoff sim $(CONFIG) model --corner ss
	$(PYTHON) benches/plot_noise.py $(SIMDIR).model/spec/model/ss/phase_noise_n20.txt doc/img/phase_noise_ss.png ss

# ------------------------------------------------------------------------------
# logic's physical flow
# ------------------------------------------------------------------------------
# The routed logic lands in build/flow. The bench `python3 benches/flow.py` runs
# the same flow afresh and times it at the slow and fast corners.
flow:
	bash flow/run.sh

# Every band over nine fine codes at the coarse level the blocks bench finds,
# with vp at vbp, at tt, ss and ff on the extracted ring. The committed
# doc/img/tuning_curves.png was drawn from this target's run on commit e7ba187.
TUNING_CORNERS := tt ss ff

tuning-plot: deps $(RING_NETLIST)
	status=0; for corner in $(TUNING_CORNERS); do \
	  signoff sim benches/extra.toml tuning --corner $$corner --out build/tuning/$$corner || status=1; \
	done; \
	$(PYTHON) benches/plot_tuning.py doc/img/tuning_curves.png \
	  $(foreach c,$(TUNING_CORNERS),build/tuning/$(c)/spec/tuning/$(c)/tuning.csv) && exit $$status

clean:
	rm -rf build
