# ----------------------------------------------------------------------------
# make_cases.py  Writes the noise cases of the noise tests
# ----------------------------------------------------------------------------
"""Writes the wrdata cases in this folder; run it again after a change."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23
T0_K = 290.0
FREQUENCY = np.arange(10, 81) * 1e8

# ---------------------------------------------------------------- attenuator
ATTENUATOR_LOSS = 4.0
ATTENUATOR_TEMP_K = 358.15
HEAD_SHARE = 0.1

# ---------------------------------------------------------------- gain block
GAIN_TEMP_K = 253.15
POLY_SHARE = 0.4
LOAD_DENSITY = 2e-9


def write(name, columns):
    """A file laid out as wrdata writes it with wr_singlescale and wr_vecnames.

    The scale comes first and, written with "all", again as a vector.
    """
    names = ["frequency", "frequency"] + list(columns)
    table = np.column_stack([FREQUENCY, FREQUENCY] + [np.broadcast_to(values, FREQUENCY.shape)
                                                      for values in columns.values()])
    lines = [" " + " ".join(f"{name:<15s}" for name in names).rstrip()]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in table]
    (HERE / name).write_text("\n".join(lines) + "\n")
    return lines


def resistor(columns, name, density):
    columns[f"onoise_{name}"] = density
    columns[f"onoise_{name}_1overf"] = np.zeros_like(density)
    columns[f"onoise_{name}_thermal"] = density


def attenuator():
    """A matched 50 ohm T pad of kit resistors between the source and the load.

    Every resistor is at ATTENUATOR_TEMP_K, and each pad resistor is split
    into its head and body parts as the kit does.
    """
    k = 1 / np.sqrt(ATTENUATOR_LOSS)
    series = 50 * (1 - k) / (1 + k)
    shunt = 2 * 50 * k / (1 - k ** 2)

    # nodes: in, series head, middle, shunt head, output head, out
    resistors = {
        "rsource": (0, -1, 50.0),
        "r.xpad.xr1.x0.rhead": (0, 1, HEAD_SHARE * series),
        "r.xpad.xr1.x0.rbody": (1, 2, (1 - HEAD_SHARE) * series),
        "r.xpad.xr2.x0.rhead": (2, 3, HEAD_SHARE * shunt),
        "r.xpad.xr2.x0.rbody": (3, -1, (1 - HEAD_SHARE) * shunt),
        "r.xpad.xr3.x0.rhead": (2, 4, HEAD_SHARE * series),
        "r.xpad.xr3.x0.rbody": (4, 5, (1 - HEAD_SHARE) * series),
        "rload": (5, -1, 50.0),
    }
    conductance = np.zeros((6, 6))
    for first, second, ohm in resistors.values():
        for row in (first, second):
            for column in (first, second):
                if row >= 0 and column >= 0:
                    conductance[row, column] += (1 if row == column else -1) / ohm
    impedance = np.linalg.inv(conductance)

    columns, total = {}, 0.0
    for name, (first, second, ohm) in resistors.items():
        transfer = impedance[5, first] - (impedance[5, second] if second >= 0 else 0.0)
        density = np.full(FREQUENCY.shape, np.sqrt(4 * BOLTZMANN * ATTENUATOR_TEMP_K / ohm) * abs(transfer))
        resistor(columns, name, density)
        total = total + density ** 2
    gain = impedance[5, 0] / 50
    output = np.sqrt(total)
    return {"inoise_spectrum": output / gain, **columns, "onoise_spectrum": output}


def gain_block(figure_db, poly_share=POLY_SHARE):
    """A noiseless gain with added output noise that sets the given NF."""
    gain = 3.0 - 0.1 * FREQUENCY / 1e9
    source = np.sqrt(4 * BOLTZMANN * GAIN_TEMP_K * 50) * gain
    added = (10 ** (figure_db / 10) - 1) * 4 * BOLTZMANN * T0_K * 50 * gain ** 2
    load = np.full(FREQUENCY.shape, LOAD_DENSITY)
    poly = poly_share * added
    transistor = (1 - poly_share) * added

    columns = {}
    resistor(columns, "rsource", source)
    resistor(columns, "r.xdut.xs1.x87.x0.rhead", np.sqrt(HEAD_SHARE * poly))
    resistor(columns, "r.xdut.xs1.x87.x0.rbody", np.sqrt((1 - HEAD_SHARE) * poly))
    device = "onoise.m.xdut.xs1.x1.msky130_fd_pr__nfet_01v8"
    columns[device] = np.sqrt(transistor)
    columns[device + ".id"] = np.sqrt(0.9 * transistor)
    columns[device + ".1overf"] = np.sqrt(0.1 * transistor)
    resistor(columns, "rload", load)

    output = np.sqrt(source ** 2 + added + load ** 2)
    return {"inoise_spectrum": output / gain, **columns, "onoise_spectrum": output}


def main():
    write("attenuator.txt", attenuator())
    rising = 2.0 + 0.5 * (FREQUENCY - 1e9) / 1e9
    write("gain_rising.txt", gain_block(rising))
    write("gain_falling.txt", gain_block(5.5 - 0.5 * (FREQUENCY - 1e9) / 1e9))
    write("poly_noiseless.txt", gain_block(rising, poly_share=0.0))

    # a row cut short, as from a run stopped while writing
    lines = write("garbled.txt", gain_block(rising))
    lines[31] = lines[31][: len(lines[31]) // 2]
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
