from pathlib import Path

import pytest

from homingtimer import flow_report
from homingtimer.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# Final report

def test_slacks_read_with_their_sign():
    setup, hold = flow_report.worst_slacks(read("finish.rpt"))
    assert setup == pytest.approx(-0.0112)
    assert hold == pytest.approx(0.1218)


def test_worst_hold_found_in_either_order():
    for name in ("finish.rpt", "finish_reversed.rpt"):
        assert flow_report.worst_slacks(read(name)) == pytest.approx((-0.0112, 0.1218))


def test_missing_hold_section_fails():
    with pytest.raises(FlowReportError, match="path_delay min"):
        flow_report.worst_slacks(read("finish_no_hold.rpt"))


def test_garbled_slack_line_fails():
    with pytest.raises(FlowReportError, match="unreadable slack"):
        flow_report.worst_slacks(read("finish_garbled.rpt"))


def test_slack_against_its_label_fails():
    text = read("finish.rpt").replace("0.1218   slack (MET)", "-0.1218   slack (MET)")
    with pytest.raises(FlowReportError, match="marked MET"):
        flow_report.worst_slacks(text)


def test_violation_below_last_digit_stays_negative():
    text = read("finish.rpt").replace("0.1218   slack (MET)", "0.0000   slack (VIOLATED)")
    assert flow_report.worst_slacks(text)[1] < 0


def test_stale_worst_slack_fails():
    text = read("finish.rpt").replace("worst slack max -0.0112", "worst slack max 0.0197")
    with pytest.raises(FlowReportError, match="differs"):
        flow_report.worst_slacks(text)


# Detailed route

def test_route_violations_counted():
    assert flow_report.route_violations(read("route_drc.rpt"), read("route.log")) == 2


def test_clean_route_reads_zero():
    log = read("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow_report.route_violations("", log) == 0


def test_route_report_disagreeing_with_log_fails():
    with pytest.raises(FlowReportError, match="counted"):
        flow_report.route_violations("", read("route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        flow_report.route_violations(read("route_drc.rpt"),
                                     "[INFO DRT-0198] Complete detail routing.\n")


# Capture timing

# sample0's largest skew comes from its counter register and its smallest from p, and sample2's
# counter registers would read about 100 ps higher without the counter's clock insertion.
EXPECTED_SLOW = {
    "capture_skew_s0_slow_ps": 144.0, "capture_skew_s0_slow_min_ps": 95.0,
    "capture_skew_s1_slow_ps": 120.0, "capture_skew_s1_slow_min_ps": 80.0,
    "capture_skew_s2_slow_ps": 135.0, "capture_skew_s2_slow_min_ps": 86.0,
    "counter_dc_slow_ps": 639.0, "counter_dc_slow_min_ps": 552.0,
    "counter_output_slow_ps": 499.0, "counter_output_slow_min_ps": 452.0,
}


def test_capture_skews_known_answers():
    assert flow_report.capture_figures(read("capture_slow.rpt"), "slow") == \
        pytest.approx(EXPECTED_SLOW)


def test_capture_skews_in_reversed_register_order():
    lines = read("capture_slow.rpt").splitlines()
    pairs = [lines[index:index + 2] for index in range(1, 11, 2)]
    counters = lines[11:]
    text = "\n".join([lines[0]] + sum(pairs[::-1], []) + counters[::-1]) + "\n"
    assert flow_report.capture_figures(text, "slow") == pytest.approx(EXPECTED_SLOW)


def test_capture_report_of_other_corner_fails():
    with pytest.raises(FlowReportError, match="not for corner fast"):
        flow_report.capture_figures(read("capture_slow.rpt"), "fast")


def test_capture_register_without_data_fails():
    text = read("capture_slow.rpt").replace(
        "data sample1 p_second$_DFF_PN0_ from p 131.0 114.0\n", "")
    with pytest.raises(FlowReportError):
        flow_report.capture_figures(text, "slow")


def test_garbled_capture_line_fails():
    text = read("capture_slow.rpt").replace("insertion 234.0 211.0", "insertion 234.0 2l1.0")
    with pytest.raises(FlowReportError, match="unreadable number"):
        flow_report.capture_figures(text, "slow")


def test_counter_register_without_clock_insertion_fails():
    text = read("capture_slow.rpt").replace("clock high[0]$_DFFE_NN0P_ 140.0 110.0\n", "")
    with pytest.raises(FlowReportError, match="no clock insertion"):
        flow_report.capture_figures(text, "slow")


def test_garbled_clock_insertion_fails():
    text = read("capture_slow.rpt").replace("clock low[0]$_DFF_NN0_ 120.0 100.0",
                                            "clock low[0]$_DFF_NN0_ 120.0")
    with pytest.raises(FlowReportError, match="unreadable capture line"):
        flow_report.capture_figures(text, "slow")


def test_swapped_clock_insertion_fails():
    text = read("capture_slow.rpt").replace("clock low[0]$_DFF_NN0_ 120.0 100.0",
                                            "clock low[0]$_DFF_NN0_ 100.0 120.0")
    with pytest.raises(FlowReportError, match="below min"):
        flow_report.capture_figures(text, "slow")


def test_swapped_max_and_min_fails():
    text = read("capture_slow.rpt").replace("counter low[0]$_DFF_NN0_ 617.0 552.0",
                                            "counter low[0]$_DFF_NN0_ 552.0 617.0")
    with pytest.raises(FlowReportError, match="below min"):
        flow_report.capture_figures(text, "slow")


# Power

def test_total_power_in_milliwatts():
    assert flow_report.power_mw(read("power_typ.rpt"))["total"] == pytest.approx(2.47)


def test_power_split_known_answer():
    power = flow_report.power_mw(read("power_typ.rpt"))
    assert power["sequential"] == pytest.approx(0.665)
    assert power["combinational"] == pytest.approx(1.29)
    assert power["clock"] == pytest.approx(0.518)


def test_power_report_without_total_fails():
    text = "\n".join(line for line in read("power_typ.rpt").splitlines()
                     if not line.startswith("Total"))
    with pytest.raises(FlowReportError, match="Total"):
        flow_report.power_mw(text)


def test_power_report_without_clock_row_fails():
    text = "\n".join(line for line in read("power_typ.rpt").splitlines()
                     if not line.startswith("Clock"))
    with pytest.raises(FlowReportError, match="Clock"):
        flow_report.power_mw(text)


def test_power_total_not_sum_of_parts_fails():
    text = read("power_typ.rpt").replace("2.47e-03 100.0%", "4.94e-03 100.0%")
    with pytest.raises(FlowReportError, match="sum"):
        flow_report.power_mw(text)


def test_power_total_not_sum_of_groups_fails():
    text = read("power_typ.rpt").replace(
        "Clock                  3.49e-04   1.68e-04   2.35e-08   5.18e-04  21.0%",
        "Clock                  6.98e-04   3.36e-04   4.70e-08   1.04e-03  21.0%")
    with pytest.raises(FlowReportError, match="groups"):
        flow_report.power_mw(text)


def test_garbled_power_row_fails():
    text = read("power_typ.rpt").replace("6.33e-04", "6.33e-O4")
    with pytest.raises(FlowReportError, match="unreadable number"):
        flow_report.power_mw(text)


def test_power_report_without_table_fails():
    with pytest.raises(FlowReportError, match="no table"):
        flow_report.power_mw("corner typ\nreport_power\n")


# Capture table

FIGURES = dict(EXPECTED_SLOW, **{
    "capture_skew_s0_fast_ps": 50.5, "capture_skew_s0_fast_min_ps": -12.3,
    "capture_skew_s1_fast_ps": 40.0, "capture_skew_s1_fast_min_ps": 35.6,
    "capture_skew_s2_fast_ps": 52.1, "capture_skew_s2_fast_min_ps": 44.0,
    "counter_dc_fast_ps": 230.0, "counter_dc_fast_min_ps": 201.5,
    "counter_output_fast_ps": 110.0, "counter_output_fast_min_ps": 98.5,
})


def test_capture_table_known_answer():
    lines = flow_report.capture_table(FIGURES, "benches/flow.py --write").splitlines()
    assert lines[0].startswith("# generated by benches/flow.py --write")
    assert "`make flow`" in lines[0]
    assert lines[1] == "corner,sample,skew_min_ps,skew_max_ps"
    assert lines[2:] == [
        "slow,sample0,95.0,144.0", "slow,sample1,80.0,120.0", "slow,sample2,86.0,135.0",
        "slow,dc,552.0,639.0", "slow,counter,452.0,499.0",
        "fast,sample0,-12.3,50.5", "fast,sample1,35.6,40.0", "fast,sample2,44.0,52.1",
        "fast,dc,201.5,230.0", "fast,counter,98.5,110.0",
    ]


def test_capture_table_without_a_corner_fails():
    with pytest.raises(FlowReportError, match="no figure for capture_skew_s0_fast"):
        flow_report.capture_table(EXPECTED_SLOW, "benches/flow.py --write")


def test_capture_table_with_swapped_ends_fails():
    figures = dict(FIGURES, capture_skew_s1_fast_min_ps=45.0)
    with pytest.raises(FlowReportError, match="above largest"):
        flow_report.capture_table(figures, "benches/flow.py --write")
