# ----------------------------------------------------------------------------
# test_logic_report.py  Sums of the decoder's two testbench runs
# ----------------------------------------------------------------------------
import pytest

from ladder_pulse import MeasurementError, logic_report


@pytest.fixture
def logic_cases(cases):
    return cases / "logic"


def test_clean_runs(logic_cases):
    values = logic_report.figures(logic_cases / "clean.log", logic_cases / "clean.log")
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0


@pytest.mark.parametrize("rtl, netlist", [("failing", "clean"), ("clean", "failing")])
def test_either_run_counts(logic_cases, rtl, netlist):
    values = logic_report.figures(logic_cases / f"{rtl}.log", logic_cases / f"{netlist}.log")
    assert values["failures"] == 2
    assert values["unknown_outputs"] == 1
    assert values["rtl_failures"] == (2 if rtl == "failing" else 0)
    assert values["netlist_unknown_outputs"] == (1 if netlist == "failing" else 0)


def test_printed_figures(logic_cases, capsys):
    logic_report.main([str(logic_cases / "failing.log"), str(logic_cases / "failing.log")])
    assert capsys.readouterr().out.splitlines()[:2] == ["failures = 4", "unknown_outputs = 2"]


def write_log(logic_cases, tmp_path, old, new):
    text = (logic_cases / "clean.log").read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 0\n", ""),
    ("tb/lp_decode_tb.sv:78: $finish called at 190000 (1ps)\n", ""),
    ("failures = 0", "failures = O"),
    ("failures = 0", "failures = 0\nfailures = 0"),
    ("failures = 0", "VCD warning: no dump\nfailures = 0"),
])
def test_garbled_log_fails(logic_cases, tmp_path, old, new):
    path = write_log(logic_cases, tmp_path, old, new)
    with pytest.raises(MeasurementError):
        logic_report.figures(logic_cases / "clean.log", path)


def test_missing_log_fails(logic_cases, tmp_path):
    with pytest.raises(MeasurementError):
        logic_report.figures(logic_cases / "clean.log", tmp_path / "netlist.log")
    with pytest.raises(SystemExit):
        logic_report.main([str(logic_cases / "clean.log"), str(tmp_path / "netlist.log")])
