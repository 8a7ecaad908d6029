"""Report parsing of the logic flow against excerpts with known answers."""

import shutil
from pathlib import Path

import pytest

from mastlock import flow
from mastlock.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def path_blocks(text):
    """The report split into its paths, each ending at its slack line."""
    blocks = text.split("Startpoint:")[1:]
    return ["Startpoint:" + block for block in blocks]


def flow_folder(tmp_path, route_log=None, drc=None):
    """A flow folder laid out as the stock flow leaves it, from the cases."""
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route_log if route_log is not None else case("flow_route.log"))
    (reports / "5_route_drc.rpt").write_text(drc if drc is not None else "")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_timing_slow.rpt", tmp_path / "timing_slow.rpt")
    shutil.copy(CASES / "flow_timing_fast.rpt", tmp_path / "timing_fast.rpt")
    for corner in flow.CORNERS:
        (tmp_path / f"timing_{corner}_checks.rpt").write_text("")
    return tmp_path


# slack
def test_setup_slack_is_the_worst_group():
    assert flow.worst_slack(case("flow_timing_slow.rpt"), "max") == pytest.approx(9.7746)


def test_hold_slack_is_the_worst_group():
    assert flow.worst_slack(case("flow_timing_fast.rpt"), "min") == pytest.approx(0.1286)


def test_worst_slack_in_both_orders():
    first, second = path_blocks(case("flow_timing_slow.rpt"))
    violated = second.replace("9.7746   slack (MET)", "-0.4210   slack (VIOLATED)")
    for text in (first + violated, violated + first):
        assert flow.worst_slack(text, "max") == pytest.approx(-0.4210)
    for text in (first + second, second + first):
        assert flow.worst_slack(text, "max") == pytest.approx(9.7746)


def test_missing_slack_fails():
    for text in ("", "No paths found.\n", case("flow_timing_slow.rpt").split("\n\n\n")[0]
                 .replace("123.7580   slack (MET)", "")):
        with pytest.raises(MeasureError):
            flow.worst_slack(text, "max")


def test_garbled_slack_fails():
    for garbled in ("9.77x46   slack (MET)", "   slack (MET)", "9.7746   slack (ME"):
        text = case("flow_timing_slow.rpt").replace("9.7746   slack (MET)", garbled)
        with pytest.raises(MeasureError):
            flow.worst_slack(text, "max")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(MeasureError):
        flow.worst_slack(case("flow_timing_fast.rpt"), "max")


# routing and antennas
def test_clean_route():
    assert flow.route_violations(case("flow_route.log"), "") == 0
    assert flow.antenna_violations(case("flow_route.log")) == 0


def test_route_violations_agree_with_the_drc_report():
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.route_violations(log, case("flow_route_drc.rpt")) == 2
    with pytest.raises(MeasureError):
        flow.route_violations(log, "")
    with pytest.raises(MeasureError):
        flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))


def test_last_antenna_check_counts():
    log = case("flow_route.log")
    last = log.rindex("Found 0 net violations")
    log = log[:last] + "Found 3 net violations" + log[last + len("Found 0 net violations"):]
    assert flow.antenna_violations(log) == 3


def test_missing_or_garbled_counts_fail():
    log = case("flow_route.log")
    for text in (log.replace("DRT-0199", "DRT-0000"), log.replace("violations = 0.", "violations = O.")):
        with pytest.raises(MeasureError):
            flow.route_violations(text, "")
    for text in (log.replace("ANT-0002", "ANT-0000"), log.replace("Found 0 net", "Found x net")):
        with pytest.raises(MeasureError):
            flow.antenna_violations(text)


# whole folder
def test_figures_of_a_flow_folder(tmp_path):
    result = flow.figures(flow_folder(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(9.7746)
    assert result["hold_slack_ns"] == pytest.approx(0.1286)
    assert result["violations"] == 0
    assert result["cells"] == 88
    assert result["utilisation_pct"] == pytest.approx(55.9753)


def test_violations_add_routing_and_antennas(tmp_path):
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    last = log.rindex("Found 0 net violations")
    log = log[:last] + "Found 1 net violations" + log[last + len("Found 0 net violations"):]
    result = flow.figures(flow_folder(tmp_path, log, case("flow_route_drc.rpt")))
    assert result["violations"] == 3


def test_unclocked_register_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "timing_slow_checks.rpt").write_text(
        "Warning: There is 1 unclocked register/latch pin.\n  bit_index[0]$_DFFE_PN0P_/CLK\n")
    with pytest.raises(MeasureError):
        flow.figures(folder)


def test_missing_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    for report in ("timing_fast.rpt", "timing_slow_checks.rpt", "reports/" + str(flow.STAGE) + "/5_route_drc.rpt",
                   "logs/" + str(flow.STAGE) + "/6_report.json"):
        (folder / report).rename(folder / "aside")
        with pytest.raises(MeasureError):
            flow.figures(folder)
        (folder / "aside").rename(folder / report)


def test_garbled_metrics_fail(tmp_path):
    folder = flow_folder(tmp_path)
    metrics = folder / "logs" / flow.STAGE / "6_report.json"
    text = metrics.read_text()
    metrics.write_text(text.replace('"finish__design__core__area": 2641.77', '"finish__design__core__area": "n/a"'))
    with pytest.raises(MeasureError):
        flow.figures(folder)
    metrics.write_text(text[:40])
    with pytest.raises(MeasureError):
        flow.figures(folder)
