# ----------------------------------------------------------------------------
# test_datasheet.py  Datasheet generator on a written example run
# ----------------------------------------------------------------------------
import json
import shutil

import pytest

from ladder_pulse import datasheet

EXPECTED = {
    "Average S21, 3.1 to 4.8 GHz, TEST_EN high": ("15.01", "10.89", "ss_hot", "met", "extracted"),
    "Worst S11, 3.1 to 4.8 GHz": ("-11.06", "-6.52", "ff_cold", "missed", "extracted"),
    "Stage-1 feedback loop phase margin": ("no crossing", "no crossing", "tt", "met", "extracted"),
    "Flatness of S21, peak to peak": ("0.85", "1.37", "ss_cold", "missed (stretch)", "extracted"),
    "Worst S22, 3.1 to 4.8 GHz": ("-10.37", "-10.15", "ss_cold", "met (stretch)", "extracted"),
    "Supply sidebands, 50 mV ripple at 20 MHz": ("-40.3", "-38.2", "ff_cold", "met", "extracted"),
    "VDD power, test block on": ("37.7", "37.7", "tt", "met", "schematic"),
    "Detector gain error at -20 dBm": ("not measured", "not measured", "", "not measured", "not run"),
    "Detector gain error, mismatch samples": ("0.18", "0.31", "tt sample 2", "met", "extracted"),
    "Pulse gain, Gaussian pulse, every corner": ("14.97", "10.92", "ss_hot", "met", "extracted"),
    "Model against transistors, average S21": ("not measured", "not measured", "", "pending", "model"),
    "Decoder testbench failures": ("0", "0", "tt", "met", "RTL"),
    "Decoder flow routing and DRC violations": ("not measured", "not measured", "", "pending", "flow"),
    "Current copy error at ATEST": ("2.44", "3.70", "ss_hot", "met", "extracted"),
    "Drawn core average S21, 3.1 to 4.8 GHz": ("15.04", "10.92", "ss_hot", "met", "extracted"),
    "VDD current asleep, PD high": ("0.0059", "0.0059", "tt", "met", "extracted"),
    "Wake-up time, PD falling to gain within 1 dB": ("310.6", "367.2", "ss_cold", "met", "extracted"),
}


@pytest.fixture
def example(cases, tmp_path, monkeypatch):
    shutil.copytree(cases / "datasheet", tmp_path, dirs_exist_ok=True)
    plots = tmp_path / "project" / "doc" / "plots"
    plots.mkdir(parents=True)
    for name in (*datasheet.PLOTS, "lp_stage1.png"):
        (plots / name).write_bytes(datasheet.PNG_SIGNATURE + b"example")
    records = tmp_path / "project" / "doc" / "records"
    records.mkdir()
    (records / "long_main.csv").write_text("# Written by the datasheet test\ntime,value\n0,1\n")
    monkeypatch.setattr(datasheet, "cell_sizes", lambda layouts, python: {"lp_stage1": (102.92, 36.545)})
    return tmp_path


def generate(base):
    datasheet.main(["--root", str(base / "project"), "--run", str(base / "run"),
                    "--kit", str(base / "kit" / "sky130A")])
    return (base / "project" / "doc" / "datasheet.rst").read_text()


def fails(base, words):
    with pytest.raises(SystemExit) as raised:
        generate(base)
    message = str(raised.value)
    assert message.startswith("datasheet:") and all(word in message for word in words), message
    assert not (base / "project" / "doc" / "datasheet.rst").exists()


def table_after(text, heading):
    """Cells of the first RST simple table after `heading`, cut at the border's columns."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(heading))
    border = next(index for index in range(start + 2, len(lines)) if lines[index].startswith("="))
    spans, column = [], 0
    for rule in lines[border].split(" "):
        spans.append((column, column + len(rule)))
        column += len(rule) + 1
    rows = []
    for line in lines[border + 3:]:
        if line.startswith("="):
            return rows
        rows.append([line[begin:end + 1 if index < len(spans) - 1 else None].strip()
                     for index, (begin, end) in enumerate(spans)])
    raise AssertionError("table not closed")


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- document
def test_every_row_with_its_status(example):
    rows = table_after(generate(example), "4. Electrical characteristics")
    found = {row[0]: (row[3], row[4], row[5], row[6], row[7]) for row in rows}
    assert found == EXPECTED


def test_model_beside_transistors(example):
    text = generate(example)
    band = {row[0]: row[1:] for row in table_after(text, "7.1 Band average")}
    assert band["ff_cold"] == ["19.20", "18.59", "0.61"]
    pulse = {row[0]: row[1:] for row in table_after(text, "7.3 Pulse")}
    assert pulse["tt"] == ["14.80", "14.97", "0.981", "0.989"]
    ripple = {row[0]: row[-2:] for row in table_after(text, "7.4 Supply ripple")}
    assert ripple["ff_cold"] == ["-46.4", "-38.2"]


def test_conditions_and_sizes(example):
    text = generate(example)
    conditions = {row[0]: row[1:4] for row in table_after(text, "3. Operating conditions")}
    assert conditions["Supply VDD"] == ["1.71", "1.80", "1.89"]
    assert conditions["Temperature"] == ["-20", "27", "85"]
    assert conditions["Input level at 4 GHz, available"] == ["", "-20.0", ""]
    assert conditions["Supply ripple at 20 MHz, amplitude"] == ["", "", "50"]
    cells = {row[0]: row[1:4] for row in table_after(text, "9. Drawn cells")}
    assert cells["lp_stage1"] == ["102.92", "36.55", "3761"]
    assert "long_main.csv" in text and "Written by the datasheet test" in text


def test_power_down_tables(example):
    text = generate(example)
    asleep = {row[0]: row[1:] for row in table_after(text, "6.1 Current asleep")}
    assert asleep["tt"] == ["5.89", "5.89", "2.91", "2.05"]
    assert asleep["ss_hot"] == ["5.80", "5.80", "3.06", "0.73"]
    wake = {row[0]: row[1:] for row in table_after(text, "6.2 Wake-up")}
    assert wake["ss_cold"] == ["367", "-3.35", "-79.8", "1.0403", "1.0403", "20.4", "382"]
    assert "plots/wake.png" in text


def test_readme_table_between_markers(example):
    before = (example / "project" / "README.md").read_text()
    generate(example)
    after = (example / "project" / "README.md").read_text()
    head, tail = before.split(datasheet.README_BEGIN)[0], before.split(datasheet.README_END)[1]
    assert after.startswith(head) and after.endswith(tail)
    body = after.split(datasheet.README_BEGIN)[1].split(datasheet.README_END)[0].strip().splitlines()
    assert len(body) == 2 + len(EXPECTED) and "Old row" not in after
    assert "| Worst S11, 3.1 to 4.8 GHz | max -7 dB | -11.06 dB | -6.52 dB (ff_cold) | missed, extracted |" in body


# ---------------------------------------------------------------- missing or garbled inputs
def test_missing_model_fails(example):
    (example / "run" / "ladder_pulse" / "spec" / "model" / "ss_cold" / "model.json").unlink()
    fails(example, ["ss_cold", "model.json"])


@pytest.mark.parametrize("line", ["s11_max,tt,-11.0625dB,schematic", "s11_max,tt,minus 11,dB,schematic",
                                  "s11_max,tt,-11.0625,dBm,schematic", "s99_max,tt,-11.0625,dB,schematic"])
def test_garbled_values_line_fails(example, line):
    replace_in(example / "run" / "ladder_pulse" / "spec" / "values.csv", "s11_max,tt,-11.0625,dB,schematic", line)
    fails(example, ["values.csv"])


def test_row_without_value_is_not_measured(example):
    spec = example / "run" / "ladder_pulse" / "spec"
    values = spec / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("copy_currents,")))
    replace_in(spec / "table.md", "| 3.702 | % | ss_hot | 2.4386 | 3.702 | met on the schematic |",
               "|  | % |  |  |  | not measured |")
    rows = {row[0]: row for row in table_after(generate(example), "4. Electrical characteristics")}
    assert rows["Current copy error at ATEST"][3:8] == ["not measured", "not measured", "", "not measured",
                                                        "not run"]


def test_table_and_values_disagreeing_fails(example):
    values = example / "run" / "ladder_pulse" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("copy_currents,")))
    fails(example, ["copy_currents", "table.md"])


@pytest.mark.parametrize("line", ["atest_low_ua = 2.91e-3\natest_low_ua = 2.91e-3", "atest_low_ua = low"])
def test_garbled_sleep_log_fails(example, line):
    replace_in(example / "run" / "ladder_pulse" / "spec" / "sleep" / "ss_cold" / "run.log", "atest_low_ua = 0.00222",
               line)
    fails(example, ["sleep", "ss_cold", "atest_low_ua"])


def test_missing_wake_figures_fail(example):
    (example / "run" / "ladder_pulse" / "spec" / "wake" / "ff_cold" / "post.log").unlink()
    fails(example, ["wake", "ff_cold", "post.log"])


def test_mixed_netlists_fail(example):
    replace_in(example / "run" / "ladder_pulse" / "spec" / "sp" / "ff_cold" / "cells.spice",
               "* lp_stage1, extracted by the project\n", "")
    fails(example, ["extracted and some are not"])


def test_missing_plot_fails(example):
    (example / "project" / "doc" / "plots" / "noise.png").unlink()
    fails(example, ["noise.png"])


@pytest.mark.parametrize("change", [
    lambda model: model["band"].update(s21_avg_error_db=0.9),
    lambda model: model.update(corner="ss_hot"),
    lambda model: model["stages"][1].pop("cgd_ff"),
    lambda model: model["supply"].update(gain_per_v=[0.1, 0.2]),
    lambda model: model["noise"].update(nf_db_4g="6"),
])
def test_garbled_model_fails(example, change):
    path = example / "run" / "ladder_pulse" / "spec" / "model" / "tt" / "model.json"
    model = json.loads(path.read_text())
    change(model)
    path.write_text(json.dumps(model))
    fails(example, ["model.json"])


# ---------------------------------------------------------------- parts
def row(low=None, high=None, values=()):
    return datasheet.Row("example", "row", "sp.figure", "about", "dB", low, high, False, list(values))


@pytest.mark.parametrize("values", [[("tt", 12.0), ("ss_hot", 9.0)], [("ss_hot", 9.0), ("tt", 12.0)]])
def test_worst_of_a_min_row_in_both_orders(values):
    assert row(low=8, values=values).worst() == ("ss_hot", 9.0)


@pytest.mark.parametrize("values", [[("tt", -12.0), ("ff_cold", -9.0)], [("ff_cold", -9.0), ("tt", -12.0)]])
def test_worst_of_a_max_row_in_both_orders(values):
    assert row(high=-7, values=values).worst() == ("ff_cold", -9.0)


def test_typical_of_samples_is_their_mean():
    assert row(high=3, values=[("tt sample 1", 0.1), ("tt sample 2", 0.4)]).typical() == (0.25, True)
    assert row(high=3, values=[("ss_hot", 0.9), ("tt", 0.2)]).typical() == (0.2, False)


def test_kit_values(cases):
    kit = datasheet.read_kit(cases / "datasheet" / "kit" / "sky130A")
    _, body, head = kit.resistor(5.73, 7.88)
    assert body + head == pytest.approx(519.8, abs=0.1)
    _, body, head = kit.resistor(0.35, 19.0)
    assert body + head == pytest.approx(19896.6, abs=0.5)
    assert kit.capacitor(30, 16.51) == pytest.approx(1004.6, abs=0.1)
    assert (kit.sheet["low"], kit.sheet["high"]) == (277.0, 370.0)
    assert kit.mim_area["low"] == pytest.approx(1.78)


def test_kit_without_sheet_resistance_fails(cases, tmp_path):
    shutil.copytree(cases / "datasheet" / "kit", tmp_path / "kit")
    nominal = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_res_nom.spice"
    nominal.write_text(nominal.read_text().replace("sw_sky130_fd_pr__res_high_po_rs", "sw_other_rs"))
    with pytest.raises(datasheet.DatasheetError, match="res_high_po_rs"):
        datasheet.read_kit(tmp_path / "kit" / "sky130A")


def test_cell_sizes_parsing():
    assert datasheet.parse_sizes("lp_stage1 102.92 36.545\n", ["lp_stage1"]) == {"lp_stage1": (102.92, 36.545)}
    for text in ("lp_stage1 102.92\n", "lp_stage1 wide 36.5\n", "lp_stage2 10 10\n", ""):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.parse_sizes(text, ["lp_stage1"])


def test_table_aligns_numbers():
    lines = datasheet.table(("Name", "Value"), [("a", "1.5"), ("bb", "-10.25")], numeric={1})
    assert lines[3] == "a       1.5" and lines[4] == "bb   -10.25"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(("Name", "Value"), [("", "1")])
