import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def read(name):
    return (CASES / name).read_text()


def session(setup, hold, late=(1.05, 1.0), early=(0.95, 1.0)):
    return {"setup_ns": setup, "hold_ns": hold, "late_derated_ns": late[0], "late_plain_ns": late[1],
            "early_derated_ns": early[0], "early_plain_ns": early[1]}


def test_route_violations_are_the_final_count_not_an_iteration():
    assert flow.route_violations(read("flow_route_three.json")) == 3
    assert flow.route_violations(read("flow_route_clean.json")) == 0


@pytest.mark.parametrize("case", ["flow_route_garbled.json", "flow_route_missing.json"])
def test_a_garbled_or_missing_route_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.route_violations(read(case))


def test_a_route_count_that_disagrees_with_itself_fails():
    text = read("flow_route_three.json").replace('"detailedroute__route__net": 102,',
                                                 '"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError, match="different"):
        flow.route_violations(text)


def test_session_figures_of_the_slow_corner():
    figures = flow.session_figures(read("flow_sta_slow.log"), "slow")
    assert figures["setup_ns"] == pytest.approx(19.2283, abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(0.4346, abs=1e-4)
    assert flow.worst_slack_ns(figures) == pytest.approx(0.4346, abs=1e-4)
    assert flow.derate_pct(figures) == pytest.approx(5.0, abs=1e-3)
    assert flow.unannotated(read("flow_sta_slow.log"), "slow") == 0


def test_worst_slack_is_the_smaller_in_either_order():
    assert flow.worst_slack_ns(session(-0.2, 0.3)) == -0.2
    assert flow.worst_slack_ns(session(0.3, -0.2)) == -0.2
    assert flow.worst_slack_ns(session(19.0, 0.4)) == 0.4


def test_derate_is_the_smaller_side_in_either_order():
    assert flow.derate_pct(session(1, 1, late=(1.05, 1.0), early=(0.97, 1.0))) == pytest.approx(3.0)
    assert flow.derate_pct(session(1, 1, late=(1.02, 1.0), early=(0.95, 1.0))) == pytest.approx(2.0)
    assert flow.derate_pct(session(1, 1, late=(2.1, 2.0), early=(1.9, 2.0))) == pytest.approx(5.0)


def test_derate_figure_of_both_corners_is_their_smaller():
    sessions = {corner: flow.session_figures(read(f"flow_sta_{corner}.log"), corner) for corner in ["slow", "fast"]}
    assert flow.derate_figure(sessions) == 5.0
    sessions["fast"] = session(1, 1, late=(1.05, 1.0), early=(0.97, 1.0))
    assert flow.derate_figure(sessions) == 3.0
    sessions["slow"], sessions["fast"] = sessions["fast"], sessions["slow"]
    assert flow.derate_figure(sessions) == 3.0


def test_a_derate_the_wrong_way_reads_negative():
    assert flow.derate_pct(session(1, 1, late=(0.95, 1.0), early=(1.05, 1.0))) == pytest.approx(-5.0)


def test_an_arrival_that_is_no_delay_fails():
    with pytest.raises(flow.FlowError, match="late_plain_ns"):
        flow.derate_pct(session(1, 1, late=(1.05, 0.0)))


def test_a_missing_session_figure_fails():
    text = "\n".join(line for line in read("flow_sta_fast.log").splitlines() if not line.startswith("hold_ns"))
    with pytest.raises(flow.FlowError, match="hold_ns"):
        flow.session_figures(text, "fast")


@pytest.mark.parametrize("garbled", ["hold_ns = 0.18x", "hold_ns = nan", "hold_ns = INF", "hold_ns = "])
def test_a_garbled_session_figure_fails(garbled):
    text = "\n".join(garbled if line.startswith("hold_ns") else line
                     for line in read("flow_sta_fast.log").splitlines())
    with pytest.raises(flow.FlowError, match="hold_ns"):
        flow.session_figures(text, "fast")


def test_an_error_in_the_session_fails():
    text = read("flow_sta_fast.log") + "Error: sdc line 7, unknown command.\n"
    with pytest.raises(flow.FlowError, match="unknown command"):
        flow.session_figures(text, "fast")


def test_unannotated_drivers_of_either_kind_are_counted():
    text = read("flow_sta_fast.log")
    assert flow.unannotated(text.replace("Found 0 unannotated", "Found 2 unannotated"), "fast") == 2
    assert flow.unannotated(text.replace("Found 0 partially", "Found 3 partially"), "fast") == 3


@pytest.mark.parametrize("kind", ["Found 0 unannotated", "Found 0 partially"])
def test_a_session_without_its_annotation_report_fails(kind):
    text = "\n".join(line for line in read("flow_sta_fast.log").splitlines() if not line.startswith(kind))
    with pytest.raises(flow.FlowError, match="unannotated drivers"):
        flow.unannotated(text, "fast")


def test_block_area_and_cells():
    text = read("flow_report.json")
    assert flow.metric(text, flow.AREA_KEY, "6_report.json") == pytest.approx(1558.57)
    assert flow.metric(text, flow.CELLS_KEY, "6_report.json") == 100


def test_a_negative_or_missing_metric_fails():
    text = read("flow_report.json")
    with pytest.raises(flow.FlowError):
        flow.metric(text.replace("1558.57", "-1558.57"), flow.AREA_KEY, "6_report.json")
    with pytest.raises(flow.FlowError, match="no"):
        flow.metric(text, "finish__design__instance__area__nokey", "6_report.json")
