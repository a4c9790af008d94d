import os
import shutil

import pytest

from measure import flow

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                     "tests", "cases", "flow")

# Worst slacks of sta_fast.rpt, from its rows
SETUP = 26.319
HOLD = 0.124

HOLD_ROW = "released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.286    0.410    0.124 (MET)"
SECOND_ROW = "count[2]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)    0.286    0.523    0.237 (MET)"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def check_fails(function, text, words):
    with pytest.raises(ValueError) as caught:
        function(text)
    assert words in str(caught.value)


def figure_lines(capsys):
    return [line for line in capsys.readouterr().out.splitlines() if " = " in line]


def make_work(folder):
    """A flow work folder with the case reports at both corners."""
    reports = folder / "reports" / flow.DESIGN_PATH
    logs = folder / "logs" / flow.DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (folder / "sta").mkdir()
    shutil.copy(os.path.join(CASES, "route_drc.rpt"), reports / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, "route_metrics.json"), logs / "5_2_route.json")
    for corner in flow.CORNERS:
        (folder / "sta" / f"{corner}.rpt").write_text(case("sta_fast.rpt"))
    return folder


def test_reads_known_slacks():
    print("reading a fast-corner report")
    setup, hold = flow.parse_sta(case("sta_fast.rpt"))
    assert setup == pytest.approx(SETUP, abs=1e-9)
    assert hold == pytest.approx(HOLD, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    print("reading a hold violation")
    text = replace(case("sta_fast.rpt"), HOLD_ROW,
                   "released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.286    0.036   -0.250 (VIOLATED)")
    setup, hold = flow.parse_sta(text)
    assert hold == pytest.approx(-0.250, abs=1e-9)
    assert setup == pytest.approx(SETUP, abs=1e-9)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_row_is_picked_in_either_order(order):
    print(f"reading two hold rows, {order}")
    text = case("sta_fast.rpt")
    if order == "worst last":
        text = replace(text, HOLD_ROW + "\n" + SECOND_ROW, SECOND_ROW + "\n" + HOLD_ROW)
    _, hold = flow.parse_sta(text)
    assert hold == pytest.approx(HOLD, abs=1e-9)


@pytest.mark.parametrize("order", ["worst group first", "worst group last"])
def test_worst_group_is_picked_in_either_order(order):
    print(f"reading setup groups, {order}")
    text = case("sta_fast.rpt")
    head, separator, tail = text.partition("max_delay/setup group asynchronous")
    groups = (separator + tail).strip("\n").split("\n\n" + "max_delay")
    groups = [groups[0]] + ["max_delay" + group for group in groups[1:]]
    worst = next(group for group in groups if "group path delay" in group)
    others = [group for group in groups if group is not worst]
    ordered = [worst] + others if order == "worst group first" else others + [worst]
    setup, _ = flow.parse_sta(head + "\n\n".join(ordered) + "\n")
    assert setup == pytest.approx(SETUP, abs=1e-9)


def test_check_setup_finding_fails():
    print("reading a report whose check_setup found an unconstrained endpoint")
    text = replace(case("sta_fast.rpt"), "check_setup begin\n",
                   "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n  EN_OUT\n")
    check_fails(flow.parse_sta, text, "check_setup found")


def test_unconstrained_group_fails():
    print("reading a report with an unconstrained group")
    text = case("sta_fast.rpt") + (
        "max_delay/setup group unconstrained\n\n"
        "                                     Required   Actual\n"
        "Endpoint                                Delay    Delay    Slack\n"
        "---------------------------------------------------------------\n"
        "EN_OUT (output)                           INF    2.030      INF (MET)\n")
    check_fails(flow.parse_sta, text, "unconstrained")


def test_infinite_slack_fails():
    print("reading a row with no required time")
    text = replace(case("sta_fast.rpt"), HOLD_ROW,
                   "released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)      INF    0.410      INF (MET)")
    check_fails(flow.parse_sta, text, "unconstrained")


@pytest.mark.parametrize("row, words", [
    ("released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.286    0.410    0.1x4 (MET)", "not an endpoint row"),
    ("released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.286    0.410", "not an endpoint row"),
    ("released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.286    0.410    0.248 (MET)", "does not match"),
    ("released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.286    0.410   -0.124 (MET)", "does not match"),
    ("released$_DFF_PP0_/D (sky130_fd_sc_hd__dfrtp_1)    0.410    0.286   -0.124 (MET)", "marked MET"),
])
def test_garbled_row_fails(row, words):
    print(f"reading a garbled row: {row}")
    check_fails(flow.parse_sta, replace(case("sta_fast.rpt"), HOLD_ROW, row), words)


def test_stray_line_fails():
    print("reading a report with a warning between groups")
    text = replace(case("sta_fast.rpt"), "max_delay/setup group WCLK",
                   "Warning 1010: No common period was found between clocks SCLK and WCLK.\n"
                   "max_delay/setup group WCLK")
    check_fails(flow.parse_sta, text, "not understood")


def test_missing_hold_checks_fail():
    print("reading a report with setup groups only")
    text = case("sta_fast.rpt")
    text = "check_setup begin\ncheck_setup end\n" + text[text.index("max_delay/setup group asynchronous"):]
    check_fails(flow.parse_sta, text, "no hold check")


@pytest.mark.parametrize("text", ["", "check_setup begin\n", "garbage\n"])
def test_empty_or_truncated_report_fails(text):
    print(f"reading a report of {len(text)} characters")
    check_fails(flow.parse_sta, text, "check_setup")


def test_counts_drc_violations():
    print("counting a DRC report with three shorts")
    assert flow.count_drc(case("route_drc.rpt")) == 3
    assert flow.count_drc("") == 0


@pytest.mark.parametrize("cut", ["last line", "middle line"])
def test_garbled_drc_report_fails(cut):
    print(f"reading a DRC report without its {cut}")
    lines = case("route_drc.rpt").splitlines()
    del lines[-1 if cut == "last line" else 4]
    with pytest.raises(ValueError):
        flow.count_drc("\n".join(lines) + "\n")


def test_figures_of_a_work_folder(tmp_path, capsys):
    print("reading a whole work folder")
    flow.main([str(make_work(tmp_path))])
    assert figure_lines(capsys) == [
        "violations = 4",
        f"setup_slack_slow_ns = {SETUP}",
        f"hold_slack_slow_ns = {HOLD}",
        f"setup_slack_fast_ns = {SETUP}",
        f"hold_slack_fast_ns = {HOLD}",
    ]


@pytest.mark.parametrize("damage", ["no fast report", "no DRC report", "no metrics", "metrics disagree",
                                    "metrics garbled", "fast report garbled"])
def test_damaged_work_folder_prints_nothing(tmp_path, capsys, damage):
    print(f"reading a work folder with {damage}")
    work = make_work(tmp_path)
    reports = work / "reports" / flow.DESIGN_PATH
    metrics = work / "logs" / flow.DESIGN_PATH / "5_2_route.json"
    if damage == "no fast report":
        (work / "sta" / "fast.rpt").unlink()
    elif damage == "no DRC report":
        (reports / "5_route_drc.rpt").unlink()
    elif damage == "no metrics":
        metrics.unlink()
    elif damage == "metrics disagree":
        metrics.write_text(metrics.read_text().replace('"detailedroute__route__drc_errors": 3',
                                                       '"detailedroute__route__drc_errors": 0'))
    elif damage == "metrics garbled":
        metrics.write_text(metrics.read_text()[:40])
    else:
        (work / "sta" / "fast.rpt").write_text(case("sta_fast.rpt")[:500])
    with pytest.raises(SystemExit) as caught:
        flow.main([str(work)])
    assert caught.value.code not in (None, 0)
    assert figure_lines(capsys) == []
