# ----------------------------------------------------------------------------
# test_noise.py  Noise figure and contributions from .noise output
# ----------------------------------------------------------------------------
import math

import pytest

from ladder_pulse import MeasurementError, noise

BOLTZMANN = 1.380649e-23
T0_K = 290.0


def case(cases, name):
    return cases / "noise" / name


def gain_block_figures(figure_db, frequency_hz, temp_k=253.15, load=2e-9, poly_share=0.4):
    """Output density and shares of the gain-block cases, in closed form."""
    gain = 3.0 - 0.1 * frequency_hz / 1e9
    source = 4 * BOLTZMANN * temp_k * 50 * gain ** 2
    added = (10 ** (figure_db / 10) - 1) * 4 * BOLTZMANN * T0_K * 50 * gain ** 2
    total = source + added + load ** 2
    return math.sqrt(total), poly_share * added / total, (1 - poly_share) * added / total


# ---------------------------------------------------------------- known answers

def test_matched_attenuator_at_85c(cases):
    # a matched pad of loss L at temperature T has F = 1 + (L - 1) T / T0
    loss, temp_k = 4.0, 358.15
    figures = noise.read(case(cases, "attenuator.txt"))
    expected_db = 10 * math.log10(1 + (loss - 1) * temp_k / T0_K)
    assert figures["nf_db_4g"] == pytest.approx(expected_db, abs=0.01)
    assert figures["nf_db_max"] == pytest.approx(expected_db, abs=0.01)
    assert figures["nf_db"] == pytest.approx(expected_db, abs=0.01)
    assert figures["source_temp_k"] == pytest.approx(temp_k, rel=1e-6)


def test_matched_attenuator_density_and_shares(cases):
    # the output sees 50 ohm back into the pad and 50 ohm of load, all at T
    temp_k = 358.15
    figures = noise.read(case(cases, "attenuator.txt"))
    assert figures["onoise_4g_v_rthz"] == pytest.approx(math.sqrt(4 * BOLTZMANN * temp_k * 25), rel=1e-6)
    assert figures["onoise_v_rthz"] == pytest.approx(math.sqrt(4 * BOLTZMANN * temp_k * 25), rel=1e-6)
    assert figures["poly_share_4g"] == pytest.approx(3 / 8, rel=1e-6)
    assert figures["transistor_share_4g"] == 0.0
    assert len(figures["freq_hz"]) == 71


@pytest.mark.parametrize("name, spot_db", [("gain_rising.txt", 3.5), ("gain_falling.txt", 4.0)])
def test_noiseless_gain_at_4ghz(cases, name, spot_db):
    figures = noise.read(case(cases, name))
    density, poly_share, transistor_share = gain_block_figures(spot_db, 4e9)
    assert figures["nf_db_4g"] == pytest.approx(spot_db, abs=0.01)
    assert figures["onoise_4g_v_rthz"] == pytest.approx(density, rel=1e-6)
    assert figures["poly_share_4g"] == pytest.approx(poly_share, rel=1e-5)
    assert figures["transistor_share_4g"] == pytest.approx(transistor_share, rel=1e-5)


@pytest.mark.parametrize("name, worst_db", [("gain_rising.txt", 3.9), ("gain_falling.txt", 4.45)])
def test_worst_in_band_in_both_orders(cases, name, worst_db):
    # both sweeps reach 5.5 dB outside the band, at 8 and 1 GHz
    figures = noise.read(case(cases, name))
    assert figures["nf_db_max"] == pytest.approx(worst_db, abs=0.01)
    assert max(figures["nf_db"]) == pytest.approx(5.5, abs=0.01)


# ---------------------------------------------------------------- refusals

def test_missing_file_fails(cases):
    with pytest.raises(MeasurementError):
        noise.read(case(cases, "absent.txt"))


def test_row_cut_short_fails(cases):
    with pytest.raises(MeasurementError, match="values under"):
        noise.read(case(cases, "garbled.txt"))


def test_noiseless_poly_resistors_fail(cases):
    with pytest.raises(MeasurementError, match="poly resistors"):
        noise.read(case(cases, "poly_noiseless.txt"))


def rewritten(cases, tmp_path, edit):
    lines = case(cases, "gain_rising.txt").read_text().splitlines()
    path = tmp_path / "noise_density.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_value_not_a_number_fails(cases, tmp_path):
    def edit(lines):
        lines[5] = lines[5].replace("e-09", "e-0x", 1)
        return lines
    with pytest.raises(MeasurementError, match="not a number"):
        noise.read(rewritten(cases, tmp_path, edit))


def test_header_only_fails(cases, tmp_path):
    with pytest.raises(MeasurementError):
        noise.read(rewritten(cases, tmp_path, lambda lines: lines[:1]))


def test_sweep_short_of_band_fails(cases, tmp_path):
    # rows up to 4.5 GHz
    with pytest.raises(MeasurementError, match="cover"):
        noise.read(rewritten(cases, tmp_path, lambda lines: lines[:37]))


def test_generator_not_adding_up_fails(cases, tmp_path):
    def edit(lines):
        names = lines[0].split()
        column = names.index("onoise.m.xdut.xs1.x1.msky130_fd_pr__nfet_01v8.id")
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[column] = f"{2 * float(row[column]):.8e}"
        return lines[:1] + [" " + "  ".join(row) for row in rows]
    with pytest.raises(MeasurementError, match="add up"):
        noise.read(rewritten(cases, tmp_path, edit))


def test_solver_banner():
    noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(MeasurementError):
        noise.check_solver("Using KLU as Direct Linear Solver\n")
