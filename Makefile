# ----------------------------------------------------------------------------
# Makefile    Lulvox benches, sign-off and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lulvox.toml
SIM     := signoff sim $(CONFIG)

.PHONY: all typical signoff crossings test trim-sweep plots spectrum sndr-sweep cell-sweep layout layout-plot seq-vvp flow powerup receiver-open core-parts run-table clean

all: test signoff

# ---------------------------------------------------------------- whole circuit at typical
# The efficiency bench reads the density run at +0.5 FS of the same folder.
typical: seq-vvp
	$(SIM) density --corner tt --at xfs=-0.5,0 --samples 0 -j 2 --out build/typical/density
	$(SIM) density efficiency --corner tt --at xfs=0.5 --samples 0 --out build/typical/efficiency
	$(SIM) core_current --corner tt --out build/typical/core_current
	@$(PYTHON) scripts/results_table.py --measured-only --values \
	  $(foreach run,density efficiency core_current,build/typical/$(run)/spec/values.csv)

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

# Power-up run with the coupling capacitor fitted, about two hours on one core
powerup: seq-vvp layout
	$(SIM) powerup --corner tt --out build/powerup
	$(PYTHON) -m lulvox.measure powerup --data build/powerup/spec/powerup/tt/powerup.data --plot doc/plots/powerup.png

# Receiver current of the output stage driven open-loop by the model's
# bitstream, every corner, about 10 minutes a corner on one core
receiver-open: seq-vvp layout
	$(SIM) receiver --out build/receiver_open

# Core current of each block at tt, 0 FS, on the schematic, about 2 minutes
core-parts: seq-vvp
	$(SIM) core_parts --corner tt --schematic --out build/core_parts

# CPU time of every transistor run of the last make signoff, for the
# datasheet's run table
run-table:
	$(PYTHON) scripts/run_table.py build/signoff/lulvox --rst doc/run_table.rst

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- datasheet plots
# Trim search at tt, slow, fast, sf and fs, two corners at once and four
# codes of each at once. Writes doc/trim_sweep.csv and, with matplotlib, its
# plot.
trim-sweep:
	$(PYTHON) scripts/trim_sweep.py

# Needs matplotlib and a make signoff run
plots:
	$(PYTHON) scripts/plots.py

# ---------------------------------------------------------------- loop model long records
# Both run the model at the parameters of model-bench runs, made first where
# missing, and need matplotlib for their plots
CORNERS      := tt slow fast sf fs
MODEL_RUNS   := build/model_runs
MODEL_PARAMS := $(MODEL_RUNS)/tt.params

$(MODEL_RUNS)/%.params:
	$(SIM) model --corner $* --out $(MODEL_RUNS)/$*
	cp $(MODEL_RUNS)/$*/spec/model/$*/model.params $@

# 2^20 clocks at -6 and at -40 dBFS, 991.8 Hz on bin 104, about 4 minutes each
spectrum: $(MODEL_PARAMS)
	$(PYTHON) -m lulvox.model spectrum --params $(MODEL_PARAMS) --clocks 1048576 --tone-bin 104 \
	  --output build/model_records/spectrum.txt --plot doc/plots/output_spectrum.png
	$(PYTHON) -m lulvox.model spectrum --params $(MODEL_PARAMS) --clocks 1048576 --tone-bin 104 --level -40 \
	  --output build/model_records/spectrum_40.txt --plot doc/plots/output_spectrum_40.png

# -60 to 0 dBFS at every corner, 131072 clocks a level, about 5 minutes a corner
sndr-sweep: $(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner).params)
	$(PYTHON) -m lulvox.model sweep $(foreach corner,$(CORNERS),--params $(corner)=$(MODEL_RUNS)/$(corner).params) \
	  --table doc/sndr_sweep.csv --plot doc/plots/sndr_level.png

# -6 dBFS with the supplies on a cell of 0 to 10 ohm, every corner, about 9 minutes
cell-sweep: $(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner).params)
	$(PYTHON) -m lulvox.model cells $(foreach corner,$(CORNERS),--params $(corner)=$(MODEL_RUNS)/$(corner).params) \
	  --table doc/cell_sweep.csv

# Receiver current at -6 dBFS on the 10 ohm cell with VDD filtered, against a
# ground of 0 to 1 ohm shared with the source, every corner, about 18 minutes
.PHONY: ground-sweep
ground-sweep: $(foreach corner,$(CORNERS),$(MODEL_RUNS)/$(corner).params)
	$(PYTHON) -m lulvox.model grounds $(foreach corner,$(CORNERS),--params $(corner)=$(MODEL_RUNS)/$(corner).params) \
	  --table doc/ground_sweep.csv

# ---------------------------------------------------------------- core layout
# PYTHON_EXE names a Python with the klayout module and the kit's PCells
# The kit's PCell library writes fixed file names into the temporary folder,
# so each drawing gets a folder of its own and builds may run side by side.
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	@mkdir -p build/tmp
	tmp=$$(mktemp -d -p build/tmp) && TMPDIR=$$PWD/$$tmp $(PYTHON_EXE) scripts/draw_core.py; \
	  status=$$?; rm -rf $$tmp; exit $$status

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_core.py

clean:
	rm -rf build
