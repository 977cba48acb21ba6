# ----------------------------------------------------------------------------
# test_flow_report.py  Reader of the decoder's stock-flow reports
# ----------------------------------------------------------------------------
import pytest

from ladder_pulse import MeasurementError, flow_report


@pytest.fixture
def flow_cases(cases):
    return cases / "flow"


def write_case(flow_cases, tmp_path, name, old, new):
    text = (flow_cases / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------- known answers
def test_routed_figures(flow_cases):
    values = flow_report.figures(flow_cases / "route_clean.json", flow_cases / "drc_clean.lyrdb",
                                 flow_cases / "corner_slack.rpt")
    assert values["violations"] == 0
    assert values["slack_slow_ns"] == pytest.approx(1.4090, abs=1e-6)
    assert values["slack_fast_ns"] == pytest.approx(0.8219, abs=1e-6)


def test_violations_add_up(flow_cases):
    assert flow_report.route_violations(flow_cases / "route.json") == 4
    assert flow_report.drc_violations(flow_cases / "drc.lyrdb") == 2
    values = flow_report.figures(flow_cases / "route.json", flow_cases / "drc.lyrdb",
                                 flow_cases / "corner_slack.rpt")
    assert values["violations"] == 6


def test_printed_figures(flow_cases, capsys):
    flow_report.main([str(flow_cases / name) for name in ("route.json", "drc.lyrdb", "corner_slack.rpt")])
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6",
        "slack_slow_ns = 1.4090",
        "slack_fast_ns = 0.8219",
    ]


# ---------------------------------------------------------------- worst slack
def test_worst_is_hold_when_hold_is_smaller(flow_cases):
    slacks = flow_report.corner_slacks(flow_cases / "corner_slack.rpt")
    assert slacks["slow"] == pytest.approx({"hold": 1.4090, "setup": 4.5299})
    assert flow_report.worst_slack(slacks, "fast") == pytest.approx(0.8219)


def test_worst_is_setup_when_setup_is_smaller(flow_cases):
    # setup listed first, fast corner first, a negative slack and two endpoints in each order
    slacks = flow_report.corner_slacks(flow_cases / "corner_slack_setup_worst.rpt")
    assert flow_report.worst_slack(slacks, "slow") == pytest.approx(-0.25)
    assert flow_report.worst_slack(slacks, "fast") == pytest.approx(0.1)
    assert slacks["fast"]["hold"] == pytest.approx(0.6)


# ---------------------------------------------------------------- missing inputs
@pytest.mark.parametrize("reader, name", [
    (flow_report.route_violations, "route.json"),
    (flow_report.drc_violations, "drc.lyrdb"),
    (flow_report.corner_slacks, "corner_slack.rpt"),
])
def test_missing_or_empty_report_fails(tmp_path, reader, name):
    with pytest.raises(MeasurementError):
        reader(tmp_path / name)
    (tmp_path / name).write_text("\n")
    with pytest.raises(MeasurementError):
        reader(tmp_path / name)


def test_missing_corner_fails(flow_cases, tmp_path):
    text = (flow_cases / "corner_slack.rpt").read_text()
    path = tmp_path / "slow_only.rpt"
    path.write_text(text[:text.index("corner fast")])
    with pytest.raises(MeasurementError, match="fast"):
        flow_report.corner_slacks(path)


def test_missing_hold_group_fails(flow_cases, tmp_path):
    path = write_case(flow_cases, tmp_path, "corner_slack.rpt", "min_delay/hold group test_clock\n", "")
    with pytest.raises(MeasurementError):
        flow_report.corner_slacks(path)


def test_missing_route_count_fails(flow_cases, tmp_path):
    path = write_case(flow_cases, tmp_path, "route.json", '"detailedroute__route__drc_errors": 3,', "")
    with pytest.raises(MeasurementError, match="drc_errors"):
        flow_report.route_violations(path)


# ---------------------------------------------------------------- garbled inputs
@pytest.mark.parametrize("old, new", [
    ("1.4090    1.4090 (MET)", "1.4O90    1.4090 (MET)"),
    ("3.4701    4.5299", "3.4701    5.5299"),
    ("0.8219    0.8219 (MET)", "0.8219   -0.8219 (MET)"),
    ("SI1 (output)", "No paths found.\nSI1 (output)"),
])
def test_garbled_slack_report_fails(flow_cases, tmp_path, old, new):
    path = write_case(flow_cases, tmp_path, "corner_slack.rpt", old, new)
    with pytest.raises(MeasurementError):
        flow_report.corner_slacks(path)


def test_garbled_route_metrics_fail(flow_cases, tmp_path):
    path = write_case(flow_cases, tmp_path, "route.json", '"detailedroute__route__drc_errors": 3',
                      '"detailedroute__route__drc_errors": "3"')
    with pytest.raises(MeasurementError):
        flow_report.route_violations(path)
    path = write_case(flow_cases, tmp_path, "route.json", "}", "")
    with pytest.raises(MeasurementError):
        flow_report.route_violations(path)


def test_truncated_drc_database_fails(flow_cases, tmp_path):
    text = (flow_cases / "drc.lyrdb").read_text()
    path = tmp_path / "drc.lyrdb"
    path.write_text(text[:text.index("</items>")])
    with pytest.raises(MeasurementError):
        flow_report.drc_violations(path)
    path.write_text(text.replace("<items>", "<entries>").replace("</items>", "</entries>"))
    with pytest.raises(MeasurementError, match="items"):
        flow_report.drc_violations(path)


# ---------------------------------------------------------------- run folder
INPUTS = ("rtl/lp_decode.sv", "flow/config.mk")


@pytest.fixture
def flow_run(flow_cases, tmp_path):
    """A finished run of two inputs under tmp_path, laid out as flow/run.sh leaves it."""
    import hashlib
    import shutil

    root = tmp_path / "root"
    for name in INPUTS:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"source {name}\n")
    run = root / "build" / "flow"
    design = "sky130hd/lp_decode/base"
    for folder in ("logs", "reports", "results"):
        (run / folder / design).mkdir(parents=True)
    shutil.copy(flow_cases / "route_clean.json", run / "logs" / design / "5_2_route.json")
    shutil.copy(flow_cases / "drc_clean.lyrdb", run / "reports" / design / "6_drc.lyrdb")
    shutil.copy(flow_cases / "corner_slack.rpt", run / "reports" / design / "6_corner_slack.rpt")
    (run / "results" / design / "6_final.v").write_text("module lp_decode; endmodule\n")
    (run / "results" / design / "6_final.gds").write_bytes(b"\0\6\0\2")
    (run / "flow.done").write_text("".join(
        f"{hashlib.sha256((root / name).read_bytes()).hexdigest()}  {name}\n" for name in INPUTS))
    return root, run


def test_finished_run(flow_run):
    root, run = flow_run
    values = flow_report.run_figures(run, root)
    assert values["violations"] == 0
    assert values["slack_slow_ns"] == pytest.approx(1.4090, abs=1e-6)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no flow run"):
        flow_report.run_figures(tmp_path / "build" / "flow", tmp_path)


@pytest.mark.parametrize("name", ["flow.done", "results/sky130hd/lp_decode/base/6_final.gds",
                                  "results/sky130hd/lp_decode/base/6_final.v",
                                  "reports/sky130hd/lp_decode/base/6_corner_slack.rpt"])
def test_unfinished_run_fails(flow_run, name):
    root, run = flow_run
    (run / name).unlink()
    with pytest.raises(MeasurementError):
        flow_report.run_figures(run, root)


def test_run_older_than_its_input_fails(flow_run):
    root, run = flow_run
    (root / "rtl" / "lp_decode.sv").write_text("source changed\n")
    with pytest.raises(MeasurementError, match="rtl/lp_decode.sv"):
        flow_report.run_figures(run, root)


def test_garbled_stamp_fails(flow_run):
    root, run = flow_run
    stamp = run / "flow.done"
    stamp.write_text(stamp.read_text().replace("  rtl", " rtl"))
    with pytest.raises(MeasurementError, match="unread line"):
        flow_report.run_figures(run, root)
