# ----------------------------------------------------------------------------
# test_vdd_good.py    Known-answer tests of the VDD-good figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from lulvox import vdd_good
from lulvox.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.1
RAMP = 1e-9          # every logic step, rail to rail
FIRST_EDGE = 50e-9
PERIOD = 100e-9
EN_AT = 0.2e-6
RUN_DELAY = 2e-9     # RUN after the edge that ends the hold
STOP = 34e-6

# VDD over VDDD, as in the bench: 0.88 until 4.5 us, up to 1 by 16.5 us,
# flat until 21 us, down to 0.88 by 33 us
PROFILE = ([0.0, 4.5e-6, 16.5e-6, 21e-6, 33e-6, STOP], [0.88, 0.88, 1.0, 1.0, 0.88, 0.88])


# ---------------------------------------------------------------- file writer
def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")


# ---------------------------------------------------------------- record maker
def steps(initial, changes):
    """Waveform that starts at initial and passes the midpoint of each step
    to level at the instant given."""
    times, levels = [0.0], [initial]
    for at, level in sorted(changes, key=lambda change: change[0]):
        times += [at - RAMP / 2, at + RAMP / 2]
        levels += [levels[-1], level]
    return times, levels


def crossing(ratio, after, falling=False):
    """Instant after which the ramp of PROFILE passes ratio."""
    times, levels = PROFILE
    for (t0, r0), (t1, r1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if t1 > after and r0 != r1 and (r1 < r0) == falling and min(r0, r1) <= ratio <= max(r0, r1):
            return t0 + (ratio - r0) * (t1 - t0) / (r1 - r0)
    raise ValueError("the profile never passes that ratio")


def record(rise=0.95, fall=0.925, hold=34, run_late=0, run_pulse=None, good_extra=(), good=True,
           low_ua=0.37, high_ua=0.38, core_na=0.2, profile=PROFILE, en=True):
    """GOOD passes mid-rail exactly where the ramp passes rise and fall, and
    is high from the start until the first decision, as a latch that the
    operating point left undecided. RUN rises RUN_DELAY after the hold-th
    rising edge after GOOD, and falls with GOOD or run_late clocks later."""
    edges = FIRST_EDGE + PERIOD * np.arange(int((STOP - FIRST_EDGE) / PERIOD) + 1)
    rise_at = crossing(rise, 0.0)
    fall_at = crossing(fall, rise_at, falling=True)

    changes = [(FIRST_EDGE + 3e-9, 0.0)]
    if good:
        changes += [(rise_at, VDD), (fall_at, 0.0)]
    changes += list(good_extra)
    run_at = edges[edges > rise_at][hold - 1] + RUN_DELAY
    run_changes = [(run_at, VDD), (fall_at + 1e-9 + run_late * PERIOD, 0.0)] if good else []
    if run_pulse:
        run_changes += [(run_pulse[0], VDD), (run_pulse[1], 0.0)]

    clock = []
    for edge in edges:
        clock += [(edge, VDD), (edge + PERIOD / 2, 0.0)]
    shapes = {
        "v(clk)": steps(0.0, clock),
        "v(en)": steps(0.0, [(EN_AT, VDD)] if en else []),
        "v(vddgood)": steps(VDD, changes),
        "v(clkgood)": steps(0.0, [(FIRST_EDGE + 4e-9, VDD)]),
        "v(run)": steps(0.0, run_changes),
    }

    corners = [np.array(times) for times, _ in shapes.values()] + [np.array(profile[0])]
    grid = np.linspace(0, STOP, int(round(STOP / 10e-9)) + 1)
    time = np.unique(np.round(np.concatenate([grid] + corners) * 1e13)) / 1e13
    time = time[(time >= 0) & (time <= STOP)]
    table = {"time": time}
    for name, (times, levels) in shapes.items():
        order = np.argsort(np.array(times), kind="stable")
        table[name] = np.interp(time, np.array(times)[order], np.array(levels)[order])
    table["v(vddd)"] = np.full_like(time, VDD)
    table["v(vdd)"] = VDD * np.interp(time, *profile)

    # Detector current, stepping with GOOD, and a clock-rate ripple that
    # averages out over whole clocks
    ripple = 0.2e-6 * np.sin(2 * np.pi * time / PERIOD)
    high = table["v(vddgood)"] > VDD / 2
    table["i(vdddet)"] = -(np.where(high, high_ua, low_ua) * 1e-6 + ripple)
    table["i(vdd)"] = -core_na * 1e-9 + 1e-9 * np.sin(2 * np.pi * time / PERIOD)
    return table


# ---------------------------------------------------------------- known answers
def test_known_answer():
    figures = vdd_good.vdd_good(record(rise=0.95, fall=0.925))
    assert figures["rise_ratio"] == pytest.approx(0.95, abs=1e-5)
    assert figures["fall_ratio"] == pytest.approx(0.925, abs=1e-5)
    assert figures["hysteresis"] == pytest.approx(0.025, abs=2e-5)
    assert figures["run_under_clocks"] == 0
    assert figures["hold_clocks"] == 34
    assert figures["vddd_ua"] == pytest.approx(0.38, abs=1e-4)
    assert figures["vddd_low_ua"] == pytest.approx(0.37, abs=1e-4)
    assert figures["vdd_na"] == pytest.approx(0.2, abs=1e-3)


def test_rise_and_fall_are_told_apart():
    figures = vdd_good.vdd_good(record(rise=0.96, fall=0.91))
    assert figures["rise_ratio"] == pytest.approx(0.96, abs=1e-5)
    assert figures["fall_ratio"] == pytest.approx(0.91, abs=1e-5)
    assert figures["hysteresis"] == pytest.approx(0.05, abs=2e-5)


@pytest.mark.parametrize("hold", [33, 34, 36])
def test_hold_counts_edges_after_good(hold):
    assert vdd_good.vdd_good(record(hold=hold))["hold_clocks"] == hold


def test_core_current_is_a_magnitude():
    assert vdd_good.vdd_good(record(core_na=-3.0))["vdd_na"] == pytest.approx(3.0, abs=1e-3)


# ---------------------------------------------------------------- worst of the two windows
@pytest.mark.parametrize("low, high", [(0.30, 0.45), (0.45, 0.30)])
def test_current_takes_the_larger_window(low, high):
    assert vdd_good.vdd_good(record(low_ua=low, high_ua=high))["vddd_ua"] == pytest.approx(0.45, abs=1e-4)


# ---------------------------------------------------------------- RUN under the thresholds
@pytest.mark.parametrize("late", [1, 3])
def test_run_left_high_after_good_falls(late):
    assert vdd_good.vdd_good(record(run_late=late))["run_under_clocks"] == late


def test_run_pulse_before_good():
    # RUN high over the edges at 8.05, 8.15, 8.25 and 8.35 us
    figures = vdd_good.vdd_good(record(run_pulse=(8.0e-6, 8.4e-6)))
    assert figures["run_under_clocks"] == 4


def test_refuses_run_high_when_good_rises():
    # RUN rises 34 clocks after EN, as with no VDD-good term in the clear
    with pytest.raises(MeasureError, match=r"RUN is already high when GOOD rises, after \d+ clocks high"):
        vdd_good.vdd_good(record(run_pulse=(3.65e-6, 25e-6)))


# ---------------------------------------------------------------- refusals
def test_refuses_chatter():
    extra = [(13e-6, 0.0), (13.2e-6, VDD)]
    with pytest.raises(MeasureError, match="GOOD changes 4 times"):
        vdd_good.vdd_good(record(good_extra=extra))


def test_refuses_good_that_never_rises():
    with pytest.raises(MeasureError, match="GOOD never rises"):
        vdd_good.vdd_good(record(good=False))


def test_refuses_good_that_never_falls():
    table = record()
    table["v(vddgood)"] = np.where(table["time"] > 20e-6, VDD, table["v(vddgood)"])
    with pytest.raises(MeasureError, match="GOOD never falls"):
        vdd_good.vdd_good(table)


def test_refuses_good_high_from_the_start():
    extra = [(FIRST_EDGE + 3.5e-9, VDD), (2e-6, 0.0)]
    with pytest.raises(MeasureError, match="GOOD is already high at the start"):
        vdd_good.vdd_good(record(good_extra=extra))


def test_refuses_good_before_the_ramp():
    profile = ([0.0, 4.5e-6, 16.5e-6, 21e-6, 33e-6, STOP], [0.95, 0.95, 1.0, 1.0, 0.88, 0.88])
    table = record()
    table["v(vdd)"] = VDD * np.interp(table["time"], *profile)
    table["v(vddgood)"] = np.where((table["time"] > 1e-6) & (table["time"] < 25e-6), VDD, 0.0)
    with pytest.raises(MeasureError, match="before VDD ramps"):
        vdd_good.vdd_good(table)


def test_refuses_run_that_never_rises():
    table = record()
    table["v(run)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="RUN never rises"):
        vdd_good.vdd_good(table)


def test_refuses_en_low():
    with pytest.raises(MeasureError, match="EN is low"):
        vdd_good.vdd_good(record(en=False))


def test_refuses_a_current_of_the_wrong_sign():
    table = record()
    table["i(vdddet)"] = -table["i(vdddet)"]
    with pytest.raises(MeasureError, match="draws no current from VDDD"):
        vdd_good.vdd_good(table)


def test_refuses_a_short_plateau():
    profile = ([0.0, 4.5e-6, 16.5e-6, 16.8e-6, 28.8e-6, STOP], [0.88, 0.88, 1.0, 1.0, 0.88, 0.88])
    table = record()
    table["v(vdd)"] = VDD * np.interp(table["time"], *profile)
    with pytest.raises(MeasureError, match="fewer than 10 whole clocks on the plateau"):
        vdd_good.vdd_good(table)


def test_refuses_a_dead_supply():
    table = record()
    table["v(vddd)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no VDDD supply"):
        vdd_good.vdd_good(table)


def test_refuses_a_missing_vector():
    table = record()
    del table["v(vddgood)"]
    with pytest.raises(MeasureError, match=r"no vector v\(vddgood\)"):
        vdd_good.vdd_good(table)


# ---------------------------------------------------------------- command line
def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "vdd_good.data", record(rise=0.95, fall=0.925))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vdd_good.main(["vdd_good"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["rise_ratio = 0.95", "fall_ratio = 0.925"]
    assert "hold_clocks = 34" in lines


@pytest.mark.parametrize("case, message", [
    ("vdd_good_garbled.data", "unreadable line"),
    ("vdd_good_no_clk.data", "no vector v(clk)"),
    ("vdd_good_absent.data", "no such data file"),
])
def test_fails_on_a_bad_file(case, message, capsys):
    assert vdd_good.main(["vdd_good", "--data", str(CASES / case)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error:")
    assert message in out
