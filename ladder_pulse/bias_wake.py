# ----------------------------------------------------------------------------
# bias_wake.py  Wake-up time of the stage currents from the bias block
# ----------------------------------------------------------------------------
"""With I_k(t) the drain current of stage k, S_k its settled value (the mean
over the last stretch of the reference run, awake throughout, which must not
drift) and t_a the time at which AWAKE rises through VDD/2, the wake-up time
is

    t_wake = max_k t_last,k - t_a

where t_last,k is the last time at which |I_k / S_k - 1| exceeds the band.
Each current must then stay inside its band for a settled stretch up to the
end of the record.
"""

import numpy as np

from ladder_pulse import MeasurementError
from ladder_pulse.wake import last_excursion, single_edge

STAGES = ("i(vd1)", "i(vd2)", "i(vd3)")
COLUMNS = ["time", "v(awake)", *STAGES]
BAND = 0.05
REFERENCE_STRETCH = 200e-9
DRIFT = 0.005
SETTLED_STRETCH = 200e-9


# ---------------------------------------------------------------- AWAKE edge
def rising_edge(time, signal, vdd):
    """Time at which AWAKE rises through VDD/2; it must cross that once."""
    return single_edge(time, signal, vdd, "AWAKE", rising=True)


# ---------------------------------------------------------------- reference
def settled_value(time, current, stretch=REFERENCE_STRETCH, drift=DRIFT):
    """Mean of the current over the last stretch of the reference run."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if time[-1] - time[0] < stretch:
        raise MeasurementError(f"the reference is shorter than its settled stretch of {stretch * 1e9:g} ns")
    inside = time >= time[-1] - stretch
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the reference has fewer than two points in its settled stretch")
    mean = float(np.mean(current[inside]))
    if mean <= 0:
        raise MeasurementError("the reference carries no drain current")
    spread = float((np.max(current[inside]) - np.min(current[inside])) / mean)
    if spread > drift:
        raise MeasurementError(
            f"the reference moves {100 * spread:.3f} % over its last {stretch * 1e9:g} ns: it still drifts")
    return mean


# ---------------------------------------------------------------- wake-up
def last_outside(time, current, settled, band=BAND, settled_stretch=SETTLED_STRETCH):
    """Last time at which the current lies outside the band about its settled value."""
    time = np.asarray(time, dtype=float)
    error = 100.0 * (np.abs(np.asarray(current, dtype=float)) / settled - 1.0)
    last = last_excursion(time, error, 100.0 * band, "current", "%")
    if time[-1] - last < settled_stretch:
        raise MeasurementError(
            f"the current stays in its band for only {(time[-1] - last) * 1e9:.0f} ns at the end of the record, "
            f"under {settled_stretch * 1e9:g} ns")
    return last


def wake_figures(reference, record, vdd, band=BAND):
    """Wake-up time and each stage's settle time, from the two records of tb/bias.sp."""
    if np.min(reference["v(awake)"]) < 0.5 * vdd:
        raise MeasurementError("AWAKE does not stay high in the reference run")
    edge = rising_edge(record["time"], record["v(awake)"], vdd)
    before = record["time"] < edge
    figures = {"awake_rise_ns": edge * 1e9}
    lasts = []
    for stage, name in enumerate(STAGES, 1):
        settled = settled_value(reference["time"], reference[name])
        asleep = np.abs(record[name][before])
        if len(asleep) == 0 or np.max(asleep) > band * settled:
            raise MeasurementError(f"stage {stage} carries current before AWAKE rises: the block was not asleep")
        last = last_outside(record["time"], record[name], settled, band)
        if last < edge:
            raise MeasurementError(f"stage {stage} settles before AWAKE rises")
        figures[f"stage{stage}_settled_ma"] = settled * 1e3
        figures[f"stage{stage}_wake_ns"] = (last - edge) * 1e9
        lasts.append(last)
    figures["wake_time_ns"] = (max(lasts) - edge) * 1e9
    return figures


# ---------------------------------------------------------------- supply
def supply_change(settings):
    """Change of each drain current from VDD 1.71 to 1.89 V, in percent of the low value."""
    figures = {}
    for stage in (1, 2, 3):
        low = settings[f"low_stage{stage}_a"]
        high = settings[f"high_stage{stage}_a"]
        if low <= 0 or high <= 0:
            raise MeasurementError(f"stage {stage} carries no drain current at one end of the supply range")
        figures[f"stage{stage}_supply_pct"] = 100.0 * (high - low) / low
    figures["supply_change_pct"] = max(abs(value) for value in figures.values())
    return figures
