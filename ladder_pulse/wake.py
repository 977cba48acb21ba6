# ----------------------------------------------------------------------------
# wake.py  Wake-up time from the carrier amplitude at RFOUT
# ----------------------------------------------------------------------------
"""The record is resampled at t_n = t_0 + n T with T = 1 / (P f), P points to
a period of the carrier f. Each window of N = M P points (M whole periods)
gives the carrier's complex amplitude, stamped at the window's centre:

    c_k = (2 / N) sum_{n=k}^{k+N-1} x_n exp(-j 2 pi f t_n),   a_k = |c_k|

Harmonics of f and a constant fall on the window's nulls. The settled
amplitude A is the mean of a over the end of the reference run (PD low
throughout), which must not drift. With t_pd the time at which PD falls
through VDD/2 at the pin, and t_last the last time at which
|20 log10(a / A)| exceeds the band, the wake-up time is

    t_wake = t_last - t_pd

and the record must stay inside the band for a settled stretch after t_last.
"""

from dataclasses import dataclass

import numpy as np

from ladder_pulse import MeasurementError, spectrum
from ladder_pulse.pulse import dbm

COLUMNS = ["time", "v(pd)", "v(rfout)", "v(iref)", "vdd#branch"]
BAND_DB = 1.0
PERIODS = 4
POINTS_PER_PERIOD = 32
REFERENCE_STRETCH = 100e-9
DRIFT_DB = 0.1
SETTLED_STRETCH = 200e-9
ASLEEP_STRETCH = 10e-9
LOAD = 50.0


# ---------------------------------------------------------------- sliding bins
def sliding_bins(time, values, carrier, periods=PERIODS, points=POINTS_PER_PERIOD):
    """Window centres, the mean and the complex carrier amplitude of each window."""
    if carrier <= 0 or periods < 1 or points < 3:
        raise MeasurementError("the carrier, the window or the sample rate is out of range")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time[[0, -1]])):
        raise MeasurementError("the time column is empty or its ends are not finite")

    step = 1.0 / (carrier * points)
    width = periods * points
    count = int(np.floor((time[-1] - time[0]) / step * (1 + 1e-12)))
    if count < width:
        raise MeasurementError(f"the record is shorter than one window of {periods} carrier periods")
    samples = spectrum.uniform(time, values, time[0], count * step, count)
    grid = time[0] + step * np.arange(count)

    def window_sums(series):
        running = np.concatenate([[0], np.cumsum(series)])
        return running[width:] - running[:-width]

    rotation = np.exp(-2j * np.pi * carrier * grid)
    centres = grid[: count - width + 1] + 0.5 * (width - 1) * step
    mean = window_sums(samples) / width
    amplitude = 2.0 * window_sums(samples * rotation) / width
    return centres, mean, amplitude


def stretch_mean(centres, values, start, stop, name):
    """Mean of the windows centred from `start` to `stop`; an empty stretch fails."""
    inside = (centres >= start) & (centres <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{name}: no windows from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.mean(values[inside]))


# ---------------------------------------------------------------- reference
def settled_amplitude(centres, amplitude, stretch=REFERENCE_STRETCH, drift_db=DRIFT_DB):
    """Mean amplitude over the last `stretch` of the reference, and its spread in dB."""
    amplitude = np.abs(amplitude)
    if centres[-1] - centres[0] < stretch:
        raise MeasurementError(f"the reference is shorter than its settled stretch of {stretch * 1e9:g} ns")
    inside = centres >= centres[-1] - stretch
    if np.min(amplitude[inside]) <= 0:
        raise MeasurementError("the reference has no carrier at RFOUT")
    levels = 20.0 * np.log10(amplitude[inside])
    spread = float(np.max(levels) - np.min(levels))
    if spread > drift_db:
        raise MeasurementError(
            f"the reference amplitude moves {spread:.3f} dB over its last {stretch * 1e9:g} ns: it still drifts")
    return float(np.mean(amplitude[inside])), spread


# ---------------------------------------------------------------- PD edge
def single_edge(time, signal, vdd, name, rising):
    """Time at which a logic signal crosses VDD/2 in the one direction given; it must cross once."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    level = 0.5 * vdd
    high = signal > level
    changes = np.flatnonzero(high[1:] != high[:-1])
    if len(changes) == 0:
        raise MeasurementError(f"{name} does not cross VDD/2")
    if len(changes) > 1:
        raise MeasurementError(f"{name} crosses VDD/2 {len(changes)} times, not once")
    index = changes[0]
    if high[index] == rising:
        wrong, right = ("falls", "rising") if rising else ("rises", "falling")
        raise MeasurementError(f"{name} {wrong} through VDD/2 instead of {right}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def falling_edge(time, pd, vdd):
    """Time at which PD falls through VDD/2; the record must hold that one edge alone."""
    return single_edge(time, pd, vdd, "PD", rising=False)


# ---------------------------------------------------------------- wake-up
def last_excursion(times, deviation, band, what, unit):
    """Last time at which a deviation from the settled value lies outside +/- band, interpolated."""
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) == 0:
        raise MeasurementError(f"the {what} never leaves the band: the record holds no wake-up")
    index = outside[-1]
    if index == len(deviation) - 1:
        raise MeasurementError(
            f"the {what} ends {deviation[-1]:+.2f} {unit} from the settled value: it never settles")
    edge = band if deviation[index] > 0 else -band
    fraction = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def last_outside(centres, amplitude, settled, band_db=BAND_DB):
    """Last time at which the amplitude lies outside the band."""
    levels = 20.0 * np.log10(np.maximum(np.abs(amplitude), 1e-30) / settled)
    return last_excursion(np.asarray(centres, dtype=float), levels, band_db, "amplitude", "dB")


@dataclass
class Traces:
    """The reference's settled amplitude and the wake-up record on carrier windows."""
    carrier: float
    settled: float
    drift: float
    edge: float
    centres: np.ndarray
    amplitude: np.ndarray
    supply: np.ndarray
    iref: np.ndarray


def traces(reference, record, carrier, vdd):
    """Traces of the reference and wake-up records, each with the COLUMNS that tb/wake.sp writes."""
    if np.max(reference["v(pd)"]) >= 0.5 * vdd:
        raise MeasurementError("PD does not stay low in the reference run")
    centres, _, phasor = sliding_bins(reference["time"], reference["v(rfout)"], carrier)
    settled, drift = settled_amplitude(centres, np.abs(phasor))

    edge = falling_edge(record["time"], record["v(pd)"], vdd)
    centres, _, phasor = sliding_bins(record["time"], record["v(rfout)"], carrier)
    _, supply, _ = sliding_bins(record["time"], -record["vdd#branch"], carrier)
    _, iref, _ = sliding_bins(record["time"], record["v(iref)"], carrier)
    return Traces(carrier, settled, drift, edge, centres, np.abs(phasor), supply, iref)


def wake_figures(reference, record, carrier, vdd, band_db=BAND_DB, settled_stretch=SETTLED_STRETCH):
    """Figures of the wake bench from the reference and wake-up records."""
    return figures(traces(reference, record, carrier, vdd), band_db, settled_stretch)


def figures(trace, band_db=BAND_DB, settled_stretch=SETTLED_STRETCH):
    """Wake-up time, levels asleep and awake, and the supply step, from the traces."""
    settled, edge, centres, amplitude = trace.settled, trace.edge, trace.centres, trace.amplitude
    supply, iref = trace.supply, trace.iref
    half_window = 0.5 * PERIODS / trace.carrier
    asleep_start, asleep_stop = edge - half_window - ASLEEP_STRETCH, edge - half_window
    asleep = stretch_mean(centres, amplitude, asleep_start, asleep_stop, "asleep")
    if 20.0 * np.log10(max(asleep, 1e-30) / settled) > -band_db:
        raise MeasurementError("the amplitude before PD falls lies within the band: the IP was not asleep")

    last = last_outside(centres, amplitude, settled, band_db)
    if last < edge:
        raise MeasurementError("the amplitude settles before PD falls")
    stretch = centres[-1] - last
    if stretch < settled_stretch:
        raise MeasurementError(
            f"the amplitude stays in the band for only {stretch * 1e9:.0f} ns at the end of the record, "
            f"under {settled_stretch * 1e9:g} ns")

    # supply current and IREF pin, asleep and over the settled stretch
    awake_start, awake_stop = centres[-1] - settled_stretch, centres[-1]
    supply_asleep = stretch_mean(centres, supply, asleep_start, asleep_stop, "supply asleep")
    supply_awake = stretch_mean(centres, supply, awake_start, awake_stop, "supply awake")
    step = supply_awake - supply_asleep
    if step <= 0:
        raise MeasurementError("the supply current does not step up at wake-up")
    rising = np.flatnonzero((centres > edge) & (supply >= supply_asleep + 0.9 * step))
    if len(rising) == 0:
        raise MeasurementError("the supply current never reaches 90 % of its step")

    return {
        "wake_time_ns": (last - edge) * 1e9,
        "settled_dbm": dbm(settled ** 2 / (2.0 * LOAD)),
        "asleep_dbm": dbm(asleep ** 2 / (2.0 * LOAD)),
        "reference_drift_db": trace.drift,
        "settled_stretch_ns": stretch * 1e9,
        "pd_fall_ns": edge * 1e9,
        "iref_asleep_v": stretch_mean(centres, iref, asleep_start, asleep_stop, "IREF asleep"),
        "iref_awake_v": stretch_mean(centres, iref, awake_start, awake_stop, "IREF awake"),
        "supply_asleep_ua": supply_asleep * 1e6,
        "supply_awake_ma": supply_awake * 1e3,
        "supply_step_ma": step * 1e3,
        "supply_rise_ns": (centres[rising[0]] - edge) * 1e9,
    }
