# ----------------------------------------------------------------------------
# test_trim.py    Known-answer tests of the trim procedure and search
# ----------------------------------------------------------------------------

import itertools
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest

from lulvox import trim, trim_search
from lulvox.measure import LOAD_OHM, MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# ---------------------------------------------------------------- known curves
@pytest.mark.parametrize("case, code", [
    ("inner", 6),
    ("falling", 15),
    ("rising", 0),
])
def test_known_curves(case, code):
    assert trim.trim(CASES / f"trim_{case}.log") == code


# ---------------------------------------------------------------- equal and unequal minima
@pytest.mark.parametrize("case", [
    "equal_ascending",
    "equal_descending",
    "equal_step_upper_lower",
    "equal_step_lower_lower",
    "equal_retest_descending",
])
def test_equal_minima_go_to_the_lower_code(case):
    assert trim.trim(CASES / f"trim_{case}.log") == 4


@pytest.mark.parametrize("case, code", [
    ("unequal_lower_first", 4),
    ("unequal_upper_first", 11),
])
def test_unequal_minima_go_to_the_lower_current(case, code):
    assert trim.trim(CASES / f"trim_{case}.log") == code


@pytest.mark.parametrize("currents, code", [
    ([5.0, 4.0, 4.0, 6.0], 1),
    ([6.0, 4.0, 4.0, 5.0], 1),
    ([4.0, 5.0, 6.0, 3.99], 3),
    ([3.99, 6.0, 5.0, 4.0], 0),
    ([4.004, 4.001], 0),
    ([4.001, 4.004], 0),
    ([4.006, 4.004], 1),
])
def test_pick_rounds_to_the_resolution(currents, code):
    assert trim.pick(currents, 0.01) == code


# ---------------------------------------------------------------- repeated attempts
@pytest.mark.parametrize("case, code", [
    ("second_attempt", 9),
    ("second_attempt_low_miss", 6),
    ("third_attempt", 12),
])
def test_first_matching_attempt_gives_the_current(case, code):
    assert trim.trim(CASES / f"trim_{case}.log") == code


def test_other_bits_with_the_same_counts_are_taken():
    assert trim.trim(CASES / "trim_bitstream.log") == 15


# ---------------------------------------------------------------- refused logs
@pytest.mark.parametrize("case, words", [
    ("garbled", "not a number"),
    ("unparsed", "unreadable word"),
    ("missing_field", "no signature"),
    ("old_format", "no attempt, rises"),
    ("short", "no reading at code 9"),
    ("twice", "code 9 logged twice as attempt 1"),
    ("early", "fewer than 200"),
    ("lengths", "window of 36 clocks"),
    ("ones", "code 13: no attempt of 1 has the 30 ones and 10 rising edges"),
    ("rises", "code 8: no attempt of 1 has the 30 ones and 10 rising edges"),
    ("no_match", "code 7: no attempt of 3 has"),
    ("four_attempts", ":13: code 7 logged more than 3 times"),
    ("after_match", ":9: attempt 2 of code 5 follows its matching attempt 1"),
    ("order", ":7: attempt 2 of code 4 out of order, attempt 1 expected"),
    ("gap", ":8: attempt 3 of code 4 out of order, attempt 2 expected"),
    ("reference_twice", ":4: code 0 logged twice"),
    ("impossible_rises", "12 rising edges cannot occur"),
    ("supply", "supply 1 V"),
    ("input", "input 0.25 FS"),
    ("no_header", "must be the lulvox-trim header"),
])
def test_refused_logs(case, words):
    with pytest.raises(trim.TrimError, match=words):
        trim.trim(CASES / f"trim_{case}.log")


def test_missing_and_empty_logs(tmp_path):
    with pytest.raises(trim.TrimError, match="no such log"):
        trim.trim(tmp_path / "absent.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(trim.TrimError, match="no lulvox-trim header"):
        trim.trim(tmp_path / "empty.log")


# ---------------------------------------------------------------- rising edges
@pytest.mark.parametrize("bits, before, count", [
    ([0, 1, 1, 0, 1, 0, 0], 1, 2),
    ([0, 1, 1, 0, 1, 0, 0], 0, 2),
    ([1, 0, 0, 0, 1, 1], 0, 2),
    ([1, 0, 0, 0, 1, 1], 1, 1),
    ([1, 1, 1], 0, 1),
    ([0, 0, 0], 1, 0),
    ([], 0, 0),
])
def test_rising_edges_known_answers(bits, before, count):
    assert trim.rising_edges(bits, before) == count


def test_rising_edge_bound_is_exact():
    """Every bitstream meets the procedure's bound, and every count that the
    bound allows occurs."""
    clocks = 8
    seen = set()
    for before, *bits in itertools.product((0, 1), repeat=clocks + 1):
        ones, rises = sum(bits), trim.rising_edges(bits, before)
        assert rises <= min(ones, clocks - ones + 1)
        seen.add((ones, rises))
    allowed = {(ones, rises) for ones in range(clocks + 1) for rises in range(min(ones, clocks - ones + 1) + 1)}
    assert seen == allowed


def test_command_line_exit_status():
    good = subprocess.run([sys.executable, "-m", "lulvox.trim", str(CASES / "trim_falling.log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout == "pick = 15\n"
    bad = subprocess.run([sys.executable, "-m", "lulvox.trim", str(CASES / "trim_garbled.log")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout.startswith("error:") and "pick" not in bad.stdout


# ---------------------------------------------------------------- search record
# A 0111 bitstream from 0.2 us on, RUN rising at 1.05 us, a VDDO current of
# 500 uA with a 200 uA ripple during each 1 bit and a 1 mA load current.
PERIOD = 100e-9
RUN_AT = 1.05e-6
VDDO = 1.1


def record(stop=26e-6, invert=False, load=1e-3, run_at=RUN_AT, extra_one=None, begin=0.0):
    time = np.arange(begin, stop, 1e-9)
    clock = np.floor(time / PERIOD).astype(int)
    bits = np.where(clock >= 2, (clock % 4 != 0).astype(float), 0.0)
    if invert:
        bits = 1 - bits
    if extra_one is not None:
        bits[clock == extra_one] = 1.0
    ripple = 200e-6 * bits * np.sin(2 * np.pi * time / PERIOD)
    return {
        "time": time,
        "v(vddo)": np.full_like(time, VDDO),
        "v(run)": np.where(time > run_at, VDDO, 0.0),
        "v(q)": VDDO * bits,
        "i(vddo)": -(500e-6 + ripple),
        "i(vsense)": np.full_like(time, load),
    }


def test_code_reading_known_answer():
    reading = trim_search.code_reading(record())
    assert reading["iddo_ua"] == pytest.approx(500, abs=0.01)
    assert reading["ones"] == 30
    assert reading["rises"] == 10
    assert reading["signature"] == f"{zlib.crc32(('1011' * 10).encode()):08x}"   # window opens on clock 211
    assert reading["eff_pct"] == pytest.approx(100 * LOAD_OHM * 1e-6 / (500e-6 * VDDO), rel=1e-4)


def test_code_reading_counts_the_edge_into_the_window():
    # RUN at 1.25 us opens the window on clock 213, a 1 after a 0
    reading = trim_search.code_reading(record(run_at=1.25e-6))
    assert reading["signature"] == f"{zlib.crc32(('1110' * 10).encode()):08x}"
    assert (reading["ones"], reading["rises"]) == (30, 10)


def test_code_reading_sees_an_extra_one():
    # Clock 212 is the window's second clock, a 0 between two 1s
    reading = trim_search.code_reading(record(extra_one=212))
    assert (reading["ones"], reading["rises"]) == (31, 9)


def test_code_reading_sees_an_inverted_bitstream():
    reading = trim_search.code_reading(record(invert=True))
    assert (reading["ones"], reading["rises"]) == (10, 10)


def test_code_reading_refuses_short_or_reversed_records():
    with pytest.raises(MeasureError, match="not inside the record|ends before"):
        trim_search.code_reading(record(stop=24e-6))
    with pytest.raises(MeasureError, match="no load current"):
        trim_search.code_reading(record(load=-1e-3))

    # A window from RUN at 1.09 us needs Q at 1.05 us, before this record
    with pytest.raises(MeasureError, match="starts after the clock before the window"):
        trim_search.code_reading(record(run_at=1.09e-6, begin=1.06e-6), start_clock=0)


def search_readings():
    return {code: {"start": 200, "clocks": 40, "ones": 30, "rises": 10, "signature": "26ed5a65",
                   "iddo_ua": 574.0 - 0.18 * code} for code in trim.CODES}


def test_search_refuses_a_code_with_other_bits():
    readings = search_readings()
    trim_search.check_repeats(readings)
    readings[12]["signature"] = "3b02e0b2"
    with pytest.raises(trim_search.SearchError, match="code 12: bitstream 3b02e0b2 differs"):
        trim_search.check_repeats(readings)
    readings = search_readings()
    readings[0]["signature"] = "3b02e0b2"
    with pytest.raises(trim_search.SearchError, match="code 1: bitstream 26ed5a65 differs from 3b02e0b2"):
        trim_search.check_repeats(readings)


def test_search_log_format():
    lines = trim_search.log_text(search_readings(), 1.1).splitlines()
    assert lines[0] == "lulvox-trim vdd_v=1.100 input_fs=0.500 resolution_ua=0.01"
    assert lines[10] == "code=9 attempt=1 start=200 clocks=40 ones=30 rises=10 signature=26ed5a65 iddo_ua=572.38"
    assert len(lines) == 17


def test_search_log_through_the_procedure(tmp_path):
    readings = search_readings()
    readings[9]["iddo_ua"] = 570.0
    log = tmp_path / "trim.log"
    log.write_text(trim_search.log_text(readings, 1.1))
    assert trim.trim(log) == 9
    log.write_text(trim_search.log_text(readings, 0.95))
    with pytest.raises(trim.TrimError, match="supply 0.95 V"):
        trim.trim(log)
    readings[9]["rises"] = 9
    log.write_text(trim_search.log_text(readings, 1.1))
    with pytest.raises(trim.TrimError, match="code 9: no attempt"):
        trim.trim(log)


# ---------------------------------------------------------------- committed code
@pytest.mark.parametrize("text, code", [
    (".param code = 15\n", 15),
    ("* code 3 was tried\n.param code=7\n", 7),
])
def test_committed_code(tmp_path, text, code):
    path = tmp_path / "bench.inc"
    path.write_text(text)
    assert trim_search.committed_code(path) == code


@pytest.mark.parametrize("text, words", [
    ("* no code here\n", "found 0"),
    (".param code = 15\n.param code = 3\n", "found 2"),
    (".param code = {top}\n", "not a code"),
    (".param code = 16\n", "not a code"),
])
def test_committed_code_refused(tmp_path, text, words):
    path = tmp_path / "bench.inc"
    path.write_text(text)
    with pytest.raises(trim_search.SearchError, match=words):
        trim_search.committed_code(path)
    with pytest.raises(trim_search.SearchError, match="no such file"):
        trim_search.committed_code(tmp_path / "absent.inc")


def test_committed_code_of_the_project():
    assert trim_search.committed_code() in trim.CODES
