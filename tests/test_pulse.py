# ----------------------------------------------------------------------------
# test_pulse.py  Pulse gain, fidelity and quiet output
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, pulse

STEP = 2e-12
TIME = np.arange(0, 20e-9, STEP)
CENTRE = 12e-9
QUIET = (2e-9, 8e-9)
WINDOW = (9e-9, 17e-9)


def gaussian(delay=0.0):
    t = TIME - CENTRE - delay
    return 0.2 * np.exp(-(t / 0.35e-9) ** 2) * np.cos(2 * np.pi * 3.95e9 * t)


def test_known_pulse_gain():
    # output 1.5 times the open-circuit source voltage: 4 * 1.5^2, 9.54 dB
    figures = pulse.pulse_figures(TIME, gaussian(), 1.5 * gaussian(0.3e-9), WINDOW, QUIET, STEP)
    assert figures["pulse_gain_db"] == pytest.approx(10 * np.log10(4 * 1.5 ** 2), abs=0.01)
    assert figures["fidelity"] == pytest.approx(1.0, abs=1e-3)


def test_distorted_pulse_has_lower_fidelity():
    # two equal copies 1.5 ns apart correlate with either copy at 1/sqrt(2)
    distorted = gaussian(0.3e-9) + gaussian(1.8e-9)
    figures = pulse.pulse_figures(TIME, gaussian(), distorted, WINDOW, QUIET, STEP)
    assert figures["fidelity"] == pytest.approx(1 / np.sqrt(2), abs=0.01)


def test_quiet_energy_is_taken_off():
    hum = 1e-4 * np.cos(2 * np.pi * 9e9 * TIME)  # -70 dBm into 50 ohm
    figures = pulse.pulse_figures(TIME, gaussian(), 1.5 * gaussian(0.3e-9) + hum, WINDOW, QUIET, STEP)
    assert figures["quiet_out_dbm"] == pytest.approx(-70.0, abs=0.1)
    assert figures["pulse_gain_db"] == pytest.approx(10 * np.log10(4 * 1.5 ** 2), abs=0.01)


def test_oscillation_fails():
    oscillation = 0.1 * np.cos(2 * np.pi * 9e9 * TIME)  # -10 dBm
    with pytest.raises(MeasurementError):
        pulse.pulse_figures(TIME, gaussian(), 1.5 * gaussian(0.3e-9) + oscillation, WINDOW, QUIET, STEP)


def test_missing_pulse_fails():
    with pytest.raises(MeasurementError):
        pulse.pulse_figures(TIME, np.zeros_like(TIME), gaussian(), WINDOW, QUIET, STEP)
    with pytest.raises(MeasurementError):
        pulse.pulse_figures(TIME, gaussian(), np.zeros_like(TIME), WINDOW, QUIET, STEP)


def test_window_outside_record_fails():
    with pytest.raises(MeasurementError):
        pulse.pulse_figures(TIME, gaussian(), gaussian(), (15e-9, 25e-9), QUIET, STEP)
