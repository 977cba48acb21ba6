# ----------------------------------------------------------------------------
# test_loop.py  Double-injection loop gain and margins
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, loop

FREQUENCY = np.logspace(7, 11, 2001)


def forward_gain(frequency, dc=20.0, poles=(1e9, 3e9, 2e10)):
    s = 1j * frequency
    gain = dc * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / pole)
    return gain


def injections(h, z_forward, z_return):
    """Records of both injections at a break with source impedance z_return."""
    # voltage injection: v_forward - v_return = 1, one current through the break
    v_forward = 1.0 / (1.0 - (-h * z_forward - z_return) / z_forward)
    v_return = v_forward - 1.0
    # current injection of 1 A into the joined node
    v = 1.0 / (1.0 / z_forward + (1.0 + h) / z_return)
    i_return = (-h * v - v) / z_return
    i_forward = v / z_forward
    return v_return, v_forward, i_return, i_forward


def test_loop_gain_with_loading_at_the_break():
    h = forward_gain(FREQUENCY)
    z_forward = 400.0 + 1.0 / (2j * np.pi * FREQUENCY * 0.4e-12)
    z_return = 100.0 + 0j * FREQUENCY
    expected = h * z_forward / (z_forward + z_return)
    gain = loop.loop_gain(*injections(h, z_forward, z_return))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_margins_of_a_known_loop():
    gain = forward_gain(FREQUENCY)
    fine = np.logspace(7, 11, 400001)
    fine_gain = forward_gain(fine)
    crossing = np.argmin(np.abs(np.abs(fine_gain) - 1))
    expected = 180 + np.degrees(np.angle(fine_gain[crossing]))
    phase_margin, gain_margin, peak = loop.margins(FREQUENCY, gain)
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert peak == pytest.approx(20 * np.log10(20), abs=0.01)
    flipped = np.abs(np.angle(-fine_gain))
    at_180 = np.argmin(flipped[fine > 1e9])
    assert gain_margin == pytest.approx(-20 * np.log10(np.abs(fine_gain[fine > 1e9][at_180])), abs=0.05)


def test_swapped_probe_sides_give_another_loop_gain():
    h = forward_gain(FREQUENCY)
    z_forward = 400.0 + 0j * h
    z_return = 100.0 + 0j * h
    v_return, v_forward, i_return, i_forward = injections(h, z_forward, z_return)
    swapped = loop.loop_gain(v_forward, v_return, i_forward, i_return)
    assert not np.allclose(swapped, h * z_forward / (z_forward + z_return), rtol=0.1)


def test_more_lag_gives_less_margin():
    slow, _, _ = loop.margins(FREQUENCY, forward_gain(FREQUENCY, poles=(1e9, 3e9)))
    fast, _, _ = loop.margins(FREQUENCY, forward_gain(FREQUENCY, poles=(1e9, 3e9, 5e9)))
    assert fast < slow - 10


def test_small_loop_has_no_crossing():
    phase_margin, gain_margin, peak = loop.margins(FREQUENCY, forward_gain(FREQUENCY, dc=0.5))
    assert phase_margin == loop.NO_CROSSING_DEG
    assert peak == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert gain_margin > 6


def test_garbled_records_fail():
    h = forward_gain(FREQUENCY)
    records = list(injections(h, 400.0 + 0j * h, 100.0 + 0j * h))
    with pytest.raises(MeasurementError):
        loop.loop_gain(records[0][:-1], *records[1:])
    gain = forward_gain(FREQUENCY)
    gain[10] = np.nan
    with pytest.raises(MeasurementError):
        loop.margins(FREQUENCY, gain)
