# ----------------------------------------------------------------------------
# model_bench.py  Stage model against the transistors at one corner
# ----------------------------------------------------------------------------
"""Run by signoff as the command bench `model`, in $SIGNOFF_DIR.

Prints `name = value` lines and writes model.json for the datasheet. Any
missing or garbled input, or a failed simulation, ends it with a non-zero
exit and no figure.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from ladder_pulse import MeasurementError, blocks, large_signal, model, noise, rf, spice, supply, touchstone

ROOT = spice.ROOT
DECKS = ROOT / "tb" / "model"
STEPS = ("nominal", "vdd_up", "vdd_down", "iref_up")
VDD_STEP = 0.1          # vdd_up less vdd_down
RIPPLE = 0.05           # amplitude on VDD
RIPPLE_HZ = 20e6
CARRIER = 4e9
GRID = np.linspace(1e9, 8e9, 701)
INPUT_DBM = np.arange(-40.0, 0.01, 0.5)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"]
                for key in ("dir", "header", "netlist", "corner", "process", "vdd", "temp")}
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set: run as a signoff command bench") from None


# ---------------------------------------------------------------- block runs
def block_parameters(folder, header, netlist):
    """Elements at each bias step, written to and read back from params_STEP.json."""
    spice.run(spice.compose(DECKS / "blocks.sp", header, netlist), folder, "blocks")
    amplifiers, voltages = {}, {}
    for step in STEPS:
        path = folder / f"params_{step}.json"
        model.write_parameters(path, blocks.identify(blocks.read_y(folder, step)))
        amplifiers[step] = model.read_parameters(path)
        voltages[step] = blocks.read_op(folder, step)
    return amplifiers, voltages


def transistor_band(folder, header, netlist):
    spice.run(spice.compose(DECKS / "sparams.sp", header, netlist), folder, "sparams")
    network = touchstone.read_declared(folder, "band_on.s2p", deck="sparams.sp")
    return network.f, network.s


def ripple_transfer(folder, header, netlist):
    spice.run(spice.compose(DECKS / "supply.sp", header, netlist), folder, "supply")
    frequency, values = blocks.read_complex(folder / "supply.txt", len(blocks.OP_NODES))
    return frequency, values.T


def compression(folder, header, netlist, amplifier, voltages):
    spice.run(spice.compose(DECKS / "transfer.sp", header, netlist), folder, "transfer")
    curves, bias = [], []
    for k, stage in enumerate(amplifier.stages, 1):
        gate, current, drain = large_signal.read_transfer(folder / f"transfer_{k}.txt", stage)
        vg0 = voltages[f"g{k}"]
        curves.append((gate, large_signal.operating_point(gate, current, drain, stage, vg0)))
        bias.append(vg0)
    return large_signal.compression_curve(amplifier, curves, bias, CARRIER, INPUT_DBM)


# ---------------------------------------------------------------- figures
def supply_figures(amplifiers, voltages, frequency, transfer):
    nominal = amplifiers["nominal"]
    count = len(nominal.stages)
    steps, moves = [], []
    for high, low in (("vdd_up", "vdd_down"), ("iref_up", "nominal")):
        steps.append([supply.stage_step(amplifiers[low], amplifiers[high], k, CARRIER) for k in range(count)])
        moves.append([(voltages[high][f"g{k + 1}"] - voltages[low][f"g{k + 1}"],
                       voltages[high][f"d{k + 1}"] - voltages[low][f"d{k + 1}"]) for k in range(count)])
    a, b = supply.coefficients(steps, moves)
    gates, drains = transfer[0::2], transfer[1::2]
    upper, lower = supply.sidebands(a, b, gates, drains, RIPPLE)
    worst = supply.dbc(np.maximum(upper, lower))
    at = np.flatnonzero(np.isclose(frequency, RIPPLE_HZ, rtol=1e-9))
    if len(at) != 1:
        raise MeasurementError(f"supply.txt has no point at {RIPPLE_HZ:g} Hz")
    gain_per_v = [float(20.0 / math.log(10.0) * steps[0][k].real / VDD_STEP) for k in range(count)]
    return {
        "gain_per_v": gain_per_v,
        "a_per_v": [[float(value.real), float(value.imag)] for value in a],
        "b_per_v": [[float(value.real), float(value.imag)] for value in b],
        "am_index": float(2.0 * max(upper[at[0]], lower[at[0]])),
        "sideband_dbc": float(worst[at[0]]),
        "curve_hz": frequency.tolist(),
        "curve_dbc": worst.tolist(),
    }


def stage_table(amplifier, gains):
    rows = []
    for stage, gain in zip(amplifier.stages, gains):
        rows.append({
            "name": stage.name, "gm_ms": stage.gm * 1e3, "gds_ms": stage.gds * 1e3,
            "cgs_ff": stage.cgs * 1e15, "cgd_ff": stage.cgd * 1e15, "cd_ff": stage.cd * 1e15,
            "r_load_ohm": stage.r, "l_load_nh": stage.l * 1e9, "r_loss_ohm": stage.rl,
            "cc_ff": stage.cc * 1e15, "rb_ohm": stage.rb, "gain_db_4g": float(20.0 * np.log10(abs(gain))),
        })
    return rows


def main():
    settings = environment()
    folder = Path(settings["dir"])
    header, netlist = settings["header"], settings["netlist"]

    amplifiers, voltages = block_parameters(folder, header, netlist)
    nominal = amplifiers["nominal"]

    # band average, model and transistors on one grid
    frequency, s = transistor_band(folder, header, netlist)
    if len(frequency) != len(GRID) or not np.allclose(frequency, GRID):
        raise MeasurementError("band_on.s2p is not on the model's grid")
    transistor = rf.band_figures(frequency, s)
    response = model.cascade(nominal, frequency)
    figures = rf.transmission_figures(frequency, response["s21"])
    model_avg = figures["s21_avg_db"]
    error = abs(model_avg - transistor["s21_avg_db"])
    spot = model.cascade(nominal, [CARRIER])["h"][:, 0]

    # pulse through the model
    pulse_gain, fidelity = model.pulse_figures(nominal)

    ripple_frequency, transfer = ripple_transfer(folder, header, netlist)
    supply_result = supply_figures(amplifiers, voltages, ripple_frequency, transfer)
    noise_result = noise.measure(folder, header, netlist)
    large = compression(folder, header, netlist, nominal, voltages["nominal"])

    emit("s21_avg_db", model_avg)
    emit("transistor_s21_avg_db", transistor["s21_avg_db"])
    emit("s21_avg_error_db", error)
    emit("gd_var_ps", figures["gd_var_ps"])
    emit("pulse_gain_db", pulse_gain)
    emit("fidelity", fidelity)
    emit("sideband_dbc", supply_result["sideband_dbc"])
    emit("nf_db_4g", noise_result["nf_db_4g"])
    emit("op1db_dbm", large["op1db_dbm"])

    result = {
        "corner": settings["corner"], "process": settings["process"],
        "vdd": float(settings["vdd"]), "temp": float(settings["temp"]),
        "source": "model, parameters from block simulations of the extracted stages",
        "band": {"s21_avg_db": model_avg, "transistor_s21_avg_db": transistor["s21_avg_db"],
                 "s21_avg_error_db": error,
                 "gd_var_ps": figures["gd_var_ps"],
                 "transistor_gd_var_ps": transistor["gd_var_ps"],
                 "s11_max_db": float(np.max(rf.db(response["s11"])[rf.band_mask(frequency)])),
                 "transistor_s11_max_db": transistor["s11_max_db"]},
        "stages": stage_table(nominal, spot),
        "pulse": {"gain_db": pulse_gain, "fidelity": fidelity},
        "compression": {"pin_dbm": large["pin_dbm"].tolist(), "pout_dbm": large["pout_dbm"].tolist(),
                        "gain_db": large["gain_db"].tolist(), "op1db_dbm": large["op1db_dbm"]},
        "supply": supply_result,
        "noise": {"nf_db_4g": noise_result["nf_db_4g"], "nf_db_max": noise_result["nf_db_max"],
                  "out_nv_rthz_4g": noise_result["onoise_4g_v_rthz"] * 1e9,
                  "resistor_share_4g": noise_result["poly_share_4g"],
                  "transistor_share_4g": noise_result["transistor_share_4g"],
                  "curve_hz": noise_result["freq_hz"].tolist(), "curve_nf_db": noise_result["nf_db"].tolist()},
        "curves": {"freq_hz": frequency.tolist(),
                   "s21_db_model": rf.db(response["s21"]).tolist(),
                   "s21_db_transistor": rf.db(s[:, 1, 0]).tolist(),
                   "gd_ps_model": (rf.group_delay(frequency, response["s21"]) * 1e12).tolist(),
                   "gd_ps_transistor": (rf.group_delay(frequency, s[:, 1, 0]) * 1e12).tolist()},
    }
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
