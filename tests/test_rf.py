# ----------------------------------------------------------------------------
# test_rf.py  Stability factor and worst-case picks
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, rf


def matrix(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_mu_of_matched_unilateral_is_one_over_s22():
    # S11 = S12 = 0 gives mu = 1 / |S22|
    assert rf.mu_factor(matrix(0, 0, 3.0, 0.5))[0] == pytest.approx(2.0)


def test_mu_of_a_known_bilateral_case():
    s11, s12, s21, s22 = 0.3, 0.1, 2.0, 0.4
    delta = s11 * s22 - s12 * s21
    expected = (1 - s11 ** 2) / (abs(s22 - delta * s11) + abs(s12 * s21))
    assert rf.mu_factor(matrix(s11, s12, s21, s22))[0] == pytest.approx(expected)
    assert expected < 1.5


def test_mu_below_one_when_reflection_gain():
    assert rf.mu_factor(matrix(0, 0, 3.0, 1.2))[0] < 1.0


@pytest.mark.parametrize("values", [[-9.0, -6.5], [-6.5, -9.0]])
def test_worst_max_in_both_orders(values):
    assert rf.worst(values, max) == -6.5


@pytest.mark.parametrize("values", [[1.8, 0.9], [0.9, 1.8]])
def test_worst_min_in_both_orders(values):
    assert rf.worst(values, min) == 0.9


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        rf.worst([], max)
    with pytest.raises(MeasurementError):
        rf.worst([1.0, float("nan")], max)


def test_band_average_is_of_db_values():
    frequency = np.linspace(1e9, 8e9, 701)
    s = np.full((701, 2, 2), 0.01, dtype=complex)
    s[:, 1, 0] = np.where(frequency < 3.95e9, 2.0, 4.0)
    figures = rf.band_figures(frequency, s)
    inside = (frequency >= 3.1e9) & (frequency <= 4.8e9)
    expected = np.mean(np.where(frequency[inside] < 3.95e9, 20 * np.log10(2), 20 * np.log10(4)))
    assert figures["s21_avg_db"] == pytest.approx(expected, abs=1e-9)
    assert figures["flatness_db"] == pytest.approx(20 * np.log10(2), abs=1e-9)
