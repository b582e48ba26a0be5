# ----------------------------------------------------------------------------
# test_clock_loss.py    Known-answer tests of the clock-loss figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from lulvox import clock_loss
from lulvox.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
RAMP = 1e-9          # every step, rail to rail
HALF = 50e-9
EN_AT = 1e-6
RUN_DELAY = 2e-9     # RUN after the edge that ends the hold
TIMER = 0.03         # timer level while the clock runs, of VDDD
CURRENT = 1.5e-3     # receiver current while the bridge runs


# ---------------------------------------------------------------- file writer
def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")


# ---------------------------------------------------------------- record maker
# The clock runs from 50 ns with a 100 ns period. EN rises at 1 us, and RUN
# rises RUN_DELAY after the en_clocks-th rising edge after it. The loop runs
# for 6 clocks, then each stop in turn ends on a falling edge (clock low) or
# a rising edge (clock high) and lasts its length. The first edge of a
# restart does not count, and RUN rises after the clocks-th rising edge
# after it. CLKGOOD falls good after the last edge and RUN 1 ns later. The
# diagonal that Q selects starts to turn off at off and passes its margin
# 0.75 RAMP later, which is 0.25 ns after the edge's own crossing. The
# receiver current decays to tail_ua by 5 us, with a 10 MHz ring of 50 uA
# that averages out over any 1 us.
def stop(level, q, off=1.0e-6, good=0.9e-6, tail_ua=-3.0, clocks=34, length=11e-6, run_falls=True):
    return dict(level=level, q=q, off=off, good=good, tail_ua=tail_ua, clocks=clocks, length=length,
                run_falls=run_falls)


def four_stops(**changes):
    stops = [stop("low", 1), stop("low", 0), stop("high", 1), stop("high", 0)]
    for key, values in changes.items():
        for one, value in zip(stops, values):
            one[key] = value
    return stops


class Clock:
    def __init__(self):
        self.edges, self.time, self.high = [], HALF, False

    def toggle(self, count=1):
        for _ in range(count):
            self.high = not self.high
            self.edges.append((self.time, self.high))
            self.time += HALF

    def until_rising(self, count, after):
        """Runs until the count-th rising edge after the instant after."""
        seen = 0
        while seen < count:
            self.toggle()
            seen += self.high and self.edges[-1][0] > after
        return self.edges[-1][0]


def steps(initial, changes):
    """Waveform that starts at initial and ramps to each (start, level) in RAMP."""
    times, levels = [0.0], [initial]
    for start, level in sorted(changes, key=lambda change: change[0]):
        times += [start, start + RAMP]
        levels += [levels[-1], level]
    return times, levels


def clock_record(stops, en_clocks=34, tail_s=0.5e-6, dip_at=None):
    clock = Clock()
    run_at = clock.until_rising(en_clocks, EN_AT) + RUN_DELAY
    run, good, q = [(run_at, VDD)], [(HALF + 5e-9, VDD)], []
    gates = {name: [] for name in ("gpa", "gna", "gpb", "gnb")}
    timers = {"low": [], "high": []}
    load_t, load_v = [0.0, run_at], [0.0, 0.0]

    for index, one in enumerate(stops):
        clock.toggle(12)
        if clock.high != (one["level"] == "high"):
            clock.toggle()
        last = clock.edges[-1][0]
        restart = last + one["length"]
        clock.time = restart
        clock.toggle()
        next_run = clock.until_rising(one["clocks"], restart) + RUN_DELAY

        one["restart"] = restart
        if one["run_falls"]:
            run.append((last + (one["good"] or 1e-6) + 1e-9, 0.0))
        run.append((next_run, VDD))
        if one["good"] is not None:
            good += [(last + one["good"], 0.0), (restart + 5e-9, VDD)]
        for name in (("gpa", "gnb") if one["q"] else ("gpb", "gna")):
            on, off = (0.0, VDD) if name.startswith("gp") else (VDD, 0.0)
            gates[name] += [(run_at, on), (last + one["off"], off)]
        if index + 1 < len(stops):
            q.append((restart + 10e-9, VDD * stops[index + 1]["q"]))
        timers[one["level"]].append((last, restart))

        sign = 1 if one["q"] else -1
        tail = one["tail_ua"] * 1e-6
        load_t += [run_at + RAMP, last + one["off"], last + 5e-6, next_run]
        load_v += [sign * CURRENT, sign * CURRENT, tail, tail]
        run_at = next_run
    clock.toggle(8)
    stop_at = clock.time + tail_s

    # Waveforms on a 10 ns grid and every corner
    shapes = {
        "v(clk)": steps(0.0, [(when, VDD if rising else 0.0) for when, rising in clock.edges]),
        "v(en)": steps(0.0, [(EN_AT - RAMP / 2, VDD)]),
        "v(bs)": steps(VDD * (stops[0]["q"] if stops else 1), q),
        "v(xdut.run)": steps(0.0, run),
        "v(xdut.clkgood)": steps(0.0, good + ([(dip_at, 0.0), (dip_at + 2e-9, VDD)] if dip_at else [])),
        "v(xdut.gpa)": steps(VDD, gates["gpa"]),
        "v(xdut.gna)": steps(0.0, gates["gna"]),
        "v(xdut.gpb)": steps(VDD, gates["gpb"]),
        "v(xdut.gnb)": steps(0.0, gates["gnb"]),
    }
    for level, spans in timers.items():
        times, levels = [0.0], [TIMER * VDD]
        for last, restart in spans:
            times += [last, last + 2e-6, restart, restart + 5e-9, restart + HALF]
            levels += [TIMER * VDD, VDD, VDD, 0.0, TIMER * VDD]
        shapes[f"v(xdut.xclkdet.{level})"] = (times + [stop_at], levels + [TIMER * VDD])
    shapes["load"] = (load_t + [stop_at], load_v + [load_v[-1]])

    corners = [np.array(times) for times, _ in shapes.values()]
    time = np.unique(np.round(np.concatenate([np.linspace(0, stop_at, int(round(stop_at / 10e-9)) + 1)] + corners)
                              * 1e13)) / 1e13
    time = time[time <= stop_at]
    table = {"time": time}
    for name, (times, levels) in shapes.items():
        order = np.argsort(np.array(times), kind="stable")
        table[name] = np.interp(time, np.array(times)[order], np.array(levels)[order])
    load = table.pop("load")
    ring = 50e-6 * np.sin(2 * np.pi * 10e6 * time)
    table["v(coil)"] = np.full_like(time, 0.5)
    table["v(outp)"] = 0.5 + 470 * (load + ring)
    table["v(vddd)"] = np.full_like(time, VDD)
    table["v(vddo)"] = np.full_like(time, VDD)
    return table


# ---------------------------------------------------------------- known answers
def test_known_answer():
    stops = four_stops(off=[1.2e-6, 1.0e-6, 1.1e-6, 0.9e-6], good=[1.1e-6, 0.9e-6, 1.0e-6, 0.8e-6],
                       tail_ua=[-3.0, 2.0, 5.0, -4.0])
    figures = clock_loss.clock_loss(clock_record(stops))
    assert figures["off_us"] == pytest.approx(1.20025, abs=1e-6)
    assert figures["load_ua"] == pytest.approx(5.0, abs=1e-3)
    assert figures["restart_clocks"] == 34
    assert figures["en_clocks"] == 34
    assert figures["detector_us"] == pytest.approx(1.1, abs=1e-6)
    assert figures["running_timer_pct"] == pytest.approx(100 * TIMER, abs=1e-9)
    assert figures["stops"] == 4
    assert figures["off_us_low_q0"] == pytest.approx(1.00025, abs=1e-6)
    assert figures["off_us_high_q0"] == pytest.approx(0.90025, abs=1e-6)
    assert figures["load_ua_high_q0"] == pytest.approx(4.0, abs=1e-3)
    assert figures["load_ua_low_q1"] == pytest.approx(3.0, abs=1e-3)


def test_stops_are_told_apart_by_clock_level_and_q():
    # Each case gets its own turn-off, so a swapped level or Q shows
    stops = four_stops(off=[1.1e-6, 1.2e-6, 1.3e-6, 1.4e-6], good=[1.0e-6] * 4)
    figures = clock_loss.clock_loss(clock_record(stops))
    assert [round(figures[f"off_us_{level}_q{q}"], 5) for level, q in clock_loss.CASES] == \
        [1.10025, 1.20025, 1.30025, 1.40025]


@pytest.mark.parametrize("en_clocks, clocks", [(34, 34), (36, 36), (10, 10)])
def test_restart_clocks_leave_out_the_first_edge(en_clocks, clocks):
    # A stop low restarts on a rising edge and a stop high on a falling one,
    # and both count the same
    figures = clock_loss.clock_loss(clock_record(four_stops(clocks=[clocks] * 4), en_clocks=en_clocks))
    assert figures["restart_clocks"] == clocks
    assert figures["en_clocks"] == en_clocks
    assert figures["restart_clocks_low_q1"] == figures["restart_clocks_high_q1"] == clocks


# ---------------------------------------------------------------- worst of the stops
@pytest.mark.parametrize("offs", [[1.0e-6, 2.1e-6, 1.5e-6, 1.2e-6], [1.2e-6, 1.5e-6, 2.1e-6, 1.0e-6]])
def test_off_takes_the_slowest_stop(offs):
    figures = clock_loss.clock_loss(clock_record(four_stops(off=offs)))
    assert figures["off_us"] == pytest.approx(2.10025, abs=1e-6)


@pytest.mark.parametrize("tails", [[1.0, -7.0, 2.0, 0.5], [0.5, 2.0, -7.0, 1.0]])
def test_load_takes_the_largest_magnitude(tails):
    figures = clock_loss.clock_loss(clock_record(four_stops(tail_ua=tails)))
    assert figures["load_ua"] == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("clocks, expected", [
    ([34, 34, 33, 34], 33),
    ([34, 33, 36, 34], 36),
    ([34, 36, 33, 34], 36),
    ([35, 34, 34, 33], 35),
    ([33, 34, 34, 35], 33),
])
def test_restart_takes_the_count_farthest_from_en(clocks, expected):
    figures = clock_loss.clock_loss(clock_record(four_stops(clocks=clocks)))
    assert figures["restart_clocks"] == expected


def test_switches_off_at_the_last_edge():
    # Every switch starts to turn off as the last edge starts
    figures = clock_loss.clock_loss(clock_record(four_stops(off=[0.0] * 4)))
    assert figures["off_us"] == pytest.approx(0.00025, abs=1e-7)


# ---------------------------------------------------------------- refusals
def test_refuses_a_switch_on_at_the_restart():
    with pytest.raises(MeasureError, match="switch is still on when the clock restarts"):
        clock_loss.clock_loss(clock_record(four_stops(off=[1e-6, 12e-6, 1e-6, 1e-6])))


def test_refuses_run_left_high():
    stops = four_stops()
    stops[2]["run_falls"] = False
    with pytest.raises(MeasureError, match="RUN is still high when the clock restarts"):
        clock_loss.clock_loss(clock_record(stops))


def test_refuses_a_record_that_ends_before_run():
    stops = four_stops()
    table = clock_record(stops)
    kept = table["time"] < stops[-1]["restart"] + 1e-6
    with pytest.raises(MeasureError, match="RUN never rises after the restart"):
        clock_loss.clock_loss({name: values[kept] for name, values in table.items()})


def test_refuses_a_missing_case():
    stops = four_stops()
    stops[1] = stop("low", 1)
    with pytest.raises(MeasureError, match="no stop with the clock low and Q low"):
        clock_loss.clock_loss(clock_record(stops))


def test_refuses_a_clock_that_never_stops():
    with pytest.raises(MeasureError, match="never stops"):
        clock_loss.clock_loss(clock_record([]))


def test_refuses_a_short_stop():
    with pytest.raises(MeasureError, match="before the receiver current is read"):
        clock_loss.clock_loss(clock_record(four_stops(length=[11e-6, 11e-6, 9.5e-6, 11e-6])))


def test_refuses_a_stop_with_the_bridge_off():
    # The bridge of the first stop is already off when the clock stops
    with pytest.raises(MeasureError, match="no bridge switch is on when the clock stops"):
        clock_loss.clock_loss(clock_record(four_stops(off=[-0.2e-6, 1e-6, 1e-6, 1e-6])))


def test_refuses_a_detector_acting_on_a_running_clock():
    with pytest.raises(MeasureError, match="CLKGOOD falls at .* while the clock runs"):
        clock_loss.clock_loss(clock_record(four_stops(), dip_at=3.0213e-6))


def test_refuses_a_detector_that_never_acts():
    with pytest.raises(MeasureError, match="CLKGOOD never falls"):
        clock_loss.clock_loss(clock_record(four_stops(good=[0.9e-6, None, 0.9e-6, 0.9e-6])))


def test_refuses_q_between_the_rails():
    table = clock_record(four_stops())
    table["v(bs)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError, match="Q is between the rails"):
        clock_loss.clock_loss(table)


def test_refuses_a_record_without_en():
    table = clock_record(four_stops())
    table["v(en)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="EN never rises"):
        clock_loss.clock_loss(table)


def test_refuses_a_dead_supply():
    table = clock_record(four_stops())
    table["v(vddo)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no VDDD or VDDO supply"):
        clock_loss.clock_loss(table)


# ---------------------------------------------------------------- command line
def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    stops = four_stops(off=[1.2e-6, 1.0e-6, 1.1e-6, 0.9e-6], tail_ua=[-3.0, 2.0, 5.0, -4.0])
    write_table(tmp_path / "clock_loss.data", clock_record(stops))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock_loss.main(["clock_loss"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["off_us = 1.20025", "load_ua = 5", "restart_clocks = 34"]


@pytest.mark.parametrize("case, message", [
    ("clock_loss_garbled.data", "unreadable line"),
    ("clock_loss_no_clk.data", "no vector v(clk)"),
    ("clock_loss_absent.data", "no such data file"),
])
def test_fails_on_a_bad_file(case, message, capsys):
    assert clock_loss.main(["clock_loss", "--data", str(CASES / case)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error:")
    assert message in out
