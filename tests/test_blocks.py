# ----------------------------------------------------------------------------
# test_blocks.py  Stage elements read off the block Y matrix
# ----------------------------------------------------------------------------
import math
from dataclasses import fields

import numpy as np
import pytest

from ladder_pulse import MeasurementError, blocks, model
from ladder_pulse.model import Shunt

ROWS = (1e8, 2e8, 3.9e9, 4e9)
OP_NOMINAL = {"g1": 0.91741995791, "d1": 1.1866256832, "g2": 1.0566862732,
              "d2": 1.2247455668, "g3": 1.0366966320, "d3": 1.0057326474}


def excerpt(cases, name, folder):
    """A case file without its first line, which says where it came from."""
    path = folder / name
    path.write_text("\n".join((cases / "model" / name).read_text().splitlines()[1:]) + "\n")
    return path


def nodal(amplifier, frequency):
    """Short-circuit Y matrix on the ports of blocks.NODES, supply at ground."""
    omega = 2 * math.pi * frequency
    port = {name: index for index, name in enumerate(blocks.NODES)}
    y = np.zeros((len(port), len(port)), dtype=complex)
    model.stamp_branch(y, port["rfin"], port["in1"], 1 / (amplifier.rl1 + 1j * omega * amplifier.l1))
    model.stamp_shunt(y, port["rfin"], amplifier.pad.admittance(omega))
    for k, stage in enumerate(amplifier.stages, 1):
        matrix, nodes = model.stage_matrix(stage, omega)
        names = {"in": "in1" if k == 1 else f"d{k - 1}", "g": f"g{k}", "d": f"d{k}", "ld": f"ld{k}",
                 "bias": f"bias{k}", "fbm": "fbm1", "out": "rfout"}
        where = [port[names[node]] for node in nodes]
        y[np.ix_(where, where)] += matrix
    return y


def write_y(folder, step, amplifier, rows=ROWS):
    """One wrdata file a driven port, each holding minus the port currents."""
    matrices = [nodal(amplifier, f) for f in rows]
    header = "frequency" + "".join(f" i(vp{n}) i(vp{n})" for n in range(1, 17))
    for column in range(16):
        lines = [header]
        for f, y in zip(rows, matrices):
            values = [f] + [part for current in -y[:, column] for part in (current.real, current.imag)]
            lines.append(" ".join(f"{value:.17e}" for value in values))
        (folder / f"y_{step}_{column + 1}.txt").write_text("\n".join(lines) + "\n")


def close(found, expected, rel):
    if isinstance(expected, Shunt):
        return close(found.g, expected.g, rel) and close(found.c, expected.c, rel)
    if isinstance(expected, str) or expected is None:
        return found == expected
    return found == pytest.approx(expected, rel=rel, abs=0.0)


# ---------------------------------------------------------------- real formats

def test_reads_blocks_wrdata(cases, tmp_path):
    frequency, currents = blocks.read_complex(excerpt(cases, "y_nominal_1.txt", tmp_path), 16)
    assert list(frequency) == [1e8, 4e9]
    assert currents[0, 0] == complex(-1.2385522444e-01, 2.5084602421e-02)
    assert currents[1, 1] == complex(1.9350843024e-03, -1.5676632341e-02)

    # ngspice gives the source current, so the driven port reads a negative conductance
    assert currents[0, 0].real < 0


def test_reads_blocks_operating_point(cases, tmp_path):
    excerpt(cases, "op_nominal.txt", tmp_path)
    assert blocks.read_op(tmp_path, "nominal") == pytest.approx(OP_NOMINAL, rel=1e-12)


# ---------------------------------------------------------------- identification

def test_identify_returns_every_element(cases, tmp_path):
    original = model.read_parameters(cases / "model" / "amplifier.json")
    write_y(tmp_path, "nominal", original)
    found = blocks.identify(blocks.read_y(tmp_path, "nominal"))

    assert found.l1 == pytest.approx(original.l1, rel=1e-6)
    assert found.rl1 == pytest.approx(original.rl1, rel=1e-6)
    assert close(found.pad, original.pad, 1e-6)
    for stage, expected in zip(found.stages, original.stages):
        for item in fields(model.Stage):
            assert close(getattr(stage, item.name), getattr(expected, item.name), 1e-6), \
                f"{stage.name}.{item.name}"


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("rows", [(2e8, 3.9e9, 4e9), (1e8, 2e8, 3.9e9), (1e8, 4e9, 4e9)])
def test_y_without_a_single_row_at_each_frequency_fails(cases, tmp_path, rows):
    write_y(tmp_path, "nominal", model.read_parameters(cases / "model" / "amplifier.json"), rows)
    with pytest.raises(MeasurementError, match="no single row"):
        blocks.read_y(tmp_path, "nominal")


def test_y_missing_port_file_fails(cases, tmp_path):
    write_y(tmp_path, "nominal", model.read_parameters(cases / "model" / "amplifier.json"))
    (tmp_path / "y_nominal_16.txt").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.read_y(tmp_path, "nominal")


def edited_y(cases, tmp_path, edit):
    path = excerpt(cases, "y_nominal_1.txt", tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


Y_EDITS = {
    "short row":      lambda lines: lines[:2] + [lines[2].rsplit(maxsplit=1)[0]],
    "not a number":   lambda lines: lines[:2] + [lines[2].replace("e-03", "e-0x", 1)],
    "not finite":     lambda lines: lines[:2] + [lines[2].replace("-1.9350843024e-03", "nan", 1)],
    "short header":   lambda lines: [lines[0].rsplit(maxsplit=1)[0]] + lines[1:],
    "header only":    lambda lines: lines[:1],
}


@pytest.mark.parametrize("name", Y_EDITS)
def test_garbled_wrdata_fails(cases, tmp_path, name):
    with pytest.raises(MeasurementError):
        blocks.read_complex(edited_y(cases, tmp_path, Y_EDITS[name]), 16)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.read_complex(tmp_path / "y_nominal_1.txt", 16)


OP_EDITS = {
    "short row":      lambda lines: [lines[0], lines[1].rsplit(maxsplit=1)[0]],
    "not a number":   lambda lines: [lines[0], lines[1].replace("e-01", "e-0x", 1)],
    "five voltages":  lambda lines: [lines[0].replace("v(xdut.d3)", "i(vdd)"), lines[1]],
    "two rows":       lambda lines: lines + lines[1:],
    "header only":    lambda lines: lines[:1],
}


@pytest.mark.parametrize("name", OP_EDITS)
def test_garbled_operating_point_fails(cases, tmp_path, name):
    path = excerpt(cases, "op_nominal.txt", tmp_path)
    path.write_text("\n".join(OP_EDITS[name](path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError):
        blocks.read_op(tmp_path, "nominal")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        blocks.read_op(tmp_path, "nominal")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_operating_point_not_finite_fails(cases, tmp_path, value):
    lines = (cases / "model" / "op_nominal.txt").read_text().splitlines()[1:]
    lines[1] = lines[1].replace("9.1741995791e-01", value)
    (tmp_path / "op_nominal.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        blocks.read_op(tmp_path, "nominal")
