# ----------------------------------------------------------------------------
# logic_report.py  Figures of the decoder's logic bench
# ----------------------------------------------------------------------------
"""Run as `python3 -m ladder_pulse.logic_report RTL_LOG NETLIST_LOG`.

Each log is what vvp printed for tb/lp_decode_tb.sv, on the RTL and on the
flow's final netlist. The bench's figures are the sums over both runs.
"""

import re
import sys
from pathlib import Path

from ladder_pulse import MeasurementError

FIGURES = ("failures", "unknown_outputs")
RUNS = ("rtl", "netlist")

FIGURE_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\d+)$")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")


def read_log(path):
    """Return {figure: count} of one finished testbench run."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no log {path}")
    values = {}
    finished = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if FINISH_LINE.match(line):
            finished = True
            continue
        match = FIGURE_LINE.match(line)
        if match is None or match.group("name") not in FIGURES:
            raise MeasurementError(f"{path}:{number}: unread line '{line}'")
        if match.group("name") in values:
            raise MeasurementError(f"{path}:{number}: {match.group('name')} again")
        values[match.group("name")] = int(match.group("value"))

    for name in FIGURES:
        if name not in values:
            raise MeasurementError(f"{path} has no {name}")
    if not finished:
        raise MeasurementError(f"{path}: the testbench did not finish")
    return values


def figures(rtl_log, netlist_log):
    runs = dict(zip(RUNS, (read_log(rtl_log), read_log(netlist_log))))
    values = {name: sum(run[name] for run in runs.values()) for name in FIGURES}
    for run, counts in runs.items():
        values.update({f"{run}_{name}": counts[name] for name in FIGURES})
    return values


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m ladder_pulse.logic_report RTL_LOG NETLIST_LOG")
    try:
        values = figures(*arguments)
    except MeasurementError as error:
        sys.exit(f"logic_report: {error}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
