# ----------------------------------------------------------------------------
# test_compression.py  Output 1 dB compression point
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, compression

GAIN_DB = 12.0
SATURATION_V = 0.6
SMOOTHNESS = 2.0


def rapp_output_dbm(input_dbm):
    """A Rapp amplifier into 50 ohm, with its input matched."""
    input_peak = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(input_dbm) / 10)) / 2
    linear = 10 ** (GAIN_DB / 20) * 2 * input_peak
    output_peak = linear / (1 + (linear / SATURATION_V) ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))
    return 10 * np.log10(output_peak ** 2 / (2 * 50) / 1e-3)


def exact_op1db():
    fine = np.linspace(-40, 10, 200001)
    gain = rapp_output_dbm(fine) - fine
    index = np.nonzero(gain <= gain[0] - 1)[0][0]
    return rapp_output_dbm(fine[index])


def test_known_compression_curve():
    sweep = np.arange(-30.0, 6.0, 1.0)
    assert compression.op1db(sweep, rapp_output_dbm(sweep)) == pytest.approx(exact_op1db(), abs=0.1)


def test_known_answer_is_where_expected():
    # the 1 dB point of this curve sits between 2 and 5 dBm of output
    assert 2.0 < exact_op1db() < 5.0


def test_no_compression_fails():
    sweep = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(MeasurementError):
        compression.op1db(sweep, sweep + GAIN_DB)


def test_falling_or_garbled_input_fails():
    sweep = np.arange(-30.0, 6.0, 1.0)
    with pytest.raises(MeasurementError):
        compression.op1db(sweep[::-1], rapp_output_dbm(sweep[::-1]))
    with pytest.raises(MeasurementError):
        compression.op1db(sweep, rapp_output_dbm(sweep)[:-1])
    output = rapp_output_dbm(sweep)
    output[3] = np.nan
    with pytest.raises(MeasurementError):
        compression.op1db(sweep, output)
