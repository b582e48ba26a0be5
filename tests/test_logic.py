# ----------------------------------------------------------------------------
# test_logic.py    Tests of the sequencer bench and flow readers
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from lulvox import flow, logic

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- logic bench verdict
def test_summary_of_a_passing_bench():
    assert logic.summary((CASES / "logic_pass.log").read_text(), "lulvox_seq_tb") == (433080, 0)


def test_summary_counts_failures():
    assert logic.summary((CASES / "logic_fail.log").read_text(), "lulvox_seq_tb") == (433137, 57)


@pytest.mark.parametrize("case", ["logic_no_summary.log", "logic_garbled.log"])
def test_summary_refuses_a_bench_with_no_verdict(case):
    with pytest.raises(logic.LogicError, match="summary"):
        logic.summary((CASES / case).read_text(), "lulvox_seq_tb")


def test_summary_refuses_another_bench():
    with pytest.raises(logic.LogicError, match="summary of lulvox_seq_tb"):
        logic.summary((CASES / "logic_pass.log").read_text(), "lulvox_seq_reset_tb")


def test_summary_refuses_two_verdicts():
    text = (CASES / "logic_pass.log").read_text() * 2
    with pytest.raises(logic.LogicError, match="2 summary lines"):
        logic.summary(text, "lulvox_seq_tb")


def test_summary_refuses_a_bench_that_checked_nothing():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.summary("SUMMARY bench lulvox_seq_tb checks 0 failures 0\n", "lulvox_seq_tb")


def test_simulate_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.simulate(tmp_path, "bench", "lulvox_seq_tb", [tmp_path / "nothing.sv"])


def test_simulate_fails_on_a_bench_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module lulvox_seq_tb; initial begin $display(\n endmodule\n")
    with pytest.raises(logic.LogicError, match="compile"):
        logic.simulate(tmp_path, "broken", "lulvox_seq_tb", [broken])


# ---------------------------------------------------------------- flow reports
def flow_folder(tmp_path, report, route="flow_route.log"):
    shutil.copy(CASES / report, tmp_path / flow.REPORT_LOG)
    route_log = tmp_path / flow.ROUTE_LOG
    route_log.parent.mkdir(parents=True)
    shutil.copy(CASES / route, route_log)
    return tmp_path


def test_flow_known_answer(tmp_path):
    # setup 12.5 slow against 31 fast, hold 0.421 slow against 0.083 fast;
    # 3 routing violations after the last iteration and 1 + 2 antenna
    figures = flow.figures(flow_folder(tmp_path, "flow_report.log"))
    assert figures == {"setup_slack_ns": 12.5, "hold_slack_ns": 0.083, "violations": 6}


def test_flow_worst_in_the_other_order(tmp_path):
    figures = flow.figures(flow_folder(tmp_path, "flow_report_swapped.log"))
    assert figures["setup_slack_ns"] == 12.5
    assert figures["hold_slack_ns"] == 0.083
    assert figures["violations"] == 3


def test_flow_keeps_the_sign_of_a_negative_slack(tmp_path):
    figures = flow.figures(flow_folder(tmp_path, "flow_report_negative.log"))
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == -0.01


@pytest.mark.parametrize("report, route, message", [
    ("flow_report_no_hold.log", "flow_route.log", "no hold slack at the fast corner"),
    ("flow_report_no_antenna.log", "flow_route.log", "antenna"),
    ("flow_report.log", "flow_route_truncated.log", "no violation count"),
])
def test_flow_refuses_an_incomplete_report(tmp_path, report, route, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(flow_folder(tmp_path, report, route))


def test_flow_refuses_a_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(tmp_path)


def test_flow_command_fails_on_a_missing_report(tmp_path, capsys):
    assert flow.main(["--reports", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_flow_command_prints_the_figures(tmp_path, capsys):
    assert flow.main(["--reports", str(flow_folder(tmp_path, "flow_report.log"))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 12.5", "hold_slack_ns = 0.083", "violations = 6"]


# ---------------------------------------------------------------- loop settings
def test_input_level_is_half_scale_above_vmid():
    # VMID 0.443786324 V and FS 0.4545 x 1.1 V give VMID + 0.25 V
    assert logic.input_level(CASES / "logic_loop_tt.params") == pytest.approx(0.696871799, abs=1e-9)


def test_input_level_refuses_settings_without_vmid(tmp_path):
    settings = tmp_path / "loop.params"
    settings.write_text("vdd 1.1\nperiod 1e-7\n")
    with pytest.raises(logic.LogicError, match="vmid"):
        logic.input_level(settings)


def test_loop_parameters_need_a_netlist_or_a_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(logic.LogicError, match="SIGNOFF_NETLIST"):
        logic.loop_parameters(tmp_path, None)


def test_loop_parameters_refuse_a_missing_file(tmp_path):
    with pytest.raises(logic.LogicError, match="no settings file"):
        logic.loop_parameters(tmp_path, tmp_path / "none.params")
