# ----------------------------------------------------------------------------
# post.py  Figures from the files that each bench writes
# ----------------------------------------------------------------------------
"""Run as `python3 -m ladder_pulse.post BENCH` after the bench's deck.

Reads the run folder named by SIGNOFF_DIR (or the folder given after the
bench name), prints `name = value` lines, and exits non-zero on any input
that is missing or garbled, so that no figure is printed from it.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from ladder_pulse import MeasurementError, bias_wake, compression, detector, loop, pulse, rf, spectrum, touchstone, wake
from ladder_pulse.wave import read_columns, read_settings

ROOT = Path(__file__).resolve().parent.parent
STAGE_CURRENTS = {"stage1_a": 4.5e-3, "stage2_a": 3.5e-3, "stage3_a": 12e-3}
OPERATING_TOLERANCE = 0.3
ASLEEP_STAGE_LIMIT = 1e-6
DETECTOR_CURVE = ROOT / "ladder_pulse" / "data" / "detector_curve.csv"
TEST_CURVE = ROOT / "ladder_pulse" / "data" / "test_curve.csv"
HOLD_RANGE = (0.05, 1.5)
HOLD_OFFSET_LIMIT = 0.01


def emit(name, value):
    print(f"{name} = {value:.6g}")


def available_dbm(source_peak, resistance=50.0):
    """Power that a source of this open-circuit peak voltage gives a matched load."""
    return pulse.dbm(source_peak ** 2 / (8.0 * resistance))


def delivered_dbm(load_peak, resistance=50.0):
    """Power of a sine of this peak voltage across the load."""
    return pulse.dbm(load_peak ** 2 / (2.0 * resistance))


def fundamental_dbm(path, settings):
    """Carrier power at RFOUT over the coherent window that `settings` names."""
    record = read_columns(path, ["time", "v(rfout)"])
    samples = spectrum.uniform(record["time"], record["v(rfout)"], settings["window_start"],
                               settings["window_length"], int(settings["points"]))
    return delivered_dbm(abs(spectrum.tone(samples, settings["window_length"], settings["carrier"])))


# ---------------------------------------------------------------- sp
def sp(folder):
    figures = {}
    for state in ("on", "off"):
        network = touchstone.read_declared(folder, f"band_{state}.s2p")
        figures[state] = rf.band_figures(network.f, network.s)
        name = f"mu_{state}.s2p"
        network = touchstone.read_declared(folder, name)
        inside = (network.f >= rf.MU_RANGE[0] * (1 - 1e-6)) & (network.f <= rf.MU_RANGE[1] * (1 + 1e-6))
        if network.f[0] > rf.MU_RANGE[0] * (1 + 1e-6) or network.f[-1] < rf.MU_RANGE[1] * (1 - 1e-6):
            raise MeasurementError(f"{name} does not span {rf.MU_RANGE[0]:g} to {rf.MU_RANGE[1]:g} Hz")
        figures[state]["mu_min"] = float(np.min(rf.mu_factor(network.s[inside])))

    emit("s21_avg_on_db", figures["on"]["s21_avg_db"])
    emit("s21_avg_off_db", figures["off"]["s21_avg_db"])
    both = (figures["on"], figures["off"])
    emit("s11_max_db", rf.worst([f["s11_max_db"] for f in both], max))
    emit("s22_max_db", rf.worst([f["s22_max_db"] for f in both], max))
    emit("flatness_db", rf.worst([f["flatness_db"] for f in both], max))
    emit("gd_var_ps", rf.worst([f["gd_var_ps"] for f in both], max))
    emit("gd_mean_ps", figures["on"]["gd_mean_ps"])
    emit("mu_min", rf.worst([f["mu_min"] for f in both], min))


# ---------------------------------------------------------------- core
def core(folder, network_file="core.s2p"):
    network = touchstone.read_declared(folder, network_file)
    figures = rf.band_figures(network.f, network.s)
    for name in ("s21_avg_db", "s11_max_db", "s22_max_db", "flatness_db", "gd_var_ps"):
        emit(name, figures[name])


# ---------------------------------------------------------------- macro
def macro(folder):
    core(folder, "macro.s2p")


# ---------------------------------------------------------------- loop
def injection_margins(folder, label):
    """Phase margin, gain margin and peak loop gain from one pair of injection records."""
    voltage = read_columns(folder / f"{label.format('v')}.txt",
                           ["frequency", "re_v_return", "im_v_return", "re_v_forward", "im_v_forward"])
    current = read_columns(folder / f"{label.format('i')}.txt",
                           ["frequency", "re_i_return", "im_i_return", "re_i_forward", "im_i_forward"])
    if len(voltage["frequency"]) != len(current["frequency"]) or \
            not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise MeasurementError(f"{label.format('*')}: the two injections were not run on one grid")
    gain = loop.loop_gain(voltage["re_v_return"] + 1j * voltage["im_v_return"],
                          voltage["re_v_forward"] + 1j * voltage["im_v_forward"],
                          current["re_i_return"] + 1j * current["im_i_return"],
                          current["re_i_forward"] + 1j * current["im_i_forward"])
    return loop.margins(voltage["frequency"], gain)


def loop_bench(folder):
    margins = [injection_margins(folder, f"loop_{{}}_{state}") for state in ("on", "off")]
    emit("phase_margin_deg", rf.worst([m[0] for m in margins], min))
    emit("gain_margin_db", rf.worst([min(m[1], 999.0) for m in margins], min))
    emit("loop_gain_peak_db", rf.worst([m[2] for m in margins], max))


# ---------------------------------------------------------------- copy loop
COPY_LOOP_HOLDS = ("155", "170")


def copy_loop_bench(folder):
    every = []
    for copy in ("1", "3"):
        margins = [injection_margins(folder, f"copy_loop_{{}}_{copy}_{hold}") for hold in COPY_LOOP_HOLDS]
        emit(f"copy{copy}_phase_margin_deg", rf.worst([m[0] for m in margins], min))
        emit(f"copy{copy}_loop_gain_db", rf.worst([m[2] for m in margins], min))
        every += margins
    emit("phase_margin_deg", rf.worst([m[0] for m in every], min))
    emit("gain_margin_db", rf.worst([min(m[1], 999.0) for m in every], min))


# ---------------------------------------------------------------- p1db
def p1db(folder):
    settings = read_settings(folder / "p1db.cfg", ["carrier", "window_start", "window_length", "points", "steps"])
    steps = int(settings["steps"])
    input_dbm, output_dbm = [], []
    for step in range(steps):
        amplitude = settings.get(f"source_{step}")
        if amplitude is None:
            raise MeasurementError(f"p1db.cfg has no source_{step}")
        input_dbm.append(available_dbm(amplitude))
        output_dbm.append(fundamental_dbm(folder / f"p1db_{step}.txt", settings))
    emit("gain_4ghz_db", output_dbm[0] - input_dbm[0])
    emit("op1db_dbm", compression.op1db(input_dbm, output_dbm))


# ---------------------------------------------------------------- ripple
def probe_label(name):
    """v(xdut.xmacro.xs2_g) (or xs2.g in the schematic) is gate2, v(xdut.xmacro.bias3) is bias3."""
    gate = re.search(r"xs(\d)[._]g\)$", name)
    if gate:
        return f"gate{gate.group(1)}"
    bias = re.search(r"bias(\d)\)$", name)
    if bias:
        return f"bias{bias.group(1)}"
    raise MeasurementError(f"no label for the probe {name}")


def check_operating_point(path):
    """Each stage's drain current near its design value, or the run is void."""
    settings = read_settings(path, list(STAGE_CURRENTS))
    for name, design in STAGE_CURRENTS.items():
        if abs(settings[name] - design) > OPERATING_TOLERANCE * design:
            raise MeasurementError(
                f"operating point: {name} is {settings[name] * 1e3:.2f} mA against {design * 1e3:.1f} mA")


def check_asleep(path):
    """Each stage's drain current under 1 uA, or the sleeping state is void."""
    settings = read_settings(path, list(STAGE_CURRENTS))
    for name in STAGE_CURRENTS:
        if abs(settings[name]) > ASLEEP_STAGE_LIMIT:
            raise MeasurementError(
                f"sleeping operating point: {name} is {settings[name] * 1e6:.3g} uA, over "
                f"{ASLEEP_STAGE_LIMIT * 1e6:g} uA")


def ripple(folder):
    check_operating_point(folder / "ripple_op.cfg")
    settings = read_settings(folder / "ripple.cfg", ["carrier", "ripple", "window_start", "window_length", "points"])
    record = read_columns(folder / "ripple.txt", ["time", "v(rfout)"])
    points = int(settings["points"])
    start, length = settings["window_start"], settings["window_length"]
    output = spectrum.uniform(record["time"], record["v(rfout)"], start, length, points)
    lower, upper = spectrum.sidebands_dbc(output, length, settings["carrier"], settings["ripple"])
    emit("sideband_lower_dbc", lower)
    emit("sideband_upper_dbc", upper)
    emit("sideband_max_dbc", rf.worst([lower, upper], max))
    for name in sorted(record):
        if name in ("time", "v(rfout)"):
            continue
        samples = spectrum.uniform(record["time"], record[name], start, length, points)
        label = probe_label(name)
        emit(f"{label}_ripple_mv", 1e3 * abs(spectrum.tone(samples, length, settings["ripple"])))


# ---------------------------------------------------------------- detector
def detector_bench(folder):
    settings = read_settings(folder / "detector.cfg", ["s21_db", "source_peak", "atest_detector", "atest_replica"])
    curve = detector.read_curve(DETECTOR_CURVE)
    difference = settings["atest_detector"] - settings["atest_replica"]
    input_dbm = available_dbm(settings["source_peak"])
    error, reading = detector.gain_error_db(curve, difference, input_dbm, settings["s21_db"])
    emit("difference_mv", difference * 1e3)
    emit("gain_read_db", reading)
    emit("s21_4ghz_db", settings["s21_db"])
    emit("gain_error_db", error)


# ---------------------------------------------------------------- test block
def check_holds(detector, replica):
    """Detector and replica sources inside the follower range and matched
    at the operating point, or the case is void."""
    for name, value in (("detector", detector), ("replica", replica)):
        if not HOLD_RANGE[0] < value < HOLD_RANGE[1]:
            raise MeasurementError(f"operating point: the {name} source is at {value:.3f} V")
    if abs(detector - replica) > HOLD_OFFSET_LIMIT:
        raise MeasurementError(
            f"operating point: detector and replica differ by {1e3 * (detector - replica):.1f} mV")


def reading_errors(settings):
    """Error of each case's SENSE reading through the test curve, in dB."""
    curve = detector.read_curve(TEST_CURVE, detector.TEST_CURVE_COLUMNS)
    cases = int(settings["cases"])
    if cases < 1:
        raise MeasurementError("the bench ran no case")
    errors = []
    for case in range(cases):
        names = [f"{name}_{case}" for name in ("dc", "amplitude", "op_detector", "op_replica", "detector", "replica")]
        missing = [name for name in names if name not in settings]
        if missing:
            raise MeasurementError(f"test.cfg has no {', '.join(missing)}")
        level, amplitude, op_detector, op_replica, reading_detector, reading_replica = (settings[name] for name in names)
        check_holds(op_detector, op_replica)
        if not (0 < reading_detector < 1.8 and 0 < reading_replica < 1.8):
            raise MeasurementError(f"case {case}: an ATEST measure did not run")
        error, _ = detector.sense_error_db(curve, reading_detector - reading_replica, amplitude)
        errors.append((level, amplitude, reading_detector - reading_replica, error))
    return errors


def test_bench(folder):
    settings = read_settings(folder / "test.cfg", ["carrier", "cases"])
    errors = reading_errors(settings)
    for case, (level, amplitude, difference, error) in enumerate(errors):
        emit(f"case{case}_difference_mv", difference * 1e3)
        emit(f"case{case}_error_db", error)
    emit("reading_error_db", rf.worst([abs(error[3]) for error in errors], max))


# ---------------------------------------------------------------- copy
def copy_errors(settings):
    """Error of each current copy at ATEST against 1/100 of its stage's drain current."""
    errors = {}
    for copy in ("copy1", "copy3"):
        expected = settings[f"{copy}_expected"]
        if expected <= 0:
            raise MeasurementError(f"{copy}: the stage carries no current")
        for level in ("low", "high"):
            errors[f"{copy}_{level}_error_pct"] = 100.0 * (settings[f"{copy}_{level}"] - expected) / expected
    return errors


def copy_bench(folder):
    settings = read_settings(folder / "copy.cfg", [
        "copy1_expected", "copy1_low", "copy1_high", "copy3_expected", "copy3_low", "copy3_high"])
    errors = copy_errors(settings)
    for name, value in errors.items():
        emit(name, value)
    emit("copy_error_pct", rf.worst([abs(value) for value in errors.values()], max))


# ---------------------------------------------------------------- main
def main_bench(folder):
    settings = read_settings(folder / "main.cfg", [
        "pulse_start", "pulse_stop", "quiet_start", "quiet_stop", "step"])
    record = read_columns(folder / "main.txt", ["time", "v(source)", "v(rfout)"])
    figures = pulse.pulse_figures(
        record["time"], record["v(source)"], record["v(rfout)"],
        (settings["pulse_start"], settings["pulse_stop"]),
        (settings["quiet_start"], settings["quiet_stop"]), settings["step"])
    emit("quiet_out_dbm", figures["quiet_out_dbm"])
    emit("fidelity", figures["fidelity"])
    emit("pulse_gain_db", figures["pulse_gain_db"])


# ---------------------------------------------------------------- wake
def wake_bench(folder):
    check_operating_point(folder / "wake_reference_op.cfg")
    check_asleep(folder / "wake_op.cfg")
    settings = read_settings(folder / "wake.cfg", ["carrier", "vdd"])
    reference = read_columns(folder / "wake_reference.txt", wake.COLUMNS)
    record = read_columns(folder / "wake.txt", wake.COLUMNS)
    figures = wake.wake_figures(reference, record, settings["carrier"], settings["vdd"])
    for name, value in figures.items():
        emit(name, value)


# ---------------------------------------------------------------- bias
def bias_bench(folder):
    settings = read_settings(folder / "bias.cfg", ["vdd"])
    supply = read_settings(folder / "bias_supply.cfg", [
        f"{end}_stage{stage}_a" for end in ("low", "high") for stage in (1, 2, 3)])
    reference = read_columns(folder / "bias_reference.txt", bias_wake.COLUMNS)
    record = read_columns(folder / "bias_wake.txt", bias_wake.COLUMNS)
    figures = bias_wake.wake_figures(reference, record, settings["vdd"])
    figures.update(bias_wake.supply_change(supply))
    for name, value in figures.items():
        emit(name, value)


BENCHES = {"sp": sp, "core": core, "macro": macro, "loop": loop_bench, "p1db": p1db, "ripple": ripple,
           "detector": detector_bench, "test": test_bench, "copy": copy_bench, "copy_loop": copy_loop_bench,
           "main": main_bench, "wake": wake_bench, "bias": bias_bench}


def run(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m ladder_pulse.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"post: no run folder ({folder})", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](folder)
    except (MeasurementError, OSError) as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
