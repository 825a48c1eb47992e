"""sirdop.flow: the controller flow's figures from its reports (known answers, worst picked in
both orders, missing and garbled inputs)."""
import os

import pytest

from sirdop import flow
from sirdop.flow import FlowReportError

# ---- excerpts in the formats the flow writes ----

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 411.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC_ENTRY = """\
violation type: Short
\tsrcs: net:_101_ net:_202_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def corner_block(corner, check, rows):
    body = "".join(f"{g:<38}{v:>6}\n" for g, v in rows)
    return (f"Corner: {corner}\nCheck: {check}\nGroup                                  Slack\n"
            f"--------------------------------------------\n{body}\nEnd of check\n")


def corners_report(slow_max, slow_min, fast_max, fast_min, setup=""):
    text = ("Setup check:\n" + setup + "End of setup check\n" + corner_block("slow", "max", slow_max) + corner_block("slow", "min", slow_min)
            + corner_block("fast", "max", fast_max) + corner_block("fast", "min", fast_min))
    # full paths follow in the real report; their "Corner:" lines are not blocks
    return text + "\nWorst paths: slow max\nStartpoint: x\nCorner: slow\n  0.28   slack (MET)\n"


SDC = """\
create_clock -name clk -period 31.2500 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

POWER = """\
Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.76e-04   7.22e-06   {seq}   2.90e-04  48.5%
Combinational          1.20e-05   2.27e-05   4.06e-06   3.88e-05   6.5%
Clock                  1.61e-04   1.06e-04   8.52e-07   2.68e-04  45.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  4.49e-04   1.36e-04   {leak}   {total} 100.0%
                          75.3%      22.9%       1.9%
"""

LIBERTY = "library (x) {\n  nom_voltage : 1.9500000000;\n}\n"


# ---- routing ----

def test_route_last_counts_summed_known_answer():
    log = ROUTE_LOG.format(drc=2, nets=3, pins=4)
    assert flow.route_violations(log, DRC_ENTRY * 2) == (2, 3)


def test_route_clean():
    assert flow.route_violations(ROUTE_LOG.format(drc=0, nets=0, pins=0), "") == (0, 0)


def test_route_report_must_agree_with_log():
    with pytest.raises(FlowReportError, match="lists 1"):
        flow.route_violations(ROUTE_LOG.format(drc=2, nets=0, pins=0), DRC_ENTRY)


def test_route_no_count_fails():
    with pytest.raises(FlowReportError):
        flow.route_violations("[INFO ANT-0002] Found 0 net violations.\n", "")


def test_route_garbled_count_fails():
    log = ROUTE_LOG.format(drc="many", nets=0, pins=0)
    with pytest.raises(FlowReportError):
        flow.route_violations(log, "")


def test_route_garbled_antenna_fails():
    log = ROUTE_LOG.format(drc=0, nets="x", pins=0)
    with pytest.raises(FlowReportError):
        flow.route_violations(log, "")


def test_route_no_antenna_check_fails():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(FlowReportError, match="antenna"):
        flow.route_violations(log, "")


# ---- timing per corner ----

def test_corner_worst_group_both_orders():
    a = corners_report([("asynchronous", "28.16"), ("clk", "0.28")], [("clk", "0.67")],
                       [("clk", "2.05")], [("asynchronous", "0.15"), ("clk", "0.21")])
    b = corners_report([("clk", "0.28"), ("asynchronous", "28.16")], [("clk", "0.67")],
                       [("clk", "2.05")], [("clk", "0.21"), ("asynchronous", "0.15")])
    for text in (a, b):
        s = flow.corner_slacks(text)
        assert s["slow"] == {"max": 0.28, "min": 0.67}
        assert s["fast"] == {"max": 2.05, "min": 0.15}


def test_clean_setup_check():
    flow.setup_check(corners_report([("clk", "1")], [("clk", "1")], [("clk", "1")], [("clk", "1")]))


def test_unconstrained_endpoint_fails():
    text = corners_report([("clk", "1")], [("clk", "1")], [("clk", "1")], [("clk", "1")],
                          setup="Warning: There are 2 unconstrained endpoints.\n  in_sync[0]/D\n")
    with pytest.raises(FlowReportError, match="unconstrained endpoints"):
        flow.setup_check(text)


def test_missing_setup_check_fails():
    text = corners_report([("clk", "1")], [("clk", "1")], [("clk", "1")], [("clk", "1")])
    with pytest.raises(FlowReportError, match="no check"):
        flow.setup_check(text[text.index("End of setup check") + 20:])


def test_worst_of_setup_and_hold_both_orders():
    assert flow.worst_slack({"max": 0.3, "min": 0.1}) == 0.1
    assert flow.worst_slack({"max": 0.1, "min": 0.3}) == 0.1


def test_negative_slack_keeps_its_sign():
    text = corners_report([("clk", "-0.25")], [("clk", "0.5")], [("clk", "1.0")], [("clk", "0.2")])
    s = flow.corner_slacks(text)
    assert flow.worst_slack(s["slow"]) == -0.25


def test_slow_and_fast_not_swapped():
    text = corners_report([("clk", "0.4")], [("clk", "0.9")], [("clk", "2.0")], [("clk", "0.1")])
    s = flow.corner_slacks(text)
    assert flow.worst_slack(s["slow"]) == 0.4
    assert flow.worst_slack(s["fast"]) == 0.1


def test_missing_corner_fails():
    text = corner_block("slow", "max", [("clk", "1")]) + corner_block("slow", "min", [("clk", "1")])
    with pytest.raises(FlowReportError, match="no corner fast"):
        flow.corner_slacks(text)


def test_missing_hold_fails():
    text = (corner_block("slow", "max", [("clk", "1")]) + corner_block("slow", "min", [("clk", "1")])
            + corner_block("fast", "max", [("clk", "1")]))
    with pytest.raises(FlowReportError, match="no min slack at fast"):
        flow.corner_slacks(text)


def test_empty_block_fails():
    text = corners_report([], [("clk", "1")], [("clk", "1")], [("clk", "1")])
    with pytest.raises(FlowReportError, match="no path group"):
        flow.corner_slacks(text)


@pytest.mark.parametrize("value", ["abc", "INF", "nan"])
def test_garbled_slack_fails(value):
    text = corners_report([("clk", value)], [("clk", "1")], [("clk", "1")], [("clk", "1")])
    with pytest.raises(FlowReportError):
        flow.corner_slacks(text)


def test_cut_report_fails():
    text = corners_report([("clk", "1")], [("clk", "1")], [("clk", "1")], [("clk", "1")])
    cut = text[:text.rindex("End of check")]
    with pytest.raises(FlowReportError):
        flow.corner_slacks(cut)


# ---- derate ----

def test_derate_known_answer():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)


def test_derate_smaller_side_both_orders():
    a = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    b = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(a) == pytest.approx(2.0)
    assert flow.derate_pct(b) == pytest.approx(2.0)


def test_derate_per_kind_lines():
    text = ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9000\n"
            "set_timing_derate -cell_delay -late 1.0500\nset_timing_derate -net_delay -late 1.1000\n")
    assert flow.derate_pct(text) == pytest.approx(5.0)


def test_derate_on_cells_only_fails():
    text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    with pytest.raises(FlowReportError, match="net delay"):
        flow.derate_pct(text)


def test_derate_on_objects_is_not_global():
    text = ("set_timing_derate -early 0.9500\n"
            "set_timing_derate -late 1.0500 [get_cells {u1}]\n")
    with pytest.raises(FlowReportError, match="no late"):
        flow.derate_pct(text)


def test_derate_swapped_sides_fail():
    text = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    with pytest.raises(FlowReportError, match="wrong way"):
        flow.derate_pct(text)


def test_no_derate_fails():
    with pytest.raises(FlowReportError):
        flow.derate_pct("create_clock -name clk -period 31.25 [get_ports {clk}]\n")


def test_garbled_derate_fails():
    with pytest.raises(FlowReportError):
        flow.derate_pct("set_timing_derate -early zero\nset_timing_derate -late 1.05\n")


# ---- power ----

def power_text(leak="1.95e-06", seq="9.75e-07", total="5.00e-04", typ_total="4.85e-04"):
    return (POWER.format(corner="leak", seq=seq, leak=leak, total=total)
            + POWER.format(corner="typ", seq="1.06e-06", leak="1.06e-06", total=typ_total))


def test_power_known_answer():
    t = flow.power_tables(power_text())
    assert t["leak"]["Total"][2] == pytest.approx(1.95e-6)
    assert t["leak"]["Sequential"][2] == pytest.approx(9.75e-7)
    assert t["typ"]["Total"][3] == pytest.approx(4.85e-4)


def test_power_garbled_row_fails():
    with pytest.raises(FlowReportError):
        flow.power_tables(power_text(leak="n/a"))


def test_power_missing_total_fails():
    text = "\n".join(l for l in power_text().splitlines() if not l.startswith("Total"))
    with pytest.raises(FlowReportError, match="no Total"):
        flow.power_tables(text)


def test_liberty_voltage():
    assert flow.liberty_voltage(LIBERTY) == pytest.approx(1.95)
    with pytest.raises(FlowReportError):
        flow.liberty_voltage("library (x) { }\n")


# ---- a whole run folder ----

def make_run(tmp_path, drc=0, nets=0, **power):
    logs = tmp_path / "work" / "logs" / flow.PLATFORM_PATH
    reports = tmp_path / "work" / "reports" / flow.PLATFORM_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(drc=drc, nets=nets, pins=nets))
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * drc)
    (reports / "6_corners.rpt").write_text(corners_report(
        [("asynchronous", "28.16"), ("path delay", "9.28"), ("clk", "0.45")], [("clk", "0.67")],
        [("clk", "2.05")], [("asynchronous", "0.15"), ("clk", "0.21")]))
    (reports / "6_corners.sdc").write_text(SDC)
    (tmp_path / "power.rpt").write_text(power_text(**power))
    (tmp_path / "ff.lib").write_text(LIBERTY)
    return [str(tmp_path / "work"), str(tmp_path / "power.rpt"), str(tmp_path / "ff.lib")]


def test_run_known_answer(tmp_path):
    f = flow.figures(*make_run(tmp_path, drc=1, nets=2))
    assert f["violations"] == 3
    assert f["slack_slow_ns"] == pytest.approx(0.45)
    assert f["slack_fast_ns"] == pytest.approx(0.15)
    assert f["derate_pct"] == pytest.approx(5.0)
    assert f["leakage_ua"] == pytest.approx(1.0)          # 1.95 uW at 1.95 V
    assert f["leakage_seq_ua"] == pytest.approx(0.5)
    assert f["power_mw"] == pytest.approx(0.485)


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(make_run(tmp_path)) == 0
    out = capsys.readouterr().out.splitlines()
    figs = dict(l.split(" = ") for l in out if " = " in l and not l.startswith("*"))
    assert figs["violations"] == "0"
    assert figs["slack_slow_ns"] == "0.450"
    assert figs["slack_fast_ns"] == "0.150"
    assert figs["derate_pct"] == "5"
    assert figs["leakage_ua"] == "1.000"
    assert figs["power_mw"] == "0.4850"


@pytest.mark.parametrize("missing", ["logs/sky130hd/sirdop_ctrl/base/5_2_route.log",
                                     "reports/sky130hd/sirdop_ctrl/base/5_route_drc.rpt",
                                     "reports/sky130hd/sirdop_ctrl/base/6_corners.rpt",
                                     "reports/sky130hd/sirdop_ctrl/base/6_corners.sdc"])
def test_missing_report_fails(tmp_path, missing):
    args = make_run(tmp_path)
    os.remove(os.path.join(args[0], missing))
    with pytest.raises(FlowReportError, match="cannot read"):
        flow.figures(*args)
    assert flow.main(args) == 1


def test_missing_power_report_fails(tmp_path):
    args = make_run(tmp_path)
    os.remove(args[1])
    assert flow.main(args) == 1


def test_run_with_unconstrained_endpoint_fails(tmp_path):
    args = make_run(tmp_path)
    rpt = os.path.join(args[0], "reports", flow.PLATFORM_PATH, "6_corners.rpt")
    with open(rpt) as f:
        text = f.read()
    with open(rpt, "w") as f:
        f.write(text.replace("Setup check:\n", "Setup check:\nWarning: There are 1 unconstrained endpoints.\n"))
    assert flow.main(args) == 1


def test_power_without_typical_corner_fails(tmp_path):
    args = make_run(tmp_path)
    with open(args[1]) as f:
        text = f.read()
    with open(args[1], "w") as f:
        f.write(text[:text.index("Corner: typ")])
    with pytest.raises(FlowReportError, match="no corner typ"):
        flow.figures(*args)
