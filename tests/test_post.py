# ----------------------------------------------------------------------------
# test_post.py  Bench post scripts on written run folders
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, post
from ladder_pulse.wave import read_columns, read_settings

DECK = """* sp bench
.control
sp lin 701 1e9 8e9
wrs2p band_on.s2p
sp dec 50 3e6 30e9
wrs2p mu_on.s2p
sp lin 701 1e9 8e9
wrs2p band_off.s2p
sp dec 50 3e6 30e9
wrs2p mu_off.s2p
.endc
"""


def write_network(path, frequency, s11, s21, s22):
    rows = []
    for point in frequency:
        values = [s11, s21 * np.exp(-2j * np.pi * point * 150e-12), 0.001, s22]
        rows.append(f" {point:.6e}" + "".join(f"  {complex(v).real: .6e}  {complex(v).imag: .6e}" for v in values))
    path.write_text("# Hz S RI R 50\n" + "\n".join(rows) + "\n")


def run_folder(tmp_path, s11_on, s11_off, s22_on, s22_off):
    (tmp_path / "run.sp").write_text(DECK)
    band = np.linspace(1e9, 8e9, 701)
    mu = 3e6 * (10.0 ** (1.0 / 50)) ** np.arange(201)
    write_network(tmp_path / "band_on.s2p", band, s11_on, 3.0, s22_on)
    write_network(tmp_path / "band_off.s2p", band, s11_off, 2.5, s22_off)
    write_network(tmp_path / "mu_on.s2p", mu, s11_on, 3.0, s22_on)
    write_network(tmp_path / "mu_off.s2p", mu, s11_off, 2.5, s22_off)
    return tmp_path


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.mark.parametrize("s11_on, s11_off", [(0.5, 0.2), (0.2, 0.5)])
def test_sp_takes_the_worse_state_in_both_orders(tmp_path, capsys, s11_on, s11_off):
    post.sp(run_folder(tmp_path, s11_on, s11_off, 0.3, 0.1))
    values = figures(capsys)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert values["s21_avg_on_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-3)
    assert values["s21_avg_off_db"] == pytest.approx(20 * np.log10(2.5), abs=1e-3)
    assert values["gd_mean_ps"] == pytest.approx(150.0, abs=0.5)


@pytest.mark.parametrize("s22_on, s22_off", [(0.8, 0.1), (0.1, 0.8)])
def test_sp_mu_takes_the_least_in_both_orders(tmp_path, capsys, s22_on, s22_off):
    post.sp(run_folder(tmp_path, 0.05, 0.05, s22_on, s22_off))
    values = figures(capsys)
    assert values["mu_min"] == pytest.approx(1 / 0.8, rel=0.01)
    assert values["mu_min"] < 1 / 0.8


def test_sp_missing_state_fails(tmp_path):
    folder = run_folder(tmp_path, 0.2, 0.2, 0.1, 0.1)
    (folder / "mu_off.s2p").unlink()
    with pytest.raises(MeasurementError):
        post.sp(folder)


def macro_folder(tmp_path, s21):
    (tmp_path / "run.sp").write_text(".control\nsp lin 701 1e9 8e9\nwrs2p macro.s2p\n.endc\n")
    write_network(tmp_path / "macro.s2p", np.linspace(1e9, 8e9, 701), 0.2, s21, 0.1)
    return tmp_path


def test_macro_reads_its_own_network(tmp_path, capsys):
    post.macro(macro_folder(tmp_path, 2.8))
    values = figures(capsys)
    assert values["s21_avg_db"] == pytest.approx(20 * np.log10(2.8), abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-3)


def test_macro_refuses_a_missing_or_undeclared_network(tmp_path):
    folder = macro_folder(tmp_path, 2.8)
    (folder / "macro.s2p").rename(folder / "core.s2p")
    with pytest.raises(MeasurementError):
        post.macro(folder)
    (folder / "run.sp").write_text(".control\nsp lin 701 1e9 8e9\nwrs2p core.s2p\n.endc\n")
    with pytest.raises(MeasurementError):
        post.macro(folder)


def test_run_exits_non_zero_on_bad_input(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert post.run(["sp", str(tmp_path)]) == 1
    assert post.run(["nobench", str(tmp_path)]) == 2


def test_p1db_power_conversions(tmp_path, capsys):
    # a 0.2 V peak open-circuit source is -14 dBm available; 0.5 V peak into 50 ohm is 3.98 dBm
    carrier, length, points = 4e9, 5e-9, 2000
    time = np.linspace(0, 10e-9, 20001)
    lines = [f"carrier = {carrier}", "window_start = 5e-9", f"window_length = {length}", f"points = {points}", "steps = 3"]
    for step, (source, output) in enumerate([(0.02, 0.05), (0.2, 0.5), (2.0, 1.2)]):
        lines.append(f"source_{step} = {source}")
        with open(tmp_path / f"p1db_{step}.txt", "w") as handle:
            handle.write(" time v(rfout)\n")
            for t in time:
                handle.write(f" {t:.12e} {output * np.cos(2 * np.pi * carrier * t):.12e}\n")
    (tmp_path / "p1db.cfg").write_text("\n".join(lines) + "\n")
    post.p1db(tmp_path)
    values = figures(capsys)
    assert values["gain_4ghz_db"] == pytest.approx(20 * np.log10(0.05 / 0.02) + 10 * np.log10(4), abs=0.01)


def test_read_columns_refuses_ragged_and_missing(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["time", "v(a)"])
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["time", "v(b)"])
    assert list(read_columns(path, ["time", "v(a)"])["v(a)"]) == [1.0, 2.0, 3.0]


def test_read_settings_refuses_garbled(tmp_path):
    path = tmp_path / "bench.cfg"
    path.write_text("carrier = 4e9\nwindow = soon\n")
    with pytest.raises(MeasurementError):
        read_settings(path, ["carrier"])
    path.write_text("carrier = 4e9\n")
    with pytest.raises(MeasurementError):
        read_settings(path, ["carrier", "points"])


def test_available_and_delivered_power():
    assert post.available_dbm(0.0632) == pytest.approx(-20.0, abs=0.01)
    assert post.delivered_dbm(0.5) == pytest.approx(10 * np.log10(2.5), abs=0.01)


@pytest.mark.parametrize("stage3, good", [(12.5e-3, True), (4e-3, False), (20e-3, False)])
def test_operating_point_check(tmp_path, stage3, good):
    path = tmp_path / "op.cfg"
    path.write_text(f"stage1_a = 4.4e-3\nstage2_a = 3.6e-3\nstage3_a = {stage3}\n")
    if good:
        post.check_operating_point(path)
    else:
        with pytest.raises(MeasurementError):
            post.check_operating_point(path)


def test_probe_labels():
    assert post.probe_label("v(xdut.xcore.xs2.g)") == "gate2"
    assert post.probe_label("v(xdut.xmacro.xs3_g)") == "gate3"
    assert post.probe_label("v(xdut.xmacro.bias1)") == "bias1"
    assert post.probe_label("v(xdut.bias3)") == "bias3"
    with pytest.raises(MeasurementError):
        post.probe_label("v(xdut.d3)")


@pytest.mark.parametrize("low, high", [(38e-6, 50e-6), (50e-6, 38e-6)])
def test_copy_errors_pick_the_worst_in_both_orders(low, high):
    settings = {"copy1_expected": 45e-6, "copy1_low": low, "copy1_high": high,
                "copy3_expected": 120e-6, "copy3_low": 118e-6, "copy3_high": 121e-6}
    errors = post.copy_errors(settings)
    assert max(abs(value) for value in errors.values()) == pytest.approx(100 * 7 / 45, abs=1e-6)


def test_swapped_copies_are_far_out():
    settings = {"copy1_expected": 45e-6, "copy1_low": 120e-6, "copy1_high": 120e-6,
                "copy3_expected": 120e-6, "copy3_low": 45e-6, "copy3_high": 45e-6}
    errors = post.copy_errors(settings)
    assert errors["copy1_low_error_pct"] == pytest.approx(166.7, abs=0.1)
    assert errors["copy3_high_error_pct"] == pytest.approx(-62.5, abs=0.1)


def test_copy_bench_needs_every_reading(tmp_path):
    (tmp_path / "copy.cfg").write_text("copy1_low = 4.4e-05\ncopy1_expected = 4.5e-05\n")
    with pytest.raises(MeasurementError):
        post.copy_bench(tmp_path)


# ---------------------------------------------------------------- copy loop
LOOP_FREQUENCY = np.logspace(1, 10, 361)


def write_injections(folder, label, poles):
    """Both injection records of a loop T = 1000 / ((1 + s/p1)(1 + s/p2)), broken at a gate."""
    s = 1j * LOOP_FREQUENCY
    gain = 1000.0 / ((1 + s / poles[0]) * (1 + s / poles[1]))
    # A gate on the forward side takes no current, so Ti is infinite in the
    # ideal case; a small forward admittance keeps the records finite.
    z_forward = 1e9 + 0j * s
    z_return = 1e3 + 0j * s
    v_forward = 1.0 / (1.0 - (-gain * z_forward - z_return) / z_forward)
    v_return = v_forward - 1.0
    v = 1.0 / (1.0 / z_forward + (1.0 + gain) / z_return)
    i_return = (-gain * v - v) / z_return
    i_forward = v / z_forward
    for kind, ret, fwd in (("v", v_return, v_forward), ("i", i_return, i_forward)):
        rows = [f" frequency re_{kind}_return im_{kind}_return re_{kind}_forward im_{kind}_forward"]
        rows += [f" {f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}"
                 for f, a, b in zip(LOOP_FREQUENCY, ret, fwd)]
        (folder / f"copy_loop_{kind}_{label}.txt").write_text("\n".join(rows) + "\n")
    # crossing from (1 + x/p1^2)(1 + x/p2^2) = 1e6 with x the crossing squared
    a = 1.0 / (poles[0] ** 2 * poles[1] ** 2)
    b = 1.0 / poles[0] ** 2 + 1.0 / poles[1] ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b + 4 * a * (1e6 - 1))) / (2 * a))
    return 180.0 - np.degrees(np.arctan(crossing / poles[0]) + np.arctan(crossing / poles[1]))


def copy_loop_folder(folder, second_pole_1, second_pole_3):
    margins = {}
    for copy, second in (("1", second_pole_1), ("3", second_pole_3)):
        for hold in post.COPY_LOOP_HOLDS:
            margins[copy, hold] = write_injections(folder, f"{copy}_{hold}", (1e3, second))
    return margins


@pytest.mark.parametrize("second_1, second_3", [(2e6, 2e7), (2e7, 2e6)])
def test_copy_loop_takes_the_least_margin_in_both_orders(tmp_path, capsys, second_1, second_3):
    margins = copy_loop_folder(tmp_path, second_1, second_3)
    post.copy_loop_bench(tmp_path)
    values = figures(capsys)
    least = min(margins.values())
    # a second pole at twice the 1 MHz gain-bandwidth leaves about 66 degrees
    assert least == pytest.approx(65.6, abs=0.2)
    assert values["phase_margin_deg"] == pytest.approx(least, abs=0.5)
    assert values["copy1_phase_margin_deg"] == pytest.approx(margins["1", "155"], abs=0.5)
    assert values["copy3_phase_margin_deg"] == pytest.approx(margins["3", "155"], abs=0.5)
    assert values["copy1_loop_gain_db"] == pytest.approx(60.0, abs=0.1)


def test_copy_loop_needs_every_record(tmp_path):
    copy_loop_folder(tmp_path, 2e7, 2e7)
    (tmp_path / "copy_loop_i_3_170.txt").unlink()
    with pytest.raises(MeasurementError):
        post.copy_loop_bench(tmp_path)


def test_copy_loop_refuses_records_on_two_grids(tmp_path):
    copy_loop_folder(tmp_path, 2e7, 2e7)
    path = tmp_path / "copy_loop_v_1_170.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        post.copy_loop_bench(tmp_path)
