# ----------------------------------------------------------------------------
# test_spectrum.py  Coherent tones and supply sidebands
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, spectrum

CARRIER = 4e9
RIPPLE = 20e6
LENGTH = 100e-9
POINTS = 20000


def record(index, upper_extra=0.0, lower_extra=0.0, amplitude=0.3):
    time = np.arange(POINTS) * LENGTH / POINTS
    carrier = np.cos(2 * np.pi * CARRIER * time)
    envelope = amplitude * (1 + index * np.cos(2 * np.pi * RIPPLE * time))
    extra = (upper_extra * np.cos(2 * np.pi * (CARRIER + RIPPLE) * time)
             + lower_extra * np.cos(2 * np.pi * (CARRIER - RIPPLE) * time))
    return time, envelope * carrier + amplitude * extra


def test_tone_amplitude():
    time, values = record(0.0, amplitude=0.25)
    assert abs(spectrum.tone(values, LENGTH, CARRIER)) == pytest.approx(0.25, rel=1e-6)


def test_known_am_index():
    # index 0.063 puts each sideband at 20 log10(0.063 / 2) = -30.0 dBc
    time, values = record(0.063)
    lower, upper = spectrum.sidebands_dbc(values, LENGTH, CARRIER, RIPPLE)
    assert lower == pytest.approx(20 * np.log10(0.0315), abs=0.01)
    assert upper == pytest.approx(20 * np.log10(0.0315), abs=0.01)


@pytest.mark.parametrize("upper_extra, lower_extra, worse", [(0.02, 0.0, "upper"), (0.0, 0.02, "lower")])
def test_unequal_sidebands_in_both_orders(upper_extra, lower_extra, worse):
    time, values = record(0.02, upper_extra, lower_extra)
    lower, upper = spectrum.sidebands_dbc(values, LENGTH, CARRIER, RIPPLE)
    assert (upper > lower) == (worse == "upper")
    assert max(lower, upper) == pytest.approx(20 * np.log10(0.01 + 0.02), abs=0.01)


def test_resampled_window_matches():
    time = np.sort(np.concatenate([np.linspace(0, 120e-9, 50001), [33.3001e-9]]))
    values = 0.1 * np.cos(2 * np.pi * CARRIER * time)
    samples = spectrum.uniform(time, values, 10e-9, LENGTH, POINTS)
    assert abs(spectrum.tone(samples, LENGTH, CARRIER)) == pytest.approx(0.1, rel=2e-3)


def test_incoherent_tone_fails():
    time, values = record(0.0)
    with pytest.raises(MeasurementError):
        spectrum.tone(values, LENGTH, 4.005e9)


def test_window_outside_run_fails():
    time, values = record(0.0)
    with pytest.raises(MeasurementError):
        spectrum.uniform(time, values, 10e-9, LENGTH, POINTS)


def test_garbled_samples_fail():
    time, values = record(0.0)
    values[5] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.uniform(time, values, 0.0, LENGTH / 2, POINTS)
    with pytest.raises(MeasurementError):
        spectrum.uniform(time[:-1], values, 0.0, LENGTH / 2, POINTS)
