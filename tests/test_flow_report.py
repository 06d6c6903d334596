import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report  # noqa: E402
from report import ReportError  # noqa: E402

READER = Path(__file__).resolve().parents[1] / "flow" / "report.py"
RULE = "=" * 74
DASH = "-" * 74

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
  srcs: net12 net40
  bbox = ( 10.5, 20.1 ) - ( 10.8, 20.4 ) on Layer met1
"""

SDC = """create_clock -name clk -period 20.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

REPORT_LOG = """read_liberty -corner slow /kit/lib/cells__ss_n40C_1v60.lib
read_liberty -corner fast /kit/lib/cells__ff_n40C_1v95.lib
read_db results/6_1_fill.odb
"""


def path(slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: a (rising edge-triggered flip-flop clocked by clk)
Endpoint: b (rising edge-triggered flip-flop clocked by clk)
Corner: slow

                          7.50    7.50   data arrival time
-----------------------------------------------------------------------------
{slack:38.2f}   slack ({state})

"""


def finish(setup, hold, summary=None):
    summary = min(setup) if summary is None else summary
    parts = [
        ("report_worst_slack", f"worst slack max {summary:.2f}\n"),
        ("report_checks -path_delay min", "".join(path(s) for s in hold)),
        ("report_checks -path_delay max", "".join(path(s) for s in setup)),
        ("report_checks -unconstrained", path(-9.0)),
    ]
    return "".join(f"\n{RULE}\nfinish {title}\n{DASH}\n{body}" for title, body in parts)


def flow_tree(root, last=0, entries=0, setup=(8.14, 13.84), hold=(0.57, 0.23), sdc=SDC, log=REPORT_LOG):
    logs = root / "logs" / report.STAGE
    reports = root / "reports" / report.STAGE
    results = root / "results" / report.STAGE
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(last=last))
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * entries)
    (logs / "6_report.log").write_text(log)
    (results / "6_final.sdc").write_text(sdc)
    (reports / "6_finish.rpt").write_text(finish(setup, hold))
    return root


def run(root):
    return subprocess.run([sys.executable, str(READER), str(root)], capture_output=True, text=True)


# known answers
def test_clean_run(tmp_path):
    assert report.figures(flow_tree(tmp_path)) == (0, 8.14, 0.23)


def test_printed_figures(tmp_path):
    result = run(flow_tree(tmp_path))
    assert result.returncode == 0
    assert result.stdout.split("\n")[:3] == ["violations = 0", "setup_slack_ns = 8.14", "hold_slack_ns = 0.23"]


def test_last_iteration_counts(tmp_path):
    assert report.figures(flow_tree(tmp_path, last=3, entries=3))[0] == 3


def test_negative_slack_kept(tmp_path):
    assert report.figures(flow_tree(tmp_path, setup=(-0.42, 3.0), hold=(-0.05, 0.2)))[1:] == (-0.42, -0.05)


# worst of unequal paths, in both orders
@pytest.mark.parametrize("setup", [(2.5, 6.0), (6.0, 2.5)])
def test_worst_setup_either_order(tmp_path, setup):
    assert report.figures(flow_tree(tmp_path, setup=setup))[1] == 2.5


@pytest.mark.parametrize("hold", [(0.11, 0.4), (0.4, 0.11)])
def test_worst_hold_either_order(tmp_path, hold):
    assert report.figures(flow_tree(tmp_path, hold=hold))[2] == 0.11


def test_unconstrained_section_ignored(tmp_path):
    assert report.figures(flow_tree(tmp_path))[1] > 0


# missing or garbled input fails
@pytest.mark.parametrize("name", ["logs/{}/5_2_route.log", "reports/{}/5_route_drc.rpt",
                                  "reports/{}/6_finish.rpt", "results/{}/6_final.sdc",
                                  "logs/{}/6_report.log"])
def test_missing_file_fails(tmp_path, name):
    root = flow_tree(tmp_path)
    (root / name.format(report.STAGE)).unlink()
    with pytest.raises(ReportError):
        report.figures(root)
    assert run(root).returncode != 0


def test_route_count_disagrees_with_report(tmp_path):
    with pytest.raises(ReportError, match="lists 2"):
        report.figures(flow_tree(tmp_path, last=0, entries=2))


def test_unfinished_route_fails(tmp_path):
    root = flow_tree(tmp_path)
    log = root / "logs" / report.STAGE / "5_2_route.log"
    log.write_text(log.read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(ReportError):
        report.figures(root)


def test_route_log_without_count(tmp_path):
    root = flow_tree(tmp_path)
    (root / "logs" / report.STAGE / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError):
        report.figures(root)


def test_garbled_drc_line(tmp_path):
    root = flow_tree(tmp_path)
    (root / "reports" / report.STAGE / "5_route_drc.rpt").write_text("Short at met1\n")
    with pytest.raises(ReportError):
        report.figures(root)


def test_missing_hold_section(tmp_path):
    root = flow_tree(tmp_path)
    rpt = root / "reports" / report.STAGE / "6_finish.rpt"
    rpt.write_text(rpt.read_text().replace("report_checks -path_delay min", "report_power"))
    with pytest.raises(ReportError, match="path_delay min"):
        report.figures(root)


def test_garbled_slack_line(tmp_path):
    root = flow_tree(tmp_path)
    rpt = root / "reports" / report.STAGE / "6_finish.rpt"
    rpt.write_text(rpt.read_text().replace("0.23   slack (MET)", "n/a   slack (MET)"))
    with pytest.raises(ReportError):
        report.figures(root)


def test_summary_must_agree(tmp_path):
    root = flow_tree(tmp_path)
    (root / "reports" / report.STAGE / "6_finish.rpt").write_text(finish((8.14,), (0.23,), summary=4.07))
    with pytest.raises(ReportError, match="disagrees"):
        report.figures(root)


def test_empty_finish_report(tmp_path):
    root = flow_tree(tmp_path)
    (root / "reports" / report.STAGE / "6_finish.rpt").write_text("")
    with pytest.raises(ReportError):
        report.figures(root)


# timing without the derate or a corner fails
@pytest.mark.parametrize("sdc", [SDC.replace("set_timing_derate -late 1.0500\n", ""),
                                 SDC.replace("-early 0.9500", "-early 0.9000"),
                                 SDC.replace("1.0500", "0.9500")])
def test_derate_required(tmp_path, sdc):
    with pytest.raises(ReportError, match="derate"):
        report.figures(flow_tree(tmp_path, sdc=sdc))


def test_both_corners_required(tmp_path):
    log = REPORT_LOG.replace("read_liberty -corner fast", "read_liberty")
    with pytest.raises(ReportError, match="fast"):
        report.figures(flow_tree(tmp_path, log=log))
