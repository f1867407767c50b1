# ==============================================================================
# Makefile    Build, test and sign-off targets for satloop
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/satloop.toml
CORNER  ?= tt
SIMDIR   = build/signoff/satloop.sim

.PHONY: deps test lock signoff sizing sizing-corners blocks tran10 timing-run loop-full crossing clean

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
# The plot is drawn whatever the rows' verdict, and fails only where the run
# left no trajectory.
lock: deps
	-signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py $(SIMDIR).loop/spec/loop/$(CORNER)/settle_n20.csv doc/img/lock_transient.png $(CORNER)

blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

tran10:
	signoff sim $(CONFIG) tran10 --corner $(CORNER)

sizing: deps
	$(PYTHON) -m model.sizing

# after `make blocks` at tt, ss and ff
sizing-corners: deps
	$(PYTHON) -m model.sizing $(foreach c,tt ss ff,$(SIMDIR).blocks/spec/blocks/$(c)/fit.json)

timing-run:
	signoff sim benches/extra.toml timing --corner tt

loop-full:
	signoff sim benches/extra.toml loop_full --corner tt

crossing:
	signoff sim benches/extra.toml blocks --corner ss_cold

clean:
	rm -rf build
