# ----------------------------------------------------------------------------
# test_output_stage.py    Known-answer tests of the latch and bridge figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from lulvox import output_stage
from lulvox.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDDO = 1.2
RAMP = 1e-9   # gate swing time, rail to rail


# ---------------------------------------------------------------- file writer
def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")


# ---------------------------------------------------------------- gate waveforms
# The output of each leg goes low for 100 ns every 200 ns from 100 ns on, 27
# times in 5.6 us, and the 11th time is the first after 2.05 us. A leg whose
# N gate rises lag_on after its P gate, and whose P gate falls lag_off after
# its N gate, has gaps of lag_on and lag_off less RAMP (VDDO - 0.6 V) / VDDO.
STOP = 5.6e-6
BITS = 27
FIRST_COUNTED = 10


def gate(rises, falls, vddo):
    times, levels = [0.0], [0.0]
    for up, down in zip(rises, falls):
        times += [up, up + RAMP, down, down + RAMP]
        levels += [0.0, vddo, vddo, 0.0]
    return np.array(times + [STOP]), np.array(levels + [0.0])


def leg(lag_on, lag_off, vddo=VDDO):
    low = 100e-9 + 200e-9 * np.arange(BITS)
    high = low + 100e-9
    lag_on = np.broadcast_to(lag_on, (BITS,))
    lag_off = np.broadcast_to(lag_off, (BITS,))
    return gate(low, high + lag_off, vddo), gate(low + lag_on, high, vddo)


def gap_record(leg_a, leg_b, vddo=VDDO):
    """Gates of both legs on a coarse 10 ns grid that holds every corner,
    to the nearest 0.1 ps so that the file keeps every step."""
    shapes = dict(zip(["v(gpa)", "v(gna)", "v(gpb)", "v(gnb)"], leg_a + leg_b))
    points = np.concatenate([np.linspace(0, STOP, 561)] + [corners for corners, _ in shapes.values()])
    time = np.unique(np.round(points * 1e13)) / 1e13
    table = {"time": time}
    for name, (corners, levels) in shapes.items():
        table[name] = np.interp(time, corners, levels)
    table["v(vddo)"] = np.full_like(time, vddo)
    return table


def ns(value):
    return np.array(value) * 1e-9


# ---------------------------------------------------------------- non-overlap gaps
def test_gaps_known_answer():
    figures = output_stage.nog_gap(gap_record(leg(ns(0.8), ns(0.7)), leg(ns(0.9), ns(1.1))))
    assert figures["gap_a_ps"] == pytest.approx(200, abs=0.01)
    assert figures["gap_b_ps"] == pytest.approx(400, abs=0.01)
    assert figures["dead_ns"] == pytest.approx(0.6, abs=1e-5)


@pytest.mark.parametrize("lag_on, lag_off", [(0.8, 0.7), (0.7, 0.8)])
def test_gap_takes_the_smaller_of_the_two_transitions(lag_on, lag_off):
    figures = output_stage.nog_gap(gap_record(leg(ns(lag_on), ns(lag_off)), leg(ns(2.0), ns(1.5))))
    assert figures["gap_a_ps"] == pytest.approx(200, abs=0.01)
    assert figures["gap_b_ps"] == pytest.approx(1000, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_dead_time_takes_the_longer_leg(swap):
    legs = [leg(ns(0.8), ns(0.7)), leg(ns(0.9), ns(1.1))]
    if swap:
        legs.reverse()
    figures = output_stage.nog_gap(gap_record(*legs))
    assert figures["dead_ns"] == pytest.approx(0.6, abs=1e-5)
    assert figures["gap_b_ps" if swap else "gap_a_ps"] == pytest.approx(200, abs=0.01)


def test_overlap_gives_a_negative_gap():
    figures = output_stage.nog_gap(gap_record(leg(ns(0.3), ns(0.8)), leg(ns(0.8), ns(0.8))))
    assert figures["gap_a_ps"] == pytest.approx(-200, abs=0.01)
    assert figures["gap_b_ps"] == pytest.approx(300, abs=0.01)


def test_p_level_follows_vddo():
    # At 1.5 V the ramp spends 0.6 ns between the two levels
    figures = output_stage.nog_gap(gap_record(leg(ns(0.8), ns(0.9), 1.5), leg(ns(0.8), ns(0.9), 1.5), 1.5))
    assert figures["gap_a_ps"] == pytest.approx(200, abs=0.01)
    assert figures["dead_ns"] == pytest.approx(0.3, abs=1e-5)


def test_gaps_count_twelve_edges_from_the_middle_of_a_bit():
    # Overlaps just before the window and just after it, and one narrow gap
    # on its last edge
    lag_on = np.full(BITS, 0.8)
    lag_on[FIRST_COUNTED - 1] = 0.2
    lag_on[FIRST_COUNTED + 11] = 0.55
    lag_on[FIRST_COUNTED + 12] = 0.2
    figures = output_stage.nog_gap(gap_record(leg(ns(lag_on), ns(0.8)), leg(ns(0.8), ns(0.8))))
    assert figures["gap_a_ps"] == pytest.approx(50, abs=0.01)
    assert figures["dead_ns"] == pytest.approx(0.3, abs=1e-5)


def test_gaps_refuse_missing_edges():
    table = gap_record(leg(ns(0.8), ns(0.8)), leg(ns(0.8), ns(0.8)))
    table["v(gnb)"] = np.where(table["time"] > 4e-6, 0.0, table["v(gnb)"])
    with pytest.raises(MeasureError, match="leg B: 10 rising crossings"):
        output_stage.nog_gap(table)


def test_gaps_accept_a_long_pair():
    figures = output_stage.nog_gap(gap_record(leg(ns(5.4), ns(0.8)), leg(ns(0.8), ns(0.8))))
    assert figures["dead_ns"] == pytest.approx(4.9, abs=1e-5)


@pytest.mark.parametrize("lag_on, lag_off", [(5.6, 0.8), (50.8, 0.8), (-49.2, 0.8)])
def test_gaps_refuse_edges_out_of_order(lag_on, lag_off):
    # The N gate of leg A turning on 5.1 ns after the P gate turns off, half
    # a bit late, or half a bit early
    table = gap_record(leg(ns(lag_on), ns(lag_off)), leg(ns(0.8), ns(0.8)))
    with pytest.raises(MeasureError, match="leg A: gate edges out of order"):
        output_stage.nog_gap(table)


def test_gaps_refuse_a_dead_supply():
    table = gap_record(leg(ns(0.8), ns(0.8)), leg(ns(0.8), ns(0.8)))
    table["v(vddo)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no VDDO"):
        output_stage.nog_gap(table)


def test_gaps_refuse_a_short_record():
    table = gap_record(leg(ns(0.8), ns(0.8)), leg(ns(0.8), ns(0.8)))
    kept = table["time"] < 5e-6
    with pytest.raises(MeasureError, match="not inside the record"):
        output_stage.nog_gap({name: values[kept] for name, values in table.items()})


# ---------------------------------------------------------------- efficiency
def stage_record(iload, iddo, density=0.75, vddo=VDDO, stop=40e-6):
    """Flat currents and a 0111 bitstream on 10 ns steps, with VDDO at its
    full value only from 20 us on, and the supply current doubled before."""
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    bit = np.floor(time / 100e-9 + 1e-6) % 4
    early = time < 19.995e-6
    return {
        "time": time,
        "i(vddo)": np.where(early, -2 * iddo, -iddo),
        "i(vsense)": np.full_like(time, iload),
        "v(vddo)": np.where(early, vddo / 2, vddo),
        "v(q)": np.where(bit == 0, 0.0, vddo * density / 0.75),
    }


@pytest.mark.parametrize("vddo, efficiency", [(1.2, 80.0), (1.5, 64.0)])
def test_efficiency_known_answer(vddo, efficiency):
    # 1.2 mA in 470 ohm is 0.6768 mW, and 705 uA from 1.2 V is 0.846 mW
    figures = output_stage.output_stage(stage_record(1.2e-3, 705e-6, vddo=vddo))
    assert figures["eff_pct"] == pytest.approx(efficiency, rel=1e-4)
    assert figures["iload_ma"] == pytest.approx(1.2, rel=1e-6)
    assert figures["iddo_ua"] == pytest.approx(705, rel=1e-6)


def test_efficiency_weights_uneven_steps():
    # A pulse of 2 mA, 10 ns wide with 0.1 ns edges, adds 1.01 uA over the
    # 20 us window
    table = stage_record(1.2e-3, 705e-6)
    fine = np.arange(30e-6, 30.02e-6, 0.1e-9)
    time = np.union1d(table["time"], fine)
    table = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    pulse = (time >= 30.005e-6 - 1e-15) & (time <= 30.015e-6 + 1e-15)
    table["i(vddo)"] = table["i(vddo)"] - 2e-3 * pulse
    assert output_stage.output_stage(table)["iddo_ua"] == pytest.approx(706.01, rel=1e-6)


@pytest.mark.parametrize("density", [0.741, 0.759])
def test_density_inside_the_band_passes(density):
    assert output_stage.output_stage(stage_record(1.2e-3, 705e-6, density))["iddo_ua"] == pytest.approx(705)


@pytest.mark.parametrize("density", [0.739, 0.761, 0.25])
def test_density_outside_the_band_fails(density):
    with pytest.raises(MeasureError, match="bitstream density"):
        output_stage.output_stage(stage_record(1.2e-3, 705e-6, density))


@pytest.mark.parametrize("iload, iddo, message", [
    (-1.2e-3, 705e-6, "no load current"),
    (0.0, 705e-6, "no load current"),
    (1.2e-3, -705e-6, "no supply current"),
])
def test_efficiency_refuses_currents_the_wrong_way(iload, iddo, message):
    with pytest.raises(MeasureError, match=message):
        output_stage.output_stage(stage_record(iload, iddo))


def test_efficiency_refuses_a_dead_supply():
    table = stage_record(1.2e-3, 705e-6)
    table["v(vddo)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no VDDO supply"):
        output_stage.output_stage(table)


def test_efficiency_refuses_a_short_record():
    with pytest.raises(MeasureError, match="not inside the record"):
        output_stage.output_stage(stage_record(1.2e-3, 705e-6, stop=39e-6))


# ---------------------------------------------------------------- command line
def test_gaps_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "nog_gap.data", gap_record(leg(ns(0.8), ns(0.7)), leg(ns(0.9), ns(1.1))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert output_stage.main(["nog_gap"]) == 0
    assert capsys.readouterr().out.splitlines() == ["gap_a_ps = 200", "gap_b_ps = 400", "dead_ns = 0.6"]


def test_efficiency_from_a_file(tmp_path, capsys):
    write_table(tmp_path / "stage.data", stage_record(1.2e-3, 705e-6))
    assert output_stage.main(["output_stage", "--data", str(tmp_path / "stage.data")]) == 0
    assert sorted(capsys.readouterr().out.splitlines()) == ["eff_pct = 80", "iddo_ua = 705", "iload_ma = 1.2"]


@pytest.mark.parametrize("bench, case, message", [
    ("nog_gap", "output_stage_truncated.data", "expected 6 finite numbers"),
    ("output_stage", "output_stage_no_vsense.data", "no vector i(vsense)"),
    ("nog_gap", "output_stage_absent.data", "no such data file"),
])
def test_main_fails_on_a_bad_file(bench, case, message, capsys):
    assert output_stage.main([bench, "--data", str(CASES / case)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error:")
    assert message in out


# ---------------------------------------------------------------- reset
# RESET_B passes half the supply exactly at RESET_AT. A gate listed in on_until
# is on from the start until that delay after RESET_AT and then swings to its
# off rail in RAMP, passing its margin 0.75 RAMP later. The receiver carries
# 1.2 mA until 0.5 us after reset and then tail_ua, with a 10 MHz ring of
# 50 uA that averages out over the last 1 us.
RESET_AT = 10e-6
RESET_STOP = 14e-6
P_GATES = ("v(xdut.gpa)", "v(xdut.gpb)")


def switch(name, intervals, vddo=VDDO):
    """Gate of one switch, on over each (start, stop) interval."""
    on, off = (0.0, vddo) if name in P_GATES else (vddo, 0.0)
    times, levels = [0.0], [off]
    for start, stop in intervals:
        times += [start, start + RAMP, stop, stop + RAMP]
        levels += [off, on, on, off]
    return np.array(times), np.array(levels)


def reset_record(on_until, tail_ua=-3.0, reset_at=RESET_AT, asserted=True, stop=RESET_STOP, vddo=VDDO):
    intervals = {name: [] for name in ["v(xdut.gpa)", "v(xdut.gna)", "v(xdut.gpb)", "v(xdut.gnb)"]}
    for name, delays in on_until.items():
        for start, delay in zip([2e-6] + [reset_at + d + 5e-9 for d in delays[:-1]], delays):
            intervals[name].append((start, reset_at + delay))
    shapes = {name: switch(name, spans, vddo) for name, spans in intervals.items()}

    points = [np.linspace(0, stop, int(round(stop / 1e-9)) + 1)] + [corners for corners, _ in shapes.values()]
    time = np.unique(np.round(np.concatenate(points) * 1e13)) / 1e13
    time = time[time <= stop]
    table = {"time": time}
    for name, (corners, levels) in shapes.items():
        table[name] = np.interp(time, corners, levels, right=levels[-1])

    rstb_corners = [0.0, 30e-9, 31e-9]
    rstb_levels = [0.0, 0.0, vddo]
    if asserted:
        rstb_corners += [reset_at - 0.5e-9, reset_at + 0.5e-9]
        rstb_levels += [vddo, 0.0]
    table["v(rstb)"] = np.interp(time, rstb_corners, rstb_levels)

    current = np.where(time < RESET_AT + 0.5e-6, 1.2e-3, tail_ua * 1e-6)
    current = current + 50e-6 * np.sin(2 * np.pi * 10e6 * time) * (time >= RESET_AT + 0.5e-6)
    table["v(coil)"] = np.full_like(time, 0.5)
    table["v(outp)"] = 0.5 + 470 * current
    table["v(vddd)"] = np.full_like(time, vddo)
    table["v(vddo)"] = np.full_like(time, vddo)
    return table


def test_reset_known_answer():
    # Diagonal A on at reset: GPA off 12.75 ns after RESET_B, GNB 40.75 ns
    figures = output_stage.reset_release(reset_record({"v(xdut.gpa)": [12e-9], "v(xdut.gnb)": [40e-9]}))
    assert figures["off_clocks"] == pytest.approx(0.4075, abs=1e-6)
    assert figures["load_ua"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("last", ["v(xdut.gpa)", "v(xdut.gna)", "v(xdut.gpb)", "v(xdut.gnb)"])
def test_reset_waits_for_the_last_switch(last):
    delays = dict(zip(["v(xdut.gpa)", "v(xdut.gna)", "v(xdut.gpb)", "v(xdut.gnb)"], [10e-9, 20e-9, 30e-9, 25e-9]))
    delays[last] = 60e-9
    figures = output_stage.reset_release(reset_record({name: [delay] for name, delay in delays.items()}))
    assert figures["off_clocks"] == pytest.approx(0.6075, abs=1e-6)


def test_reset_counts_a_switch_that_turns_on_again():
    # GNB turns off at 20 ns, back on at 25 ns and off for good at 150 ns
    figures = output_stage.reset_release(reset_record({"v(xdut.gpa)": [12e-9], "v(xdut.gnb)": [20e-9, 150e-9]}))
    assert figures["off_clocks"] == pytest.approx(1.5075, abs=1e-6)


def test_reset_with_every_switch_off_already():
    # GPA turns off just before RESET_B passes half the supply
    figures = output_stage.reset_release(reset_record({"v(xdut.gpa)": [-2e-9]}))
    assert figures["off_clocks"] == 0.0


@pytest.mark.parametrize("tail_ua", [-3.0, 3.0])
def test_reset_load_is_a_magnitude(tail_ua):
    figures = output_stage.reset_release(reset_record({"v(xdut.gpa)": [12e-9]}, tail_ua=tail_ua))
    assert figures["load_ua"] == pytest.approx(3.0, abs=1e-3)


def test_reset_refuses_a_switch_left_on():
    table = reset_record({"v(xdut.gpa)": [12e-9], "v(xdut.gnb)": [RESET_STOP]})
    with pytest.raises(MeasureError, match="GNB switch is still on"):
        output_stage.reset_release(table)


def test_reset_refuses_a_record_without_reset():
    table = reset_record({"v(xdut.gpa)": [12e-9]}, asserted=False)
    with pytest.raises(MeasureError, match="RESET_B never falls"):
        output_stage.reset_release(table)


def test_reset_refuses_a_reset_released_again():
    table = reset_record({"v(xdut.gpa)": [12e-9]})
    table["v(rstb)"] = np.where(table["time"] > 13e-6, VDDO, table["v(rstb)"])
    with pytest.raises(MeasureError, match="released again"):
        output_stage.reset_release(table)


def test_reset_refuses_a_bridge_that_was_not_running():
    with pytest.raises(MeasureError, match="no bridge switch is on"):
        output_stage.reset_release(reset_record({}))


def test_reset_refuses_a_reset_inside_the_load_window():
    table = reset_record({"v(xdut.gpa)": [12e-9]}, reset_at=13.5e-6)
    with pytest.raises(MeasureError, match="inside the last 1 us"):
        output_stage.reset_release(table)


def test_reset_refuses_a_dead_supply():
    table = reset_record({"v(xdut.gpa)": [12e-9]})
    table["v(vddo)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no VDDD or VDDO supply"):
        output_stage.reset_release(table)


def test_reset_from_a_file(tmp_path, capsys):
    write_table(tmp_path / "reset.data", reset_record({"v(xdut.gpa)": [12e-9], "v(xdut.gnb)": [40e-9]}))
    assert output_stage.main(["reset", "--data", str(tmp_path / "reset.data")]) == 0
    assert capsys.readouterr().out.splitlines() == ["off_clocks = 0.4075", "load_ua = 3"]


@pytest.mark.parametrize("case, message", [
    ("reset_garbled.data", "unreadable line"),
    ("reset_no_rstb.data", "no vector v(rstb)"),
    ("reset_absent.data", "no such data file"),
])
def test_reset_fails_on_a_bad_file(case, message, capsys):
    assert output_stage.main(["reset", "--data", str(CASES / case)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("error:")
    assert message in out
