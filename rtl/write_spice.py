#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_spice.py  SPICE netlist of lp_decode from Yosys JSON
# ----------------------------------------------------------------------------
"""Write the synthesised decoder as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys

TOP = "lp_decode"
PORTS = ["TEST_EN", "SEL1", "SEL0", "PD", "EN", "SDET", "SREP", "SI1", "SI3", "SLEEP", "AWAKE", "VDD", "VSS"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def read_kit(path):
    """Return {cell: (pins, text)} for every subcircuit in the kit file."""
    cells = {}
    name = None
    lines = []
    with open(path) as kit:
        for line in kit:
            if name is None:
                match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
                if match:
                    name = match.group(1)
                    pins = match.group(2).split()
                    lines = [line]
            else:
                lines.append(line)
                if re.match(r"\.ends\b", line, re.IGNORECASE):
                    cells[name] = (pins, "".join(lines))
                    name = None
    return cells


def net_names(module):
    """Name every bit: port bits by their SPICE pin, the rest n<bit>."""
    names = dict(CONSTANTS)
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            pin = port if len(bits) == 1 else f"{port}{index}"
            if pin not in PORTS:
                sys.exit(f"port {pin} is not in the lp_decode pin list")
            names[bit] = pin
    return names


def net(names, bit):
    return names.get(bit, f"n{bit}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the PDK")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args()

    with open(args.json) as handle:
        module = json.load(handle)["modules"][TOP]
    kit = read_kit(args.kit)
    names = net_names(module)

    # cell instances
    body = []
    used = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"{name}: {kind} is not a kit cell")
        if kind not in used:
            used.append(kind)
        pins, _ = kit[kind]
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                (bit,) = cell["connections"][pin]
                nodes.append(net(names, bit))
            else:
                sys.exit(f"{name}: pin {pin} of {kind} is unconnected")
        body.append(f"X{index} {' '.join(nodes)} {kind}\n")

    with open(args.output, "w") as out:
        out.write("* lp_decode.spice  Decoder netlist of sky130_fd_sc_hd cells\n")
        out.write("* Written by rtl/write_spice.py from the Yosys netlist.\n\n")
        out.write(f".subckt {TOP} {' '.join(PORTS)}\n")
        out.writelines(body)
        out.write(f".ends {TOP}\n\n")
        out.write("* kit cells used above\n")
        for kind in sorted(used):
            out.write(kit[kind][1] + "\n")


if __name__ == "__main__":
    main()
