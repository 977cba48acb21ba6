# ----------------------------------------------------------------------------
# test_wake.py  Wake-up time from the carrier amplitude
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ladder_pulse import MeasurementError, post, wake

CARRIER = 4e9
VDD = 1.8
SETTLED = 0.18
ASLEEP = 1e-3
EDGE = 30e-9
STOP = 630e-9
DELAY = 20e-9
TAU = 50e-9

# exp(-x / tau) = 1 - 10^(-1/20) puts the amplitude 1 dB low
ONE_DB_TAUS = -np.log(1 - 10 ** (-1 / 20))


def exponential(tau):
    """Asleep until DELAY after the edge, then a rise to SETTLED with time constant tau."""
    def envelope(time):
        since = np.clip(time - EDGE - DELAY, 0, None)
        return np.maximum(SETTLED * (1 - np.exp(-since / tau)), ASLEEP)
    return envelope


rising = exponential(TAU)


def record(envelope, stop=STOP, pd_rises=False, pd_low=False, step=10e-12):
    """Columns as tb/wake.sp writes them, on a slightly uneven time grid."""
    generator = np.random.default_rng(7)
    time = np.arange(0, stop, step)
    time[1:-1] += generator.uniform(-0.2, 0.2, len(time) - 2) * step
    amplitude = envelope(time)
    rfout = (amplitude * np.cos(2 * np.pi * CARRIER * time + 0.3)
             + 0.1 * amplitude * np.cos(4 * np.pi * CARRIER * time) + 2e-3 * time / stop)
    sign = 1.0 if pd_rises else -1.0
    pd = 0.5 * VDD * (1 + sign * np.tanh((time - EDGE) / 0.3e-9))
    if pd_low:
        pd = np.zeros_like(time)
    supply = 1e-9 + 20e-3 * amplitude / SETTLED
    return {"time": time, "v(pd)": pd, "v(rfout)": rfout,
            "v(iref)": np.full_like(time, 0.967), "vdd#branch": -supply}


def reference(stop=200e-9, drift=0.0):
    return record(lambda time: SETTLED * (1 + drift * time / stop), stop=stop, pd_low=True)


def figures(envelope, **options):
    return wake.wake_figures(reference(), record(envelope, **options), CARRIER, VDD)


# ---------------------------------------------------------------- sliding amplitude
def test_sliding_amplitude_of_a_steady_tone():
    data = reference()
    centres, mean, phasor = wake.sliding_bins(data["time"], data["v(rfout)"], CARRIER)
    # linear resampling of 25 points a period loses about 0.05 dB
    assert np.abs(phasor[100:]) == pytest.approx(SETTLED, rel=1e-2)
    assert centres[0] == pytest.approx(0.5e-9, abs=0.01e-9)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        wake.sliding_bins(np.linspace(0, 0.5e-9, 200), np.zeros(200), CARRIER)


# ---------------------------------------------------------------- known answer
def test_known_exponential_rise():
    values = figures(rising)
    assert values["wake_time_ns"] == pytest.approx((DELAY + ONE_DB_TAUS * TAU) * 1e9, abs=0.5)
    assert values["pd_fall_ns"] == pytest.approx(EDGE * 1e9, abs=0.01)
    assert values["settled_dbm"] == pytest.approx(10 * np.log10(SETTLED ** 2 / 100 / 1e-3), abs=0.05)
    assert values["asleep_dbm"] == pytest.approx(10 * np.log10(ASLEEP ** 2 / 100 / 1e-3), abs=0.1)
    assert values["supply_step_ma"] == pytest.approx(20.0 * (1 - ASLEEP / SETTLED), rel=1e-3)
    assert values["supply_rise_ns"] == pytest.approx((DELAY - TAU * np.log(0.1)) * 1e9, abs=0.5)


def test_slower_rise_takes_longer():
    values = figures(exponential(2 * TAU))
    assert values["wake_time_ns"] == pytest.approx((DELAY + 2 * ONE_DB_TAUS * TAU) * 1e9, abs=0.5)


# ---------------------------------------------------------------- PD edge
def test_rising_edge_fails():
    with pytest.raises(MeasurementError, match="rises"):
        figures(rising, pd_rises=True)


def test_missing_edge_fails():
    with pytest.raises(MeasurementError, match="does not cross"):
        figures(rising, pd_low=True)


def test_second_edge_fails():
    data = record(rising)
    data["v(pd)"] = np.where(data["time"] > 300e-9, VDD, data["v(pd)"])
    with pytest.raises(MeasurementError, match="times"):
        wake.wake_figures(reference(), data, CARRIER, VDD)


# ---------------------------------------------------------------- unequal excursions
@pytest.mark.parametrize("first, second", [(1.5, -3.0), (-3.0, 1.5)])
def test_later_excursion_decides_in_both_orders(first, second):
    # in the band from 100 ns after the edge, then out from 200 to 260 ns and
    # from 300 to 340 ns
    def envelope(time):
        since = time - EDGE
        level = np.where(since < 100e-9, -40.0, 0.0)
        level = np.where((since > 200e-9) & (since < 260e-9), first, level)
        level = np.where((since > 300e-9) & (since < 340e-9), second, level)
        return SETTLED * 10 ** (level / 20)

    values = figures(envelope)
    assert values["wake_time_ns"] == pytest.approx(340.0, abs=1.0)


# ---------------------------------------------------------------- failures
def test_unsettled_record_fails():
    with pytest.raises(MeasurementError, match="never settles"):
        figures(lambda time: np.maximum(SETTLED * (time - EDGE) / 1e-6, ASLEEP))


def test_short_settled_stretch_fails():
    # in the band 20 + 2.22 x 200 = 464 ns after the edge, 136 ns before the end
    with pytest.raises(MeasurementError, match="stays in the band"):
        figures(exponential(200e-9))


def test_drifting_reference_fails():
    with pytest.raises(MeasurementError, match="drifts"):
        wake.wake_figures(reference(drift=0.05), record(rising), CARRIER, VDD)


def test_awake_before_the_edge_fails():
    with pytest.raises(MeasurementError, match="not asleep"):
        figures(lambda time: np.full_like(time, SETTLED))


# ---------------------------------------------------------------- files
def write_record(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def run_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_record(folder / "wake_reference.txt", reference())
    write_record(folder / "wake.txt", record(rising))
    (folder / "wake.cfg").write_text(f"carrier = {CARRIER}\nvdd = {VDD}\n")
    (folder / "wake_reference_op.cfg").write_text("stage1_a = 4.5e-3\nstage2_a = 3.5e-3\nstage3_a = 12e-3\n")
    (folder / "wake_op.cfg").write_text("stage1_a = 1e-10\nstage2_a = 2e-10\nstage3_a = -3e-10\n")
    return folder


def test_bench_prints_the_wake_time(tmp_path, capsys):
    post.wake_bench(run_folder(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["wake_time_ns"]) == pytest.approx((DELAY + ONE_DB_TAUS * TAU) * 1e9, abs=0.5)


def test_missing_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "wake.txt").unlink()
    with pytest.raises(MeasurementError):
        post.wake_bench(folder)
    assert post.run(["wake", str(folder)]) == 1


def test_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    lines = (folder / "wake.txt").read_text().splitlines()
    lines[5000] = lines[5000][:30]
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        post.wake_bench(folder)


def test_awake_operating_point_before_the_wake_run_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "wake_op.cfg").write_text("stage1_a = 4.5e-3\nstage2_a = 3.5e-3\nstage3_a = 12e-3\n")
    with pytest.raises(MeasurementError, match="sleeping"):
        post.wake_bench(folder)


# ---------------------------------------------------------------- plot
def test_wake_plot_reads_every_corner(tmp_path):
    from ladder_pulse import plots

    for corner in plots.CORNERS:
        run_folder(tmp_path / "wake" / corner)
    plots.wake_up(tmp_path, tmp_path)
    assert (tmp_path / "wake.png").stat().st_size > 0
