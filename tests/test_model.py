# ----------------------------------------------------------------------------
# test_model.py    Known-answer tests of the loop model and its measurements
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lulvox import model
from lulvox.measure import FULL_SCALE

CASES = Path(__file__).parent / "cases"
N = 4096


def tones(*pairs, count=N):
    n = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * bin_ * n / count + 0.3) for bin_, amplitude in pairs)


# ---------------------------------------------------------------- SNDR
def test_sndr_of_a_tone_and_one_in_band_spur():
    # Band of 10 kHz at 10 MHz over 4096 samples ends at bin 4
    record = tones((13, 1.0), (39, 1e-3), count=65536)
    assert model.sndr_db(record, tone_bin=13) == pytest.approx(60.0, abs=0.01)


def test_sndr_follows_the_spur_power():
    record = tones((13, 1.0), (39, 2e-3), count=65536)
    assert model.sndr_db(record, tone_bin=13) == pytest.approx(20 * math.log10(500), abs=0.01)


def test_sndr_leaves_out_spurs_beyond_the_band():
    near = tones((13, 1.0), (39, 1e-3), count=65536)
    far = near + tones((900, 0.1), count=65536)
    assert model.sndr_db(far, tone_bin=13) == pytest.approx(model.sndr_db(near, tone_bin=13), abs=0.01)


def test_sndr_of_the_wrong_bin_is_far_off():
    record = tones((13, 1.0), (39, 1e-3), count=65536)
    assert model.sndr_db(record, tone_bin=21) < 0


def test_sndr_refuses_a_short_record():
    with pytest.raises(model.ModelError):
        model.sndr_db(tones((13, 1.0), count=512), tone_bin=13)


def test_sndr_refuses_a_record_with_no_noise():
    with pytest.raises(model.ModelError):
        model.sndr_db(tones((13, 1.0), count=65536), tone_bin=13)


def test_bitstream_levels_refuse_other_values():
    assert list(model.bits_to_levels([0, 1, 1])) == [-1.0, 1.0, 1.0]
    with pytest.raises(model.ModelError):
        model.bits_to_levels([0, 2, 1])


# ---------------------------------------------------------------- parameter files
def test_parameter_file_reads_every_name():
    parameters = model.read_parameters(CASES / "model_tt.params")
    assert set(parameters) == set(model.NAMES)
    assert parameters["period"] == pytest.approx(100e-9)


def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(CASES / "model_tt.params")
    model.write_parameters(tmp_path / "copy.params", parameters)
    again = model.read_parameters(tmp_path / "copy.params")
    for name in model.NAMES:
        assert again[name] == pytest.approx(parameters[name], rel=1e-8)


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_parameters(CASES / "model_garbled.params")


def test_short_parameter_file_fails():
    with pytest.raises(model.ModelError, match="missing"):
        model.read_parameters(CASES / "model_short.params")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "none.params")


# ---------------------------------------------------------------- density with the integrator state
def test_density_takes_a_rise_of_out_off_the_ones():
    assert model.density_with_state(130, 256, 0.40, 0.51, 0.11) == pytest.approx(129 / 256)


def test_density_adds_a_fall_of_out_to_the_ones():
    assert model.density_with_state(130, 256, 0.51, 0.40, 0.11) == pytest.approx(131 / 256)


def stepped_record(step, leak=-0.05, feedthrough=-0.03, count=256, seed=3):
    """OUT at each edge of a linear integrator whose OUT also holds a
    feedthrough of the DAC level of the clock before the edge."""
    bits = np.random.default_rng(seed).integers(0, 2, count)
    state = np.concatenate([[0.0], np.cumsum(leak + step * bits)])
    before = np.concatenate([[0], bits])
    return bits, 0.4 + state + feedthrough * before


def test_measured_step_of_a_known_record():
    bits, out = stepped_record(0.11)
    assert model.measured_step(bits, out) == pytest.approx(0.11, rel=1e-9)
    bits, out = stepped_record(0.22)
    assert model.measured_step(bits, out) == pytest.approx(0.22, rel=1e-9)


def test_measured_step_is_free_of_the_feedthrough():
    for feedthrough in (0.0, 0.05):
        bits, out = stepped_record(0.11, feedthrough=feedthrough)
        assert model.measured_step(bits, out) == pytest.approx(0.11, rel=1e-9)


def test_measured_step_of_pairs_and_single_ones():
    bits = np.resize([0, 0, 1, 1, 0, 0, 0, 1], 256)
    state = np.concatenate([[0.0], np.cumsum(-0.055 + 0.11 * bits)])
    out = 0.4 + state - 0.03 * np.concatenate([[0], bits])
    assert model.measured_step(bits, out) == pytest.approx(0.11, rel=1e-9)


def test_measured_step_refuses_a_flipped_sign():
    bits, out = stepped_record(-0.11)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.measured_step(bits, out)


def test_measured_step_refuses_alternating_bits_and_a_short_out():
    bits, out = stepped_record(0.11)
    with pytest.raises(model.ModelError, match="cannot tell"):
        model.measured_step(np.arange(256) % 2, out)
    with pytest.raises(model.ModelError):
        model.measured_step(bits, out[:-1])


def test_density_of_a_known_record_with_its_measured_step():
    # Density is the leak over the step: 0.05 / 0.125 = 0.4
    bits, out = stepped_record(0.125)
    density = model.density_with_state(int(bits.sum()), 256, out[0], out[-1], model.measured_step(bits, out))
    assert density == pytest.approx(0.4, rel=1e-9)


def test_density_refuses_a_step_that_is_not_positive():
    with pytest.raises(model.ModelError):
        model.density_with_state(130, 256, 0.4, 0.5, 0.0)


# ---------------------------------------------------------------- characterisation helpers
def test_step_time_of_a_delayed_step():
    time = np.linspace(0, 200e-9, 2001)
    before, after = np.full_like(time, -2e-6), np.full_like(time, 3e-6)
    current = np.where(time < 103e-9, -2e-6, 3e-6)
    assert model.step_time(time, current, before, after, 100e-9, 80e-9) == pytest.approx(3e-9, abs=0.1e-9)


def q_wave(edges_ns, stop_ns=600, vdd=1.2):
    """Q toggling 2 ns after each listed clock edge, from low."""
    time = np.linspace(0, stop_ns * 1e-9, 6001)
    level = np.zeros_like(time)
    for count, edge in enumerate(edges_ns):
        level = np.where(time >= (edge + 2) * 1e-9, vdd * ((count + 1) % 2), level)
    return time, level


def test_q_edges_of_the_expected_run():
    time, q = q_wave([50, 250, 450])
    assert model.q_edges(time, q, 1.2) == pytest.approx((250e-9, 450e-9))


def test_q_edges_follow_a_late_comparator():
    time, q = q_wave([50, 150, 550], stop_ns=700)
    assert model.q_edges(time, q, 1.2) == pytest.approx((150e-9, 550e-9))


def test_q_edges_refuse_a_missed_ramp():
    for edges in ([50, 250], [50, 350, 450], [50, 250, 300], [150, 250, 450], [50, 250, 450, 550]):
        time, q = q_wave(edges)
        with pytest.raises(model.ModelError):
            model.q_edges(time, q, 1.2)


def test_q_edges_refuse_a_short_run():
    time, q = q_wave([50, 250, 450], stop_ns=480)
    with pytest.raises(model.ModelError):
        model.q_edges(time, q, 1.2)


def test_held_noise_of_a_known_band_power():
    deviation = model.held_noise_v(11.5e-6)
    assert deviation == pytest.approx(11.5e-6 / math.sqrt(2 * 100e-9 * 9900))
    count = 2 ** 20
    samples = np.random.default_rng(5).normal(0, deviation, count)
    power = 2 * np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    frequency = np.arange(len(power)) / (count * 100e-9)
    band = (frequency >= 100) & (frequency <= 10e3)
    assert math.sqrt(power[band].sum()) == pytest.approx(11.5e-6, rel=0.05)


def test_sine_drive_without_and_with_the_coupling_capacitor():
    parameters = model.read_parameters(CASES / "model_tt.params")
    level = 10 ** (-6 / 20) * FULL_SCALE * parameters["vdd"]
    direct = dict(parameters, cc=0.0)
    assert model.sine_drive(direct, -6.0, 991.8)[0] == pytest.approx(level)
    amplitude, phase = model.sine_drive(parameters, -6.0, 991.8)
    assert amplitude > level * 1.004
    assert 0 < phase < math.pi / 2


# ---------------------------------------------------------------- Icarus runs of the model
def test_model_density_at_half_scale(tmp_path):
    parameters = dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0)
    for xfs in (-0.5, 0.5):
        level = parameters["vmid"] + xfs * FULL_SCALE * parameters["vdd"]
        bits, out = model.run_model(tmp_path, parameters, 289, level)
        measured = model.measured_step(bits[32:288], out[32:289])
        density = model.density_with_state(int(bits[32:288].sum()), 256, out[32], out[288], measured)
        assert density == pytest.approx(0.5 + 0.5 * xfs, abs=0.01)


def icarus_run(folder, parameter_file):
    program = model.compile_model(folder)
    return subprocess.run(["vvp", "-n", str(program), f"+params={parameter_file}", "+clocks=10",
                           f"+record={folder / 'loop.record'}"], capture_output=True, text=True)


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    done = icarus_run(tmp_path, CASES / "model_garbled.params")
    assert done.returncode != 0
    assert "expected a name and a number" in done.stdout


def test_model_refuses_a_short_parameter_file(tmp_path):
    done = icarus_run(tmp_path, CASES / "model_short.params")
    assert done.returncode != 0
    assert "once needed" in done.stdout


def test_model_run_reports_a_garbled_parameter_file(tmp_path):
    parameters = model.read_parameters(CASES / "model_tt.params")
    parameters["gm"] = float("nan")
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, parameters, 10, 0.44)


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")


# ---------------------------------------------------------------- speech levels, silence and the supply cell
def test_noise_floor_takes_the_worst_level_in_both_orders(monkeypatch):
    sndr = {-60.0: 2.0, -50.0: 5.0, -40.0: 25.0}
    monkeypatch.setattr(model, "model_sndr", lambda folder, parameters, level, name: (sndr[level], None))
    for levels in ((-60.0, -50.0, -40.0), (-40.0, -50.0, -60.0)):
        worst, level, floors = model.noise_floor(None, {}, levels)
        assert (worst, level) == (-55.0, -50.0)
        assert floors[-60.0] == -62.0


def test_coupling_tau_of_known_parts():
    parameters = {"cc": 10e-9, "rs": 1e3, "rin": 180e3, "rb": 1e6, "r_vmid": 20e3}
    load = 1 / (1 / 180e3 + 1 / 1.02e6)
    assert model.coupling_tau(parameters) == pytest.approx(10e-9 * (1e3 + load))
    assert model.coupling_tau(dict(parameters, cc=20e-9)) == pytest.approx(2 * model.coupling_tau(parameters))


def test_silence_refuses_a_dc_coupled_input(tmp_path):
    parameters = dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0)
    with pytest.raises(model.ModelError, match="coupling capacitor"):
        model.silence_error(tmp_path, parameters)


def held_density(folder, parameters, level, **supply):
    bits, out = model.run_model(folder, parameters, 4129, level, **supply)
    window = bits[32:4128]
    step = model.measured_step(window, out[32:4129])
    return model.density_with_state(int(window.sum()), len(window), out[32], out[4128], step)


def test_filtered_cell_moves_the_density_as_its_mean_supply(tmp_path):
    # At +0.5 FS the receiver takes about 1.16 mA, so a 10 ohm cell sits
    # 5.8 mV low on average. Every core level follows the filtered supply
    # while the source holds, which raises the density.
    parameters = dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0)
    vdd, full = parameters["vdd"], FULL_SCALE * parameters["vdd"]
    level = parameters["vmid"] + 0.5 * full
    ideal = held_density(tmp_path, parameters, level)
    held = held_density(tmp_path, parameters, level, cell_ohm=10.0, filter_s=20e-6)
    load = vdd * (2 * ideal - 1) / 470
    ratio = 1 - 10.0 * load * (2 * ideal - 1) / vdd
    expected = 0.5 + (level - parameters["vmid"] * ratio) / (2 * full * ratio)
    assert held - ideal == pytest.approx(expected - (0.5 + (level - parameters["vmid"]) / (2 * full)), abs=0.001)
    assert held > ideal + 0.002


def test_sweeps_refuse_a_parameter_file_without_its_corner(tmp_path):
    with pytest.raises(model.ModelError, match="CORNER=FILE"):
        model.sweep([str(CASES / "model_tt.params")], [-6.0], tmp_path / "sweep.csv", None)
    with pytest.raises(model.ModelError, match="CORNER=FILE"):
        model.cell_sweep([f"tt={CASES / 'model_tt.params'}", f"tt={CASES / 'model_tt.params'}"], [0.0],
                         tmp_path / "cells.csv")


def test_window_step_measures_a_mixed_window():
    bits, out = stepped_record(0.11)
    step, measured = model.window_step(bits, out, {})
    assert measured and step == pytest.approx(0.11, rel=1e-9)


def test_window_step_of_alternating_bits_comes_from_the_dac_currents():
    bits = np.array([k % 2 for k in range(256)])
    out = 0.45 + 0.05 * np.concatenate([[0], bits])
    parameters = {"vt": 0.45, "dac_high_v": 1.1, "dac_high_r": 200e3, "dac_low_v": 0.0, "dac_low_r": 200e3,
                  "period": 100e-9, "c_int": 5e-12}
    step, measured = model.window_step(bits, out, parameters)
    assert not measured
    assert step == pytest.approx((0.65 / 200e3 + 0.45 / 200e3) * 100e-9 / 5e-12)
    assert model.window_step(bits, out, dict(parameters, c_int=10e-12))[0] == pytest.approx(step / 2)
