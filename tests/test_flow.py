# OpenROAD flow report tests
import pytest

from tdc import flow

TIMING = """read_sdc /work/flow/tdc_logic.sdc
Startpoint: counter1.count[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by ck1)
worst slow setup {slow_setup} ns
worst slow hold {slow_hold} ns
worst fast setup {fast_setup} ns
worst fast hold {fast_hold} ns
"""
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 336.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
Total wire length = 7716 um.
"""
VIOLATION = """violation type: Short
	srcs: net12 net40
	bbox = ( 40.25, 12.11 ) - ( 40.39, 12.25 ) on Layer met1
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def timing(tmp_path, slow_setup=3.5, slow_hold=0.21, fast_setup=3.9, fast_hold=0.12):
    return write(tmp_path, "timing.log", TIMING.format(slow_setup=slow_setup, slow_hold=slow_hold,
                                                        fast_setup=fast_setup, fast_hold=fast_hold))


def test_reads_each_corner(tmp_path):
    corners = flow.read_slacks(timing(tmp_path))
    assert corners == [("slow", 3.5, 0.21), ("fast", 3.9, 0.12)]


def test_worst_in_both_orders(tmp_path):
    route = write(tmp_path, "route.log", ROUTE_LOG.format(count=0))
    report = write(tmp_path, "route_drc.rpt", "")
    drc = write(tmp_path, "drc_count.rpt", "0\n")
    first = flow.figures(timing(tmp_path, 1.25, 0.30, 2.5, -0.02), route, report, drc)
    assert first["setup_slack_ns"] == 1.25 and first["hold_slack_ns"] == -0.02
    second = flow.figures(timing(tmp_path, 2.5, -0.02, 1.25, 0.30), route, report, drc)
    assert second["setup_slack_ns"] == 1.25 and second["hold_slack_ns"] == -0.02


def test_violations_add_up(tmp_path):
    route = write(tmp_path, "route.log", ROUTE_LOG.format(count=2))
    report = write(tmp_path, "route_drc.rpt", VIOLATION * 2)
    drc = write(tmp_path, "drc_count.rpt", "3\n")
    figures = flow.figures(timing(tmp_path), route, report, drc)
    assert (figures["route_drc"], figures["klayout_drc"], figures["route_violations"]) == (2, 3, 5)


def test_router_log_and_report_must_agree(tmp_path):
    route = write(tmp_path, "route.log", ROUTE_LOG.format(count=0))
    report = write(tmp_path, "route_drc.rpt", VIOLATION)
    with pytest.raises(flow.FlowError, match="lists 1"):
        flow.read_route_violations(route, report)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_slacks(tmp_path / "timing.log")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_route_violations(write(tmp_path, "route.log", ROUTE_LOG.format(count=0)), tmp_path / "none.rpt")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_drc_count(tmp_path / "drc_count.rpt")


def test_garbled_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.read_slacks(write(tmp_path, "cut.log", TIMING.format(slow_setup=1, slow_hold=1, fast_setup=1,
                                                                   fast_hold=1).replace("worst fast hold", "fast")))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_slacks(timing(tmp_path, slow_setup="1.2.3"))
    with pytest.raises(flow.FlowError, match="no path"):
        flow.read_slacks(timing(tmp_path, fast_hold="INF"))
    with pytest.raises(flow.FlowError, match="no path"):
        flow.read_slacks(timing(tmp_path, slow_setup="1000000000000000019884624838656.0000"))
    with pytest.raises(flow.FlowError, match="no count"):
        flow.read_route_violations(write(tmp_path, "route.log", "nothing\n"), write(tmp_path, "r.rpt", ""))
    with pytest.raises(flow.FlowError, match="violation count"):
        flow.read_drc_count(write(tmp_path, "drc_count.rpt", "DRC not supported on this platform\n"))
    with pytest.raises(flow.FlowError, match="violation count"):
        flow.read_drc_count(write(tmp_path, "empty.rpt", ""))
