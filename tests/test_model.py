# ----------------------------------------------------------------------------
# test_model.py  Stage model, cascade, pulse and parameter files
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from ladder_pulse import MeasurementError, model, rf
from ladder_pulse.model import Shunt, Stage


def amplifier(cases):
    return model.read_parameters(cases / "model" / "amplifier.json")


def bare_stage(gm=0.04, gds=2e-3, cd=0.3e-12, r=150.0, l=0.0, rl=1e-6):
    """A transistor and its drain load, with the gate tied to the input.

    An ideal short to the supply has no admittance, so rl is a micro-ohm.
    """
    return Stage(name="bare", cc=1.0, rb=1e12, cgs=0.0, cgd=0.0, gm=gm, gds=gds, cd=cd,
                 r=r, l=l, rl=rl, ggs=0.0, load=Shunt(0.0, 0.0), bias=Shunt(0.0, 0.0))


# ---------------------------------------------------------------- single stage

def test_single_pole_gain_and_delay():
    stage = bare_stage()
    load = 1.0 / 200.0
    resistance = 1.0 / (stage.gds + 1.0 / (stage.r + stage.rl) + load)
    tau = resistance * stage.cd
    frequency = np.linspace(0.1e9, 12e9, 1191)
    omega = 2 * np.pi * frequency
    gain = np.array([model.loaded(model.stage_two_port(stage, w), load)[0] for w in omega])

    assert gain == pytest.approx(-stage.gm * resistance / (1 + 1j * omega * tau), rel=1e-9)
    delay = rf.group_delay(frequency, gain)[1:-1]
    assert delay == pytest.approx((tau / (1 + (omega * tau) ** 2))[1:-1], rel=1e-4)


def test_shunt_peaked_drain_impedance():
    # with the input shorted, gm drives nothing and the drain sees R + jwL against Cd
    stage = bare_stage(gds=0.0, cd=0.2e-12, r=100.0, l=3e-9, rl=0.0)
    for f in (1e9, 4e9, 6.5e9, 9e9):
        w = 2 * np.pi * f
        expected = (stage.r + 1j * w * stage.l) / (1 - w ** 2 * stage.l * stage.cd + 1j * w * stage.r * stage.cd)
        assert 1 / model.stage_two_port(stage, w)[1, 1] == pytest.approx(expected, rel=1e-9)


# ---------------------------------------------------------------- reduction and cascade

def test_kron_reduction_of_three_nodes():
    # ga from 0 to 2, gc from 2 to ground, gm into 1 from v2, go from 1 to ground,
    # so v2 = ga v0 / (ga + gc) and no current returns to node 0 from node 1
    ga, gc, gm, go = 2.0, 3.0, 10.0, 0.5
    matrix = np.zeros((3, 3))
    model.stamp_branch(matrix, 0, 2, ga)
    model.stamp_shunt(matrix, 2, gc)
    model.stamp_gm(matrix, 1, 2, gm)
    model.stamp_shunt(matrix, 1, go)

    expected = np.array([[ga * gc / (ga + gc), 0.0], [gm * ga / (ga + gc), go]])
    assert model.two_port(matrix, [0, 1]) == pytest.approx(expected, abs=1e-12)
    assert model.two_port(matrix, [1, 0]) == pytest.approx(expected[::-1, ::-1], abs=1e-12)


def test_each_stage_loaded_by_the_next(cases):
    chain = amplifier(cases)
    omega = 2 * np.pi * 3.95e9
    y1, y2, y3 = (model.stage_two_port(stage, omega) for stage in chain.stages)

    # backwards from the 50 ohm load
    h3 = -y3[1, 0] / (y3[1, 1] + 1 / 50)
    yin3 = y3[0, 0] + y3[0, 1] * h3
    h2 = -y2[1, 0] / (y2[1, 1] + yin3)
    yin2 = y2[0, 0] + y2[0, 1] * h2
    h1 = -y1[1, 0] / (y1[1, 1] + yin2)

    gains = model.cascade(chain, [3.95e9])["h"][:, 0]
    assert gains == pytest.approx([h1, h2, h3], rel=1e-12)
    open_drain = -y1[1, 0] / y1[1, 1]
    assert abs(h1 - open_drain) > 0.1 * abs(open_drain)


def test_source_end_without_input_network(cases):
    chain = amplifier(cases)
    chain.l1, chain.rl1, chain.pad = 0.0, 0.0, Shunt(0.0, 0.0)
    result = model.cascade(chain, [3.95e9])

    omega = 2 * np.pi * 3.95e9
    load = 1 / 50
    for stage in reversed(chain.stages):
        _, load = model.loaded(model.stage_two_port(stage, omega), load)
    z_in = 1 / load
    assert result["s11"][0] == pytest.approx((z_in - 50) / (z_in + 50), rel=1e-12)
    assert result["s21"][0] == pytest.approx(2 * z_in / (z_in + 50) * np.prod(result["h"][:, 0]), rel=1e-12)


# ---------------------------------------------------------------- pulse

def flat(gain):
    def cascade(amplifier, frequency):
        count = len(frequency)
        return {"s21": np.full(count, gain, dtype=complex), "s11": np.full(count, 0.1 + 0j),
                "h": np.ones((3, count), dtype=complex)}
    return cascade


@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_pulse_through_flat_gain(cases, monkeypatch, gain):
    # into a matched load the output is half of the source voltage times S21
    monkeypatch.setattr(model, "cascade", flat(gain))
    _, source, output = model.pulse_response(amplifier(cases))
    assert np.max(np.abs(output - gain * source / 2)) < 1e-9


def test_pulse_phase_follows_s21(cases, monkeypatch):
    # S21 = -2j turns the cosine carrier into a sine of the same envelope
    monkeypatch.setattr(model, "cascade", flat(-2j))
    time, _, output = model.pulse_response(amplifier(cases))
    quadrature = 0.0632 * np.exp(-(time / 0.4e-9) ** 2) * np.sin(2 * np.pi * 3.95e9 * time)
    assert np.max(np.abs(output - quadrature)) < 1e-9


@pytest.mark.parametrize("gain, gain_db", [(1.0, 0.0), (0.5, -6.02)])
def test_pulse_figures_of_flat_s21(cases, monkeypatch, gain, gain_db):
    monkeypatch.setattr(model, "cascade", flat(gain))
    pulse_gain, fidelity = model.pulse_figures(amplifier(cases))
    assert pulse_gain == pytest.approx(gain_db, abs=0.01)
    assert fidelity == pytest.approx(1.0, abs=1e-6)


def test_unknown_top_level_key_fails(cases):
    data = json.loads((cases / "model" / "amplifier.json").read_text())
    data["l2"] = 2.2e-9
    with pytest.raises(MeasurementError):
        model.amplifier_from_dict(data)


# ---------------------------------------------------------------- parameter files

def test_parameters_round_trip(cases, tmp_path):
    original = amplifier(cases)
    path = tmp_path / "params_nominal.json"
    model.write_parameters(path, original)
    assert model.read_parameters(path) == original
    assert original.stages[0].r1 == 400.0 and original.stages[1].r1 is None


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model.read_parameters(tmp_path / "params_nominal.json")


def test_parameter_file_not_json_fails(tmp_path):
    path = tmp_path / "params_nominal.json"
    path.write_text("l1 = 2.5e-9\n")
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def remove(key):
    def edit(data, stage):
        del stage[key]
    return edit


def assign(key, value):
    def edit(data, stage):
        stage[key] = value
    return edit


EDITS = {
    "no pad":              lambda data, stage: data.pop("pad"),
    "no stages":           lambda data, stage: data.pop("stages"),
    "no gm":               remove("gm"),
    "no name":             remove("name"),
    "unknown stage key":   assign("gain", 3.0),
    "unknown shunt key":   assign("load", {"g": 0.0, "c": 6.3e-14, "r": 1.0}),
    "shunt without c":     assign("bias", {"g": 2.55e-4}),
    "gm not finite":       assign("gm", math.nan),
    "cd infinite":         assign("cd", math.inf),
    "gm as text":          assign("gm", "0.032"),
    "gm as true":          assign("gm", True),
    "rb null":             assign("rb", None),
    "negative gm":         assign("gm", -0.032),
    "zero cgd":            assign("cgd", 0.0),
    "r1 without cfb":      remove("cfb"),
    "r1 without shunt":    remove("feedback"),
    "two stages":          lambda data, stage: data["stages"].pop(),
    "l1 as text":          lambda data, stage: data.update(l1="2.5n"),
}


@pytest.mark.parametrize("name", EDITS)
def test_garbled_parameters_fail(cases, tmp_path, name):
    data = json.loads((cases / "model" / "amplifier.json").read_text())
    EDITS[name](data, data["stages"][0])
    path = tmp_path / "params_nominal.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_c2_without_output_shunt_fails(cases):
    data = json.loads((cases / "model" / "amplifier.json").read_text())
    del data["stages"][2]["output"]
    with pytest.raises(MeasurementError, match="c2"):
        model.amplifier_from_dict(data)


def test_parameters_not_a_table_fail():
    with pytest.raises(MeasurementError):
        model.amplifier_from_dict([2.5e-9, 7.5])
