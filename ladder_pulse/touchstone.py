# ----------------------------------------------------------------------------
# touchstone.py  Two-port Touchstone reader held to its sweep
# ----------------------------------------------------------------------------
"""Read a two-port Touchstone file and hold it to the sweep that wrote it.

A file cut at a row boundary is still valid Touchstone, so the grid read
back is compared with the sweep that the deck declared (first point, last
point, count) before any figure is taken from it.
"""

import math
import re
from dataclasses import dataclass

import numpy as np
import skrf

from ladder_pulse import MeasurementError

COLUMNS = 9


@dataclass(frozen=True)
class Sweep:
    """A frequency sweep as an ngspice `sp` line declares it."""

    kind: str
    points: int
    start: float
    stop: float

    def grid(self):
        if self.kind == "lin":
            return np.linspace(self.start, self.stop, self.points)
        if self.kind == "dec":
            step = 10.0 ** (1.0 / self.points)
            count = int(math.floor(math.log10(self.stop / self.start) * self.points + 1e-9)) + 1
            return self.start * step ** np.arange(count)
        raise MeasurementError(f"sweep kind {self.kind!r} is not lin or dec")


SP_LINE = re.compile(r"^\s*sp\s+(lin|dec)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
WRS2P_LINE = re.compile(r"^\s*wrs2p\s+(\S+)", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def declared_sweeps(deck_text):
    """Map each file that `wrs2p` writes to the `sp` sweep just before it."""
    sweeps = {}
    current = None
    for line in deck_text.splitlines():
        sp = SP_LINE.match(line)
        if sp:
            current = Sweep(sp.group(1).lower(), int(spice_number(sp.group(2))),
                            spice_number(sp.group(3)), spice_number(sp.group(4)))
            continue
        written = WRS2P_LINE.match(line)
        if written:
            if current is None:
                raise MeasurementError(f"{written.group(1)} is written before any sp sweep")
            sweeps[written.group(1)] = current
    return sweeps


def check_rows(text, path):
    rows = 0
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("!", 1)[0].strip()
        if not body or body.startswith("#"):
            continue
        fields = body.split()
        if len(fields) != COLUMNS:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, a two-port row has {COLUMNS}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows += 1
    if rows == 0:
        raise MeasurementError(f"{path}: no data rows")
    if "# " not in text and "#\t" not in text:
        raise MeasurementError(f"{path}: no option line")


def read(path, sweep):
    """Return the skrf.Network of `path`, refusing a grid other than `sweep`'s."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    check_rows(text, path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises several kinds on a bad file
        raise MeasurementError(f"scikit-rf cannot read {path}: {error}") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")

    expected = sweep.grid()
    frequency = network.f
    if len(frequency) != len(expected):
        raise MeasurementError(
            f"{path}: {len(frequency)} points, the sweep declares {len(expected)} "
            f"({sweep.start:g} to {sweep.stop:g} Hz)")
    if not np.allclose(frequency, expected, rtol=1e-5, atol=0):
        raise MeasurementError(f"{path}: the frequency grid is not the declared sweep")
    return network


def read_declared(folder, name, deck="run.sp"):
    """Read `name` from a run folder, held to the sweep that its deck declares."""
    sweeps = declared_sweeps((folder / deck).read_text())
    if name not in sweeps:
        raise MeasurementError(f"the deck writes no {name}")
    return read(folder / name, sweeps[name])
