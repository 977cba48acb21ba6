# ----------------------------------------------------------------------------
# test_touchstone.py  Touchstone reader and group-delay extraction
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, rf, touchstone

BAND_SWEEP = touchstone.Sweep("lin", 701, 1e9, 8e9)
MU_SWEEP = touchstone.Sweep("dec", 50, 3e6, 30e9)


def test_known_delay(cases):
    network = touchstone.read(cases / "delay_200ps.s2p", BAND_SWEEP)
    figures = rf.band_figures(network.f, network.s)
    assert figures["gd_mean_ps"] == pytest.approx(200.0, abs=0.5)
    assert figures["gd_var_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["s21_avg_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)


def test_flipped_phase_gives_negative_delay(cases):
    network = touchstone.read(cases / "delay_flipped.s2p", BAND_SWEEP)
    assert rf.band_figures(network.f, network.s)["gd_mean_ps"] == pytest.approx(-200.0, abs=0.5)


def test_sloped_delay_variation(cases):
    # delay rises by 80 ps across 3.1 to 4.8 GHz, so the variation is +/-40 ps
    network = touchstone.read(cases / "delay_sloped.s2p", BAND_SWEEP)
    assert rf.band_figures(network.f, network.s)["gd_var_ps"] == pytest.approx(40.0, abs=0.5)


def test_full_mu_sweep_reads(cases):
    network = touchstone.read(cases / "mu_full.s2p", MU_SWEEP)
    assert network.f[-1] == pytest.approx(30e9, rel=1e-5)


@pytest.mark.parametrize("name, sweep", [
    ("mu_cut_12ghz.s2p", MU_SWEEP),
    ("band_cut_4p5ghz.s2p", BAND_SWEEP),
    ("band_cut_midrow.s2p", BAND_SWEEP),
])
def test_truncated_file_fails(cases, name, sweep):
    with pytest.raises(MeasurementError):
        touchstone.read(cases / name, sweep)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        touchstone.read(tmp_path / "absent.s2p", BAND_SWEEP)


def test_garbled_value_fails(cases, tmp_path):
    text = (cases / "delay_200ps.s2p").read_text().replace("1.000000e-01", "1.0000x0e-01", 1)
    (tmp_path / "garbled.s2p").write_text(text)
    with pytest.raises(MeasurementError):
        touchstone.read(tmp_path / "garbled.s2p", BAND_SWEEP)


def test_other_grid_fails(cases):
    with pytest.raises(MeasurementError):
        touchstone.read(cases / "delay_200ps.s2p", touchstone.Sweep("lin", 701, 1e9, 8.1e9))


def test_band_edge_off_grid_fails():
    frequency = np.linspace(1e9, 8e9, 700)
    with pytest.raises(MeasurementError):
        rf.band_mask(frequency)


def test_coarse_grid_fails():
    frequency = np.linspace(1e9, 8e9, 8)
    with pytest.raises(MeasurementError):
        rf.group_delay(frequency, np.exp(-2j * np.pi * frequency * 0.3e-9))


def test_declared_sweeps_pair_files_with_their_sweep():
    deck = "sp lin 701 1g 8g\nwrs2p band_on.s2p\nsp dec 50 3meg 30g\nwrs2p mu_on.s2p\n"
    sweeps = touchstone.declared_sweeps(deck)
    assert sweeps["band_on.s2p"] == BAND_SWEEP
    assert sweeps["mu_on.s2p"] == MU_SWEEP


def test_file_written_before_sweep_fails():
    with pytest.raises(MeasurementError):
        touchstone.declared_sweeps("wrs2p band_on.s2p\n")
