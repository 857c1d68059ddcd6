"""Report parsing of the flow bench"""

from pathlib import Path

import pytest

from filtertools import flow_bench
from filtertools.flow_bench import FlowError, read_route_violations, read_slacks, worst

CASES = Path(__file__).parent / "cases" / "flow"


def read_case(name):
    return (CASES / name).read_text()


def test_slacks_read_exactly():
    print("reading the slow corner's setup and hold slack")
    assert read_slacks(read_case("sta_slow.txt"), "slow") == (78.3889, 0.6468)


def test_negative_slack_keeps_its_sign():
    assert read_slacks(read_case("sta_negative.txt"), "fast") == (12.5, -0.042)


def test_other_corner_is_not_taken():
    with pytest.raises(FlowError, match="no setup slack for the fast corner"):
        read_slacks(read_case("sta_slow.txt"), "fast")


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError, match="no hold slack"):
        read_slacks(read_case("sta_no_hold.txt"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="no hold slack"):
        read_slacks(read_case("sta_garbled.txt"), "slow")


def test_last_route_count_and_antennas_are_added():
    print("reading 2 route violations left and no antenna net")
    assert read_route_violations(read_case("route.txt")) == 2


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="no count of detailed-route violations"):
        read_route_violations(read_case("route_unfinished.txt"))


def test_route_without_antenna_check_fails():
    text = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(FlowError, match="no antenna check"):
        read_route_violations(text)


@pytest.mark.parametrize("values", [[0.6468, -0.042], [-0.042, 0.6468]])
def test_worst_is_the_lowest_in_either_order(values):
    assert worst(values) == -0.042


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        worst([])


def test_missing_flow_home_exits_non_zero(tmp_path, monkeypatch):
    print("running the flow bench without FLOW_HOME")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow_bench.main(["--out", str(tmp_path)])
    assert "FLOW_HOME is not set" in str(stop.value.code)


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch):
    print("running the flow bench against an empty flow folder")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    (tmp_path / "noflow").mkdir()
    with pytest.raises(SystemExit) as stop:
        flow_bench.main(["--out", str(tmp_path / "run")])
    assert "the flow stopped" in str(stop.value.code)
