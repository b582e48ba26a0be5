# ----------------------------------------------------------------------------
# test_receiver.py    Known-answer tests of the receiver bench
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lulvox import model, receiver
from lulvox.measure import PERIOD_S, MeasureError, read_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

VDD = 1.1
EDGE = receiver.FIRST_EDGE_S
GAP = 1e-15


# ---------------------------------------------------------------- synthetic records
def loop_bits(clocks, amplitude=0.5, tone_bin=receiver.TONE_BIN):
    """First-order loop of a coherent sine, as 0 and 1."""
    phase = 2 * np.pi * tone_bin * np.arange(clocks) / (clocks - receiver.SETTLE_CLOCKS)
    state, bits = 0.0, []
    for level in amplitude * np.sin(phase):
        bit = int(state >= 0)
        state += level - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


def stage_table(bits, means, ripple):
    """Gates that follow the bits, and the charge of a current whose mean
    over clock k is means[k], with +ripple over the first half of the clock
    and -ripple over the second."""
    count = len(bits)
    starts = EDGE + PERIOD_S * np.arange(count)
    offsets = np.array([GAP, PERIOD_S / 2 - GAP, PERIOD_S / 2 + GAP, PERIOD_S - GAP])
    time = np.concatenate(([0.0], (starts[:, None] + offsets).ravel(), [EDGE + PERIOD_S * count + 50e-9]))
    shape = np.array([1.0, 1.0, -1.0, -1.0])
    current = (means[:, None] + ripple * shape).ravel()
    level = np.repeat(bits, 4).astype(float)
    pad = lambda values, first, last: np.concatenate(([first], values, [last]))
    current = pad(current, 0.0, current[-1])
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)))
    return {
        "time": time,
        "recv_charge": charge,
        "v(gnb)": pad(VDD * level, VDD * level[0], VDD * level[-1]),
        "v(gna)": pad(VDD * (1 - level), VDD * (1 - level[0]), VDD * (1 - level[-1])),
        "v(vddo)": np.full(len(time), VDD),
    }


def two_tones(clocks, signal, spur, spur_bin=10):
    """Clock means of the tone on bin 3 and a spur inside the band, with
    the coherent phase of the record after settling."""
    index = np.arange(clocks) - receiver.SETTLE_CLOCKS
    record = clocks - receiver.SETTLE_CLOCKS
    return (signal * np.sin(2 * np.pi * receiver.TONE_BIN * index / record)
            + spur * np.sin(2 * np.pi * spur_bin * index / record))


CLOCKS = receiver.SETTLE_CLOCKS + receiver.CLOCKS


# ---------------------------------------------------------------- clock means
def test_clock_means_take_out_the_ripple():
    bits = np.array([0, 1, 1, 0, 1])
    means = np.array([1.0, -2.0, 0.5, 3.0, 0.0])
    table = stage_table(bits, means, ripple=40.0)
    found = receiver.clock_means(table["time"], table["recv_charge"], len(bits))
    assert found == pytest.approx(means, abs=1e-6)


def test_clock_means_start_at_the_clock_edge():
    bits = np.zeros(5, dtype=int)
    table = stage_table(bits, np.array([0.0, 4.0, 0.0, 4.0, 0.0]), ripple=0.0)
    late = receiver.clock_means(table["time"], table["recv_charge"], 4, first_edge=EDGE + PERIOD_S / 2)
    assert late == pytest.approx(np.full(4, 2.0), abs=1e-6)


def test_clock_means_refuse_a_short_record():
    table = stage_table(np.zeros(4, dtype=int), np.zeros(4), ripple=1.0)
    with pytest.raises(MeasureError, match="every clock"):
        receiver.clock_means(table["time"], table["recv_charge"], 6)


# ---------------------------------------------------------------- SNDR figures
@pytest.mark.parametrize("signal, spur", [(1e-3, 1e-5), (1e-3, 2e-5), (1e-3, 1e-6)])
def test_receiver_sndr_is_the_tone_over_the_spur(signal, spur):
    bits = loop_bits(CLOCKS)
    table = stage_table(bits, two_tones(CLOCKS, signal, spur), ripple=20 * signal)
    figures = receiver.receiver_figures(table, bits)
    bitstream = model.sndr_db(model.bits_to_levels(bits[receiver.SETTLE_CLOCKS:]), receiver.TONE_BIN)

    assert figures["receiver_sndr_db"] == pytest.approx(20 * math.log10(signal / spur), abs=0.05)
    assert figures["bitstream_sndr_db"] == pytest.approx(bitstream, abs=1e-9)
    assert figures["sndr_diff_db"] == pytest.approx(figures["receiver_sndr_db"] - bitstream, abs=1e-9)
    assert figures["receiver_peak_ma"] == pytest.approx(1.0, rel=0.03)


def test_settling_clocks_are_left_out():
    bits = loop_bits(CLOCKS)
    means = two_tones(CLOCKS, 1e-3, 1e-5)
    means[:receiver.SETTLE_CLOCKS] += 5e-3
    figures = receiver.receiver_figures(stage_table(bits, means, ripple=0.0), bits)
    assert figures["receiver_sndr_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("harmonic, expected", [(1e-2, -40.0), (2e-2, -33.98)])
def test_hd3_is_the_harmonic_over_the_tone(harmonic, expected):
    record = np.arange(receiver.CLOCKS)
    samples = (np.sin(2 * np.pi * receiver.TONE_BIN * record / len(record))
               + harmonic * np.sin(2 * np.pi * 3 * receiver.TONE_BIN * record / len(record)))
    assert receiver.harmonic_dbc(samples, receiver.TONE_BIN, 3) == pytest.approx(expected, abs=0.02)


def test_receiver_hd3_reads_the_current():
    bits = loop_bits(CLOCKS)
    table = stage_table(bits, two_tones(CLOCKS, 1e-3, 3e-5, spur_bin=3 * receiver.TONE_BIN), ripple=0.0)
    figures = receiver.receiver_figures(table, bits)
    assert figures["receiver_hd3_dbc"] == pytest.approx(20 * math.log10(3e-2), abs=0.05)
    assert figures["bitstream_hd3_dbc"] < -50


def test_a_harmonic_outside_the_record_fails():
    with pytest.raises(MeasureError, match="not inside"):
        receiver.harmonic_dbc(np.ones(64), 11, 3)


# ---------------------------------------------------------------- gates against the bitstream
@pytest.mark.parametrize("gate", ["v(gna)", "v(gnb)"])
def test_a_missed_pulse_fails(gate):
    bits = loop_bits(CLOCKS)
    table = stage_table(bits, two_tones(CLOCKS, 1e-3, 1e-5), ripple=0.0)
    single = int(np.flatnonzero((bits[1:-1] != bits[:-2]) & (bits[1:-1] != bits[2:]))[100]) + 1
    rows = slice(1 + 4 * single, 5 + 4 * single)
    table[gate][rows] = VDD - table[gate][rows]
    with pytest.raises(MeasureError, match=f"at 1 of {CLOCKS} clocks"):
        receiver.receiver_figures(table, bits)


def test_swapped_gates_fail():
    bits = loop_bits(CLOCKS)
    table = stage_table(bits, two_tones(CLOCKS, 1e-3, 1e-5), ripple=0.0)
    table["v(gna)"], table["v(gnb)"] = table["v(gnb)"], table["v(gna)"]
    with pytest.raises(MeasureError, match="do not follow"):
        receiver.receiver_figures(table, bits)


def test_a_gate_between_the_rails_fails():
    bits = loop_bits(CLOCKS)
    table = stage_table(bits, two_tones(CLOCKS, 1e-3, 1e-5), ripple=0.0)
    table["v(gna)"][1 + 4 * 500:5 + 4 * 500] = VDD / 2
    with pytest.raises(MeasureError, match="between the rails"):
        receiver.receiver_figures(table, bits)


# ---------------------------------------------------------------- bitstream source
def source_points(text, name):
    block = re.search(rf"^{name} (\S+) 0 pwl\((.*?)\+ \)", text, re.M | re.S)
    numbers = [float(word) for word in re.sub(r"^\+", " ", block[2], flags=re.M).split()]
    return block[1], np.array(numbers).reshape(-1, 2)


def test_sources_change_after_the_clock_edge():
    text = receiver.bitstream_sources([0, 1, 1, 0], VDD)
    node, points = source_points(text, "vq_src")
    assert node == "q_src"
    change = EDGE + receiver.Q_DELAY_S
    expected = [(0, 0), (change + PERIOD_S, 0), (change + PERIOD_S + receiver.EDGE_S, VDD),
                (change + 3 * PERIOD_S, VDD), (change + 3 * PERIOD_S + receiver.EDGE_S, 0)]
    assert points == pytest.approx(np.array(expected), abs=1e-15)

    node, points = source_points(text, "vqb_src")
    assert node == "qb_src"
    assert points[:, 1] == pytest.approx([VDD, VDD, 0, 0, VDD])


def test_late_edges_keep_their_picoseconds():
    bits = np.zeros(receiver.SETTLE_CLOCKS + receiver.CLOCKS, dtype=int)
    bits[-3:-1] = 1
    _, points = source_points(receiver.bitstream_sources(bits, VDD), "vq_src")
    change = EDGE + receiver.Q_DELAY_S + PERIOD_S * (len(bits) - 3)
    expected = [change, change + receiver.EDGE_S, change + 2 * PERIOD_S, change + 2 * PERIOD_S + receiver.EDGE_S]
    assert points[1:, 0] == pytest.approx(expected, rel=0, abs=1e-12)
    assert np.all(np.diff(points[:, 0]) > 0)


def test_sources_refuse_a_bit_that_is_not_binary():
    with pytest.raises(MeasureError, match="only 0 and 1"):
        receiver.bitstream_sources([0, 1, 2], VDD)


# ---------------------------------------------------------------- deck and code
def test_deck_holds_the_code_and_reads_what_the_figures_need(tmp_path):
    receiver.write_deck(tmp_path, 7, "/kit/header.spice", "/cells/cells.spice", 128)
    lines = (tmp_path / "receiver.sp").read_text().split("\n")
    assert lines[0] == receiver.DECK.read_text().split("\n")[0]
    assert lines[1:6] == ['.include "/kit/header.spice"', '.include "/cells/cells.spice"', ".param code = 7",
                          f".param stop = {EDGE + PERIOD_S * 129:.6e}", '.include "receiver_bits.inc"']
    written = [line.split()[2:] for line in lines if line.startswith("wrdata")]
    assert written == [["recv_charge", "v(gna)", "v(gnb)", "v(vddo)"]]


@pytest.mark.parametrize("text, code", [("0", 0), ("15", 15), ("9.0", 9)])
def test_a_named_code_replaces_the_committed_one(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert receiver.trim_code() == code


def test_without_a_named_code_the_committed_one_runs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert receiver.trim_code() == receiver.committed_code()


@pytest.mark.parametrize("text", ["16", "-1", "2.5", "seven"])
def test_a_named_code_outside_the_bank_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(MeasureError, match="SIGNOFF_CODE"):
        receiver.trim_code()


# ---------------------------------------------------------------- data files
def test_garbled_data_fails():
    with pytest.raises(MeasureError, match="unreadable line"):
        read_table(CASES / "receiver_garbled.data")


def test_truncated_data_fails():
    table = read_table(CASES / "receiver_truncated.data")
    with pytest.raises(MeasureError, match="ends before the last clock"):
        receiver.receiver_figures(table, loop_bits(CLOCKS))


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        read_table(tmp_path / "receiver.data")


def test_command_without_a_run_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "lulvox.receiver"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout.startswith("error: SIGNOFF_DIR")
