# ----------------------------------------------------------------------------
# records.py  Long records and plots from the stage model
# ----------------------------------------------------------------------------
"""Run as `python3 -m ladder_pulse.records SPEC_FOLDER RECORD_FOLDER PLOT_FOLDER`.

SPEC_FOLDER is the spec folder of a run of the model bench, holding
model/CORNER/model.json and model/CORNER/params_nominal.json for every
corner named.
"""

import argparse
import csv
import datetime
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

from ladder_pulse import MeasurementError, rf  # noqa: E402
from ladder_pulse import model as stage_model  # noqa: E402
from ladder_pulse.plots import CORNERS, finish  # noqa: E402

SIDEBAND_LIMIT = -30.0          # dBc, at most
OP1DB_LIMIT    = -6.0           # dBm, at least
RIPPLE_LOW     = 1e6
RIPPLE_HIGH    = 100e6
RIPPLE_SPOT    = 20e6
BAND_GHZ       = (3.1, 4.8)
FINE_GRID      = np.linspace(1e9, 8e9, 1401)       # 5 MHz steps


# ---------------------------------------------------------------- reading
def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def lookup(model, key, path):
    value = model
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise MeasurementError(f"{path}: no {key}")
        value = value[part]
    return value


def number(model, key, path):
    value = lookup(model, key, path)
    if not is_number(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def curve(model, key, path, length=None):
    values = lookup(model, key, path)
    if not isinstance(values, list) or len(values) < 2 or not all(map(is_number, values)):
        raise MeasurementError(f"{path}: {key} is not a list of two or more numbers")
    if length is not None and len(values) != length:
        raise MeasurementError(f"{path}: {key} has {len(values)} points, its axis {length}")
    return np.array(values, dtype=float)


def axis(model, key, path):
    values = curve(model, key, path)
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{path}: {key} does not rise")
    return values


def worst_sideband(ripple_hz, sideband_dbc):
    """Highest sideband from RIPPLE_LOW to RIPPLE_HIGH, as (ripple_hz, sideband_dbc)."""
    inside = np.flatnonzero((ripple_hz >= RIPPLE_LOW * (1 - 1e-9)) & (ripple_hz <= RIPPLE_HIGH * (1 + 1e-9)))
    if len(inside) == 0:
        raise MeasurementError("no ripple frequency from 1 to 100 MHz")
    index = inside[np.argmax(sideband_dbc[inside])]
    return float(ripple_hz[index]), float(sideband_dbc[index])


def read_model(path, corner):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing (the model bench writes it at {corner})")
    try:
        model = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise MeasurementError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(model, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    if model.get("corner") != corner:
        raise MeasurementError(f"{path}: corner {model.get('corner')!r}, expected {corner}")

    record = {"corner": corner}

    # band averages
    record["s21_model"] = number(model, "band.s21_avg_db", path)
    record["s21_transistors"] = number(model, "band.transistor_s21_avg_db", path)
    difference = record["s21_model"] - record["s21_transistors"]
    if abs(abs(difference) - number(model, "band.s21_avg_error_db", path)) > 0.01:
        raise MeasurementError(f"{path}: band.s21_avg_error_db is not the difference of the two averages")
    record["s21_difference"] = difference

    # fine curves
    frequency = axis(model, "curves.freq_hz", path)
    record["freq_hz"] = frequency
    for key in ("s21_db_model", "s21_db_transistor", "gd_ps_model", "gd_ps_transistor"):
        record[key] = curve(model, f"curves.{key}", path, len(frequency))

    # pulse and noise
    record["pulse_gain"] = number(model, "pulse.gain_db", path)
    record["fidelity"] = number(model, "pulse.fidelity", path)
    if not 0.0 <= record["fidelity"] <= 1.0:
        raise MeasurementError(f"{path}: pulse.fidelity {record['fidelity']} is outside 0 to 1")
    record["nf_4g"] = number(model, "noise.nf_db_4g", path)
    record["noise_hz"] = axis(model, "noise.curve_hz", path)
    record["noise_db"] = curve(model, "noise.curve_nf_db", path, len(record["noise_hz"]))

    # supply sidebands
    ripple = axis(model, "supply.curve_hz", path)
    sideband = curve(model, "supply.curve_dbc", path, len(ripple))
    if ripple[0] > RIPPLE_LOW * (1 + 1e-9) or ripple[-1] < RIPPLE_HIGH * (1 - 1e-9):
        raise MeasurementError(f"{path}: supply.curve_hz runs from {ripple[0]:g} to {ripple[-1]:g} Hz, "
                               f"not over 1 to 100 MHz")
    spot = np.flatnonzero(np.isclose(ripple, RIPPLE_SPOT, rtol=1e-9))
    if len(spot) != 1:
        raise MeasurementError(f"{path}: supply.curve_hz has no point at {RIPPLE_SPOT:g} Hz")
    record["sideband_spot"] = float(sideband[spot[0]])
    if abs(record["sideband_spot"] - number(model, "supply.sideband_dbc", path)) > 0.01:
        raise MeasurementError(f"{path}: supply.sideband_dbc is not the curve's point at 20 MHz")
    record["ripple_hz"], record["sideband_dbc"] = ripple, sideband
    record["worst_hz"], record["worst_dbc"] = worst_sideband(ripple, sideband)

    # compression at 4 GHz
    record["pin"] = axis(model, "compression.pin_dbm", path)
    record["pout"] = curve(model, "compression.pout_dbm", path, len(record["pin"]))
    record["gain"] = curve(model, "compression.gain_db", path, len(record["pin"]))
    if np.any(np.abs(record["pout"] - record["pin"] - record["gain"]) > 0.01):
        raise MeasurementError(f"{path}: compression.gain_db is not pout_dbm less pin_dbm")

    # The bench writes NaN when the sweep ends before the gain has fallen
    # 1 dB. OP1dB is then above the last output power, which stands as a
    # lower bound.
    op1db = lookup(model, "compression.op1db_dbm", path)
    if isinstance(op1db, float) and math.isnan(op1db):
        if record["gain"].min() <= record["gain"][0] - 1.0:
            raise MeasurementError(f"{path}: compression.op1db_dbm is NaN, but the gain falls 1 dB in the sweep")
        record["op1db"], record["op1db_pin"] = None, None
        return record
    record["op1db"] = number(model, "compression.op1db_dbm", path)

    # Output power may fall past saturation, so OP1dB is placed on the rising
    # part of the sweep, up to its first fall.
    falls = np.flatnonzero(np.diff(record["pout"]) <= 0)
    rising = falls[0] + 1 if len(falls) else len(record["pout"])
    if not record["pout"][0] <= record["op1db"] <= record["pout"][rising - 1]:
        raise MeasurementError(f"{path}: compression.op1db_dbm {record['op1db']:g} is outside the rising "
                               f"part of the sweep")
    record["op1db_pin"] = float(np.interp(record["op1db"], record["pout"][:rising], record["pin"][:rising]))
    return record


def fine_curves(path, record):
    """S21, S11 and group delay of the model on FINE_GRID, from its parameter file."""
    response = stage_model.cascade(stage_model.read_parameters(path), FINE_GRID)
    record["fine_s21_db"] = rf.db(response["s21"])
    record["fine_s11_db"] = rf.db(response["s11"])
    record["fine_gd_ps"] = rf.group_delay(FINE_GRID, response["s21"]) * 1e12
    return record


def read_run(spec, corners):
    folder = Path(spec) / "model"
    return [fine_curves(folder / corner / "params_nominal.json",
                        read_model(folder / corner / "model.json", corner)) for corner in corners]


# ---------------------------------------------------------------- records
def status(met):
    return "met" if met else "missed"


def op1db_cells(record):
    if record["op1db"] is None:
        bound = record["pout"][-1]
        return f">{bound:.2f}", status(bound >= OP1DB_LIMIT)
    return f"{record['op1db']:.2f}", status(record["op1db"] >= OP1DB_LIMIT)


def first_line(corners, today):
    names = ", ".join(corners[:-1]) + f" and {corners[-1]}" if len(corners) > 1 else corners[0]
    return f"# Generated by `make records` from the stage model at {names} on {today.isoformat()}"


def write_csv(path, heading, columns, rows):
    with open(path, "w", newline="") as handle:
        handle.write(heading + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def write_records(records, folder, heading):
    folder.mkdir(parents=True, exist_ok=True)

    rows = []
    for record in records:
        for pin, pout, gain in zip(record["pin"], record["pout"], record["gain"]):
            rows.append((record["corner"], f"{pin:.3f}", f"{pout:.3f}", f"{gain:.3f}"))
    write_csv(folder / "compression.csv", heading, ("corner", "pin_dbm", "pout_dbm", "gain_db"), rows)

    rows = []
    for record in records:
        for ripple, sideband in zip(record["ripple_hz"], record["sideband_dbc"]):
            rows.append((record["corner"], f"{ripple:.0f}", f"{sideband:.3f}", f"{SIDEBAND_LIMIT:g}",
                         status(sideband <= SIDEBAND_LIMIT)))
    write_csv(folder / "ripple_sidebands.csv", heading,
              ("corner", "ripple_hz", "sideband_dbc", "limit_dbc", "status"), rows)

    rows = []
    for record in records:
        for index, frequency in enumerate(record["freq_hz"]):
            rows.append((record["corner"], f"{frequency:.0f}",
                         f"{record['s21_db_model'][index]:.4f}", f"{record['s21_db_transistor'][index]:.4f}",
                         f"{record['gd_ps_model'][index]:.3f}", f"{record['gd_ps_transistor'][index]:.3f}"))
    write_csv(folder / "model_vs_transistors.csv", heading,
              ("corner", "freq_hz", "s21_db_model", "s21_db_transistors", "gd_ps_model", "gd_ps_transistors"),
              rows)

    rows = []
    for record in records:
        for frequency, s21, s11, delay in zip(FINE_GRID, record["fine_s21_db"], record["fine_s11_db"],
                                              record["fine_gd_ps"]):
            rows.append((record["corner"], f"{frequency:.0f}", f"{s21:.4f}", f"{s11:.4f}", f"{delay:.3f}"))
    write_csv(folder / "sparams_fine.csv", heading, ("corner", "freq_hz", "s21_db", "s11_db", "gd_ps"), rows)

    rows = []
    for record in records:
        rows.append((record["corner"],
                     f"{record['s21_model']:.3f}", f"{record['s21_transistors']:.3f}",
                     f"{record['s21_difference']:.3f}",
                     *op1db_cells(record),
                     f"{record['worst_dbc']:.2f}", f"{record['worst_hz']:.0f}",
                     f"{record['sideband_spot']:.2f}", status(record["worst_dbc"] <= SIDEBAND_LIMIT),
                     f"{record['nf_4g']:.2f}", f"{record['pulse_gain']:.3f}", f"{record['fidelity']:.4f}"))
    write_csv(folder / "summary.csv", heading,
              ("corner", "s21_avg_db_model", "s21_avg_db_transistors", "s21_avg_difference_db",
               "op1db_dbm", "op1db_status", "sideband_worst_dbc", "sideband_worst_hz", "sideband_20mhz_dbc",
               "sideband_status", "nf_db_4g", "pulse_gain_db", "fidelity"), rows)


# ---------------------------------------------------------------- plots
def shade_band(*axes):
    for each in axes:
        each.axvspan(*BAND_GHZ, color="0.92")


def model_plot(records, title, path):
    figure, (gain, delay) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for index, record in enumerate(records):
        colour = f"C{index}"
        frequency = record["freq_hz"] / 1e9
        gain.plot(frequency, record["s21_db_model"], color=colour, label=f"{record['corner']} model")
        gain.plot(frequency, record["s21_db_transistor"], "--", color=colour, label=f"{record['corner']} transistors")
        delay.plot(frequency, record["gd_ps_model"], color=colour)
        delay.plot(frequency, record["gd_ps_transistor"], "--", color=colour)
    shade_band(gain, delay)
    gain.set_ylabel("S21 (dB)")
    gain.legend(fontsize=6, ncol=2, loc="lower center")
    delay.set_ylabel("Group delay (ps)")
    delay.set_xlabel("Frequency (GHz)")
    finish(figure, (gain, delay), f"S21 and group delay, {title}", path)
    plt.close(figure)


def noise_plot(records, title, path):
    figure, panel = plt.subplots(figsize=(6, 3.5))
    for record in records:
        panel.plot(record["noise_hz"] / 1e9, record["noise_db"], label=record["corner"])
    shade_band(panel)
    panel.set_xlabel("Frequency (GHz)")
    panel.set_ylabel("Noise figure (dB)")
    panel.legend(fontsize=8)
    finish(figure, (panel,), f"Noise figure, {title}", path)
    plt.close(figure)


def ripple_plot(records, title, path):
    figure, panel = plt.subplots(figsize=(6, 3.5))
    for record in records:
        panel.semilogx(record["ripple_hz"] / 1e6, record["sideband_dbc"], label=record["corner"])
    panel.axhline(SIDEBAND_LIMIT, color="k", linewidth=0.8, label=f"limit {SIDEBAND_LIMIT:g} dBc")
    panel.set_xlim(RIPPLE_LOW / 1e6, RIPPLE_HIGH / 1e6)
    panel.set_ylim(top=max(panel.get_ylim()[1], SIDEBAND_LIMIT + 2))
    panel.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    panel.set_xlabel("Ripple frequency (MHz)")
    panel.set_ylabel("Worse sideband (dBc)")
    panel.legend(fontsize=8)
    finish(figure, (panel,), f"Supply sidebands, {title}", path)
    plt.close(figure)


def compression_plot(records, title, path):
    figure, (power, gain) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for index, record in enumerate(records):
        colour = f"C{index}"
        if record["op1db"] is None:
            power.plot(record["pin"], record["pout"], color=colour, label=f"{record['corner']}, OP1dB above sweep")
            gain.plot(record["pin"], record["gain"], color=colour)
            continue
        power.plot(record["pin"], record["pout"], color=colour, label=record["corner"])
        gain.plot(record["pin"], record["gain"], color=colour)
        power.plot(record["op1db_pin"], record["op1db"], "o", color=colour, markersize=5)
        gain.plot(record["op1db_pin"], record["op1db"] - record["op1db_pin"], "o", color=colour, markersize=5)
    power.axhline(OP1DB_LIMIT, color="k", linewidth=0.8, label=f"OP1dB limit {OP1DB_LIMIT:g} dBm")
    power.set_ylabel("Output power (dBm)")
    power.legend(fontsize=8, title="dots: OP1dB", title_fontsize=8)
    gain.set_ylabel("Gain (dB)")
    gain.set_xlabel("Input power at 4 GHz (dBm)")
    finish(figure, (power, gain), f"Compression at 4 GHz, {title}", path)
    plt.close(figure)


def write_plots(records, folder, title):
    folder.mkdir(parents=True, exist_ok=True)
    model_plot(records, title, folder / "model.png")
    noise_plot(records, title, folder / "noise.png")
    ripple_plot(records, title, folder / "ripple.png")
    compression_plot(records, title, folder / "compression.png")


# ---------------------------------------------------------------- main
def main(arguments=None, today=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladder_pulse.records",
                                     description="Write the stage model's long records and plots.")
    parser.add_argument("spec", type=Path, help="spec folder of a model bench run")
    parser.add_argument("records", type=Path, help="folder for the CSV records")
    parser.add_argument("plots", type=Path, help="folder for the PNG plots")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    options = parser.parse_args(arguments)
    corners = [name for name in options.corners.split(",") if name]
    if not corners:
        sys.exit("records: no corner named")

    # Every corner is read before anything is written, so a bad input leaves
    # the last records and plots as they were.
    try:
        records = read_run(options.spec, corners)
    except MeasurementError as error:
        sys.exit(f"records: {error}")

    heading = first_line(corners, today or datetime.date.today())
    write_records(records, options.records, heading)
    write_plots(records, options.plots, f"stage model, run {options.spec}")


if __name__ == "__main__":
    main()
