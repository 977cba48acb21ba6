# ----------------------------------------------------------------------------
# merge_fingers.py  Folds parallel extracted fingers into one instance
# ----------------------------------------------------------------------------
"""Run as `python3 layout/merge_fingers.py EXTRACTED MERGED`.

Magic extracts a multi-finger transistor as one instance a finger. Fingers
with the same nets, model and sizes are written as one instance with m and
mult set to their count: the currents and charges are the same, and the kit
models scale the mismatch draw by mult, so the spread is that of the whole
device. Every other line is copied unchanged.
"""

import sys
from pathlib import Path

TRANSISTORS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")


class NetlistError(Exception):
    pass


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(fields):
    """Nets, model and sizes of an instance line, or None for other devices."""
    for index, field in enumerate(fields):
        if field.startswith(TRANSISTORS):
            if index != 5:
                raise NetlistError(f"{fields[0]}: expected four nets before {field}")
            sizes = tuple(fields[6:])
            if any("=" not in size for size in sizes) or any(size.split("=")[0] in ("m", "mult") for size in sizes):
                raise NetlistError(f"{fields[0]}: unexpected parameters {' '.join(sizes)}")
            return tuple(fields[1:5]), field, sizes
    return None


def merge(text):
    lines = join_continuations(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    output = []
    for line in lines:
        fields = line.split()
        key = transistor(fields) if fields and fields[0][0] in "Xx" else None
        if key is None:
            output.append(line)
        elif key in groups:
            groups[key][1] += 1
        else:
            groups[key] = [fields[0], 1]
            output.append(key)
    merged = []
    for item in output:
        if isinstance(item, tuple):
            name, count = groups[item]
            nets, model, sizes = item
            line = " ".join([name, *nets, model, *sizes])
            merged.append(line + (f" m={count} mult={count}" if count > 1 else ""))
        else:
            merged.append(item)
    return "\n".join(merged) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/merge_fingers.py EXTRACTED MERGED")
    try:
        text = merge(Path(sys.argv[1]).read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    Path(sys.argv[2]).write_text(text)
