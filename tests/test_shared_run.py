# ----------------------------------------------------------------------------
# test_shared_run.py    Density records read by other benches
# ----------------------------------------------------------------------------

import os

import pytest

from lulvox import shared_run

HEADER = """* tt xfs=0.5
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.1
.param xfs=0.5
"""

CORE = """.subckt lulvox_core IN OUT VDD VSS
R1 IN OUT 1k
.ends lulvox_core
"""

OTHER = """.subckt lulvox_clkdet CLK GOOD VDDD VSS
R1 CLK GOOD 1k
.ends lulvox_clkdet
"""


# ---------------------------------------------------------------- fixtures
def density_run(top, level="0.5", header=HEADER, core=CORE, finished=True):
    folder = top / "spec/density" / f"tt_xfs_{level}"
    folder.mkdir(parents=True)
    deck = header.replace("* tt xfs=0.5", "* run at tt, 1.1 V, 27 C").replace("xfs=0.5", f"xfs={level}")
    (folder / "run.sp").write_text(deck + ".include cells.spice\n.param xfs=0 run_at=10n\n")
    (folder / "cells.spice").write_text(core + OTHER)
    if finished:
        (folder / "density.data").write_text("time v(bs)\n0 0\n")
        (folder / "run.log").write_text("Total analysis time (seconds) = 500\n")
    return folder


@pytest.fixture
def bench(tmp_path, monkeypatch):
    here = tmp_path / "spec/efficiency/tt"
    here.mkdir(parents=True)
    (here / "header.spice").write_text(HEADER)
    (here / "cells.spice").write_text(CORE)
    monkeypatch.setenv("SIGNOFF_DIR", str(here))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(here / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(here / "cells.spice"))
    return tmp_path


def record(level=0.5):
    return shared_run.density_record(level, poll_s=0, queued_s=0)


# ---------------------------------------------------------------- cases
def test_a_finished_run_of_the_same_circuit_serves(bench):
    folder = density_run(bench)
    assert record() == folder / "density.data"


def test_negative_level_names_its_folder(bench):
    folder = density_run(bench, level="-0.5")
    assert record(-0.5) == folder / "density.data"


def test_another_corner_header_refused(bench):
    density_run(bench, header=HEADER.replace("mos_tt", "mos_ss"))
    with pytest.raises(shared_run.SharedRunError, match="header"):
        record()


def test_another_core_refused(bench):
    density_run(bench, core=CORE.replace("1k", "1.1k"))
    with pytest.raises(shared_run.SharedRunError, match="lulvox_core"):
        record()


def test_another_level_refused(bench):
    folder = density_run(bench)
    text = (folder / "run.sp").read_text().replace(".param xfs=0.5", ".param xfs=0.0")
    (folder / "run.sp").write_text(text)
    with pytest.raises(shared_run.SharedRunError, match="FS"):
        record()


def test_a_run_older_than_its_deck_refused(bench):
    folder = density_run(bench)
    os.utime(folder / "run.sp", (0, 0))
    with pytest.raises(shared_run.SharedRunError, match="changed"):
        record()


def test_a_run_that_stopped_without_record_fails(bench):
    density_run(bench, finished=False)
    with pytest.raises(shared_run.SharedRunError, match="ended without a record"):
        record()


def test_no_density_run_fails(bench):
    with pytest.raises(shared_run.SharedRunError, match="no density run"):
        record()


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(shared_run.SharedRunError):
        record()
