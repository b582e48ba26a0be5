# ----------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from lulvox import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.1
RPPD_UNIT_OHM = 18.18e3
RHIGH_UNIT_OHM = 201e3


# ---------------------------------------------------------------- signal makers
def bitstream_record(bits, xfs, step=1e-9, edge_delay=1e-9):
    """Q holding bit k from edge_delay after rising edge k to the next one."""
    stop = measure.CLOCK_EDGE_S + measure.PERIOD_S * len(bits)
    time = np.arange(0, stop + step / 2, step)
    clock = np.floor((time - measure.CLOCK_EDGE_S - edge_delay) / measure.PERIOD_S).astype(int)
    q = np.where(clock >= 0, np.asarray(bits)[np.clip(clock, 0, len(bits) - 1)], 0) * VDD
    return {
        "time": time,
        "v(bs)": q,
        "v(xdut.int)": np.full_like(time, 0.45),
        "v(xdut.run)": np.full_like(time, VDD),
        "v(vmid)": np.full_like(time, 0.44),
        "v(vdd)": np.full_like(time, VDD),
        "v(xfsn)": np.full_like(time, xfs),
        "v(inp)": np.full_like(time, 0.44),
        "v(in)": np.full_like(time, 0.44),
        "v(rchk_ppd)": np.full_like(time, RPPD_UNIT_OHM * measure.PROBE_AMPS),
        "v(rchk_high)": np.full_like(time, RHIGH_UNIT_OHM * measure.PROBE_AMPS),
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


# ---------------------------------------------------------------- density
SKIP = measure.DENSITY_FIRST


def test_density_counts_three_quarters():
    bits = SKIP * [0] + [0, 1, 1, 1] * 64
    figures = measure.density(bitstream_record(bits, 0.5))
    assert figures["ones"] == 192
    assert figures["density"] == pytest.approx(0.75)
    assert figures["error"] == pytest.approx(0.0)


def test_density_counts_rising_edges():
    alternate = SKIP * [0] + [0, 1] * 128
    paired = SKIP * [0] + [0, 0, 1, 1] * 64
    assert measure.density(bitstream_record(alternate, 0.0))["edges"] == 128
    assert measure.density(bitstream_record(paired, 0.0))["edges"] == 64


def test_density_edges_ignore_falling_steps():
    # One rising step inside the window, the fall comes first
    bits = SKIP * [1] + [1] * 100 + [0] * 100 + [1] * 56
    assert measure.density(bitstream_record(bits, 0.0))["edges"] == 1


def test_density_error_keeps_its_sign():
    bits = SKIP * [1] + [0, 1, 1, 1] * 64
    assert measure.density(bitstream_record(bits, 0.0))["error"] == pytest.approx(0.25)
    assert measure.density(bitstream_record(bits, 1.0))["error"] == pytest.approx(-0.25)


def test_density_skips_the_clocks_before_its_window():
    bits = SKIP * [1] + [0] * 256
    assert measure.density(bitstream_record(bits, 0.0))["density"] == 0.0


def test_density_reads_after_the_edge_not_before():
    # One-clock bursts: read before the edge, every bit would shift by one.
    bits = SKIP * [0] + [1] + [0] * 254 + [1]
    assert measure.density(bitstream_record(bits, 0.0))["ones"] == 2
    late = bitstream_record(bits, 0.0, edge_delay=60e-9)
    assert measure.density(late)["ones"] == 1


def test_coupled_error_is_the_error_when_no_source_current_flows():
    bits = SKIP * [0] + [0, 1] * 128
    figures = measure.density(bitstream_record(bits, 0.0))
    assert figures["source_na"] == pytest.approx(0.0, abs=1e-9)
    assert figures["coupled_error"] == pytest.approx(figures["error"])


def test_coupled_error_takes_the_source_current_off_with_its_sign():
    # 100 nA into IN through 1 kohm, Rin 181.8 k, Rb 1005 k: 154 k in parallel
    bits = SKIP * [0] + [0, 1] * 128
    parallel = 1 / (1 / (10 * RPPD_UNIT_OHM) + 1 / (5 * RHIGH_UNIT_OHM))
    shift = 100e-9 * parallel / (2 * measure.FULL_SCALE * VDD)
    for sign in (1, -1):
        table = bitstream_record(bits, 0.0)
        table["v(inp)"] = table["v(in)"] + sign * 100e-9 * measure.SOURCE_OHM
        figures = measure.density(table)
        assert figures["source_na"] == pytest.approx(sign * 100, rel=1e-6)
        assert figures["coupled_error"] == pytest.approx(figures["error"] - sign * shift, rel=1e-6)
    assert shift == pytest.approx(0.0154, abs=2e-4)


def test_coupled_error_refuses_a_missing_resistor_probe():
    table = bitstream_record(SKIP * [0] + [0, 1] * 128, 0.0)
    del table["v(rchk_high)"]
    with pytest.raises(measure.MeasureError):
        measure.density(table)


def test_density_refuses_q_between_rails():
    table = bitstream_record([0, 1] * 148, 0.0)
    table["v(bs)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(measure.MeasureError, match="between the rails"):
        measure.density(table)


def test_density_refuses_run_low_inside_the_window():
    table = bitstream_record(SKIP * [0] + [0, 1] * 128, 0.0)
    inside = table["time"] > measure.CLOCK_EDGE_S + measure.PERIOD_S * (SKIP + 100)
    table["v(xdut.run)"] = np.where(inside, 0.0, VDD)
    with pytest.raises(measure.MeasureError, match="RUN is not high"):
        measure.density(table)


def test_density_refuses_a_short_record():
    with pytest.raises(measure.MeasureError, match="ends before"):
        measure.density(bitstream_record([0, 1] * 100, 0.0))


# ---------------------------------------------------------------- reading
def test_read_table_round_trip(tmp_path):
    table = bitstream_record([0, 1, 1, 0] * 74, 0.0)
    write_table(tmp_path / "density.data", table)
    back = measure.read_table(tmp_path / "density.data")
    assert list(back) == list(table)
    assert measure.density(back)["ones"] == 128


def test_read_table_refuses_a_garbled_file():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_table(CASES / "garbled.data")


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.read_table(tmp_path / "absent.data")


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert measure.main(["density", "--data", str(tmp_path / "absent.data")]) == 1
    assert capsys.readouterr().out.startswith("error:")


# ---------------------------------------------------------------- averages
def test_window_mean_weights_uneven_steps():
    # A 1 ns spike of 1 A inside a 100 ns window on a coarse grid around it
    time = np.array([0, 50e-9, 50.5e-9, 51e-9, 51.5e-9, 200e-9])
    current = np.array([0, 0, 1.0, 1.0, 0, 0])
    assert measure.window_mean(time, current, 0, 100e-9) == pytest.approx(0.01)


def test_window_mean_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5e-6, 2e-6)


def output_record(vload, iddo, run_at=2e-6, stop=33e-6, pattern=(0, 1, 1, 1)):
    """A repeating bitstream on Q from each rising clock edge, +0.5 FS."""
    time = np.linspace(0, stop, 33001)
    clock = np.floor((time - measure.CLOCK_EDGE_S - 1e-9) / measure.PERIOD_S).astype(int)
    q = np.where(clock >= 0, np.asarray(pattern)[np.clip(clock, 0, None) % len(pattern)], 0) * VDD
    return {
        "time": time,
        "v(outp)": np.full_like(time, vload),
        "v(coil)": np.zeros_like(time),
        "v(vddo)": np.full_like(time, VDD),
        "i(vddo)": np.full_like(time, -iddo),
        "v(xdut.run)": np.where(time > run_at, VDD, 0.0),
        "v(vdd)": np.full_like(time, VDD),
        "v(bs)": q,
        "v(xfsn)": np.full_like(time, 0.5),
    }


def test_efficiency_known_answer():
    # 1.17 mA in 470 ohm is 0.6434 mW; 731 uA from 1.1 V is 0.8041 mW
    figures = measure.efficiency(output_record(0.5499, 731e-6))
    assert figures["iload_ma"] == pytest.approx(1.17, rel=1e-3)
    assert figures["eff_pct"] == pytest.approx(80.0, rel=1e-3)
    assert figures["iddo_ua"] == pytest.approx(731, rel=1e-6)


def test_efficiency_counts_from_run_not_from_zero():
    table = output_record(0.55, 731e-6, run_at=20e-6, stop=60e-6)
    table["i(vddo)"] = np.where(table["time"] < 30e-6, -2e-3, -731e-6)
    assert measure.efficiency(table)["iddo_ua"] == pytest.approx(731, rel=1e-6)


def test_efficiency_counts_from_run_not_from_en():
    # EN rises at 2 us and RUN 9 clocks later. The bridge draws 2 mA until
    # 100 clocks after RUN, so a window taken from EN would read it.
    table = output_record(0.55, 731e-6, run_at=2.9e-6)
    table["v(en)"] = np.where(table["time"] > 2e-6, VDD, 0.0)
    table["i(vddo)"] = np.where(table["time"] < 12.9e-6, -2e-3, -731e-6)
    assert measure.efficiency(table)["iddo_ua"] == pytest.approx(731, rel=1e-6)


def test_efficiency_window_density_of_the_loop_pattern():
    figures = measure.efficiency(output_record(0.55, 731e-6))
    assert figures["ones"] == 150
    assert figures["density_error"] == pytest.approx(0.0)


def test_efficiency_window_density_error_keeps_its_sign():
    # 0111 0111 ... with one pattern in eight made 1111 reads 1/32 high
    pattern = (0, 1, 1, 1) * 7 + (1, 1, 1, 1)
    figures = measure.efficiency(output_record(0.55, 731e-6, pattern=pattern))
    assert figures["density_error"] > 0.02
    low = measure.efficiency(output_record(0.55, 731e-6, pattern=(0, 0, 1, 1)))
    assert low["density_error"] == pytest.approx(-0.25)


def test_efficiency_refuses_a_record_without_bitstream():
    table = output_record(0.55, 731e-6)
    del table["v(bs)"]
    with pytest.raises(measure.MeasureError, match="v\\(bs\\)"):
        measure.efficiency(table)


def test_efficiency_refuses_a_record_without_run():
    table = output_record(0.55, 731e-6)
    del table["v(xdut.run)"]
    with pytest.raises(measure.MeasureError, match="xdut.run"):
        measure.efficiency(table)


def test_efficiency_refuses_no_supply_current():
    with pytest.raises(measure.MeasureError):
        measure.efficiency(output_record(0.55, 0.0))


def test_efficiency_refuses_a_reversed_load():
    with pytest.raises(measure.MeasureError, match="OUTP to OUTN"):
        measure.efficiency(output_record(-0.55, 731e-6))


def test_core_current_is_a_positive_magnitude():
    time = np.linspace(0, 16e-6, 1601)
    table = {"time": time, "i(vdd)": np.full_like(time, -12.5e-6)}
    assert measure.core_current(table)["idd_ua"] == pytest.approx(12.5)
    table["i(vdd)"] = -table["i(vdd)"]
    with pytest.raises(measure.MeasureError):
        measure.core_current(table)


# ---------------------------------------------------------------- power-up
def powerup_record(run_at=831.4e-6, stop=836.4e-6, offset=-2.5e-3, load_ma=0.2, step=1e-9):
    """IN offset from VMID, RUN rising at run_at, and a receiver current of
    load_ma for the first 5 clocks after RUN and 0.05 mA after them."""
    time = np.arange(run_at - 2e-6, stop + step / 2, step)
    load = np.where(time < run_at, 0.0, np.where(time < run_at + 0.5e-6, load_ma, 0.05)) * 1e-3
    return {
        "time": time,
        "v(in)": np.full_like(time, 0.45 + offset),
        "v(vmid)": np.full_like(time, 0.45),
        "v(xdut.run)": np.where(time > run_at, VDD, 0.0),
        "v(outp)": 0.6 + load * measure.LOAD_OHM,
        "v(coil)": np.full_like(time, 0.6),
        "v(vdd)": np.full_like(time, VDD),
    }


def test_powerup_known_answer():
    # 5 clocks at 0.2 mA and 15 at 0.05 mA average to 0.0875 mA
    figures = measure.powerup(powerup_record())
    assert figures["run_us"] == pytest.approx(831.4, abs=2e-3)
    assert figures["iload_peak_ua"] == pytest.approx(200, rel=1e-3)
    assert figures["iload_mean_ua"] == pytest.approx(87.5, rel=1e-2)
    assert figures["in_offset_mv"] == pytest.approx(-2.5, rel=1e-6)


@pytest.mark.parametrize("offset", [-30e-3, 30e-3])
def test_powerup_offset_keeps_its_sign(offset):
    assert measure.powerup(powerup_record(offset=offset))["in_offset_mv"] == pytest.approx(offset * 1e3)


def test_powerup_peak_is_a_magnitude():
    figures = measure.powerup(powerup_record(load_ma=-0.3))
    assert figures["iload_peak_ua"] == pytest.approx(300, rel=1e-3)


def test_powerup_refuses_a_record_ending_too_soon():
    with pytest.raises(measure.MeasureError, match="ends before"):
        measure.powerup(powerup_record(stop=832e-6))


def test_powerup_refuses_no_run():
    table = powerup_record()
    table["v(xdut.run)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.powerup(table)


def test_powerup_fails_on_a_garbled_file(capsys):
    assert measure.main(["powerup", "--data", str(CASES / "garbled.data")]) == 1
    assert capsys.readouterr().out.startswith("error:")


# ---------------------------------------------------------------- supply rejection
def stepped_supply(missing_after, step_v=-0.1, clocks=588):
    """Alternating bits, with missing_after ones dropped from the window after
    a VDD step of step_v at clock 300."""
    bits = np.array([k % 2 for k in range(clocks)])
    ones = [k for k in range(measure.STEP_AFTER, measure.STEP_AFTER + measure.STEP_COUNT) if bits[k]]
    for k in ones[:abs(missing_after)]:
        bits[k] = 0 if missing_after > 0 else bits[k]
    if missing_after < 0:
        zeros = [k for k in range(measure.STEP_AFTER, measure.STEP_AFTER + measure.STEP_COUNT) if not bits[k]]
        bits[zeros[:-missing_after]] = 1
    table = bitstream_record(bits, 0.0)
    step_time = measure.CLOCK_EDGE_S + 300 * measure.PERIOD_S
    table["v(vdd)"] = np.where(table["time"] < step_time, VDD, VDD + step_v)
    return table


def test_supply_step_known_answer():
    figures = measure.supply_step(stepped_supply(10))
    shift = -10 / measure.STEP_COUNT
    assert figures["step_mv"] == pytest.approx(-100, abs=0.01)
    assert figures["density_before"] == pytest.approx(0.5)
    assert figures["density_after"] == pytest.approx(0.5 + shift)
    change = 2 * measure.FULL_SCALE * VDD * shift
    assert figures["input_per_supply"] == pytest.approx(change / -0.1, rel=1e-6)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(0.1 / abs(change)), abs=1e-6)


def test_supply_step_keeps_the_sign_of_the_shift():
    assert measure.supply_step(stepped_supply(10))["input_per_supply"] > 0
    assert measure.supply_step(stepped_supply(-10))["input_per_supply"] < 0
    assert measure.supply_step(stepped_supply(10, step_v=0.1))["input_per_supply"] < 0


def test_supply_step_doubles_with_twice_the_shift():
    once = measure.supply_step(stepped_supply(10))["input_per_supply"]
    assert measure.supply_step(stepped_supply(20))["input_per_supply"] == pytest.approx(2 * once)


def test_supply_step_refuses_a_record_without_a_step():
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.supply_step(stepped_supply(10, step_v=0.0))


def test_supply_step_refuses_an_unmoved_density():
    with pytest.raises(measure.MeasureError, match="does not move"):
        measure.supply_step(stepped_supply(0))


def test_supply_step_refuses_a_short_record():
    table = stepped_supply(10)
    short = table["time"] < measure.CLOCK_EDGE_S + 500 * measure.PERIOD_S
    with pytest.raises(measure.MeasureError):
        measure.supply_step({name: values[short] for name, values in table.items()})
