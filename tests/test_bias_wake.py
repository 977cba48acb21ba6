# ----------------------------------------------------------------------------
# test_bias_wake.py  Wake-up time of the stage currents
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, bias_wake

VDD = 1.8
EDGE = 50e-9
STOP = 1.6e-6
SETTLED = (4.5e-3, 3.5e-3, 12e-3)
# exp(-x / tau) = 0.05 puts a current at the edge of its 5 % band
BAND_TAUS = -np.log(0.05)


def records(taus, delay=20e-9, stop=STOP):
    """Reference and wake-up records of three currents rising with the given time constants."""
    time = np.linspace(0, stop, 16001)
    awake = np.interp(time, [0, EDGE - 0.5e-9, EDGE + 0.5e-9, stop], [0, 0, VDD, VDD])
    reference = {"time": time, "v(awake)": np.full_like(time, VDD)}
    record = {"time": time, "v(awake)": awake}
    for name, settled, tau in zip(bias_wake.STAGES, SETTLED, taus):
        since = np.clip(time - EDGE - delay, 0, None)
        reference[name] = np.full_like(time, -settled)
        record[name] = -settled * (1 - np.exp(-since / tau))
    return reference, record


def test_known_wake_time():
    reference, record = records((40e-9, 60e-9, 50e-9))
    figures = bias_wake.wake_figures(reference, record, VDD)
    expected = (20e-9 + 60e-9 * BAND_TAUS) * 1e9
    assert figures["wake_time_ns"] == pytest.approx(expected, abs=0.5)
    assert figures["stage2_settled_ma"] == pytest.approx(3.5, rel=1e-9)


@pytest.mark.parametrize("taus, slowest", [((30e-9, 90e-9, 50e-9), 2), ((90e-9, 30e-9, 50e-9), 1)])
def test_slowest_stage_in_both_orders(taus, slowest):
    reference, record = records(taus)
    figures = bias_wake.wake_figures(reference, record, VDD)
    assert figures["wake_time_ns"] == pytest.approx(figures[f"stage{slowest}_wake_ns"])
    assert figures["wake_time_ns"] == pytest.approx((20e-9 + 90e-9 * BAND_TAUS) * 1e9, abs=0.5)


def test_overshoot_counts():
    reference, record = records((40e-9, 40e-9, 40e-9))
    time = record["time"]
    bump = (time > 700e-9) & (time < 720e-9)
    record["i(vd3)"] = np.where(bump, -1.1 * SETTLED[2], record["i(vd3)"])
    figures = bias_wake.wake_figures(reference, record, VDD)
    assert figures["wake_time_ns"] == pytest.approx(720 - 50, abs=1)


def test_unsettled_record_fails():
    reference, record = records((40e-9, 500e-9, 40e-9))
    with pytest.raises(MeasurementError, match="settled stretch|never settles|only"):
        bias_wake.wake_figures(reference, record, VDD)


def test_drifting_reference_fails():
    reference, record = records((40e-9, 40e-9, 40e-9))
    reference["i(vd1)"] = -SETTLED[0] * (1 + 0.05 * reference["time"] / STOP)
    with pytest.raises(MeasurementError, match="drifts"):
        bias_wake.wake_figures(reference, record, VDD)


def test_awake_from_the_start_fails():
    reference, record = records((40e-9, 40e-9, 40e-9), delay=-EDGE)
    with pytest.raises(MeasurementError, match="not asleep"):
        bias_wake.wake_figures(reference, record, VDD)


def test_awake_edge_missing_or_falling():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="does not cross"):
        bias_wake.rising_edge(time, np.zeros_like(time), VDD)
    with pytest.raises(MeasurementError, match="falls"):
        bias_wake.rising_edge(time, np.where(time < 5e-7, VDD, 0.0), VDD)


def test_supply_change_sign_and_worst():
    settings = {"low_stage1_a": 4.5e-3, "high_stage1_a": 4.509e-3,
                "low_stage2_a": 3.5e-3, "high_stage2_a": 3.43e-3,
                "low_stage3_a": 12e-3, "high_stage3_a": 12e-3}
    figures = bias_wake.supply_change(settings)
    assert figures["stage1_supply_pct"] == pytest.approx(0.2)
    assert figures["stage2_supply_pct"] == pytest.approx(-2.0)
    assert figures["supply_change_pct"] == pytest.approx(2.0)
    settings["high_stage2_a"] = 0.0
    with pytest.raises(MeasurementError):
        bias_wake.supply_change(settings)


def test_post_fails_on_garbled_record(tmp_path):
    from ladder_pulse import post
    (tmp_path / "bias.cfg").write_text("vdd = 1.8\n")
    (tmp_path / "bias_supply.cfg").write_text("".join(
        f"{end}_stage{stage}_a = 1e-3\n" for end in ("low", "high") for stage in (1, 2, 3)))
    (tmp_path / "bias_reference.txt").write_text("time v(awake) i(vd1)\n0 1.8 x\n")
    (tmp_path / "bias_wake.txt").write_text("")
    assert post.run(["bias", str(tmp_path)]) == 1
