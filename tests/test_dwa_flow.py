import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("dwa_flow", Path(__file__).resolve().parent.parent / "flow/dwa_flow.py")
dwa_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dwa_flow)

ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
SLACKS = """slack slow setup 46.2
slack slow hold 0.6
slack fast setup 47.9
slack fast hold 0.25
"""


def test_worst_over_both_corners():
    assert dwa_flow.read_slacks(ANNOTATED + SLACKS) == (46.2, 0.25)


def test_missing_corner_fails():
    text = ANNOTATED + SLACKS.replace("slack fast hold 0.25\n", "")
    with pytest.raises(dwa_flow.FlowError, match="0 hold slacks at fast"):
        dwa_flow.read_slacks(text)


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan", "-"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.read_slacks(ANNOTATED + SLACKS.replace("47.9", value))


def test_unannotated_drivers_fail():
    text = "Found 3 unannotated drivers.\n" + SLACKS
    with pytest.raises(dwa_flow.FlowError, match="3 drivers without parasitics"):
        dwa_flow.read_slacks(text)


def test_violations_must_be_a_count(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    assert dwa_flow.read_violations(metrics) == 0
    metrics.write_text('{"detailedroute__route__wirelength": 1200}')
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.read_violations(metrics)
