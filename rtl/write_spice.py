#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write_spice.py  SPICE netlist of lp_decode from the routed netlist
# ----------------------------------------------------------------------------
"""Write the flow's final Verilog netlist of lp_decode as a SPICE subcircuit of kit cells."""

import argparse
import re
import sys

TOP = "lp_decode"
PORTS = ["TEST_EN", "SEL1", "SEL0", "PD", "EN", "SDET", "SREP", "SI1", "SI3", "SLEEP", "AWAKE", "VDD", "VSS"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}

# Fill and tap cells carry no device. Some have no subcircuit in the kit at
# all, so they are known by name.
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|tap|tapvpwrvgnd)_\w+$")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bB][01])
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\]:;,.=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- kit
def read_kit(path):
    """Return {cell: (pins, text, has_devices)} for every subcircuit in the kit file."""
    cells = {}
    name = None
    with open(path) as kit:
        for line in kit:
            if name is None:
                match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
                if match:
                    name = match.group(1)
                    pins = match.group(2).split()
                    lines = [line]
                    header = True
                    devices = False
                continue

            lines.append(line)
            if header and line.startswith("+"):
                pins += line[1:].split()
                continue
            header = False
            if re.match(r"\.ends\b", line, re.IGNORECASE):
                cells[name] = (pins, "".join(lines), devices)
                name = None
            elif line.strip() and not line.startswith("*"):
                devices = True
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


# ---------------------------------------------------------------- verilog
def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"`timescale[^\n]*", " ", text)
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read '{text[position:position + 20].strip()}'")
        position = match.end()
        if match.lastgroup == "escaped":
            yield "name", match.group()[1:]
        elif match.lastgroup != "space":
            yield match.lastgroup, match.group()


class Reader:
    def __init__(self, text):
        self.tokens = list(tokens(text))
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return None, None
        return self.tokens[self.index]

    def take(self, kind=None, value=None):
        if self.index >= len(self.tokens):
            raise NetlistError("the netlist ends early")
        token_kind, token = self.tokens[self.index]
        if (kind and token_kind != kind) or (value and token != value):
            raise NetlistError(f"expected {value or kind} and found '{token}'")
        self.index += 1
        return token

    def skip(self, value):
        if self.peek()[1] == value:
            self.index += 1
            return True
        return False

    def bit_range(self):
        if not self.skip("["):
            return None
        high = int(self.take("number"))
        self.take("symbol", ":")
        low = int(self.take("number"))
        self.take("symbol", "]")
        return high, low

    def expression(self):
        """A net, a bit of a bus, or a constant; None for an open pin."""
        kind, token = self.peek()
        if token == ")":
            return None
        if kind == "constant":
            self.index += 1
            return "1'b" + token[-1]
        name = self.take("name")
        if self.skip("["):
            bit = int(self.take("number"))
            self.take("symbol", "]")
            return f"{name}[{bit}]"
        return name


def read_module(text, top=TOP):
    """Return (ports, buses, instances, assigns) of the module named top."""
    reader = Reader(text)
    while True:
        kind, token = reader.peek()
        if token is None:
            raise NetlistError(f"no module {top}")
        reader.index += 1
        if token == "module" and reader.peek()[1] == top:
            break
    reader.take("name", top)

    # port list
    ports = []
    reader.take("symbol", "(")
    if not reader.skip(")"):
        while True:
            ports.append(reader.take("name"))
            if reader.skip(")"):
                break
            reader.take("symbol", ",")
    reader.take("symbol", ";")

    # declarations, assigns and instances
    buses = {}
    directions = {}
    instances = []
    assigns = []
    while True:
        keyword = reader.take("name")
        if keyword == "endmodule":
            break

        if keyword in ("input", "output", "inout", "wire"):
            reader.skip("wire")
            width = reader.bit_range()
            while True:
                name = reader.take("name")
                if keyword != "wire":
                    directions[name] = keyword
                if width:
                    buses[name] = width
                if reader.skip(";"):
                    break
                reader.take("symbol", ",")
            continue

        if keyword == "assign":
            left = reader.expression()
            reader.take("symbol", "=")
            right = reader.expression()
            reader.take("symbol", ";")
            if left is None or right is None:
                raise NetlistError("an assign without both sides")
            assigns.append((left, right))
            continue

        # instance of a cell
        cell = keyword
        name = reader.take("name")
        reader.take("symbol", "(")
        pins = {}
        if not reader.skip(")"):
            while True:
                reader.take("symbol", ".")
                pin = reader.take("name")
                reader.take("symbol", "(")
                net = reader.expression()
                reader.take("symbol", ")")
                if pin in pins:
                    raise NetlistError(f"{name}: pin {pin} named twice")
                pins[pin] = net
                if reader.skip(")"):
                    break
                reader.take("symbol", ",")
        reader.take("symbol", ";")
        instances.append((cell, name, pins))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return ports, buses, instances, assigns


# ---------------------------------------------------------------- nets
def port_bits(ports, buses):
    """Map each port bit to its SPICE pin: SEL[1] becomes SEL1."""
    pins = {}
    for port in ports:
        if port in buses:
            high, low = buses[port]
            for bit in range(min(high, low), max(high, low) + 1):
                pins[f"{port}[{bit}]"] = f"{port}{bit}"
        else:
            pins[port] = port
    return pins


def spice_net(name):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(ports, buses, assigns):
    """Name every Verilog net by its SPICE node, joining the nets of each assign."""
    pins = port_bits(ports, buses)
    signal_pins = [pin for pin in PORTS if pin not in ("VDD", "VSS")]
    for bit, pin in pins.items():
        if pin not in signal_pins:
            raise NetlistError(f"port {bit} is not in the lp_decode pin list")
    for pin in signal_pins:
        if pin not in pins.values():
            raise NetlistError(f"pin {pin} is not a port of the netlist")

    # Each group of joined nets takes its one port or constant as its node.
    # SPICE has no element-free way to join two pins, so two such names in
    # one group are refused.
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        parent[root(left)] = root(right)

    fixed = dict(pins)
    fixed.update(CONSTANTS)
    groups = {}
    for net in set(parent) | set(parent.values()):
        groups.setdefault(root(net), set()).add(net)
    names = {}
    for members in groups.values():
        nodes = {fixed[net] for net in members if net in fixed}
        if len(nodes) > 1:
            raise NetlistError(f"assigns join {' and '.join(sorted(nodes))}")
        node = nodes.pop() if nodes else spice_net(min(members))
        names.update({net: node for net in members})

    def name(net):
        return names.get(net) or fixed.get(net) or spice_net(net)

    return name


# ---------------------------------------------------------------- netlist
def write_netlist(text, kit):
    """Return the SPICE text of lp_decode from the Verilog text and the kit's cells."""
    ports, buses, instances, assigns = read_module(text)
    name = net_names(ports, buses, assigns)

    body = []
    used = set()
    instance_names = set()
    for cell, instance, pins in instances:
        if cell not in kit:
            if PHYSICAL.match(cell):
                continue
            raise NetlistError(f"{instance}: {cell} is not a kit cell")
        cell_pins, _, devices = kit[cell]
        if not devices:
            continue

        nodes = []
        for pin in cell_pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is unconnected")
            else:
                nodes.append(name(pins[pin]))
        for pin in pins:
            if pin not in cell_pins:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")

        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if label.lower() in instance_names:
            raise NetlistError(f"{instance}: instance name used twice")
        instance_names.add(label.lower())
        used.add(cell)
        body.append(f"{label} {' '.join(nodes)} {cell}\n")
    if not body:
        raise NetlistError(f"{TOP} has no cell with devices")

    lines = ["* lp_decode.spice  Decoder netlist of sky130_fd_sc_hd cells\n",
             "* Written by rtl/write_spice.py from the flow's final netlist.\n\n",
             f".subckt {TOP} {' '.join(PORTS)}\n"]
    lines += body
    lines += [f".ends {TOP}\n\n", "* kit cells used above\n"]
    lines += [kit[cell][1] + "\n" for cell in sorted(used)]
    return "".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="final netlist of the flow (6_final.v)")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice of the PDK")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args(arguments)

    try:
        with open(args.verilog) as handle:
            text = handle.read()
        netlist = write_netlist(text, read_kit(args.kit))
    except (OSError, NetlistError) as error:
        sys.exit(f"write_spice: {args.verilog}: {error}")
    with open(args.output, "w") as out:
        out.write(netlist)


if __name__ == "__main__":
    main()
