# ----------------------------------------------------------------------------
# Makefile    Lulvox benches, sign-off and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lulvox.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all typical signoff crossings test trim-sweep plots layout layout-plot clean

all: test signoff

# ---------------------------------------------------------------- whole circuit at typical
typical:
	$(SIM) density --corner tt --at xfs=-0.5,0,0.5 --samples 0 -j 3
	$(SIM) efficiency --corner tt
	$(SIM) core_current --corner tt
	@$(PYTHON) scripts/results_table.py --measured-only --values \
	  $(foreach bench,density efficiency core_current,build/signoff/lulvox.sim.$(bench)/spec/values.csv)

# ---------------------------------------------------------------- sign-off, every corner
signoff: layout
	signoff run signoff/lulvox_core.toml
	signoff run $(CONFIG)

# ---------------------------------------------------------------- crossings outside CI
# About an hour at two workers, one core each
crossings:
	$(PYTHON) scripts/crossings.py

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- datasheet plots
# Trim search at tt, slow, fast, sf and fs, two corners at once (about 25
# minutes). Writes doc/trim_sweep.csv and, with matplotlib, its plot.
trim-sweep:
	$(PYTHON) scripts/trim_sweep.py

# Needs matplotlib and a make signoff run
plots:
	$(PYTHON) scripts/plots.py

# ---------------------------------------------------------------- core layout
# PYTHON_EXE names a Python with the klayout module and the kit's PCells
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) scripts/draw_core.py

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_core.py

clean:
	rm -rf build
