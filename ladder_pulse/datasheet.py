# ----------------------------------------------------------------------------
# datasheet.py  Datasheet and README results from the sign-off runs
# ----------------------------------------------------------------------------
"""Run as `python3 -m ladder_pulse.datasheet [--run DIR] [--output RST] [--readme MD]`."""

import argparse
import csv
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from ladder_pulse import MeasurementError
from ladder_pulse.loop import NO_CROSSING_DEG
from ladder_pulse.wave import read_settings

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ladder_pulse.toml"
COMMAND = "make datasheet"
README_BEGIN = "<!-- results: written by make datasheet from the last sign-off run -->"
README_END = "<!-- end of results -->"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
KLAYOUT_LIMIT_S = 600


class DatasheetError(Exception):
    """An input of the datasheet that is missing or garbled."""


# ---------------------------------------------------------------- wording
# Rows whose about text is too long for a table line; others print it whole.
SHORT = {
    "s21_avg_test_on": "Average S21, 3.1 to 4.8 GHz, TEST_EN high",
    "s21_avg_test_off": "Average S21, 3.1 to 4.8 GHz, TEST_EN low",
    "s11_max": "Worst S11, 3.1 to 4.8 GHz",
    "group_delay_variation": "Group-delay variation, half peak to peak",
    "stability_mu": "Least mu factor, 10 MHz to 30 GHz",
    "stage1_loop_phase_margin": "Stage-1 feedback loop phase margin",
    "flatness": "Flatness of S21, peak to peak",
    "s22_max": "Worst S22, 3.1 to 4.8 GHz",
    "supply_sidebands": "Supply sidebands, 50 mV ripple at 20 MHz",
    "supply_power": "VDD power, test block on",
    "detector_gain_error": "Detector gain error at -20 dBm",
    "detector_gain_error_mismatch": "Detector gain error, mismatch samples",
    "pulse_gain_typical": "Pulse gain, Gaussian pulse, tt row",
    "pulse_gain_corners": "Pulse gain, Gaussian pulse, every corner",
    "model_agreement": "Model against transistors, average S21",
    "logic_bench": "Decoder testbench failures",
    "logic_reset": "Decoder outputs unknown, TEST_EN low",
    "flow_violations": "Decoder flow routing and DRC violations",
    "flow_slack_slow": "Decoder slack, slow corner",
    "flow_slack_fast": "Decoder slack, fast corner",
    "copy_currents": "Current copy error at ATEST",
    "copy_currents_mismatch": "Current copy error, mismatch samples",
    "copy_loop_phase_margin": "Copy loop phase margin",
    "bias_wake_time": "Bias block wake-up, stage currents within 5 %",
    "test_reading_error": "Test block SENSE amplitude reading error",
    "core_s21_avg": "Drawn core average S21, 3.1 to 4.8 GHz",
    "power_down_current": "VDD current asleep, PD high",
    "wake_up_time": "Wake-up time, PD falling to gain within 1 dB",
}

# Benches that simulate no transistors name their source directly.
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "flow"}

UNIT_DECIMALS = {"dB": 2, "dBm": 2, "dBc": 1, "ps": 2, "mW": 1, "%": 2, "deg": 1, "ns": 1, "uA": 4, "": 4}

PINS = {
    "RFIN": ("input", "50 ohm, {input_dbm} dBm typical", "RF input, DC blocked, 3 kohm bleed to VSS"),
    "RFOUT": ("output", "50 ohm", "RF output through the series MIM C2, 3 kohm bleed to VSS"),
    "VDD": ("supply", "{vdd_min} to {vdd_max} V", "supply of every block"),
    "VSS": ("ground", "0 V", "ground and substrate"),
    "IREF": ("input", "{iref} uA into the pin", "reference current of the bias block"),
    "TEST_EN": ("input", "1.8 V CMOS, static", "high turns the test block on"),
    "SEL1": ("input", "1.8 V CMOS, static", "ATEST source, high bit (section 5)"),
    "SEL0": ("input", "1.8 V CMOS, static", "ATEST source, low bit (section 5)"),
    "PD": ("input", "1.8 V CMOS", "high powers the IP down, low runs it (section 6)"),
    "ATEST": ("analog", "{hold_low} to {hold_high} V held for a copy",
              "detector or replica voltage, or a 1:100 stage current into the pin"),
}

SELECTS = {
    "SDET": "detector output DET",
    "SREP": "replica output REP",
    "SI1": "stage-1 current copy, 1:100 of M1, sunk from ATEST",
    "SI3": "stage-3 current copy, 1:100 of M3, sunk from ATEST",
}

DESCRIPTION = """\
ladder-pulse is a three-stage shunt-peaked common-source amplifier for the
3.1 to 4.8 GHz band of an impulse-radio UWB transmitter, on SKY130 1.8 V
devices. Stage 1 is matched to 50 ohm by resistive shunt feedback and an
L-section, stage 2 peaks near the upper band edge, and stage 3 drives 50 ohm
through a series MIM capacitor. The peaking inductors are lumped models with a
Q of 8 at 3.95 GHz, outside the stage cells. A bias block copies the reference
current at IREF into a 1/20 diode replica of each RF device and feeds each
gate through a 3.3 kohm and 10.5 pF filter. A test block with a synthesised
decoder brings the output envelope, its replica or a 1:100 copy of a stage
current to ATEST, where a loop holds each copy's drain at its stage's drain
voltage. A 3 kohm bleed ties each RF port to VSS inside the IP.

With PD high the IP is powered down. The bias block cuts its mirror legs and
pulls every RF gate to VSS, while its reference leg keeps conducting IREF,
and only leakage flows from VDD. When PD falls the filters charge back and
the gain returns within the wake-up time of section 4."""


# ---------------------------------------------------------------- small readers
def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}") from None


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None


SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text, where):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SPICE_SCALE.get(suffix, 1.0)


def search(pattern, text, where, what, flags=0):
    match = re.search(pattern, text, re.MULTILINE | flags)
    if not match:
        raise DatasheetError(f"{where}: no {what}")
    return match


def display(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def names(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def fixed(value, decimals):
    return f"{value:.{decimals}f}"


# ---------------------------------------------------------------- configurations
@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    values: list = field(default_factory=list)
    status: str = ""
    source: str = ""
    pending: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def label(self):
        text = SHORT.get(self.name, self.about)
        return text[:1].upper() + text[1:]

    @property
    def decimals(self):
        counts = [value for _, value in self.values] + [b for b in (self.low, self.high) if b is not None]
        if self.unit == "" and all(float(v).is_integer() for v in counts):
            return 0
        return UNIT_DECIMALS.get(self.unit, 3)

    def limit(self):
        bounds = [fixed(b, 0) if float(b).is_integer() else f"{b:g}" for b in (self.low, self.high)
                  if b is not None]
        if self.low is not None and self.high is not None:
            return f"{bounds[0]} to {bounds[1]}"
        return f"min {bounds[0]}" if self.low is not None else f"max {bounds[0]}"

    def worst(self):
        """Where and value with the least margin to the limit, the first one on a tie."""
        def margin(value):
            margins = []
            if self.low is not None:
                margins.append(value - self.low)
            if self.high is not None:
                margins.append(self.high - value)
            return min(margins)
        best = None
        for where, value in self.values:
            if best is None or margin(value) < margin(best[1]):
                best = (where, value)
        return best

    def typical(self):
        """The tt value, or the mean of the samples at tt when the row is over mismatch."""
        plain = [value for where, value in self.values if where == "tt"]
        if plain:
            return plain[0], False
        samples = [value for where, value in self.values if where.startswith("tt sample ")]
        if samples:
            return statistics.fmean(samples), True
        return None, False

    def show(self, value):
        if value == NO_CROSSING_DEG and self.figure.endswith("phase_margin_deg"):
            return "no crossing"
        return fixed(value, self.decimals)

    def show_unit(self, value):
        text = self.show(value)
        return f"{text} {self.unit}" if self.unit and text[-1].isdigit() else text


def spec_rows(config_name, table, where):
    rows = []
    for entry in table.get("spec", []):
        for key in ("name", "figure"):
            if key not in entry:
                raise DatasheetError(f"{where}: a [[spec]] row has no {key}")
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{where}: row {entry['name']} has neither min nor max")
        rows.append(Row(config_name, entry["name"], entry["figure"], entry.get("about", entry["name"]),
                        entry.get("unit", ""), entry.get("min"), entry.get("max"), bool(entry.get("stretch"))))
    return rows


@dataclass
class Config:
    name: str
    path: Path
    limits: Path
    table: dict
    corners: list
    rows: list


def load_config(root, relative):
    path = root / relative
    table = read_toml(path)
    includes = table.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if len(includes) != 1:
        raise DatasheetError(f"{path}: expected one included limits file, found {len(includes)}")
    limits_path = root / includes[0]
    limits = read_toml(limits_path)
    corners = limits.get("corner", [])
    if not any(corner.get("name") == "tt" for corner in corners):
        raise DatasheetError(f"{limits_path}: no tt corner")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{limits_path}: a corner has no {key}")
    rows = spec_rows(path.stem, limits, limits_path) + spec_rows(path.stem, table, path)
    return Config(path.stem, path, limits_path, table, corners, rows)


# ---------------------------------------------------------------- sign-off run
@dataclass
class Run:
    config: Config
    folder: Path
    date: str
    verdict: str
    rows: list
    cells: dict


def read_values(path, rows):
    """Values of each row by where, from a run's spec/values.csv."""
    text = read_text(path, "the run's values")
    lines = text.splitlines()
    if not lines or lines[0].strip().split(",")[:4] != ["row", "where", "value", "unit"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    known = {row.name: row for row in rows}
    seen = set()
    for line, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{line}: {len(fields)} fields, expected 5")
        name, where, value, unit, _ = (item.strip() for item in fields)
        if name not in known:
            raise DatasheetError(f"{path}:{line}: row {name!r} is in no configuration")
        if not where or (name, where) in seen:
            raise DatasheetError(f"{path}:{line}: where {where!r} of {name} is empty or repeated")
        seen.add((name, where))
        if unit != known[name].unit:
            raise DatasheetError(f"{path}:{line}: unit {unit!r} of {name}, the limits give {known[name].unit!r}")
        if value == "":
            continue
        try:
            parsed = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{line}: value {value!r} of {name} is not a number") from None
        if not math.isfinite(parsed):
            raise DatasheetError(f"{path}:{line}: value of {name} is not finite")
        known[name].values.append((where, parsed))


def read_statuses(path, rows):
    """Status of each row as signoff's own table gives it, checked against the rows."""
    lines = [line for line in read_text(path, "the run's table").splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path}: no table header")
    body = lines[2:]
    if len(body) != len(rows):
        raise DatasheetError(f"{path}: {len(body)} rows, the configuration has {len(rows)}")
    for line, row in zip(body, rows):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: {len(cells)} cells in the line of {row.name}, expected 8")
        if cells[0] != row.about:
            raise DatasheetError(f"{path}: the line {cells[0]!r} should be row {row.name}")
        status = cells[7]
        stretch = status.endswith("(stretch)")
        if stretch != row.stretch:
            raise DatasheetError(f"{path}: {row.name} is {'' if stretch else 'not '}a stretch row in the table")
        if status.startswith("met"):
            row.status = "met"
        elif status.startswith("missed"):
            row.status = "missed"
        elif status == "not measured":
            row.status = "not measured"
        else:
            raise DatasheetError(f"{path}: status {status!r} of {row.name} is not met, missed or not measured")
        if (row.status == "not measured") != (not row.values):
            raise DatasheetError(f"{path}: {row.name} is {status!r}, and values.csv holds "
                                 f"{len(row.values)} values for it")


def read_report(path, rows):
    report = read_json(path, "the run's report")
    try:
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no verdict or spec items") from None
    pending = {item.get("name"): item["pending"] for item in items if isinstance(item, dict) and "pending" in item}
    for row in rows:
        if row.name in pending:
            row.pending = pending[row.name]
            if row.status != "met":
                row.status = "pending"
        if row.stretch and row.status in ("met", "missed"):
            row.status += " (stretch)"
    return verdict


EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by (.+)$", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def read_cells(path):
    """Cells of a bench run folder, and which of them are extracted (and by what)."""
    text = read_text(path, "the run's cells")
    cells = SUBCKT.findall(text)
    if not cells:
        raise DatasheetError(f"{path}: no .subckt")
    return cells, dict(EXTRACTED.findall(text))


def assign_sources(spec, rows, cache):
    for row in rows:
        if row.bench in COMMAND_SOURCES:
            row.source = COMMAND_SOURCES[row.bench]
            continue
        if not row.values:
            row.source = "not run"
            continue
        kinds = set()
        for where, _ in row.values:
            folder = spec / row.bench / where.replace(" ", "_")
            if folder not in cache:
                cache[folder] = read_cells(folder / "cells.spice")
            kinds.add("extracted" if cache[folder][1] else "schematic")
        if len(kinds) != 1:
            raise DatasheetError(f"{spec / row.bench}: some runs of {row.name} are extracted and some are not")
        row.source = kinds.pop()


def load_run(config, run_root):
    folder = run_root / config.name
    report_path = folder / "report.json"
    read_values(folder / "spec" / "values.csv", config.rows)
    read_statuses(folder / "spec" / "table.md", config.rows)
    verdict = read_report(report_path, config.rows)
    cells = {}
    assign_sources(folder / "spec", config.rows, cells)
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    return Run(config, folder, stamp.strftime("%Y-%m-%d %H:%M UTC"), f"SIGNOFF {verdict}", config.rows, cells)


# ---------------------------------------------------------------- bench files
def ripple_conditions(folder):
    """Reference current, input level and supply ripple of the ripple bench's deck."""
    path = folder / "spec" / "ripple" / "tt" / "run.sp"
    text = read_text(path, "the ripple deck")
    ripple = search(r"^VDD\s+\S+\s+\S+\s+dc\s+\S+\s+sin\(\s*\S+\s+(\S+)\s+(\S+)\s*\)", text, path, "VDD ripple")
    iref = search(r"^IREF\s+\S+\s+\S+\s+dc\s+(\S+)", text, path, "IREF source")
    source = search(r"^VSRC\s+\S+\s+\S+\s+.*sin\(\s*\S+\s+(\S+)\s+(\S+)\s*\)", text, path, "VSRC carrier")
    resistance = spice_number(search(r"^RSOURCE\s+\S+\s+\S+\s+(\S+)", text, path, "RSOURCE").group(1), path)
    amplitude = spice_number(source.group(1), path)
    return {
        "ripple_mv": 1e3 * spice_number(ripple.group(1), path),
        "ripple_mhz": 1e-6 * spice_number(ripple.group(2), path),
        "iref_ua": 1e6 * spice_number(iref.group(1), path),
        "input_dbm": 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3),
        "carrier_ghz": 1e-9 * spice_number(source.group(2), path),
    }


def hold_levels(folder):
    path = folder / "spec" / "copy" / "tt" / "run.sp"
    text = read_text(path, "the copy deck")
    first = search(r"^VHOLD\s+\S+\s+\S+\s+dc\s+(\S+)", text, path, "VHOLD source").group(1)
    levels = {spice_number(first, path)}
    levels |= {spice_number(value, path) for value in re.findall(r"^alter\s+VHOLD\s+dc\s*=\s*(\S+)", text, re.M)}
    if len(levels) != 2:
        raise DatasheetError(f"{path}: expected two ATEST hold levels, found {sorted(levels)}")
    return sorted(levels)


def bench_settings(folder, bench, corner, name, required):
    try:
        return read_settings(folder / "spec" / bench / corner / name, required)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def figure_values(rows, figure, corners):
    """Values of a bench figure at each corner, from every row that reads it, and those rows."""
    found = [row for row in rows if row.figure == figure]
    values = {where: value for row in found for where, value in row.values}
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise DatasheetError(f"no row of {figure} has a value at {', '.join(missing)}")
    return values, [row.name for row in found if row.values]


def netlist_cells(run):
    """Cells simulated from their extracted layouts, and the others, over every bench run read."""
    extracted, schematic = set(), set()
    for cells, marks in run.cells.values():
        extracted |= set(marks)
        schematic |= set(cells) - set(marks)
    schematic -= extracted
    kit_cells = sorted(cell for cell in schematic if cell.startswith("sky130_"))
    netlists = sorted(schematic - set(kit_cells))
    if kit_cells:
        netlists.append(f"the decoder's {len(kit_cells)} standard cells")
    return sorted(extracted), netlists


# ---------------------------------------------------------------- model
STAGE_KEYS = ("gm_ms", "gds_ms", "cgs_ff", "cgd_ff", "cd_ff", "r_load_ohm", "l_load_nh", "r_loss_ohm",
              "cc_ff", "rb_ohm", "gain_db_4g")
MODEL_KEYS = {
    "band": ("s21_avg_db", "transistor_s21_avg_db", "s21_avg_error_db"),
    "pulse": ("gain_db", "fidelity"),
    "supply": ("am_index", "sideband_dbc"),
    "noise": ("nf_db_4g", "nf_db_max", "out_nv_rthz_4g", "resistor_share_4g"),
}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_model(path, corner):
    model = read_json(path, "the model's figures")
    if not isinstance(model, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    for key in ("corner", "process", "source"):
        if not isinstance(model.get(key), str):
            raise DatasheetError(f"{path}: no {key}")
    if model["corner"] != corner["name"] or model["process"] != corner["process"]:
        raise DatasheetError(f"{path}: corner {model['corner']} ({model['process']}), "
                             f"expected {corner['name']} ({corner['process']})")
    for key in ("vdd", "temp"):
        if not is_number(model.get(key)) or abs(model[key] - corner[key]) > 1e-6:
            raise DatasheetError(f"{path}: {key} {model.get(key)!r}, the corner has {corner[key]}")
    for group, keys in MODEL_KEYS.items():
        for key in keys:
            if not is_number((model.get(group) or {}).get(key)):
                raise DatasheetError(f"{path}: {group}.{key} is missing or not a number")
    stages = model.get("stages")
    if not isinstance(stages, list) or not stages:
        raise DatasheetError(f"{path}: no stages")
    for stage in stages:
        if not isinstance(stage, dict) or not isinstance(stage.get("name"), str):
            raise DatasheetError(f"{path}: a stage has no name")
        for key in STAGE_KEYS:
            if not is_number(stage.get(key)):
                raise DatasheetError(f"{path}: {stage['name']}.{key} is missing or not a number")
    gains = model["supply"].get("gain_per_v")
    if not isinstance(gains, list) or len(gains) != len(stages) or not all(map(is_number, gains)):
        raise DatasheetError(f"{path}: supply.gain_per_v is not one number a stage")
    # The figures may be rounded to 0.01 dB, so the difference is held to 0.02 dB.
    band = model["band"]
    if abs(abs(band["s21_avg_db"] - band["transistor_s21_avg_db"]) - band["s21_avg_error_db"]) > 0.02:
        raise DatasheetError(f"{path}: band.s21_avg_error_db is not the difference of the two averages")
    return model


def load_models(run):
    models = {}
    for corner in run.config.corners:
        path = run.folder / "spec" / "model" / corner["name"] / "model.json"
        if not path.is_file():
            raise DatasheetError(f"no model figures for {corner['name']}: {path} is missing "
                                 f"(the model bench of the sign-off run writes it)")
        models[corner["name"]] = read_model(path, corner)
    return models


# ---------------------------------------------------------------- layout
SIZE_SCRIPT = """
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    print(tops[0].name, repr(box.width()), repr(box.height()))
"""


def parse_sizes(text, expected):
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise DatasheetError(f"cell sizes: garbled line {line!r}")
        try:
            width, height = float(fields[1]), float(fields[2])
        except ValueError:
            raise DatasheetError(f"cell sizes: garbled line {line!r}") from None
        if not (width > 0 and height > 0):
            raise DatasheetError(f"cell sizes: {fields[0]} is empty")
        sizes[fields[0]] = (width, height)
    if sorted(sizes) != sorted(expected):
        raise DatasheetError(f"cell sizes: read {', '.join(sorted(sizes)) or 'none'}, "
                             f"expected {', '.join(sorted(expected))}")
    return sizes


def cell_sizes(layouts, python):
    """Width and height in um of each GDS's top cell, read by KLayout's module under `python`."""
    for path in layouts.values():
        if not path.is_file():
            raise DatasheetError(f"no layout {path} (make layout)")
    try:
        result = subprocess.run([python, "-c", SIZE_SCRIPT, *map(str, layouts.values())],
                                capture_output=True, text=True, timeout=KLAYOUT_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"cannot read the layouts with {python}: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"{python} could not read the layouts: {result.stderr.strip()}")
    return parse_sizes(result.stdout, layouts)


def layouts_of(config, root):
    layouts = {}
    for cell in config.table.get("cell", []):
        if "layout" in cell:
            layouts[cell["name"]] = root / cell["layout"]
    if not layouts:
        raise DatasheetError(f"{config.path}: no [[cell]] has a layout")
    return layouts


# ---------------------------------------------------------------- kit
def kit_parameter(path, name):
    """Value of `.param NAME = {A+corner_factor*B}` with corner_factor at 1, as the runs set it."""
    text = read_text(path, "the kit's parameters")
    match = search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                   r"([-+\d.eE]+)\s*\}", text, path, name)
    return float(match.group(1)), float(match.group(1)) + float(match.group(2))


def subckt_block(path, name):
    text = read_text(path, "the kit's models")
    match = search(rf"^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends\s+{re.escape(name)}\s", text + "\n", path,
                   f"subcircuit {name}", re.DOTALL)
    return match.group(1)


@dataclass
class Kit:
    folder: Path
    resistor_file: Path
    capacitor_file: Path
    res_files: dict
    cap_files: dict
    fet_file: Path
    sheet: dict
    head_res: float
    head_ps: float
    body_dw: float
    polycd: float
    narrow_slope: float
    narrow_width: float
    length_add: float
    head_width_add: float
    tnom: float
    mim_area: dict
    mim_dw: float

    def resistor(self, w, l):
        """Body and head resistance of a res_high_po at typical, at the models' tnom."""
        weff = w + self.body_dw - self.narrow_slope * max(self.narrow_width - w, 0) + 2 * self.polycd
        leff = l + self.length_add
        body = self.sheet["nom"] * leff / weff
        head = self.head_ps * self.head_res / (weff + self.head_width_add)
        return leff / weff, body, head

    def capacitor(self, w, l):
        return self.mim_area["nom"] * (w + self.mim_dw) * (l + self.mim_dw)


def read_kit(folder):
    continuous = folder / "libs.tech" / "combined" / "continuous"
    resistors = continuous / "models_resistors.spice"
    capacitors = continuous / "models_capacitors.spice"
    res_files = {corner: continuous / f"parameters_res_{corner}.spice" for corner in ("nom", "low", "high")}
    cap_files = {corner: continuous / f"parameters_cap_{corner}.spice" for corner in ("nom", "low", "high")}
    fet = continuous / "parameters_fet_tt.spice"

    # res_high_po body and heads
    block = subckt_block(resistors, "sky130_fd_pr__res_high_po")
    where = f"{resistors} (res_high_po)"
    search(r"rsh\s*=\s*\{sw_sky130_fd_pr__res_high_po_rs\b", block, where, "body sheet resistance")
    search(r"rsh\s*=\s*\{rhead_ps\*sw_poly_head_res\b", block, where, "head resistance")
    body_dw = search(r"rbody_dw\s*=\s*\{\s*([-+\d.eE]+)\s*\+\s*sw_polycd\*2e6\s*\}", block, where, "rbody_dw")
    narrow = search(r"weff\s*=\s*\{w\+rbody_dw-([\d.]+)\*max\(([\d.]+)-w,0\)\+2\*sw_polycd\}", block, where, "weff")
    length = search(r"leff\s*=\s*\{l\+([\d.]+)\}", block, where, "leff")
    head_ps = search(r"rhead_ps\s*=\s*([\d.eE+-]+)", block, where, "rhead_ps")
    head_width = search(r"rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{weff\+([\d.]+)\}\s+l\s*=\s*1\b", block, where,
                        "head instance")
    tnom = search(r"^\.model\s+rbody_model\b.*?tnom\s*=\s*([\d.]+)", block, where, "tnom", re.DOTALL)
    polycd, _ = kit_parameter(fet, "sw_polycd")
    sheet = {corner: kit_parameter(path, "sw_sky130_fd_pr__res_high_po_rs")[corner != "nom"]
             for corner, path in res_files.items()}
    head_res, _ = kit_parameter(res_files["nom"], "sw_poly_head_res")

    # cap_mim_m3_1 area and edge
    block = subckt_block(capacitors, "sky130_fd_pr__cap_mim_m3_1")
    where = f"{capacitors} (cap_mim_m3_1)"
    search(r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", block, where, "wc")
    search(r"lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}", block, where, "lc")
    search(r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\b", block, where, "carea")
    mim_area = {corner: kit_parameter(path, "sw_cap_mim_ca")[corner != "nom"] * 1e15
                for corner, path in cap_files.items()}
    mim_dw, _ = kit_parameter(cap_files["nom"], "sw_cap_mim_dw")

    return Kit(folder, resistors, capacitors, res_files, cap_files, fet, sheet, head_res, float(head_ps.group(1)),
               float(body_dw.group(1)) + polycd * 2e6, polycd, float(narrow.group(1)), float(narrow.group(2)),
               float(length.group(1)), float(head_width.group(1)), float(tnom.group(1)), mim_area, mim_dw * 1e6)


# ---------------------------------------------------------------- sizing
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


def instances(path):
    """res_high_po and cap_mim_m3_1 instances of a SPICE file: (name, model, parameters)."""
    lines = []
    for line in read_text(path, "the netlist").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        models = [item for item in fields if item in (RESISTOR, CAPACITOR)]
        if not models:
            continue
        parameters = {}
        for item in fields[fields.index(models[0]) + 1:]:
            key, _, value = item.partition("=")
            if not value:
                raise DatasheetError(f"{path}: {fields[0]}: parameter {item!r} has no value")
            parameters[key.lower()] = spice_number(value, f"{path}: {fields[0]} {key}")
        for key in ("w", "l"):
            if key not in parameters:
                raise DatasheetError(f"{path}: {fields[0]} has no {key}")
        found.append((fields[0], models[0], parameters))
    return found


def sizing(kit, paths):
    resistors, capacitors = [], []
    for path in paths:
        cell = path.stem
        for name, model, parameters in instances(path):
            w, l, m = parameters["w"], parameters["l"], parameters.get("m", 1.0)
            if model == RESISTOR:
                squares, body, head = kit.resistor(w, l)
                resistors.append((cell, name, w, l, m, squares, body, head, (body + head) / m))
            else:
                capacitors.append((cell, name, w, l, m, w * l, 2 * (w + l), m * kit.capacitor(w, l)))
    if not resistors or not capacitors:
        raise DatasheetError("the IP netlists hold no res_high_po or no cap_mim_m3_1")
    return resistors, capacitors


# ---------------------------------------------------------------- project files
def block_diagram(readme_text, path):
    match = re.search(r"^```\n(.*?)^```", readme_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path}: no block diagram (a fenced block)")
    return match.group(1).rstrip("\n").splitlines()


def read_pins(path):
    text = read_text(path, "the top netlist")
    match = search(r"^\.subckt\s+lp_top\s+(.*)$", text, path, "lp_top subcircuit")
    pins = match.group(1).split()
    missing = [pin for pin in pins if pin not in PINS]
    extra = [pin for pin in PINS if pin not in pins]
    if missing or extra:
        raise DatasheetError(f"{path}: pins {missing} have no description, and {extra} are not pins")
    return pins


def read_modes(path):
    text = read_text(path, "the decoder")
    search(r"test_on\s*=\s*TEST_EN\s*&\s*~\s*PD\s*;", text, path, "test_on from TEST_EN and not PD")
    search(r"if\s*\(\s*test_on\s*\)", text, path, "test_on condition")
    modes = re.findall(r"2'b([01]{2})\s*:\s*(\w+)\s*=\s*1'b1", text)
    if sorted(code for code, _ in modes) != ["00", "01", "10", "11"]:
        raise DatasheetError(f"{path}: the SEL cases are not exactly 00, 01, 10 and 11")
    unknown = [output for _, output in modes if output not in SELECTS]
    if unknown:
        raise DatasheetError(f"{path}: select {unknown[0]} has no description")
    return sorted(modes)


def read_curve(path):
    rows = []
    lines = read_text(path, "the detector curve").splitlines()
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    if not comments or not body or body[0].strip() != "difference_mv,output_dbm":
        raise DatasheetError(f"{path}: no comment or no difference_mv,output_dbm header")
    for line in body[1:]:
        try:
            difference, output = (float(item) for item in line.split(","))
        except ValueError:
            raise DatasheetError(f"{path}: garbled line {line!r}") from None
        rows.append((difference, output))
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise DatasheetError(f"{path}: fewer than two points, or the difference does not rise")
    return " ".join(comments), rows


def check_png(path):
    try:
        with open(path, "rb") as handle:
            head = handle.read(8)
    except OSError:
        raise DatasheetError(f"no plot {path}") from None
    if head != PNG_SIGNATURE:
        raise DatasheetError(f"{path} is not a PNG file")


def read_records(folder):
    records = []
    for path in sorted(Path(folder).glob("*.csv")):
        lines = read_text(path, "the record").splitlines()
        first = lines[0].lstrip("#").strip() if lines else ""
        if not first:
            raise DatasheetError(f"{path}: the first line does not say what made the record")
        records.append((path.name, first))
    return records


# ---------------------------------------------------------------- RST
def title(text, mark, over=False):
    rule = mark * len(text)
    return [rule, text, rule, ""] if over else [text, rule, ""]


def table(header, rows, numeric=()):
    """RST simple table; the columns named in `numeric` are right-aligned."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in rows:
        if not str(row[0]).strip():
            raise DatasheetError("a table line has an empty first cell")

    def line(cells):
        parts = [str(cell).rjust(width) if index in numeric and index else str(cell).ljust(width)
                 for index, (cell, width) in enumerate(zip(cells, widths))]
        return " ".join(parts).rstrip()

    rule = " ".join("=" * width for width in widths)
    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def paragraph(text):
    words, lines, current = text.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > 78:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    return [*lines, current, ""]


# ---------------------------------------------------------------- document
@dataclass
class Inputs:
    root: Path
    main: Run
    blocks: list
    models: dict
    conditions: dict
    holds: list
    sizes: dict
    kit: Kit
    resistors: list
    capacitors: list
    pins: list
    modes: list
    curve: tuple
    diagram: list
    records: list
    output: Path

    def run_name(self, run):
        return f"``{display(run.folder, self.root)}`` of {run.date}"

    def block_runs(self):
        return names([f"{self.run_name(run)} ({run.verdict})" for run in self.blocks])

    def folder_of(self, row):
        for run in (self.main, *self.blocks):
            if row.config == run.config.name:
                return run.folder
        raise DatasheetError(f"row {row.name} belongs to no run that was read")

    def all_rows(self):
        return self.main.rows + [row for run in self.blocks for row in run.rows]


def header_lines(inputs):
    main = inputs.main
    blocks = names([f"{display(run.folder, inputs.root)} of {run.date} ({run.verdict})" for run in inputs.blocks])
    text = (f"Generated by {COMMAND} (python3 -m ladder_pulse.datasheet), so edit the generator and not this "
            f"file. Made from the sign-off run {display(main.folder, inputs.root)} of {main.date} "
            f"({main.verdict}) with its model bench, and from {blocks}.")
    rule = ".. " + "-" * 76
    return [rule, ".. datasheet.rst  ladder-pulse driver amplifier datasheet", rule,
            *(".. " + line for line in paragraph(text)[:-1]), ""]


def description(inputs):
    out = title("ladder-pulse 3.1 to 4.8 GHz driver", "=", over=True)
    out += title("1. Description", "=")
    for block in DESCRIPTION.split("\n\n"):
        out += paragraph(block)
    extracted, netlists = netlist_cells(inputs.main)
    run = inputs.run_name(inputs.main)
    if extracted and netlists:
        text = (f"In the sign-off run {run}, {names(extracted)} are simulated from their extracted "
                f"layouts, and {names(netlists)} from their netlists.")
    elif extracted:
        text = f"In the sign-off run {run}, every cell is simulated from its extracted layout."
    else:
        text = f"In the sign-off run {run}, every cell is simulated from its netlist."
    out += paragraph(text)
    out += paragraph("The block diagram below shows the signal path, the bias and the test block.")
    out += ["::", ""] + ["    " + line if line else "" for line in inputs.diagram] + [""]
    return out


def pins_section(inputs):
    c = inputs.conditions
    values = {"input_dbm": f"{c['input_dbm']:.0f}", "iref": f"{c['iref_ua']:.0f}",
              "vdd_min": f"{c['vdd'][0]:.2f}", "vdd_max": f"{c['vdd'][2]:.2f}",
              "hold_low": f"{inputs.holds[0]:g}", "hold_high": f"{inputs.holds[1]:g}"}
    out = title("2. Pins", "=")
    out += paragraph("The IP has the pins below. The levels are the operating conditions of section 3.")
    rows = [(pin, PINS[pin][0], PINS[pin][1].format(**values), PINS[pin][2]) for pin in inputs.pins]
    out += table(("Pin", "Direction", "Level", "Function"), rows)
    out += paragraph("With TEST_EN low or PD high every transmission gate of the test block is off, the detector "
                     "tails carry no current and ATEST is high impedance.")
    return out


def conditions_section(inputs):
    c = inputs.conditions
    config = inputs.main.config
    out = title("3. Operating conditions", "=")
    out += paragraph(f"The IP is specified over the conditions below. The supply and temperature ranges are the "
                     f"corners of {display(config.limits, inputs.root)}. The reference current, the input level "
                     f"and the supply ripple are those of the ripple bench (tt) in the sign-off run "
                     f"{inputs.run_name(inputs.main)}, and the ATEST hold range that of its copy bench.")
    rows = [
        ("Supply VDD", f"{c['vdd'][0]:.2f}", f"{c['vdd'][1]:.2f}", f"{c['vdd'][2]:.2f}", "V"),
        ("Temperature", f"{c['temp'][0]:.0f}", f"{c['temp'][1]:.0f}", f"{c['temp'][2]:.0f}", "C"),
        ("Reference current into IREF", "", f"{c['iref_ua']:.0f}", "", "uA"),
        (f"Input level at {c['carrier_ghz']:g} GHz, available", "", f"{c['input_dbm']:.1f}", "", "dBm"),
        (f"Supply ripple at {c['ripple_mhz']:g} MHz, amplitude", "", "", f"{c['ripple_mv']:.0f}", "mV"),
        ("ATEST hold voltage, copy selected", f"{inputs.holds[0]:.2f}", "", f"{inputs.holds[1]:.2f}", "V"),
    ]
    out += table(("Parameter", "Min", "Typ", "Max", "Unit"), rows, numeric={1, 2, 3})
    out += paragraph("The sign-off corners are given in the table below. Where resistors and capacitors are "
                     "named low or high, the kit's corner of that name is used, and nominal otherwise.")
    rows = [(corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:.0f}",
             corner.get("res", "nominal"), corner.get("cap", "nominal")) for corner in config.corners]
    out += table(("Corner", "Process", "VDD (V)", "Temp (C)", "Resistors", "Capacitors"), rows, numeric={2, 3})
    return out


def characteristic_line(row):
    typical, mean = row.typical()
    worst = row.worst()
    return (row.label, row.unit, row.limit(),
            "not measured" if not row.values else ("" if typical is None else row.show(typical)),
            "not measured" if not row.values else row.show(worst[1]),
            worst[0] if worst else "", row.status, row.source)


def characteristics_section(inputs):
    main = inputs.main
    rows = inputs.all_rows()
    out = title("4. Electrical characteristics", "=")
    out += paragraph(
        f"The table gives every row of the specification, from the sign-off run {inputs.run_name(main)} "
        f"({main.verdict}) and, for the drawn blocks on their own, from {inputs.block_runs()}. Typical is "
        f"the value at tt, and worst is the value with the least margin to the limit over the corners, at the "
        f"corner or sample named. Source is extracted where the drawn cells are simulated from their "
        f"extracted layouts, schematic where every cell is simulated from its netlist, model for the model "
        f"bench, RTL for the decoder's RTL simulation and flow for the decoder's flow. A stretch row gates "
        f"nothing.")
    out += table(("Parameter", "Unit", "Limit", "Typical", "Worst", "At", "Status", "Source"),
                 [characteristic_line(row) for row in rows], numeric={3, 4})
    notes = []
    sampled = [row.name for row in rows if row.typical()[1]]
    if sampled:
        notes.append(f"For the rows over mismatch samples ({names(sampled)}), typical is the mean of the samples.")
    loop_rows = [row for row in rows if row.figure.endswith("phase_margin_deg") and row.values
                 and all(value == NO_CROSSING_DEG for _, value in row.values)]
    for row in loop_rows:
        folder = inputs.folder_of(row)
        peaks = {where: bench_settings(folder, row.bench, where.replace(" ", "_"), "post.log",
                                       ["loop_gain_peak_db"])["loop_gain_peak_db"] for where, _ in row.values}
        corner = max(peaks, key=peaks.get)
        notes.append(f"The loop of {row.name} never reaches a gain of one, so it has no crossing. Its loop gain "
                     f"peaks at {peaks[corner]:.1f} dB ({corner}, {row.bench} bench).")
    extracted, netlists = netlist_cells(main)
    if extracted and netlists:
        notes.append(f"signoff's own table of the whole IP marks its rows on the schematic, because "
                     f"{names(netlists)} are simulated from their netlists, although {names(extracted)} are "
                     f"extracted.")
    for row in rows:
        if row.pending:
            notes.append(f"{row.name} is on the pending list (signoff/pending): {row.pending}.")
    missed = [row.name for row in rows if row.status == "missed"]
    if missed:
        notes.append(f"Missed and not pending: {names(missed)}.")
    for note in notes:
        out += paragraph(note)
    return out


def test_modes_section(inputs):
    main = inputs.main
    out = title("5. Test modes", "=")
    out += title("5.1 ATEST select", "-")
    out += paragraph("TEST_EN and SEL choose what reaches ATEST while PD is low, as decoded by "
                     "rtl/lp_decode.sv.")
    rows = [("1", "x", "x", "x", "none, ATEST is high impedance"), ("0", "0", "x", "x", "none, ATEST is high impedance")]
    rows += [("0", "1", code[0], code[1], SELECTS[output]) for code, output in inputs.modes]
    out += table(("PD", "TEST_EN", "SEL1", "SEL0", "ATEST"), rows)

    text, points = inputs.curve
    made = re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", text.split(";")[0].rstrip("."))
    out += title("5.2 Detector conversion", "-")
    out += paragraph(f"The gain is read as the output power that the curve below gives for the detector-minus-"
                     f"replica difference, less the input power. The curve is ladder_pulse/data/detector_curve.csv, "
                     f"whose header reads: {made}.")
    out += table(("Difference (mV)", "Output (dBm)"), [(f"{d:.1f}", f"{p:.2f}") for d, p in points], numeric={1})
    out += paragraph(f"The curve spans {points[0][0]:.0f} to {points[-1][0]:.0f} mV.")

    copies = [row for row in main.rows if row.bench == "copy"]
    loops = [row for row in main.rows if row.bench == "copy_loop"]
    out += title("5.3 Current copies", "-")
    out += paragraph(f"Each 1:100 copy is read at ATEST with the pin held at {inputs.holds[0]:g} and "
                     f"{inputs.holds[1]:g} V, against 1/100 of its stage's drain current. While a copy is "
                     f"selected, a loop in lp_test holds the copy's drain at an RC-filtered copy of its stage's "
                     f"drain, so that the copy works at its stage's own VDS. The rows of the copy bench and of "
                     f"the loop's stability from the sign-off run {inputs.run_name(main)} are given below.")
    out += table(("Parameter", "Unit", "Limit", "Typical", "Worst", "At", "Status", "Source"),
                 [characteristic_line(row) for row in copies + loops], numeric={3, 4})
    corners = [where for row in copies for where, _ in row.values if " sample " not in where]
    corners = list(dict.fromkeys(corners))
    if corners:
        out += paragraph(f"The table gives each reading of the copy bench in uA, from the same run "
                         f"({copies[0].source}).")
        keys = ["copy1_low", "copy1_high", "copy1_expected", "copy3_low", "copy3_high", "copy3_expected"]
        rows = []
        for corner in corners:
            settings = bench_settings(main.folder, "copy", corner, "copy.cfg", keys)
            rows.append((corner, *(f"{1e6 * settings[key]:.1f}" for key in keys)))
        low, high = (f"{level:g} V" for level in inputs.holds)
        out += table(("Corner", f"Stage 1, {low}", f"Stage 1, {high}", "Stage 1 drain / 100",
                      f"Stage 3, {low}", f"Stage 3, {high}", "Stage 3 drain / 100"), rows, numeric=set(range(1, 7)))
    return out


# Power-down devices of lp_bias and what each holds while PD is high.
ASLEEP = (
    ("IREF, NG", "unchanged", "reference leg (RN, MNC0, XSN0, MN0), still carrying IREF"),
    ("MN1 and MN2 legs", "open", "series switches XSN1 and XSN2, gate AWAKE"),
    ("GP, GC", "VDD", "PMOS clamps XSPP and XSPC, gate AWAKE"),
    ("REP1 to REP3", "VSS", "NMOS clamps XSR1 to XSR3, gate SLEEP"),
    ("BIAS1 to BIAS3, RF and copy gates", "VSS", "the REP clamps, through Rf and Rb"),
    ("EN, SDET, SREP, SI1, SI3", "low", "lp_decode, each gated by TEST_EN and not PD"),
    ("ATEST", "high impedance", "every transmission gate of lp_test off"),
)
SLEEP_FIGURES = ("vdd_current_ua", "atest_open_ua", "atest_low_ua", "atest_high_ua")
WAKE_FIGURES = ("wake_time_ns", "settled_dbm", "asleep_dbm", "iref_asleep_v", "iref_awake_v", "supply_step_ma",
                "supply_rise_ns")


def log_figures(folder, bench, corner, names_wanted):
    """`name = number` lines of a deck's own log, each of which must be there once."""
    path = folder / "spec" / bench / corner / "run.log"
    text = read_text(path, f"the {bench} log")
    figures = {}
    for name in names_wanted:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {name} is printed {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {found[0]!r} is not a number") from None
    return figures


def power_down_section(inputs):
    main = inputs.main
    run = inputs.run_name(main)
    corners = [corner["name"] for corner in main.config.corners]
    rows = [row for row in main.rows if row.bench in ("sleep", "wake")]
    sources = {row.bench: row.source for row in rows}
    out = title("6. Power-down mode", "=")
    out += paragraph("With PD high the decoder drives SLEEP high and AWAKE low, and the switches of lp_bias take "
                     "every bias line to a rail, so that only leakage flows from VDD. The table gives the state "
                     "of each node while asleep.")
    out += table(("Node", "Asleep", "Held by"), ASLEEP)
    out += paragraph("When PD falls, GC and GP fall, the replica sources charge the filter capacitors, and each "
                     "RF gate follows its BIASx through Rb. The stage currents rise together, and the gain "
                     "approaches its settled value from below. The time of each step at every corner is given "
                     "in the design notes, section 11.2, from the design run design_wake. The rows of the mode "
                     f"from the sign-off run {run} are given below.")
    out += table(("Parameter", "Unit", "Limit", "Typical", "Worst", "At", "Status", "Source"),
                 [characteristic_line(row) for row in rows], numeric={3, 4})

    out += title("6.1 Current asleep", "-")
    out += paragraph(f"The sleep bench reads the VDD current with PD high and IREF flowing, in every TEST_EN and "
                     f"SEL state, with ATEST open (the bench's 10 Mohm meter alone) and held at "
                     f"{inputs.holds[0]:g} and {inputs.holds[1]:g} V. The table gives the worst window of each "
                     f"load in nA, from the same run ({sources.get('sleep', 'not run')} stages).")
    table_rows = []
    worst_na = 0.0
    for corner in corners:
        figures = log_figures(main.folder, "sleep", corner, SLEEP_FIGURES)
        table_rows.append((corner, *(f"{1e3 * figures[name]:.2f}" for name in SLEEP_FIGURES)))
        worst_na = max(worst_na, 1e3 * figures["vdd_current_ua"])
    out += table(("Corner", "Worst", "ATEST open", f"ATEST {inputs.holds[0]:g} V",
                  f"ATEST {inputs.holds[1]:g} V"), table_rows, numeric={1, 2, 3, 4})
    out += paragraph("The followers of the test block charge their hold capacitors from VDD asleep, with a "
                     "current that falls slowly, and this sets the worst window at every corner.")
    iref = inputs.conditions["iref_ua"]
    out += paragraph(f"The reference leg keeps conducting asleep, so that the IREF pin and NG do not move. IREF "
                     f"therefore still takes the host's {iref:.0f} uA while PD is high, about "
                     f"{1e3 * iref / worst_na:,.0f} times the worst VDD current above, and a host that needs the "
                     f"IP's whole sleeping current to be small must gate its reference.")

    out += title("6.2 Wake-up", "-")
    out += paragraph(f"The wake bench applies -20 dBm at 4 GHz throughout, with TEST_EN low and 20 pF on IREF, "
                     f"and lets PD fall at the pin through 1 kohm. The wake-up time runs from PD's VDD/2 crossing "
                     f"to the last time the RFOUT amplitude lies outside 1 dB of its value in a run with PD low. "
                     f"The table gives the wake bench's figures from the same run "
                     f"({sources.get('wake', 'not run')} stages). The supply rise is the time from PD falling to "
                     f"90 % of the step in VDD current.")
    table_rows = []
    for corner in corners:
        figures = bench_settings(main.folder, "wake", corner, "post.log", WAKE_FIGURES)
        table_rows.append((corner, f"{figures['wake_time_ns']:.0f}", f"{figures['settled_dbm']:.2f}",
                           f"{figures['asleep_dbm']:.1f}", f"{figures['iref_asleep_v']:.4f}",
                           f"{figures['iref_awake_v']:.4f}", f"{figures['supply_step_ma']:.1f}",
                           f"{figures['supply_rise_ns']:.0f}"))
    out += table(("Corner", "Wake-up (ns)", "RFOUT (dBm)", "Asleep (dBm)", "IREF asleep (V)", "IREF awake (V)",
                  "Supply step (mA)", "Supply rise (ns)"), table_rows, numeric=set(range(1, 8)))
    caption = (f"RFOUT amplitude against its settled value, and VDD current, after PD falls at every corner, "
               f"wake bench of the sign-off run {run}, {sources.get('wake', 'not run')} stages "
               f"(``make wake-plot``).")
    out += [".. figure:: plots/wake.png", "", *("   " + line for line in paragraph(caption)[:-1]), ""]
    out += paragraph("A host that gates its reference while asleep and switches it on with PD's fall makes the "
                     "pin and NG charge first, with 20 pF on the pin. The wake-up of that case at every corner "
                     "is given in the design notes, section 16, from the design run design_wake_iref, which no "
                     "row reads.")
    return out


def model_section(inputs):
    main, models = inputs.main, inputs.models
    corners = [corner["name"] for corner in main.config.corners]
    first = models[corners[0]]
    sources = list(dict.fromkeys(models[corner]["source"] for corner in corners))
    benches = {row.bench: row.source for row in main.rows if row.values}
    out = title("7. Model against transistors", "=")
    stages = names([stage["name"] for stage in first["stages"]])
    quoted = " and ".join(f'"{source}"' for source in sources)
    out += paragraph(f"The model cascades {stages}. Its figures are read from spec/model/CORNER/model.json, "
                     f"written by the model bench of the sign-off run {inputs.run_name(main)}, whose source field "
                     f"reads {quoted}. The transistor figures "
                     f"beside them are from the main and ripple benches of the same run "
                     f"({benches.get('main', 'not run')} stages).")

    agreement = [row for row in main.rows if row.figure == "model.s21_avg_error_db" and row.high is not None]
    limit = (f" The {agreement[0].name} row allows a difference of at most {agreement[0].high:g} dB."
             if agreement else "")
    out += title("7.1 Band average", "-")
    out += paragraph(f"The table gives the average S21 over 3.1 to 4.8 GHz of the model and of the transistors, "
                     f"as the model bench computes them.{limit}")
    rows = [(corner, f"{models[corner]['band']['s21_avg_db']:.2f}",
             f"{models[corner]['band']['transistor_s21_avg_db']:.2f}",
             f"{models[corner]['band']['s21_avg_error_db']:.2f}") for corner in corners]
    out += table(("Corner", "Model (dB)", "Transistors (dB)", "Difference (dB)"), rows, numeric={1, 2, 3})

    out += title("7.2 Stage parameters", "-")
    out += paragraph("The table gives the model's parameters of each stage, with its gain at 4 GHz.")
    rows = []
    for corner in corners:
        for stage in models[corner]["stages"]:
            rows.append((corner, stage["name"], f"{stage['gm_ms']:.1f}", f"{stage['gds_ms']:.2f}",
                         f"{stage['cgs_ff']:.0f}", f"{stage['cgd_ff']:.0f}", f"{stage['cd_ff']:.0f}",
                         f"{stage['r_load_ohm']:.0f}", f"{stage['l_load_nh']:.2f}", f"{stage['r_loss_ohm']:.1f}",
                         f"{stage['cc_ff']:.0f}", f"{stage['rb_ohm']:.0f}", f"{stage['gain_db_4g']:.2f}"))
    out += table(("Corner", "Stage", "gm (mS)", "gds (mS)", "Cgs (fF)", "Cgd (fF)", "Cd (fF)", "Rload (ohm)",
                  "Lload (nH)", "Rloss (ohm)", "Cc (fF)", "Rb (ohm)", "Gain (dB)"), rows,
                 numeric=set(range(2, 13)))

    gains, pulse_rows = figure_values(main.rows, "main.pulse_gain_db", corners)
    sidebands, sideband_rows = figure_values(main.rows, "ripple.sideband_max_dbc", corners)
    out += title("7.3 Pulse", "-")
    out += paragraph(f"The table sets the model's pulse gain and fidelity beside those of the main bench "
                     f"({names(pulse_rows)}, and the bench's fidelity figure).")
    rows = []
    for corner in corners:
        fidelity = bench_settings(main.folder, "main", corner, "post.log", ["fidelity"])["fidelity"]
        pulse = models[corner]["pulse"]
        rows.append((corner, f"{pulse['gain_db']:.2f}", f"{gains[corner]:.2f}", f"{pulse['fidelity']:.3f}",
                     f"{fidelity:.3f}"))
    out += table(("Corner", "Model gain (dB)", "Transistors (dB)", "Model fidelity", "Transistors"), rows,
                 numeric={1, 2, 3, 4})

    out += title("7.4 Supply ripple", "-")
    out += paragraph(f"The model predicts the sidebands of the supply ripple from each stage's gain change per "
                     f"volt of VDD. The table sets them beside the ripple bench ({names(sideband_rows)}).")
    count = len(first["stages"])
    rows = []
    for corner in corners:
        supply = models[corner]["supply"]
        rows.append((corner, *(f"{gain:.3f}" for gain in supply["gain_per_v"]), f"{supply['am_index']:.4f}",
                     f"{supply['sideband_dbc']:.1f}", f"{sidebands[corner]:.1f}"))
    out += table(("Corner", *(f"Stage {index + 1} (dB/V)" for index in range(count)), "AM index",
                  "Model (dBc)", "Transistors (dBc)"), rows, numeric=set(range(1, count + 4)))
    out += paragraph("The stage columns give the change of each stage's gain at 4 GHz per volt of VDD at DC. The "
                     "prediction itself splits each stage's change between its gate and its drain with a second "
                     "bias step (IREF up 5 %), and takes the ripple that reaches each gate and drain at 20 MHz "
                     "from an AC run of the whole IP.")

    out += title("7.5 Compression", "-")
    found = [row for row in main.rows if row.figure == "p1db.op1db_dbm"]
    compression = {where: value for row in found for where, value in row.values}
    out += paragraph(f"The model's OP1dB at 4 GHz comes from describing functions of each stage's drain current "
                     f"against gate voltage, from DC sweeps at the corner. The table sets it beside the p1db "
                     f"bench{' (' + names([row.name for row in found]) + ')' if found else ''}, whose transient "
                     f"also holds the drain swing and the bias shift under drive that the model leaves out.")
    rows = [(corner, f"{models[corner]['compression']['op1db_dbm']:.2f}",
             f"{compression[corner]:.2f}" if corner in compression else "not measured") for corner in corners]
    out += table(("Corner", "Model (dBm)", "Transistors (dBm)"), rows, numeric={1, 2})

    out += title("7.6 Noise", "-")
    out += paragraph("The table gives the noise figure and the output noise into 50 ohm, with the share of the "
                     "output noise at 4 GHz that comes from resistors.")
    rows = [(corner, f"{models[corner]['noise']['nf_db_4g']:.2f}", f"{models[corner]['noise']['nf_db_max']:.2f}",
             f"{models[corner]['noise']['out_nv_rthz_4g']:.2f}",
             f"{models[corner]['noise']['resistor_share_4g']:.2f}") for corner in corners]
    out += table(("Corner", "NF 4 GHz (dB)", "NF max in band (dB)", "Output 4 GHz (nV/rtHz)", "Resistor share"),
                 rows, numeric={1, 2, 3, 4})
    return out


def curves_section(inputs):
    main = inputs.main
    run = inputs.run_name(main)
    sources = {row.bench: row.source for row in main.rows if row.values}
    out = title("8. Typical curves", "=")
    out += paragraph("The curves below are files in doc/plots. Each caption names the run and the bench that "
                     "made it.")
    captions = {
        "s_parameters.png": f"S-parameters at every corner, TEST_EN high, sp bench of the sign-off run {run}, "
                            f"{sources.get('sp', 'not run')} stages.",
        "group_delay.png": f"Group delay of S21 at every corner, sp bench of the sign-off run {run}, "
                           f"{sources.get('sp', 'not run')} stages.",
        "pulse.png": f"Gaussian pulse at 3.95 GHz at tt, main bench of the sign-off run {run}, "
                     f"{sources.get('main', 'not run')} stages.",
        "compression.png": "Output power and gain against input power at 4 GHz, stage model at the four corners "
                           "with its OP1dB marked (make records, doc/records/compression.csv). The p1db bench's "
                           "transient figures are in section 4.",
        "ripple.png": "Worse supply sideband against ripple frequency, 50 mV on VDD, stage model at the four "
                      "corners (make records, doc/records/ripple_sidebands.csv). The ripple bench's transient "
                      "figure at 20 MHz is in section 7.",
        "noise.png": "Noise figure against frequency, .noise of the whole IP at the four corners, run by the "
                     "model bench of make records.",
        "model.png": "S21 and group delay of the stage model against the transistors at the four corners "
                     "(make records, doc/records/model_vs_transistors.csv).",
    }
    for name, caption in captions.items():
        out += [f".. figure:: plots/{name}", "", *("   " + line for line in paragraph(caption)[:-1]), ""]
    return out


def layout_section(inputs):
    checks = {"drc": {}, "lvs": {}}
    for run in inputs.blocks:
        report = read_json(run.folder / "report.json", f"the report of {run.config.name}")
        for check in checks:
            try:
                items = report["checks"][check]["items"]
                checks[check].update({item["name"]: (item, run) for item in items})
            except (KeyError, TypeError):
                raise DatasheetError(f"{run.folder / 'report.json'}: no {check} items") from None
    undrawn = list(inputs.main.config.table.get("library", {}).get("cells", []))
    out = title("9. Drawn cells and area", "=")
    out += paragraph(f"The cells {names(sorted(inputs.sizes))} are drawn with the kit's Magic device "
                     f"generators (``make layout``). The inductors are lumped models"
                     + (f", and {names(undrawn)} are not drawn." if undrawn else ".")
                     + " The table gives each cell's bounding box, read from its GDS in build/layout with "
                     "KLayout, and its DRC and LVS results from the sign-off run of its own configuration.")
    rows = []
    for cell, (width, height) in sorted(inputs.sizes.items()):
        drc, lvs = checks["drc"].get(cell), checks["lvs"].get(cell)
        if drc is None or lvs is None:
            raise DatasheetError(f"no run of a drawn block has a DRC and an LVS result for {cell}")
        rows.append((cell, f"{width:.2f}", f"{height:.2f}", f"{width * height:.0f}",
                     f"{drc[0]['status']}, {drc[0]['text']}", f"{lvs[0]['status']}, {lvs[0]['text']}",
                     drc[1].config.name))
    total = sum(width * height for width, height in inputs.sizes.values())
    out += table(("Cell", "Width (um)", "Height (um)", "Area (um2)", "DRC", "LVS", "Configuration"), rows,
                 numeric={1, 2, 3})
    out += paragraph(f"The {len(rows)} cells take {total:.0f} um2. The pictures are made from the same GDS by "
                     f"``make layout-plots``.")
    for cell in sorted(inputs.sizes):
        out += [f".. figure:: plots/{cell}.png", "", f"   {cell}, from build/layout/{cell}.gds.", ""]
    out += paragraph("The decoder is placed and routed by the stock flow (``make flow``), which also makes the "
                     "picture below.")
    out += [".. figure:: plots/lp_decode_routed.png", "", "   lp_decode as routed by the flow run of "
            "``make flow`` (build/flow).", ""]
    return out


def sizing_section(inputs):
    kit = inputs.kit
    root = inputs.root

    def kit_path(path):
        pdk = os.environ.get("PDK_ROOT")
        text = str(path)
        if pdk and text.startswith(str(Path(pdk)) + "/"):
            return "$PDK_ROOT" + text[len(str(Path(pdk))):]
        return text

    out = title("10. Sizing record", "=")
    out += paragraph(f"Every resistor is a res_high_po and every capacitor a cap_mim_m3_1. Their values follow "
                     f"from the simulation models of the kit, whose parameters at the typical corner are given "
                     f"below. The files are in {kit_path(kit.resistor_file.parent)}.")
    rows = [
        ("res_high_po body sheet resistance", "sw_sky130_fd_pr__res_high_po_rs", f"{kit.sheet['nom']:.1f} ohm/sq",
         kit.res_files["nom"].name),
        ("res_high_po head resistance", "rhead_ps", f"{kit.head_ps:.2f} ohm um", kit.resistor_file.name),
        ("res_high_po head factor", "sw_poly_head_res", f"{kit.head_res:g}", kit.res_files["nom"].name),
        ("res_high_po width change", "rbody_dw, sw_polycd", f"{kit.body_dw:+g} um", kit.resistor_file.name),
        ("res_high_po length change", "leff", f"{kit.length_add:+g} um", kit.resistor_file.name),
        ("cap_mim_m3_1 area capacitance", "sw_cap_mim_ca", f"{kit.mim_area['nom']:.2f} fF/um2",
         kit.cap_files["nom"].name),
        ("cap_mim_m3_1 edge growth", "sw_cap_mim_dw", f"{kit.mim_dw:+g} um", kit.cap_files["nom"].name),
    ]
    out += table(("Quantity", "Parameter", "Typical", "File"), rows)
    edge = kit.mim_area["nom"] * kit.mim_dw / 2
    width = f"(w {'-' if kit.body_dw < 0 else '+'} {abs(kit.body_dw):g})"
    out += paragraph(
        f"A resistor is its body, {kit.sheet['nom']:.1f} ohm/sq times (l + {kit.length_add:g}) / {width} squares, "
        f"in series with its heads, {kit.head_ps:.2f} / {width[:-1]} + {kit.head_width_add:g}) ohm "
        f"(w and l in um). Below w = {kit.narrow_width:g} um the width shrinks by a further "
        f"{kit.narrow_slope:g} um per um. The sheet resistance is {kit.sheet['low']:.1f} and "
        f"{kit.sheet['high']:.1f} ohm/sq at the low and high resistor corners. Temperature coefficients are left "
        f"out, so the values hold at the models' tnom of {kit.tnom:g} C.")
    out += paragraph(
        f"A MIM is {kit.mim_area['nom']:.2f} fF/um2 times (w + {kit.mim_dw:g}) (l + {kit.mim_dw:g}), which is the "
        f"drawn area at {kit.mim_area['nom']:.2f} fF/um2 plus {edge:.3f} fF per um of perimeter and "
        f"{kit.mim_area['nom'] * kit.mim_dw ** 2:.3f} fF. The area capacitance is {kit.mim_area['low']:.2f} and "
        f"{kit.mim_area['high']:.2f} fF/um2 at the low and high capacitor corners, and the edge growth changes "
        f"with them.")

    out += paragraph("The resistors of the schematic netlists are given in the table below, with m units in "
                     "parallel where m is set. The drawn stage cells use the same sizes, as LVS requires.")
    rows = [(cell, name, f"{w:.2f}", f"{l:.2f}", f"{m:g}", f"{squares:.3f}", f"{body:.1f}", f"{head:.1f}",
             f"{value:.1f}") for cell, name, w, l, m, squares, body, head, value in inputs.resistors]
    out += table(("Cell", "Instance", "w (um)", "l (um)", "m", "Squares", "Body (ohm)", "Heads (ohm)",
                  "Value (ohm)"), rows, numeric=set(range(2, 9)))
    out += paragraph("The capacitors are given in the table below, with m units in parallel where m is set.")
    rows = [(cell, name, f"{w:.2f}", f"{l:.2f}", f"{m:g}", f"{area:.1f}", f"{perimeter:.2f}", f"{value:.1f}")
            for cell, name, w, l, m, area, perimeter, value in inputs.capacitors]
    out += table(("Cell", "Instance", "w (um)", "l (um)", "m", "Area (um2)", "Perimeter (um)", "Value (fF)"),
                 rows, numeric=set(range(2, 8)))
    out += paragraph(f"The netlists read are {names(sorted({display(p, root) for p in sizing_paths(root)}))}.")
    return out


def records_section(inputs):
    out = title("11. Long records", "=")
    folder = display(inputs.output.parent / "records", inputs.root)
    if not inputs.records:
        out += paragraph(f"No long run is recorded yet ({folder} holds no CSV file).")
        return out
    out += paragraph(f"The long runs recorded in {folder} are listed below, each with its first line, which "
                     f"says what made it.")
    out += table(("Record", "Made by"), inputs.records)
    return out


def document(inputs):
    out = header_lines(inputs)
    for section in (description, pins_section, conditions_section, characteristics_section, test_modes_section,
                    power_down_section, model_section, curves_section, layout_section, sizing_section,
                    records_section):
        out += section(inputs)
    while out and out[-1] == "":
        out.pop()
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- README
def readme_table(inputs):
    lines = ["| Row | Limit | tt | Worst (corner) | Status |", "|---|---|---|---|---|"]
    for row in inputs.all_rows():
        unit = f" {row.unit}" if row.unit else ""
        limit = f"{row.limit()}{unit}"
        if row.values:
            typical, mean = row.typical()
            typical_text = "" if typical is None else row.show_unit(typical) + (" (mean)" if mean else "")
            where, value = row.worst()
            worst_text = f"{row.show_unit(value)} ({where})"
        else:
            typical_text = worst_text = "not measured"
        lines.append(f"| {row.label} | {limit} | {typical_text} | {worst_text} | {row.status}, {row.source} |")
    return lines


def rewrite_readme(text, table_lines, path):
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == README_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == README_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError(f"{path}: expected one {README_BEGIN!r} line and, after it, one {README_END!r} line")
    return "\n".join(lines[:begins[0] + 1] + table_lines + lines[ends[0]:]) + "\n"


# ---------------------------------------------------------------- inputs
def block_configs(root):
    """Configurations of the drawn blocks: every one in signoff/ but the IP's, whose limits are kind analog."""
    found = []
    for path in sorted((root / "signoff").glob("*.toml")):
        relative = str(path.relative_to(root))
        if path.name.endswith(".limits.toml") or relative == CONFIG:
            continue
        config = load_config(root, relative)
        if read_toml(config.limits).get("kind") == "analog":
            found.append(relative)
    if not found:
        raise DatasheetError(f"{root / 'signoff'}: no configuration of a drawn block")
    return found


def sizing_paths(root):
    return sorted((root / "ip").glob("lp_stage*.spice")) + [root / "ip" / name for name in ("lp_bias.spice",
                                                                                            "lp_test.spice")]


PLOTS = ("s_parameters.png", "group_delay.png", "pulse.png", "compression.png", "ripple.png", "noise.png",
         "model.png", "wake.png", "lp_decode_routed.png")


def gather(root, run_root, output, readme, kit_folder, python):
    main_config = load_config(root, CONFIG)
    main = load_run(main_config, run_root)
    blocks = [load_run(load_config(root, relative), run_root) for relative in block_configs(root)]
    models = load_models(main)

    conditions = ripple_conditions(main.folder)
    vdds = [corner["vdd"] for corner in main_config.corners]
    temps = [corner["temp"] for corner in main_config.corners]
    typical = next(corner for corner in main_config.corners if corner["name"] == "tt")
    conditions["vdd"] = (min(vdds), typical["vdd"], max(vdds))
    conditions["temp"] = (min(temps), typical["temp"], max(temps))

    layouts = layouts_of(main_config, root)
    sizes = cell_sizes(layouts, python)
    kit = read_kit(kit_folder)
    resistors, capacitors = sizing(kit, sizing_paths(root))
    readme_text = read_text(readme, "the README")

    for name in (*PLOTS, *(f"{cell}.png" for cell in layouts)):
        check_png(output.parent / "plots" / name)

    inputs = Inputs(root=root, main=main, blocks=blocks, models=models, conditions=conditions,
                    holds=hold_levels(main.folder), sizes=sizes, kit=kit, resistors=resistors,
                    capacitors=capacitors, pins=read_pins(root / "ip" / "lp_top.spice"),
                    modes=read_modes(root / "rtl" / "lp_decode.sv"),
                    curve=read_curve(root / "ladder_pulse" / "data" / "detector_curve.csv"),
                    diagram=block_diagram(readme_text, readme), records=read_records(output.parent / "records"),
                    output=output)
    return inputs, readme_text


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladder_pulse.datasheet",
                                     description="Write the datasheet and the README's results table.")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root")
    parser.add_argument("--run", type=Path, help="folder of the sign-off runs (ROOT/build/signoff)")
    parser.add_argument("--output", type=Path, help="datasheet to write (ROOT/doc/datasheet.rst)")
    parser.add_argument("--readme", type=Path, help="README to rewrite (ROOT/README.md)")
    parser.add_argument("--kit", type=Path, help="sky130A folder ($PDK_ROOT/sky130A)")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"),
                        help="Python with KLayout's module ($PYTHON_EXE)")
    options = parser.parse_args(arguments)
    root = options.root.resolve()
    run_root = options.run or root / "build" / "signoff"
    output = options.output or root / "doc" / "datasheet.rst"
    readme = options.readme or root / "README.md"
    kit = options.kit or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    try:
        inputs, readme_text = gather(root, run_root, output, readme, kit, options.python)
        text = document(inputs)
        new_readme = rewrite_readme(readme_text, readme_table(inputs), readme)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    output.write_text(text)
    readme.write_text(new_readme)
    print(f"datasheet: wrote {output} and the results table of {readme}")


if __name__ == "__main__":
    main()
