import pytest

from scripts import flow_seq

STA_LOG = """Startpoint: en (input port clocked by clk32)
worst slack max 8.2526
worst slack min 0.1532
"""

DRC_REPORT = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories><category><name>M1.b</name></category></categories>
 <cells><cell><name>rocco_seq</name></cell></cells>
 <items>
  <item><category>'M1.b'</category><cell>rocco_seq</cell></item>
  <item><category>'M1.b'</category><cell>rocco_seq</cell></item>
 </items>
</report-database>
"""


def test_slack_of_known_log():
    assert flow_seq.worst_slack(STA_LOG, "max") == pytest.approx(8.2526)
    assert flow_seq.worst_slack(STA_LOG, "min") == pytest.approx(0.1532)


def test_negative_slack_keeps_its_sign():
    assert flow_seq.worst_slack(STA_LOG.replace("min 0.1532", "min -0.0400"), "min") == pytest.approx(-0.04)


def test_missing_slack_fails():
    with pytest.raises(flow_seq.FlowError, match="found 0"):
        flow_seq.worst_slack("Startpoint: en\n", "min")


def test_garbled_slack_fails():
    with pytest.raises(flow_seq.FlowError, match="unparsed"):
        flow_seq.worst_slack(STA_LOG.replace("8.2526", "8.25x"), "max")


def test_untimed_design_fails():
    with pytest.raises(flow_seq.FlowError, match="nothing is timed"):
        flow_seq.worst_slack(STA_LOG.replace("0.1532", "INF"), "min")


def test_derates_of_known_constraints():
    flow_seq.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")


def test_missing_derate_fails():
    with pytest.raises(flow_seq.FlowError, match="late derates"):
        flow_seq.check_derates("set_timing_derate -early 0.9500\n")


def test_swapped_derates_fail():
    with pytest.raises(flow_seq.FlowError, match="early derates"):
        flow_seq.check_derates("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n")


def test_worst_corner_in_both_orders():
    assert flow_seq.worst({"slow": 0.3, "fast": -0.1}) == pytest.approx(-0.1)
    assert flow_seq.worst({"slow": -0.1, "fast": 0.3}) == pytest.approx(-0.1)


def test_missing_corner_fails():
    with pytest.raises(flow_seq.FlowError, match="expected"):
        flow_seq.worst({"slow": 0.3})


def test_route_violations_add_up():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow_seq.route_violations(metrics) == 5


def test_missing_route_metric_fails():
    with pytest.raises(flow_seq.FlowError, match="lack"):
        flow_seq.route_violations({"detailedroute__route__drc_errors": 0})


def test_garbled_route_metric_fails():
    metrics = {"detailedroute__route__drc_errors": "none", "detailedroute__antenna__violating__nets": 0}
    with pytest.raises(flow_seq.FlowError, match="unparsed"):
        flow_seq.route_violations(metrics)


def test_drc_markers_of_known_report():
    assert flow_seq.drc_markers(DRC_REPORT) == 2


def test_clean_drc_report():
    start = DRC_REPORT.index("<items>")
    end = DRC_REPORT.index("</items>") + len("</items>")
    assert flow_seq.drc_markers(DRC_REPORT[:start] + "<items/>" + DRC_REPORT[end:]) == 0


def test_truncated_drc_report_fails():
    with pytest.raises(flow_seq.FlowError, match="unreadable"):
        flow_seq.drc_markers(DRC_REPORT[:200])


def test_drc_report_without_items_fails():
    start = DRC_REPORT.index("<items>")
    end = DRC_REPORT.index("</items>") + len("</items>")
    with pytest.raises(flow_seq.FlowError, match="no items"):
        flow_seq.drc_markers(DRC_REPORT[:start] + DRC_REPORT[end:])
