# ----------------------------------------------------------------------------
# test_run_table.py    Known-answer tests of the run table
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/run_table.py"
spec = importlib.util.spec_from_file_location("run_table", SCRIPT)
run_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_table)


def run(folder, seconds, stop="29.7u", log="run.log"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"title\n.control\ntran 1n {stop} 0 1n\n.endc\n")
    text = "Circuit: * run\n"
    if seconds is not None:
        text += f"Total analysis time (seconds) = {seconds}\n"
    (folder / log).write_text(text)


def test_minutes_and_clocks_of_each_bench(tmp_path):
    run(tmp_path / "spec/density/tt_xfs_0.0", 120)
    run(tmp_path / "spec/density/slow_xfs_0.0", 240)
    run(tmp_path / "spec/reset/tt", 30, stop="15.6u")
    rows = run_table.table(tmp_path)
    density = rows[("spec", "density")]
    assert density["runs"] == 2
    assert density["cpu"] == pytest.approx(360)
    assert density["corners"] == {"tt", "slow"}
    assert density["clocks"] == [pytest.approx(297)] * 2
    assert rows[("spec", "reset")]["clocks"] == [pytest.approx(156)]


def test_fault_runs_are_their_own_rows(tmp_path):
    run(tmp_path / "spec/silence/tt", 60)
    run(tmp_path / "faults/rin/spec/silence/tt", 90)
    rows = run_table.table(tmp_path)
    assert rows[("faults/rin", "silence")]["cpu"] == pytest.approx(90)
    assert rows[("spec", "silence")]["cpu"] == pytest.approx(60)


def test_fault_runs_in_a_run_folder_are_their_own_rows(tmp_path):
    run(tmp_path / "spec/silence/tt", 60)
    run(tmp_path / "faults/rin/run/spec/silence/tt", 90)
    rows = run_table.table(tmp_path)
    assert rows[("faults/rin", "silence")]["cpu"] == pytest.approx(90)
    assert rows[("spec", "silence")]["cpu"] == pytest.approx(60)


def test_table_orders_by_cost_and_sums(tmp_path):
    run(tmp_path / "spec/cheap/tt", 60)
    run(tmp_path / "spec/dear/tt", 600)
    text = run_table.rst(run_table.table(tmp_path), "here")
    body = [line for line in text.splitlines() if line.startswith(("cheap", "dear", "Total"))]
    assert [line.split()[0] for line in body] == ["dear", "cheap", "Total"]
    assert body[-1].split()[-1] == "11.0"


def test_a_run_without_its_analysis_time_fails(tmp_path):
    run(tmp_path / "spec/density/tt_xfs_0.0", None)
    with pytest.raises(run_table.TableError, match="analysis time"):
        run_table.table(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(run_table.TableError, match="no transistor run"):
        run_table.table(tmp_path)
    assert run_table.main([str(tmp_path)]) == 1


def test_computed_stop_is_read_from_the_record(tmp_path):
    folder = tmp_path / "spec/density/tt_xfs_0.5"
    run(folder, 120, stop="$&stop_s")
    (folder / "density.data").write_text("time v(bs)\n0 0\n1.6e-05 1\n3.36e-05 0\n")
    assert run_table.table(tmp_path)[("spec", "density")]["clocks"] == [pytest.approx(336)]


def test_computed_stop_without_a_record_fails(tmp_path):
    run(tmp_path / "spec/density/tt_xfs_0.5", 120, stop="$&stop_s")
    with pytest.raises(run_table.TableError):
        run_table.table(tmp_path)


def test_stop_parameter_counts_in_each_sub_run(tmp_path):
    # as the trim search: one deck a code, each with ".param stop" and ".tran 10n {stop}"
    folder = tmp_path / "spec/trim_search/tt"
    for code in range(3):
        sub = folder / f"code_{code:02d}"
        sub.mkdir(parents=True)
        (sub / "trim_search.sp").write_text("title\n.param stop   = 25.1u\n.tran 10n {stop}\n.end\n")
        (sub / "run.log").write_text("Circuit: * run\nTotal analysis time (seconds) = 10\n")
    # the command's own log in the corner folder holds no deck of its own
    (folder / "command.log").write_text("ngspice -b code_00/trim_search.sp\npick = 15\n")
    row = run_table.table(tmp_path)[("spec", "trim_search")]
    assert row["cpu"] == pytest.approx(30)
    assert row["runs"] == 3
    assert sum(row["clocks"]) == pytest.approx(3 * 251)
