# ----------------------------------------------------------------------------
# spice.py  Deck assembly and ngspice runs for the command benches
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from ladder_pulse import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
RUN_LIMIT_S = 1800


def inline(path, seen=None):
    """Text of a project netlist with its relative .include lines put in place.

    ngspice resolves a relative include against its working folder, and the
    runs work in their own folder, so project files are inlined instead.
    """
    seen = set() if seen is None else seen
    path = (ROOT / path).resolve() if not Path(path).is_absolute() else Path(path)
    if path in seen:
        return ""
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            lines.append(inline(match.group(1), seen))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist):
    """The deck with the corner header and the cells in front of its body.

    `deck` is a project deck (title line first) whose own includes name
    project files; `header` and `netlist` are the files that signoff hands
    a command bench.
    """
    body = inline(deck).splitlines()
    title, rest = body[0], "\n".join(body[1:])
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{rest}\n"


def run(deck, folder, name):
    """Run `deck` in `folder` as NAME.sp and return the text of NAME.log.

    Any ngspice error, or a log that reports one, fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran past {RUN_LIMIT_S} s") from None
    except OSError as error:
        raise MeasurementError(f"{name}: cannot start ngspice: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered:
            raise MeasurementError(f"{name}: {line.strip()} (see {log})")
    return output
