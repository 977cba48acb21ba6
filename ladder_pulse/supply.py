# ----------------------------------------------------------------------------
# supply.py  Gain modulation by supply ripple, from the stage model
# ----------------------------------------------------------------------------
"""Each stage's complex gain moves with its gate and drain voltages:

    d ln S21 = sum over k of  a_k dVg_k + b_k dVd_k

a_k and b_k come from two DC steps of the bias (VDD by +/-50 mV, IREF by
5 %), each a block run whose elements the model turns into ln S21 with only
stage k's elements moved. Ripple of amplitude Vr on VDD reaches gate k and
drain k as the phasors g_k and d_k, so the carrier carries the sidebands

    upper = Vr/2 |sum a_k g_k + b_k d_k|,  lower = Vr/2 |sum a_k g_k* + b_k d_k*|

relative to itself.
"""

import copy

import numpy as np

from ladder_pulse import MeasurementError
from ladder_pulse.model import cascade


def stage_step(nominal, moved, index, carrier):
    """ln S21 change at the carrier when stage `index` alone takes the moved elements."""
    mixed = copy.deepcopy(nominal)
    mixed.stages[index] = moved.stages[index]
    before = cascade(nominal, [carrier])["s21"][0]
    after = cascade(mixed, [carrier])["s21"][0]
    return np.log(after / before)


def coefficients(steps, voltages):
    """a_k and b_k of each stage from two independent bias steps.

    `steps` holds, per step, the list of ln S21 changes by stage; `voltages`
    holds, per step, the list of (dVg, dVd) by stage. Returns complex arrays
    a and b, per volt.
    """
    if len(steps) != 2 or len(voltages) != 2:
        raise MeasurementError("two bias steps are needed")
    count = len(steps[0])
    a = np.zeros(count, dtype=complex)
    b = np.zeros(count, dtype=complex)
    for k in range(count):
        matrix = np.array([voltages[0][k], voltages[1][k]], dtype=float)
        if abs(np.linalg.det(matrix)) < 1e-12 * max(np.abs(matrix).max() ** 2, 1e-30):
            raise MeasurementError(f"stage {k + 1}: the two bias steps move gate and drain alike")
        rhs = np.array([steps[0][k], steps[1][k]], dtype=complex)
        a[k], b[k] = np.linalg.solve(matrix.astype(complex), rhs)
    return a, b


def sidebands(a, b, gates, drains, ripple):
    """Upper and lower sideband over carrier (amplitude ratios) at each ripple frequency.

    `gates` and `drains` are arrays (stages, frequencies) of ripple transfer
    from VDD.
    """
    gates = np.atleast_2d(gates)
    drains = np.atleast_2d(drains)
    upper = ripple / 2.0 * np.abs(a @ gates + b @ drains)
    lower = ripple / 2.0 * np.abs(a @ np.conj(gates) + b @ np.conj(drains))
    return upper, lower


def dbc(ratio):
    return 20.0 * np.log10(np.maximum(ratio, 1e-15))
