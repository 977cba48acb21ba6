# ----------------------------------------------------------------------------
# noise.py  Output noise and noise figure of the whole IP
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from ladder_pulse import MeasurementError
from ladder_pulse.spice import ROOT, compose, run

DECK = ROOT / "tb" / "model" / "noise.sp"
DENSITY_FILE = "noise_density.txt"
SOLVER_BANNER = "Using SPARSE 1.3 as Direct Linear Solver"

BOLTZMANN = 1.380649e-23
T0_K = 290.0
SOURCE_OHM = 50.0
SOURCE = "rsource"
LOAD = "rload"
POLY_ELEMENTS = ("rhead", "rbody")

SPOT_HZ = 4.0e9
BAND_HZ = (3.1e9, 4.8e9)
SUM_TOLERANCE = 1e-3
SOURCE_TEMP_K = (150.0, 500.0)


def measure(folder, header, netlist):
    """Noise figures of the IP at the corner that `header` sets."""
    folder = Path(folder)
    (folder / DENSITY_FILE).unlink(missing_ok=True)
    log = run(compose(DECK, header, netlist), folder, "noise")
    check_solver(log)
    return read(folder / DENSITY_FILE)


def check_solver(log):
    if SOLVER_BANNER not in log:
        raise MeasurementError("the noise run did not report the Sparse 1.3 solver")


# ---------------------------------------------------------------- table

def read_table(path):
    """Column names and rows of a wrdata file written with wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].split():
        raise MeasurementError(f"{path}: no header of vector names")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two frequencies")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return names, table


def split_vectors(names):
    """Per-device totals and generators from the onoise vector names.

    ngspice names a device total onoise_DEVICE (resistors) or onoise.DEVICE
    (BSIM4), and each of its generators by the total's name, a separator and
    the generator (onoise_r1_thermal, onoise.m1.id). A vector is taken as a
    generator wherever such a total exists, and the sums are checked later.
    """
    vectors = [name for name in names if name.startswith(("onoise_", "onoise."))
               and name != "onoise_spectrum"]
    present = set(vectors)
    totals, generators = [], {}
    for name in vectors:
        parent = next((name[:index] for index in range(len(name) - 1, 6, -1)
                       if name[index] in "_." and name[:index] in present), None)
        if parent is None:
            totals.append(name)
        else:
            generators.setdefault(parent, []).append(name)
    return totals, generators


def device(vector):
    return vector[len("onoise_"):]


def group(name):
    if name == SOURCE:
        return "source"
    if name == LOAD:
        return "load"
    if name.startswith("m"):
        return "transistor"
    if name.startswith("r") and name.rsplit(".", 1)[-1] in POLY_ELEMENTS:
        return "poly"
    return "other"


# ---------------------------------------------------------------- figures

def read(path):
    """Noise density, noise figure and contribution shares from a wrdata file."""
    names, table = read_table(path)
    if names[0] != "frequency":
        raise MeasurementError(f"{path}: the first column is {names[0]}, not frequency")
    columns = {}
    for index, name in enumerate(names):
        if name in columns and name != "frequency":
            raise MeasurementError(f"{path}: vector {name} appears twice")
        columns.setdefault(name, index)
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in columns:
            raise MeasurementError(f"{path}: no {needed}")

    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    if frequency[0] > BAND_HZ[0] or frequency[-1] < BAND_HZ[1]:
        raise MeasurementError(f"{path}: the sweep does not cover {BAND_HZ[0]:.3g} to {BAND_HZ[1]:.3g} Hz")
    if np.any(table[:, 1:] < 0):
        raise MeasurementError(f"{path}: a noise density is negative")

    output = table[:, columns["onoise_spectrum"]]
    referred = table[:, columns["inoise_spectrum"]]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasurementError(f"{path}: the total output or input noise is zero")
    total_power = output ** 2

    # device totals against their generators and against the output
    totals, generators = split_vectors(names)
    power = {}
    for vector in totals:
        density = table[:, columns[vector]]
        parts = generators.get(vector)
        if parts:
            summed = sum(table[:, columns[part]] ** 2 for part in parts)
            if not np.allclose(summed, density ** 2, rtol=SUM_TOLERANCE, atol=1e-6 * total_power.min()):
                raise MeasurementError(f"{path}: the generators of {device(vector)} do not add up to it")
        power[device(vector)] = density ** 2
    if not np.allclose(sum(power.values()), total_power, rtol=SUM_TOLERANCE, atol=0):
        raise MeasurementError(f"{path}: the devices do not add up to onoise_spectrum")

    groups = {}
    for name, values in power.items():
        groups.setdefault(group(name), []).append(values)
    for needed in ("source", "load", "poly"):
        if needed not in groups:
            raise MeasurementError(f"{path}: no {needed} noise vector")
    grouped = {key: np.sum(values, axis=0) for key, values in groups.items()}
    if not np.all(grouped["poly"] > 0):
        raise MeasurementError(f"{path}: the poly resistors contribute no noise")

    # source rescaled to T0
    # The gain from the AC source to the output is also the gain from the
    # source resistor's series noise voltage, which yields the temperature at
    # which the source was simulated.
    gain_power = (output / referred) ** 2
    source_temp = grouped["source"] / (4 * BOLTZMANN * SOURCE_OHM * gain_power)
    if np.ptp(source_temp) > SUM_TOLERANCE * source_temp.mean():
        raise MeasurementError(f"{path}: the source noise does not follow the gain")
    if not SOURCE_TEMP_K[0] < source_temp.mean() < SOURCE_TEMP_K[1]:
        raise MeasurementError(f"{path}: the source noise implies {source_temp.mean():.0f} K")
    source_t0 = grouped["source"] * T0_K / source_temp

    # noise figure without the load
    added = total_power - grouped["source"] - grouped["load"]
    figure_db = 10 * np.log10((added + source_t0) / source_t0)

    inside = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{path}: fewer than two frequencies in band")

    def at_spot(values):
        return float(np.interp(SPOT_HZ, frequency, values))

    spot_total = at_spot(total_power)
    spot_figure = 10 * math.log10((at_spot(added) + at_spot(source_t0)) / at_spot(source_t0))
    return {
        "freq_hz": frequency,
        "onoise_v_rthz": output,
        "nf_db": figure_db,
        "onoise_4g_v_rthz": math.sqrt(spot_total),
        "nf_db_4g": spot_figure,
        "nf_db_max": float(figure_db[inside].max()),
        "poly_share_4g": at_spot(grouped["poly"]) / spot_total,
        "transistor_share_4g": at_spot(grouped.get("transistor", np.zeros_like(output))) / spot_total,
        "source_temp_k": float(source_temp.mean()),
    }
