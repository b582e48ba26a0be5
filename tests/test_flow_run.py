# ----------------------------------------------------------------------------
# test_flow_run.py    Sequencer flow run held to its rows
# ----------------------------------------------------------------------------
"""Stands in for the flow rows, whose figures signoff drops because the
command never reads a SPICE netlist. Runs the stock flow once, about a
minute on one core."""

import os
import shutil

import pytest

from lulvox import flow


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    work = tmp_path_factory.mktemp("flow")
    os.environ.setdefault("NUM_CORES", "1")
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        pytest.fail("openroad and yosys are needed for the sequencer flow")
    assert flow.main(["--work", str(work)]) == 0
    return flow.figures(work / "flow")


def test_flow_meets_setup(routed):
    assert routed["setup_slack_ns"] >= 0


def test_flow_meets_hold(routed):
    assert routed["hold_slack_ns"] >= 0


def test_flow_is_routed_clean(routed):
    assert routed["violations"] == 0
