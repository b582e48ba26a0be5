# ----------------------------------------------------------------------------
# Makefile    Lulvox benches, sign-off and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lulvox.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all typical signoff crossings test trim-sweep plots layout layout-plot seq-vvp flow powerup clean

all: test signoff

# ---------------------------------------------------------------- whole circuit at typical
typical: seq-vvp
	$(SIM) density --corner tt --at xfs=-0.5,0,0.5 --samples 0 -j 3
	$(SIM) efficiency --corner tt
	$(SIM) core_current --corner tt
	@$(PYTHON) scripts/results_table.py --measured-only --values \
	  $(foreach bench,density efficiency core_current,build/signoff/lulvox.sim.$(bench)/spec/values.csv)

# ---------------------------------------------------------------- sign-off, every corner
signoff: layout seq-vvp
	signoff run signoff/lulvox_core.toml
	signoff run $(CONFIG)

# ---------------------------------------------------------------- crossings outside CI
# About an hour at two workers, one core each
crossings:
	$(PYTHON) scripts/crossings.py

# ---------------------------------------------------------------- sequencer
# The whole-circuit benches run lulvox_seq's RTL in Icarus through d_cosim
SEQ_VVP := build/seq/lulvox_seq.vvp

seq-vvp: $(SEQ_VVP)

$(SEQ_VVP): rtl/lulvox_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Stock ORFS flow of the sequencer, under build/flow
flow:
	scripts/flow.sh

# Power-up run with the coupling capacitor fitted, about 90 minutes on one core
powerup: seq-vvp layout
	$(SIM) powerup --corner tt --out build/powerup
	$(PYTHON) -m lulvox.measure powerup --data build/powerup/spec/powerup/tt/powerup.data --plot doc/plots/powerup.png

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- datasheet plots
# Block-level trim sweep at typical, every code from the same reset and bitstream
trim-sweep:
	$(SIM) output_stage --corner tt --at code=0,1,2,3,5,7,9,11,13,15 -j 5

# Needs matplotlib, a make signoff run and a trim sweep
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
