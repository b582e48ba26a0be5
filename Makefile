# ----------------------------------------------------------------------------
# Makefile    Lulvox benches, sign-off and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lulvox.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all typical signoff test crossings plots clean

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

clean:
	rm -rf build
