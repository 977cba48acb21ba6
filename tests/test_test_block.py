# ----------------------------------------------------------------------------
# test_test_block.py  SENSE reading of the test block and its curve
# ----------------------------------------------------------------------------
import math

import pytest

from ladder_pulse import MeasurementError, curve, detector, post

CURVE = "difference_mv,sense_dbv\n20,-26\n60,-20\n120,-14\n200,-10\n"


@pytest.fixture
def test_curve(tmp_path, monkeypatch):
    path = tmp_path / "test_curve.csv"
    path.write_text("# test curve\n" + CURVE)
    monkeypatch.setattr(post, "TEST_CURVE", path)
    return detector.read_curve(path, detector.TEST_CURVE_COLUMNS)


def case_lines(case, amplitude, difference, level=1.0, offset=0.0):
    replica = 0.40
    return [f"dc_{case} = {level}", f"amplitude_{case} = {amplitude}",
            f"op_detector_{case} = {replica + offset}", f"op_replica_{case} = {replica}",
            f"detector_{case} = {replica + difference}", f"replica_{case} = {replica}"]


def write_cfg(folder, cases):
    lines = ["carrier = 4e9", f"cases = {len(cases)}"]
    for case, values in enumerate(cases):
        lines += case_lines(case, *values)
    (folder / "test.cfg").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- reading
def test_reading_matches_applied_amplitude(test_curve):
    # 60 mV reads -20 dBV, which is 0.1 V peak
    error, reading = detector.sense_error_db(test_curve, 0.060, 0.1)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert reading == pytest.approx(0.1)


@pytest.mark.parametrize("amplitude, error", [(0.05, 20 * math.log10(2)), (0.2, -20 * math.log10(2))])
def test_reading_error_has_the_sign_of_the_reading(test_curve, amplitude, error):
    value, _ = detector.sense_error_db(test_curve, 0.060, amplitude)
    assert value == pytest.approx(error, abs=1e-6)


def test_reading_between_curve_points(test_curve):
    # halfway from 60 to 120 mV is -17 dBV
    value, _ = detector.sense_error_db(test_curve, 0.090, 10 ** (-17 / 20))
    assert value == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, float("nan")])
def test_amplitude_must_be_positive(test_curve, amplitude):
    with pytest.raises(MeasurementError):
        detector.sense_error_db(test_curve, 0.060, amplitude)


def test_reading_outside_the_curve_fails(test_curve):
    with pytest.raises(MeasurementError):
        detector.sense_error_db(test_curve, 0.010, 0.05)


def test_detector_header_is_refused_for_the_test_curve(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("difference_mv,output_dbm\n20,-26\n60,-20\n120,-14\n")
    with pytest.raises(MeasurementError):
        detector.read_curve(path, detector.TEST_CURVE_COLUMNS)


# ---------------------------------------------------------------- bench figures
@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_in_either_order(tmp_path, test_curve, capsys, order):
    # one case reads 2 dB high, the other 4 dB low
    cases = [(10 ** (-22 / 20), 0.060), (10 ** (-16 / 20), 0.060)]
    if order:
        cases.reverse()
    write_cfg(tmp_path, cases)
    post.test_bench(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["reading_error_db"]) == pytest.approx(4.0, abs=1e-4)
    assert float(figures[f"case{order}_error_db"]) == pytest.approx(2.0, abs=1e-4)


def test_missing_case_fails(tmp_path, test_curve):
    write_cfg(tmp_path, [(0.1, 0.060), (0.1, 0.060)])
    text = (tmp_path / "test.cfg").read_text().replace("detector_1 = ", "detector_x = ")
    (tmp_path / "test.cfg").write_text(text)
    with pytest.raises(MeasurementError):
        post.test_bench(tmp_path)


def test_failed_measure_fails(tmp_path, test_curve):
    write_cfg(tmp_path, [(0.1, 0.060)])
    text = (tmp_path / "test.cfg").read_text().replace("detector_0 = 0.46", "detector_0 = 99")
    (tmp_path / "test.cfg").write_text(text)
    with pytest.raises(MeasurementError):
        post.test_bench(tmp_path)


def test_unmatched_operating_point_fails(tmp_path, test_curve):
    write_cfg(tmp_path, [(0.1, 0.060, 1.0, 0.05)])
    with pytest.raises(MeasurementError):
        post.test_bench(tmp_path)


def test_garbled_settings_fail(tmp_path, test_curve):
    (tmp_path / "test.cfg").write_text("carrier = 4e9\ncases = x\n")
    with pytest.raises(MeasurementError):
        post.test_bench(tmp_path)


def test_missing_settings_fail(tmp_path, test_curve):
    with pytest.raises(MeasurementError):
        post.test_bench(tmp_path)


# ---------------------------------------------------------------- curve generator
def write_curve_cfg(folder, steps):
    lines = ["sense_dc = 1.0", f"steps = {len(steps)}"]
    for step, (source, detector_v, replica_v) in enumerate(steps):
        lines += [f"source_{step} = {source}", f"detector_{step} = {detector_v}", f"replica_{step} = {replica_v}"]
    (folder / "test_curve.cfg").write_text("\n".join(lines) + "\n")


def test_curve_points_from_the_bench(tmp_path):
    write_curve_cfg(tmp_path, [(0.1, 0.46, 0.40), (0.2, 0.52, 0.40)])
    rows = curve.test_points(tmp_path)
    assert rows[0] == pytest.approx((60.0, -20.0))
    assert rows[1] == pytest.approx((120.0, 20 * math.log10(0.2)))


def test_curve_round_trip(tmp_path):
    path = tmp_path / "test_curve.csv"
    curve.write([(20, -26), (60, -20), (120, -14)], path, curve.TEST_HEADER)
    table = detector.read_curve(path, detector.TEST_CURVE_COLUMNS)
    assert table[1, 0] == pytest.approx(60.0)
    assert path.read_text().startswith("# Generated by `make test-curve`")


@pytest.mark.parametrize("steps", [
    [(0.1, 0.46, 0.40), (0.2, 99, 0.40)],
    [(0.1, 0.46, 0.40), (0.0, 0.52, 0.40)],
])
def test_curve_with_a_failed_measure_fails(tmp_path, steps):
    write_curve_cfg(tmp_path, steps)
    with pytest.raises(MeasurementError):
        curve.test_points(tmp_path)


def test_curve_missing_step_fails(tmp_path):
    write_curve_cfg(tmp_path, [(0.1, 0.46, 0.40)])
    text = (tmp_path / "test_curve.cfg").read_text().replace("steps = 1", "steps = 2")
    (tmp_path / "test_curve.cfg").write_text(text)
    with pytest.raises(MeasurementError):
        curve.test_points(tmp_path)
