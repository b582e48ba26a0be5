# ----------------------------------------------------------------------------
# test_characterise.py    Known-answer tests of the loop model's characterisation
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from lulvox import characterise
from lulvox.characterise import ModelError
from lulvox.measure import MeasureError, read_table

VDD = 1.1


# ---------------------------------------------------------------- core timing and noise
def test_step_time_of_a_delayed_step():
    time = np.linspace(0, 200e-9, 2001)
    before, after = np.full_like(time, -2e-6), np.full_like(time, 3e-6)
    current = np.where(time < 103e-9, -2e-6, 3e-6)
    assert characterise.step_time(time, current, before, after, 100e-9, 80e-9) == pytest.approx(3e-9, abs=0.1e-9)


def q_wave(edges_ns, stop_ns=600, vdd=1.2, delay_ns=2):
    """Q toggling delay_ns after each listed clock edge, from low."""
    time = np.linspace(0, stop_ns * 1e-9, 6001)
    level = np.zeros_like(time)
    for count, edge in enumerate(edges_ns):
        level = np.where(time >= (edge + delay_ns) * 1e-9, vdd * ((count + 1) % 2), level)
    return time, level


def test_q_edges_of_the_expected_run():
    time, q = q_wave([50, 250, 450])
    assert characterise.q_edges(time, q, 1.2) == pytest.approx((250e-9, 450e-9))


def test_q_edges_follow_a_late_comparator():
    time, q = q_wave([50, 150, 550], stop_ns=700)
    assert characterise.q_edges(time, q, 1.2) == pytest.approx((150e-9, 550e-9))


def test_q_edges_refuse_a_missed_ramp():
    for edges in ([50, 250], [50, 350, 450], [50, 250, 300], [150, 250, 450], [50, 250, 450, 550]):
        time, q = q_wave(edges)
        with pytest.raises(ModelError):
            characterise.q_edges(time, q, 1.2)


def test_q_edges_refuse_a_short_run():
    time, q = q_wave([50, 250, 450], stop_ns=480)
    with pytest.raises(ModelError):
        characterise.q_edges(time, q, 1.2)


def test_clock_to_q_of_each_direction():
    # Q falls at the 250 ns edge and rises at the 450 ns edge
    time = np.linspace(0, 600e-9, 600001)
    q = np.where(time < 250.4e-9, 1.2, 0.0)
    q = np.where(time >= 450.7e-9, 1.2, q)
    q_rise, q_fall = characterise.clock_to_q(time, q, 1.2, 250e-9, 450e-9)
    assert q_rise == pytest.approx(0.7e-9, abs=2e-12)
    assert q_fall == pytest.approx(0.4e-9, abs=2e-12)


def test_clock_to_q_refuses_a_q_that_never_follows():
    time, q = q_wave([50, 250], stop_ns=600)
    with pytest.raises(ModelError, match="clock to Q"):
        characterise.clock_to_q(time, q, 1.2, 250e-9, 450e-9)


def test_held_noise_of_a_known_band_power():
    deviation = characterise.held_noise_v(11.5e-6)
    assert deviation == pytest.approx(11.5e-6 / math.sqrt(2 * 100e-9 * 9900))
    count = 2 ** 20
    samples = np.random.default_rng(5).normal(0, deviation, count)
    power = 2 * np.abs(np.fft.rfft(samples)) ** 2 / count ** 2
    frequency = np.arange(len(power)) / (count * 100e-9)
    band = (frequency >= 100) & (frequency <= 10e3)
    assert math.sqrt(power[band].sum()) == pytest.approx(11.5e-6, rel=0.05)


# ---------------------------------------------------------------- feedback, balance and core current
def feedback_sweep(level, resistance, rdac=200e3):
    """X and the DAC node of a held level through resistance to X, of which
    rdac lies between the DAC node and X, with X swept."""
    v_x = np.linspace(0.3, 0.6, 31)
    current = (level - v_x) / resistance
    return v_x, v_x + current * rdac


@pytest.mark.parametrize("level, resistance", [(1.1, 200.6e3), (0.0, 200.4e3), (0.0, 200.6e3), (1.1, 200.4e3)])
def test_feedback_resistance_of_a_known_gate(level, resistance):
    v_x, v_dac = feedback_sweep(level, resistance)
    assert characterise.feedback_resistance(v_x, v_dac, 200e3, level) == pytest.approx(resistance, rel=1e-9)


def test_feedback_resistance_refuses_the_wrong_level():
    v_x, v_dac = feedback_sweep(1.1, 200.6e3)
    with pytest.raises(ModelError, match="reaches X"):
        characterise.feedback_resistance(v_x, v_dac, 200e3, 0.0)


def test_feedback_resistance_refuses_less_than_rdac():
    v_x, v_dac = feedback_sweep(1.1, 100e3)
    with pytest.raises(ModelError, match="more than Rdac"):
        characterise.feedback_resistance(v_x, v_dac, 200e3, 1.1)


def test_balance_per_volt_of_a_known_copy():
    # RF over RU of 727 over 400 kohm, and the branch's divider into X
    vddo = np.linspace(1.05, 1.15, 21)
    bal = 0.4 - 1.8175 * (vddo - 1.1)
    g_bal, g_x = 1 / 727e3, 1 / 874e3
    expected = -1.8175 * g_bal / (g_bal + g_x)
    assert characterise.balance_per_volt(vddo, bal, g_bal, g_x, "VDDO") == pytest.approx(expected, rel=1e-9)
    assert characterise.balance_per_volt(vddo, bal, g_x, g_bal, "VDDO") == pytest.approx(-1.8175 - expected, rel=1e-9)


def test_balance_per_volt_refuses_a_copy_on_the_wrong_supply():
    vddo = np.linspace(1.05, 1.15, 21)
    with pytest.raises(ModelError, match="does not fall"):
        characterise.balance_per_volt(vddo, 0.4 + 0.0 * vddo, 1 / 727e3, 1 / 874e3, "VDDO")


def test_core_current_of_an_operating_point():
    assert characterise.core_current({"i(vdd)": np.array([-25.3e-6])}) == pytest.approx(25.3e-6)


def test_core_current_refuses_a_wrong_sign_and_a_missing_vector():
    with pytest.raises(ModelError, match="draws"):
        characterise.core_current({"i(vdd)": np.array([25.3e-6])})
    with pytest.raises(ModelError, match="no vector"):
        characterise.core_current({"v(vdd)": np.array([1.1])})


# ---------------------------------------------------------------- output stage
def test_edge_time_of_a_ramp_in_both_directions():
    # A 0.4 ns ramp centred 1.2 ns after the Q edge is a step at 1.2 ns
    time = np.linspace(0, 200e-9, 200001)
    ramp = np.clip((time - 101.0e-9) / 0.4e-9, 0, 1)
    for before, after in ((0.01, 1.108), (1.093, -0.009)):
        values = before + (after - before) * ramp
        delay, level_before, level_after = characterise.edge_time(time, values, 100e-9)
        assert delay == pytest.approx(1.2e-9, abs=1e-12)
        assert (level_before, level_after) == pytest.approx((before, after))


def test_edge_time_refuses_a_node_that_does_not_switch():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(ModelError, match="no step"):
        characterise.edge_time(time, np.full_like(time, 0.5), 100e-9)


def test_edge_time_refuses_an_edge_outside_the_record():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        characterise.edge_time(time, time > 190e-9, 190e-9)


# Synthetic output-stage record: OUTN after each Q edge by a delay that is
# linear in the coil current, switch drops of unequal P and N, and a charge
# pulse from VDDO at every edge
RON_P, RON_N, CHARGE = 7.5, 8.5, 2.0e-12


def rise_delay(amps):
    return 1.10e-9 - 0.15e-9 * amps / 1.2e-3


def fall_delay(amps):
    return 1.10e-9 + 0.10e-9 * amps / 1.2e-3


def stage_record(path, amps=characterise.STAGE_AMPS, skip=None):
    stop = characterise.STAGE_FIRST_S + len(amps) * characterise.STAGE_LEVEL_S
    q_edges = np.arange(50e-9, stop, 100e-9)
    if skip is not None:
        q_edges = np.delete(q_edges, skip)
    fine = np.concatenate([edge + np.linspace(-6e-9, 46e-9, 5201) for edge in q_edges])
    time = np.unique(np.round(np.concatenate([np.linspace(0, stop, 20001), fine]) / 1e-15)) * 1e-15

    level = np.searchsorted(characterise.STAGE_FIRST_S + characterise.STAGE_LEVEL_S * np.arange(len(amps)), time) - 1
    coil = np.where(level >= 0, np.asarray(amps)[np.clip(level, 0, None)], 0.0)
    q = np.zeros_like(time)
    state = np.ones_like(time)          # OUTN's share of the way from its low level to its high one
    supply = np.zeros_like(time)
    for edge in q_edges:
        rising = round((edge - 50e-9) / 100e-9) % 2 == 0
        after = time >= edge - 0.1e-9
        swing = np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1)
        q = np.where(after, VDD * (swing if rising else 1 - swing), q)
        current = coil[np.searchsorted(time, edge + 1e-9)]
        delay = fall_delay(current) if rising else rise_delay(current)
        ramp = np.clip((time - edge - delay + 0.2e-9) / 0.4e-9, 0, 1)
        state = np.where(after, 1 - ramp if rising else ramp, state)
        load = np.where(time >= edge + delay, current if rising else -current, -current if rising else current)
        supply = np.where(after, load, supply)
        pulse = np.clip(1 - np.abs(time - edge - 0.5e-9) / 0.25e-9, 0, None) * CHARGE / 0.25e-9
        supply = supply + pulse
    outn = RON_N * coil + (VDD + (RON_P - RON_N) * coil) * state
    outp = VDD - outn
    columns = np.column_stack([time, q, outn, outp, -supply])
    lines = [" time v(q) v(outn) v(outp) i(vddo)"] + [" ".join(f"{value:.12e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def stage_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    stage_record(folder / "model_output.data")
    return folder


def test_stage_points_of_a_known_output_stage(stage_folder):
    points = characterise.stage_points(stage_folder, VDD)
    assert points["ron_p"] == pytest.approx(RON_P, rel=1e-3)
    assert points["ron_n"] == pytest.approx(RON_N, rel=1e-3)
    assert points["edge_charge"] == pytest.approx(CHARGE, rel=0.02)
    for index, amps in enumerate(characterise.STAGE_AMPS):
        assert points[f"stage_amps_{index}"] == amps
        assert points[f"outn_rise_s_{index}"] == pytest.approx(rise_delay(amps), abs=2e-12)
        assert points[f"outn_fall_s_{index}"] == pytest.approx(fall_delay(amps), abs=2e-12)
    assert set(characterise.stage_names()) <= set(points)


def test_stage_points_refuse_a_missing_q_edge(tmp_path):
    stage_record(tmp_path / "model_output.data", skip=20)
    with pytest.raises(ModelError, match="twice each way"):
        characterise.stage_points(tmp_path, VDD)


def test_stage_points_refuse_a_garbled_record(tmp_path, stage_folder):
    lines = (stage_folder / "model_output.data").read_text().split("\n")
    lines[1000] = lines[1000].replace("e", "x", 1)
    (tmp_path / "model_output.data").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable"):
        characterise.stage_points(tmp_path, VDD)


def test_stage_points_refuse_a_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        characterise.stage_points(tmp_path, VDD)


def test_repeated_edges_must_agree():
    assert characterise.repeated([1.10e-9, 1.12e-9], "edge") == pytest.approx(1.11e-9)
    with pytest.raises(ModelError, match="differ by 60 ps"):
        characterise.repeated([1.10e-9, 1.16e-9], "edge")


def test_stage_include_holds_every_current_in_order(tmp_path):
    characterise.write_stage_point(tmp_path, 15, amps=(-1e-3, 2e-3))
    text = (tmp_path / "model_output_point.inc").read_text()
    assert ".param code = 15" in text
    assert ".param stop = 9.000000000e-07" in text
    words = [float(word) for line in text.split("\n") if line.startswith("+ ") for word in line[2:].split()
             if word != ")"]
    pairs = np.array(words).reshape(-1, 2)
    assert list(pairs[:, 1]) == [0, 0, -1e-3, -1e-3, 2e-3]
    assert list(pairs[:, 0]) == pytest.approx([0, 100e-9, 101e-9, 500e-9, 501e-9])


def test_stage_names_cover_each_table():
    names = characterise.stage_names()
    count = len(characterise.STAGE_AMPS)
    assert len(names) == 3 * count == len(set(names))
    assert names[0] == "stage_amps_0" and names[-1] == f"outn_fall_s_{count - 1}"


def test_read_table_takes_the_record_back(stage_folder):
    table = read_table(stage_folder / "model_output.data")
    assert set(table) == {"time", "v(q)", "v(outn)", "v(outp)", "i(vddo)"}


# ---------------------------------------------------------------- the model bench's characterisation
SHARED_HEADER = "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n.param vdd=1.1\n"
SHARED_CELLS = ".subckt lulvox_core IN OUT VDD VSS\nR1 IN OUT 1k\n.ends lulvox_core\n"


def shared_folders(tmp_path, monkeypatch, header=SHARED_HEADER, netlist=SHARED_CELLS):
    model_folder = tmp_path / "spec/model/tt"
    here = tmp_path / "spec/silence/tt"
    for folder in (model_folder, here):
        folder.mkdir(parents=True)
    (model_folder / "header.spice").write_text(SHARED_HEADER)
    (model_folder / "cells.spice").write_text(SHARED_CELLS)
    (here / "header.spice").write_text(header)
    (here / "cells.spice").write_text(netlist)
    for name, value in (("SIGNOFF_DIR", here), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", here / "header.spice"),
                        ("SIGNOFF_NETLIST", here / "cells.spice")):
        monkeypatch.setenv(name, str(value))
    return model_folder


def test_the_model_bench_characterisation_serves_the_same_corner(tmp_path, monkeypatch):
    model_folder = shared_folders(tmp_path, monkeypatch, header=SHARED_HEADER + ".param xfs=0.5\n")
    characterise.save_characterisation(model_folder, {"gm": 1e-5}, {"rdac": 2e5})
    assert characterise.model_characterisation() == ({"gm": 1e-5}, {"rdac": 2e5})


def test_another_corner_characterises_for_itself(tmp_path, monkeypatch):
    model_folder = shared_folders(tmp_path, monkeypatch, header=SHARED_HEADER.replace("mos_tt", "mos_ff"))
    characterise.save_characterisation(model_folder, {"gm": 1e-5}, {"rdac": 2e5})
    assert characterise.model_characterisation() is None


def test_another_core_characterises_for_itself(tmp_path, monkeypatch):
    model_folder = shared_folders(tmp_path, monkeypatch, netlist=SHARED_CELLS.replace("1k", "2k"))
    characterise.save_characterisation(model_folder, {"gm": 1e-5}, {"rdac": 2e5})
    assert characterise.model_characterisation() is None


def test_no_model_bench_characterises_for_itself(tmp_path, monkeypatch):
    shared_folders(tmp_path, monkeypatch)
    assert characterise.model_characterisation() is None
