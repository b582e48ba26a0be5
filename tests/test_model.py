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


# ---------------------------------------------------------------- source drive
def test_sine_drive_without_and_with_the_coupling_capacitor():
    parameters = model.read_parameters(CASES / "model_tt.params")
    level = 10 ** (-6 / 20) * FULL_SCALE * parameters["vdd"]
    direct = dict(parameters, cc=0.0)
    assert model.sine_drive(direct, -6.0, 991.8)[0] == pytest.approx(level)
    amplitude, phase = model.sine_drive(parameters, -6.0, 991.8)
    assert amplitude > level * 1.004
    assert 0 < phase < math.pi / 2


# ---------------------------------------------------------------- Icarus runs of the model
def held_density(folder, parameters, xfs, first=100, count=2048, **network):
    """Density and mean receiver current over a window at a DC input, with
    the integrator state taken off the count."""
    level = parameters["vmid"] + xfs * FULL_SCALE * parameters["vdd"]
    bits, out, current = model.run_loop(folder, parameters, first + count + 1, level, **network)
    window, edges = bits[first:first + count], out[first:first + count + 1]
    step = model.measured_step(window, edges)
    density = model.density_with_state(int(window.sum()), count, edges[0], edges[-1], step)
    return density, float(np.mean(current[first:first + count])), window


@pytest.mark.parametrize("hold", [0, model.HOLD_CLOCKS])
def test_model_density_at_half_scale_in_both_modes(tmp_path, hold):
    parameters = dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0)
    for xfs in (-0.5, 0.5):
        density, _, _ = held_density(tmp_path, parameters, xfs, count=256, hold=hold)
        assert density == pytest.approx(0.5 + 0.5 * xfs, abs=0.01)


def test_receiver_current_follows_the_feedback_duty(tmp_path):
    # The ideal stage has one delay for every edge, so the receiver's duty
    # is the bits' density, into 470 ohm and both switches
    parameters = model.ideal_stage(dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0))
    parameters.update(ron_p=7.5, ron_n=8.5)
    for xfs in (0.5, -0.3):
        _, current, window = held_density(tmp_path, parameters, xfs)
        expected = (2 * window.mean() - 1) * parameters["vdd"] / (470 + 16)
        assert current == pytest.approx(expected, rel=0.003)


def test_receiver_is_idle_while_run_is_low(tmp_path):
    parameters = dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0)
    _, current, _ = held_density(tmp_path, parameters, 0.5, count=256, hold=0)
    assert current == 0.0


def test_cell_drops_the_bridge_supply_by_its_current(tmp_path):
    # With VDD on the cell the drive is vdd less the core's and the logic's
    # drop, and the cell adds its resistance to the receiver's
    parameters = model.ideal_stage(dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0))
    _, current, window = held_density(tmp_path, parameters, 0.5, cell_ohm=20.0)
    drive = parameters["vdd"] - 20.0 * (parameters["core_a"] + 1e-6)
    assert current == pytest.approx((2 * window.mean() - 1) * drive / (470 + 20), rel=0.003)


def test_shared_ground_moves_the_input_against_the_core(tmp_path):
    # A ground of R in place of a cell of R changes only where the source
    # sits: it moves by R times the cell's current, which the density
    # follows as an input of the opposite sign
    parameters = dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0)
    cell, current, window = held_density(tmp_path, parameters, 0.4, count=4096, cell_ohm=10.0)
    ground, _, _ = held_density(tmp_path, parameters, 0.4, count=4096, ground_ohm=10.0)
    supply = np.mean(current * (2 * window - 1)) + parameters["core_a"] + 1e-6
    expected = -10.0 * supply / (2 * FULL_SCALE * parameters["vdd"])
    assert expected < -0.003
    assert ground - cell == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("table, sign", [("outn_fall_s", 1), ("outn_rise_s", -1)])
def test_loop_takes_a_late_outn_edge_out_of_the_receiver(tmp_path, table, sign):
    # OUTN 5 ns late at every positive coil current on one kind of edge
    # only: the delay differs from the cached one, so it enters as charge.
    # A late fall (Q rising) keeps OUTN high longer, and the loop answers
    # with more ones, each edge worth the delay over the period, while the
    # receiver, which sees the same edges, keeps its current.
    parameters = model.ideal_stage(dict(model.read_parameters(CASES / "model_tt.params"), cc=0.0, noise_v=0.0))
    density, current, window = held_density(tmp_path, parameters, 0.5, count=4096)
    late = dict(parameters)
    for index in range(len(model.stage_names()) // 3):
        if parameters[f"stage_amps_{index}"] > 0:
            late[f"{table}_{index}"] += 5e-9
    density_late, current_late, _ = held_density(tmp_path, late, 0.5, count=4096)
    rising = np.count_nonzero((window[1:] == 1) & (window[:-1] == 0)) / len(window)
    assert density_late - density == pytest.approx(sign * rising * 5e-9 / 100e-9, rel=0.15)
    assert current_late == pytest.approx(current, rel=0.003)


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


def test_model_refuses_an_edge_table_that_does_not_rise(tmp_path):
    text = (CASES / "model_tt.params").read_text().replace("stage_amps_3   -0.00025", "stage_amps_3   -0.0009")
    (tmp_path / "table.params").write_text(text)
    done = icarus_run(tmp_path, tmp_path / "table.params")
    assert done.returncode != 0
    assert "currents do not rise" in done.stdout


def test_model_refuses_a_negative_ground(tmp_path):
    program = model.compile_model(tmp_path)
    done = subprocess.run(["vvp", "-n", str(program), f"+params={CASES / 'model_tt.params'}", "+clocks=10",
                           "+ground=-1", f"+record={tmp_path / 'loop.record'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "must not be negative" in done.stdout


def test_record_reader_refuses_a_missing_column(tmp_path):
    (tmp_path / "short.record").write_text("1 0.4\n0 0.41\n")
    with pytest.raises(model.ModelError, match="receiver current"):
        model.read_record(tmp_path / "short.record", 2)
    (tmp_path / "good.record").write_text("1 0.4 1e-4\n0 0.41 -2e-4\n")
    bits, out, current = model.read_record(tmp_path / "good.record", 2)
    assert list(bits) == [1, 0] and list(current) == [1e-4, -2e-4]


def test_ideal_stage_takes_one_delay_and_no_drop():
    parameters = model.read_parameters(CASES / "model_tt.params")
    ideal = model.ideal_stage(parameters)
    delays = [name for name in model.stage_names() if name.startswith("outn_")]
    mean = np.mean([parameters[name] for name in delays])
    assert all(ideal[name] == pytest.approx(mean) for name in delays)
    assert (ideal["ron_p"], ideal["ron_n"], ideal["edge_charge"]) == (0.0, 0.0, 0.0)
    assert parameters["ron_p"] > 0 and parameters["outn_rise_s_0"] != parameters["outn_fall_s_0"]
    assert ideal["stage_amps_0"] == parameters["stage_amps_0"] and ideal["q_rise_s"] == parameters["q_rise_s"]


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


def test_window_step_of_alternating_bits_comes_from_the_feedback_currents():
    bits = np.array([k % 2 for k in range(256)])
    out = 0.45 + 0.05 * np.concatenate([[0], bits])
    parameters = {"vt": 0.45, "vdd": 1.1, "fb_high_r": 200e3, "fb_low_r": 250e3, "period": 100e-9, "c_int": 5e-12}
    step, measured = model.window_step(bits, out, parameters)
    assert not measured
    assert step == pytest.approx((0.65 / 200e3 + 0.45 / 250e3) * 100e-9 / 5e-12)
    swapped = dict(parameters, fb_high_r=250e3, fb_low_r=200e3)
    assert model.window_step(bits, out, swapped)[0] == pytest.approx((0.65 / 250e3 + 0.45 / 200e3) * 100e-9 / 5e-12)
    assert model.window_step(bits, out, dict(parameters, c_int=10e-12))[0] == pytest.approx(step / 2)


# ---------------------------------------------------------------- receiver figures
def test_receiver_loss_is_against_the_ideal_stage_on_ideal_supplies(monkeypatch):
    calls = []

    def fake(folder, parameters, name="receiver", **network):
        calls.append((parameters["ron_p"], network))
        return (55.0, 61.0) if network else (70.0, 64.5)

    monkeypatch.setattr(model, "receiver_sndr", fake)
    parameters = model.read_parameters(CASES / "model_tt.params")
    receiver, loss, bitstream, ideal = model.receiver_loss(None, parameters, ground_ohm=0.3)
    assert (receiver, loss, bitstream, ideal) == (61.0, -3.5, 55.0, 64.5)
    assert calls[0] == (parameters["ron_p"], {"cell_ohm": 10.0, "filter_s": 1e-3, "ground_ohm": 0.3})
    assert calls[1] == (0.0, {})


def fake_receiver(sndr_by_corner):
    def fake(folder, parameters, name="receiver", cell_ohm=0.0, filter_s=0.0, ground_ohm=0.0):
        corner = name.split("_")[1]
        if name.endswith("_ideal"):
            return 0.0, 66.0
        return 0.0, sndr_by_corner[corner] - 20.0 * ground_ohm
    return fake


@pytest.mark.parametrize("ohms", ["0,0.1,0.2,0.5", "0.5,0.2,0.1,0"])
def test_ground_sweep_finds_the_largest_ground_in_either_order(tmp_path, monkeypatch, ohms):
    # 2 dB lost every 0.1 ohm, against an ideal stage of 66 dB
    monkeypatch.setattr(model, "receiver_sndr", fake_receiver({"tt": 66.0, "slow": 66.0}))
    monkeypatch.setattr(model, "build_folder", lambda: tmp_path)
    files = [f"tt={CASES / 'model_tt.params'}", f"slow={CASES / 'model_tt.params'}"]
    figures = model.ground_sweep(files, [float(word) for word in ohms.split(",")], tmp_path / "ground.csv")
    assert figures["ground_limit_ohm"] == 0.0
    monkeypatch.setattr(model, "receiver_sndr", fake_receiver({"tt": 67.2, "slow": 67.1}))
    figures = model.ground_sweep(files, [float(word) for word in ohms.split(",")], tmp_path / "ground.csv")
    assert figures["ground_limit_ohm"] == 0.1
    lines = (tmp_path / "ground.csv").read_text().split("\n")
    assert lines[5] == "ground_ohm,tt_sndr_db,tt_loss_db,slow_sndr_db,slow_loss_db"
    assert lines[6] == "0,67.20,1.20,67.10,1.10"
    assert lines[8] == "0.2,63.20,-2.80,63.10,-2.90"


def test_ground_sweep_refuses_a_negative_ground_and_a_file_without_its_corner(tmp_path):
    with pytest.raises(model.ModelError, match="0 ohm or more"):
        model.ground_sweep([f"tt={CASES / 'model_tt.params'}"], [-0.1, 0.0], tmp_path / "ground.csv")
    with pytest.raises(model.ModelError, match="CORNER=FILE"):
        model.ground_sweep([str(CASES / "model_tt.params")], [0.0], tmp_path / "ground.csv")


def test_ground_sweep_with_no_ground_that_holds(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "receiver_sndr", fake_receiver({"tt": 58.0}))
    monkeypatch.setattr(model, "build_folder", lambda: tmp_path)
    figures = model.ground_sweep([f"tt={CASES / 'model_tt.params'}"], [0.0, 0.5], tmp_path / "ground.csv")
    assert figures["ground_limit_ohm"] == -1.0
