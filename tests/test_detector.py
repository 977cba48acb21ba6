# ----------------------------------------------------------------------------
# test_detector.py  Gain reading through the conversion curve
# ----------------------------------------------------------------------------
import pytest

from ladder_pulse import MeasurementError, detector

CURVE = "difference_mv,output_dbm\n30,-14\n60,-10\n90,-8\n150,-5\n"


@pytest.fixture
def curve(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("# test curve\n" + CURVE)
    return detector.read_curve(path)


def test_reading_on_a_curve_point(curve):
    assert detector.output_dbm(curve, 0.060) == pytest.approx(-10.0)


def test_reading_between_points(curve):
    assert detector.output_dbm(curve, 0.075) == pytest.approx(-9.0)


@pytest.mark.parametrize("s21_db, error", [(8.0, 2.0), (15.0, 5.0)])
def test_error_is_absolute_either_way(curve, s21_db, error):
    # the reading is -10 - (-20) = 10 dB; S21 below and above it
    value, reading = detector.gain_error_db(curve, 0.060, -20.0, s21_db)
    assert reading == pytest.approx(10.0)
    assert value == pytest.approx(error)


def test_reading_outside_curve_fails(curve):
    with pytest.raises(MeasurementError):
        detector.output_dbm(curve, 0.020)
    with pytest.raises(MeasurementError):
        detector.output_dbm(curve, 0.200)


@pytest.mark.parametrize("text", [
    "mv,dbm\n30,-14\n60,-10\n90,-8\n",
    "difference_mv,output_dbm\n30,-14\n60,-16\n90,-8\n",
    "difference_mv,output_dbm\n30,-14\n60,x\n90,-8\n",
    "difference_mv,output_dbm\n30,-14\n",
])
def test_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        detector.read_curve(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(MeasurementError):
        detector.read_curve(tmp_path / "absent.csv")
