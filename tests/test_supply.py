# ----------------------------------------------------------------------------
# test_supply.py  Gain coefficients and ripple sidebands
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from ladder_pulse import MeasurementError, model_bench, supply

A = np.array([1.8 + 0.26j, 0.80 + 0.17j, 0.80 - 0.08j])
B = np.array([0.13 + 0.02j, 0.12 - 0.07j, 0.13 - 0.01j])
MOVES = [[(0.012, 0.047), (0.020, 0.051), (0.009, 0.044)],
         [(0.015, -0.020), (0.011, -0.016), (0.018, -0.025)]]

# one stage whose a and b differ in phase, so the two sidebands differ
STAGE_A, STAGE_B = A[1], B[1]
GATE, DRAIN = 0.1 + 0.1j, 0.6 - 0.5j


def log_gain(a, b, moves):
    return [a[k] * gate + b[k] * drain for k, (gate, drain) in enumerate(moves)]


# ---------------------------------------------------------------- coefficients

def test_coefficients_from_two_steps():
    steps = [log_gain(A, B, moves) for moves in MOVES]
    a, b = supply.coefficients(steps, MOVES)
    assert a == pytest.approx(A, rel=1e-12)
    assert b == pytest.approx(B, rel=1e-12)


def test_steps_moving_gate_and_drain_alike_fail():
    moves = [MOVES[0], [(2 * gate, 2 * drain) for gate, drain in MOVES[0]]]
    with pytest.raises(MeasurementError, match="alike"):
        supply.coefficients([log_gain(A, B, step) for step in moves], moves)


def test_one_step_fails():
    with pytest.raises(MeasurementError, match="two bias steps"):
        supply.coefficients([log_gain(A, B, MOVES[0])], MOVES[:1])


# ---------------------------------------------------------------- sidebands

def test_sidebands_of_one_stage():
    ripple = 0.05
    upper, lower = supply.sidebands(A[1:2], B[1:2], [[GATE]], [[DRAIN]], ripple)
    assert upper[0] == pytest.approx(ripple / 2 * abs(STAGE_A * GATE + STAGE_B * DRAIN), rel=1e-12)
    assert lower[0] == pytest.approx(ripple / 2 * abs(STAGE_A * np.conj(GATE) + STAGE_B * np.conj(DRAIN)), rel=1e-12)
    assert lower[0] > 1.5 * upper[0]

    upper_swapped, lower_swapped = supply.sidebands(A[1:2], B[1:2], [[np.conj(GATE)]], [[np.conj(DRAIN)]], ripple)
    assert upper_swapped[0] == pytest.approx(lower[0], rel=1e-12)
    assert lower_swapped[0] == pytest.approx(upper[0], rel=1e-12)


def test_sidebands_match_the_spectrum_of_the_modulated_gain():
    # exp(a vg + b vd) over one ripple period, its first harmonics against the carrier
    ripple = 1e-3
    phase = np.exp(2j * np.pi * np.arange(64) / 64)
    gate = (GATE * ripple * phase).real
    drain = (DRAIN * ripple * phase).real
    envelope = np.exp(STAGE_A * gate + STAGE_B * drain)
    carrier = np.mean(envelope)
    upper, lower = supply.sidebands(A[1:2], B[1:2], [[GATE]], [[DRAIN]], ripple)
    assert upper[0] == pytest.approx(abs(np.mean(envelope / phase) / carrier), rel=1e-2)
    assert lower[0] == pytest.approx(abs(np.mean(envelope * phase) / carrier), rel=1e-2)


# ---------------------------------------------------------------- bench pick

VOLTAGES = {"nominal": (0.0, 0.0), "vdd_up": (0.012, 0.047), "vdd_down": (-0.012, -0.047),
            "iref_up": (0.015, -0.020)}


def one_stage_step(low, high, index, carrier):
    (gate_low, drain_low), (gate_high, drain_high) = VOLTAGES[low.stages[index]], VOLTAGES[high.stages[index]]
    return STAGE_A * (gate_high - gate_low) + STAGE_B * (drain_high - drain_low)


@pytest.mark.parametrize("gate, drain", [(GATE, DRAIN), (np.conj(GATE), np.conj(DRAIN))])
def test_bench_takes_the_larger_sideband(monkeypatch, gate, drain):
    monkeypatch.setattr(supply, "stage_step", one_stage_step)
    amplifiers = {step: SimpleNamespace(stages=[step]) for step in VOLTAGES}
    voltages = {step: {"g1": gate_dc, "d1": drain_dc} for step, (gate_dc, drain_dc) in VOLTAGES.items()}
    frequency = np.array([1e6, 20e6, 50e6])
    transfer = np.array([[0.1, gate, 0.1], [0.9, drain, 0.9]])

    figures = model_bench.supply_figures(amplifiers, voltages, frequency, transfer)
    worst = model_bench.RIPPLE / 2 * max(abs(STAGE_A * GATE + STAGE_B * DRAIN),
                                         abs(STAGE_A * np.conj(GATE) + STAGE_B * np.conj(DRAIN)))
    assert figures["sideband_dbc"] == pytest.approx(20 * np.log10(worst), abs=1e-9)
    assert figures["am_index"] == pytest.approx(2 * worst, rel=1e-9)
    assert figures["a_per_v"][0] == pytest.approx([STAGE_A.real, STAGE_A.imag], rel=1e-9)
    assert figures["b_per_v"][0] == pytest.approx([STAGE_B.real, STAGE_B.imag], rel=1e-9)


def test_bench_without_the_ripple_point_fails(monkeypatch):
    monkeypatch.setattr(supply, "stage_step", one_stage_step)
    amplifiers = {step: SimpleNamespace(stages=[step]) for step in VOLTAGES}
    voltages = {step: {"g1": gate_dc, "d1": drain_dc} for step, (gate_dc, drain_dc) in VOLTAGES.items()}
    transfer = np.array([[GATE, GATE], [DRAIN, DRAIN]])
    with pytest.raises(MeasurementError, match="no point"):
        model_bench.supply_figures(amplifiers, voltages, np.array([1e6, 50e6]), transfer)
