# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Run as `python3 -m ladder_pulse.plots SPEC_FOLDER OUTPUT_FOLDER`.

SPEC_FOLDER is the spec folder of a sign-off run, holding BENCH/CORNER run
folders. Every curve is of the extracted stages, with lp_bias, lp_test and
the decoder as schematic.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from ladder_pulse import rf, touchstone, wake  # noqa: E402
from ladder_pulse.wave import read_columns, read_settings  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def band_network(spec, corner):
    return touchstone.read_declared(spec / "sp" / corner, "band_on.s2p")


def finish(figure, axes, title, path):
    for axis in axes:
        axis.grid(True)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def s_parameters(spec, output):
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        network = band_network(spec, corner)
        gain.plot(network.f / 1e9, rf.db(network.s[:, 1, 0]), label=corner)
        match.plot(network.f / 1e9, rf.db(network.s[:, 0, 0]), label=f"S11 {corner}")
        match.plot(network.f / 1e9, rf.db(network.s[:, 1, 1]), "--", label=f"S22 {corner}")
    for axis in (gain, match):
        axis.axvspan(3.1, 4.8, color="0.92")
    gain.set_ylabel("S21 (dB)")
    gain.axhline(8, color="k", linewidth=0.8)
    gain.legend(fontsize=8)
    match.set_ylabel("S11, S22 (dB)")
    match.axhline(-7, color="k", linewidth=0.8)
    match.set_xlabel("Frequency (GHz)")
    match.legend(fontsize=6, ncol=2)
    finish(figure, (gain, match), "S-parameters, TEST_EN high, extracted stages", output / "s_parameters.png")


def group_delay(spec, output):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        network = band_network(spec, corner)
        delay = rf.group_delay(network.f, network.s[:, 1, 0]) * 1e12
        axis.plot(network.f / 1e9, delay, label=corner)
    axis.axvspan(3.1, 4.8, color="0.92")
    axis.set_xlim(2, 6)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Group delay (ps)")
    axis.legend(fontsize=8)
    finish(figure, (axis,), "Group delay of S21, extracted stages", output / "group_delay.png")


def pulse(spec, output):
    record = read_columns(spec / "main" / "tt" / "main.txt", ["time", "v(source)", "v(rfout)"])
    inside = (record["time"] > 1.277e-6) & (record["time"] < 1.285e-6)
    time = (record["time"][inside] - 1.28e-6) * 1e9
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(time, record["v(source)"][inside] * 1e3 / 2, label="input (source / 2)")
    axis.plot(time, record["v(rfout)"][inside] * 1e3, label="RFOUT")
    axis.set_xlim(-1.5, 2.0)
    axis.set_xlabel("Time from pulse centre (ns)")
    axis.set_ylabel("Voltage (mV)")
    axis.legend(fontsize=8)
    finish(figure, (axis,), "Gaussian pulse at 3.95 GHz, tt, extracted stages (main bench)", output / "pulse.png")


def wake_up(spec, output):
    figure, (level, supply) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        folder = spec / "wake" / corner
        settings = read_settings(folder / "wake.cfg", ["carrier", "vdd"])
        reference = read_columns(folder / "wake_reference.txt", wake.COLUMNS)
        record = read_columns(folder / "wake.txt", wake.COLUMNS)
        trace = wake.traces(reference, record, settings["carrier"], settings["vdd"])
        figures = wake.figures(trace)

        time = (trace.centres - trace.edge) * 1e9
        label = f"{corner}, {figures['wake_time_ns']:.0f} ns"
        level.plot(time, 20 * np.log10(np.maximum(trace.amplitude, 1e-30) / trace.settled), label=label)
        supply.plot(time, trace.supply * 1e3, label=corner)
    level.axhspan(-wake.BAND_DB, wake.BAND_DB, color="0.85")
    level.axvline(1000, color="k", linewidth=0.8)
    level.set_ylim(-30, 3)
    level.set_ylabel("RFOUT at 4 GHz (dB re settled)")
    level.legend(fontsize=8, loc="lower right")
    supply.set_xlim(-20, None)
    supply.set_xlabel("Time from PD falling (ns)")
    supply.set_ylabel("VDD current (mA)")
    supply.legend(fontsize=8)
    finish(figure, (level, supply), "Wake-up at 4 GHz, -20 dBm in, extracted stages (wake bench)",
           output / "wake.png")


PLOTS = {"s_parameters": s_parameters, "group_delay": group_delay, "pulse": pulse, "wake": wake_up}

if __name__ == "__main__":
    if len(sys.argv) < 3 or any(name not in PLOTS for name in sys.argv[3:]):
        sys.exit(f"usage: python3 -m ladder_pulse.plots SPEC_FOLDER OUTPUT_FOLDER [{' '.join(PLOTS)}]")
    spec, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[3:] or PLOTS:
        PLOTS[name](spec, output)
