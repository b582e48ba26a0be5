# ----------------------------------------------------------------------------
# test_blocks.py    Known-answer tests of the block bench measurements
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from lulvox import blocks, measure

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 10, 361)   # 40 points a decade, as in stability.sp


# ---------------------------------------------------------------- file writer
def write_sweep(path, table):
    """Lay out a table as wrdata does, a complex vector taking two columns."""
    names, columns = [], []
    for name, values in table.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


# ---------------------------------------------------------------- reading
def test_read_table_joins_real_and_imaginary_columns(tmp_path):
    gain = 3.0 - 4.0j * FREQUENCY / 1e5
    write_sweep(tmp_path / "a.data", {"frequency": FREQUENCY, "v(x_copy)": gain, "v(dc)": np.ones(361)})
    table = measure.read_table(tmp_path / "a.data", "frequency")
    assert list(table) == ["frequency", "v(x_copy)", "v(dc)"]
    assert np.allclose(table["v(x_copy)"], gain, rtol=1e-9)
    assert not np.iscomplexobj(table["v(dc)"])


def test_read_table_refuses_another_scale(tmp_path):
    write_sweep(tmp_path / "a.data", {"time": FREQUENCY, "v(out)": FREQUENCY})
    with pytest.raises(blocks.MeasureError, match="naming v-sweep"):
        measure.read_table(tmp_path / "a.data", "v-sweep")


def test_read_table_refuses_a_name_used_twice_apart(tmp_path):
    path = tmp_path / "a.data"
    path.write_text("frequency v(a) v(b) v(a)\n1 2 3 4\n2 2 3 4\n3 2 3 4\n")
    with pytest.raises(blocks.MeasureError, match="appears twice"):
        measure.read_table(path, "frequency")


def test_read_table_refuses_a_falling_scale(tmp_path):
    write_sweep(tmp_path / "a.data", {"frequency": FREQUENCY[::-1], "v(a)": FREQUENCY})
    with pytest.raises(blocks.MeasureError, match="does not rise"):
        measure.read_table(tmp_path / "a.data", "frequency")


@pytest.mark.parametrize("case, scale, message", [
    ("blocks_garbled_ac.data", "frequency", "unreadable"),
    ("blocks_garbled_sweep.data", "v-sweep", "finite numbers"),
])
def test_read_table_refuses_a_garbled_file(case, scale, message):
    with pytest.raises(blocks.MeasureError, match=message):
        measure.read_table(CASES / case, scale)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(blocks.MeasureError, match="no such data file"):
        measure.read_table(tmp_path / "absent.data", "frequency")


# ---------------------------------------------------------------- crossings
def test_crossings_interpolate_and_give_the_direction():
    at, direction = blocks.crossings(np.arange(5.0), np.array([0, 2, 2, -2, 3]), 1.0)
    assert at == pytest.approx([0.5, 2.25, 3.6])
    assert list(direction) == [1, -1, 1]


# ---------------------------------------------------------------- integrator gain
def inverter_sweep(gain, trip=0.45, bend=200.0, step=1e-3):
    """X bends along the sweep, and OUT = trip - gain (X - trip) - bend (X - trip)^2,
    so the slope where OUT equals X is exactly -gain."""
    sweep = np.arange(0, 1.1 + step / 2, step)
    x = 0.2 + 0.4 * sweep - 0.05 * sweep**2
    out = trip - gain * (x - trip) - bend * (x - trip) ** 2
    return {"v-sweep": sweep, "v(int)": out, "v(xdut.xint.x)": x}


def test_integrator_gain_known_answer():
    figures = blocks.integrator_gain(inverter_sweep(75.0))
    assert figures["gain"] == pytest.approx(-75.0, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(37.501, abs=1e-3)
    assert figures["x_trip"] == pytest.approx(0.45, abs=1e-5)


def test_integrator_gain_reads_the_extracted_probe_name():
    table = inverter_sweep(75.0)
    table["v(xdut.xint_x)"] = table.pop("v(xdut.xint.x)")
    assert blocks.integrator_gain(table)["gain"] == pytest.approx(-75.0, rel=1e-4)


def test_integrator_gain_refuses_two_probes_of_x():
    table = inverter_sweep(75.0)
    table["v(xdut.xint_x)"] = table["v(xdut.xint.x)"] + 0.01
    with pytest.raises(blocks.MeasureError, match="exactly one"):
        blocks.integrator_gain(table)


def test_integrator_gain_refuses_a_sweep_without_x():
    table = inverter_sweep(75.0)
    del table["v(xdut.xint.x)"]
    with pytest.raises(blocks.MeasureError, match="exactly one"):
        blocks.integrator_gain(table)


def test_integrator_gain_refuses_a_follower():
    table = inverter_sweep(-75.0, bend=0.0)
    with pytest.raises(blocks.MeasureError, match="no inverting gain"):
        blocks.integrator_gain(table)


def test_integrator_gain_refuses_a_sweep_without_the_trip_point():
    table = inverter_sweep(75.0)
    table["v(int)"] = table["v(xdut.xint.x)"] + 0.1
    with pytest.raises(blocks.MeasureError, match="never equals"):
        blocks.integrator_gain(table)


def test_integrator_gain_from_a_file(tmp_path, capsys):
    write_sweep(tmp_path / "integrator_gain.data", inverter_sweep(150.0))
    assert blocks.main(["integrator_gain", "--folder", str(tmp_path)]) == 0
    assert "gain_db = 43.52" in capsys.readouterr().out


def test_integrator_gain_fails_on_a_garbled_file(tmp_path, capsys):
    shutil.copy(CASES / "blocks_garbled_sweep.data", tmp_path / "integrator_gain.data")
    assert blocks.main(["integrator_gain", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")


# ---------------------------------------------------------------- stability
INTEGRATOR = ("v(x_copy)", "v(gate_int)", "vzint#branch")
REPLICA    = ("v(net_rep)", "v(gate_rep)", "vzrep#branch")


def injections(gain, ratio, names=INTEGRATOR):
    """Voltage and current injection data of a loop gain T whose injection
    point sees a source to load impedance ratio r, from Tv = T (1 + r) + r and
    Ti = T (1 + 1/r) + 1/r. The series source holds the gate 1 V above the
    node, and the shunt current of 1 A splits into the branch and the gate."""
    node, gate, branch = names
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    voltage = {"frequency": FREQUENCY, node: -tv / (1 + tv), gate: 1 / (1 + tv)}
    current = {"frequency": FREQUENCY, branch: ti / (1 + ti)}
    return voltage, current


def margin(gain, ratio=0.3):
    return blocks.phase_margin(*blocks.loop_gain(*injections(gain, ratio), *INTEGRATOR))


def two_poles(second_hz):
    return 1000 / ((1 + 1j * FREQUENCY / 1e3) * (1 + 1j * FREQUENCY / second_hz))


@pytest.mark.parametrize("ratio", [0.05, 1.0, 20.0])
def test_phase_margin_of_two_poles(ratio):
    # Poles at 1 kHz and 1 MHz: unity at 786.15 kHz with 51.90 degrees
    unity, degrees = margin(two_poles(1e6), ratio)
    assert unity == pytest.approx(786.15e3, rel=2e-3)
    assert degrees == pytest.approx(51.90, abs=0.05)


def three_crossings(phase_deg):
    """|T| falls through unity at 10 kHz, rises at 100 kHz and falls at 1 MHz."""
    decades = np.log10(FREQUENCY)
    magnitude = 10 ** (-0.1 * (decades - 4) * (decades - 5) * (decades - 6))
    return magnitude * np.exp(1j * np.radians(phase_deg(decades)))


@pytest.mark.parametrize("phase_deg, expected", [([-20, -80, -120, -170], 60), ([-20, -130, -90, -150], 90)])
def test_phase_margin_takes_the_last_falling_crossing(phase_deg, expected):
    # Margins of 100 then 60 degrees, and of 50 then 90 degrees
    unity, degrees = margin(three_crossings(lambda decades: np.interp(decades, [1, 4, 6, 10], phase_deg)))
    assert unity == pytest.approx(1e6, rel=1e-2)
    assert degrees == pytest.approx(expected, abs=0.5)


def test_phase_margin_goes_negative_past_180_degrees():
    _, degrees = margin(three_crossings(lambda decades: -20 - 34 * (decades - 1)))
    assert degrees == pytest.approx(-10, abs=0.5)


@pytest.mark.parametrize("gain", [
    np.full(361, 0.5 + 0j),
    np.full(361, 5.0 + 0j),
    FREQUENCY / 1e5 * np.exp(-0.5j),
])
def test_phase_margin_refuses_a_loop_without_a_falling_crossing(gain):
    with pytest.raises(blocks.MeasureError, match="never falls"):
        margin(gain)


def test_loop_gain_refuses_injections_at_other_frequencies():
    voltage, current = injections(np.full(361, 2.0 + 0j), 0.3)
    current["frequency"] = FREQUENCY * 1.01
    with pytest.raises(blocks.MeasureError, match="different frequencies"):
        blocks.loop_gain(voltage, current, *INTEGRATOR)


def write_stability(folder, integrator, replica):
    for stem, gain, names in (("stability_int", integrator, INTEGRATOR), ("stability_rep", replica, REPLICA)):
        voltage, current = injections(gain, 0.3, names)
        write_sweep(folder / f"{stem}_v.data", voltage)
        write_sweep(folder / f"{stem}_i.data", current)


def test_stability_keeps_the_loops_apart(tmp_path, capsys):
    # Second pole at 10 MHz: unity at 995.08 kHz with 84.37 degrees
    write_stability(tmp_path, two_poles(1e7), two_poles(1e6))
    assert blocks.main(["stability", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["integrator_unity_hz"] == pytest.approx(995.08e3, rel=2e-3)
    assert figures["integrator_pm_deg"] == pytest.approx(84.37, abs=0.05)
    assert figures["replica_unity_hz"] == pytest.approx(786.15e3, rel=2e-3)
    assert figures["replica_pm_deg"] == pytest.approx(51.90, abs=0.05)


def test_stability_refuses_a_real_only_injection(tmp_path):
    write_stability(tmp_path, two_poles(1e6), np.full(361, 2.0 + 0j))
    table = measure.read_table(tmp_path / "stability_rep_i.data", "frequency")
    write_sweep(tmp_path / "stability_rep_i.data", {"frequency": FREQUENCY, "vzrep#branch": table["vzrep#branch"].real})
    with pytest.raises(blocks.MeasureError, match="replica loop: vector vzrep#branch has no imaginary"):
        blocks.stability(tmp_path)


def test_stability_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    write_stability(tmp_path, two_poles(1e6), two_poles(1e6))
    (tmp_path / "stability_rep_i.data").unlink()
    assert blocks.main(["stability", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")
    shutil.copy(CASES / "blocks_garbled_ac.data", tmp_path / "stability_int_v.data")
    assert blocks.main(["stability", "--folder", str(tmp_path)]) == 1
    assert "unreadable" in capsys.readouterr().out


# ---------------------------------------------------------------- start-up
def startup_record(tau, vdd=1.1, vmid_final=0.5, side=-1, stop=30e-6, step=10e-9, bal_tau=None):
    """VMID, and BAL with its own time constant, settling from either side."""
    time = np.arange(0, stop + step / 2, step)
    bal_tau = tau if bal_tau is None else bal_tau
    return {
        "time": time,
        "v(vmid)": vmid_final + side * vmid_final * np.exp(-time / tau),
        "v(xdut.bal)": vmid_final + side * vmid_final * np.exp(-time / bal_tau),
        "vdd_final": np.full_like(time, vdd),
        "vmid_final": np.full_like(time, vmid_final),
        "bal_final": np.full_like(time, vmid_final),
    }


@pytest.mark.parametrize("side", [-1, 1])
def test_settling_known_answer_from_either_side(side):
    # 0.5 exp(-t / 3 us) meets the 11 mV band at 3 us ln(0.5 / 0.011) = 11.450 us
    figures = blocks.startup(startup_record(3e-6, side=side))
    assert figures["vmid_settle_us"] == pytest.approx(1.450, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(1.450, abs=2e-3)
    assert figures["vmid_final"] == 0.5


@pytest.mark.parametrize("vmid_tau, bal_tau", [(3e-6, 2e-6), (2e-6, 3e-6)])
def test_settling_takes_the_later_node_in_both_orders(vmid_tau, bal_tau):
    figures = blocks.startup(startup_record(vmid_tau, bal_tau=bal_tau))
    assert figures["settle_us"] == pytest.approx(1.450, abs=2e-3)
    assert min(figures["vmid_settle_us"], figures["bal_settle_us"]) < 1.0


def test_settling_inside_the_ramp_counts_as_zero():
    figures = blocks.startup(startup_record(1e-6))
    assert figures["settle_us"] == 0.0


@pytest.mark.parametrize("first, second", [(0.03, 0.015), (0.015, 0.03)])
def test_settling_counts_the_last_excursion(first, second):
    # Triangles 1 us wide at 16 and 20 us, both taller than the 11 mV band
    table = startup_record(1e-6)
    time = table["time"]
    for height, centre in ((first, 16e-6), (second, 20e-6)):
        table["v(xdut.bal)"] = table["v(xdut.bal)"] + height * np.clip(1 - np.abs(time - centre) / 0.5e-6, 0, None)
    last = 20e-6 + 0.5e-6 * (1 - 0.011 / second)
    assert blocks.startup(table)["settle_us"] == pytest.approx((last - 10e-6) * 1e6, abs=2e-3)


def test_settling_refuses_vmid_outside_the_band_at_the_end():
    with pytest.raises(blocks.MeasureError, match="at the end of the run"):
        blocks.startup(startup_record(10e-6))


def test_settling_refuses_a_record_without_a_start():
    table = startup_record(1e-6)
    table["v(vmid)"] = table["vmid_final"].copy()
    table["v(xdut.bal)"] = table["bal_final"].copy()
    with pytest.raises(blocks.MeasureError, match="never crosses"):
        blocks.startup(table)


def test_settling_refuses_a_moving_operating_point():
    table = startup_record(3e-6)
    table["vmid_final"][-1] += 1e-3
    with pytest.raises(blocks.MeasureError, match="not constant"):
        blocks.startup(table)


def test_settling_refuses_a_missing_column():
    table = startup_record(3e-6)
    del table["vdd_final"]
    with pytest.raises(blocks.MeasureError, match="no vector vdd_final"):
        blocks.startup(table)


def test_startup_from_a_file(tmp_path, capsys):
    write_sweep(tmp_path / "startup.data", startup_record(3e-6))
    assert blocks.main(["startup", "--folder", str(tmp_path)]) == 0
    assert "settle_us = 1.45" in capsys.readouterr().out
    (tmp_path / "startup.data").unlink()
    assert blocks.main(["startup", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")
