# ----------------------------------------------------------------------------
# Makefile    Lulvox benches, sign-off and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lulvox.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all typical signoff test trim-sweep plots clean

all: test signoff

# ---------------------------------------------------------------- whole circuit at typical
typical:
	$(SIM) density --corner tt --at xfs=-0.5,0,0.5
	$(SIM) efficiency --corner tt
	$(SIM) core_current --corner tt
	@cat build/signoff/lulvox.sim.core_current/spec/table.md

# ---------------------------------------------------------------- sign-off, every corner
signoff:
	signoff run $(CONFIG)

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- datasheet plots
# Block-level trim sweep at typical, every code from the same reset and bitstream
trim-sweep:
	$(SIM) output_stage --corner tt --at code=0,1,2,3,5,7,9,11,13,15

# Needs matplotlib, a make signoff run and a trim sweep
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
