#!/usr/bin/env python3
"""Sequencer gate netlist as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path

PINS = (["CLK", "RST_N"] + [f"CODE{bit}" for bit in range(4)] + ["TEST", "AZ_DIS", "DEC_IN", "FB", "FIX", "AZA", "CMP", "RST"]
        + [f"SEL{bit}" for bit in range(16)] + ["TESTSEL", "FLAG", "DEC"])
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
INVERTERS = re.compile(r"sg13g2_inv_\d+$")
BUFFERS = re.compile(r"sg13g2_(buf|dlygate\w*)_\d+$")
FLOPS = re.compile(r"sg13g2_s?df\w+$")
GATES = re.compile(r"sg13g2_s?lgcp_\d+$")


def cell_ports(library):
    """Port order of every cell in the kit's SPICE library."""
    ports = {}
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def bit_names(module):
    """A SPICE node name for every net bit: pin names first, then the RTL's own names."""
    names, taken = {}, set()
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            pin = port.upper() + (str(index) if len(bits) > 1 else "")
            if pin not in PINS:
                sys.exit(f"gate_netlist: port bit {pin} is not a pin of the wrapper")
            if not isinstance(bit, int):
                sys.exit(f"gate_netlist: pin {pin} is tied to a constant; map constants to tie cells first")
            if bit in names:
                sys.exit(f"gate_netlist: pins {names[bit]} and {pin} are the same net")
            names[bit] = pin
            taken.add(pin.lower())
    for name, entry in sorted(module["netnames"].items()):
        if entry["hide_name"]:
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            node = re.sub(r"\W", "_", name) + (f"_{index}" if len(bits) > 1 else "")
            if isinstance(bit, int) and bit not in names and node.lower() not in taken:
                names[bit] = node
                taken.add(node.lower())
    return names


def clock_source(module, drivers, names, bit):
    """Follow a clock net back through inverters and buffers to a pin or a clock gate."""
    inverted = False
    for _ in range(len(module["cells"])):
        if bit not in drivers:
            return names.get(bit, f"n{bit}"), inverted
        name, cell = drivers[bit]
        if INVERTERS.match(cell["type"]):
            inverted = not inverted
        elif not BUFFERS.match(cell["type"]):
            return name, inverted
        bit = cell["connections"]["A"][0]
    return None, inverted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("library", help="the kit's standard-cell SPICE, read for port order only")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--name", default="sequencer_gates")
    args = parser.parse_args()

    # Read the netlist and the cell ports
    module = json.loads(Path(args.json).read_text())["modules"][args.top]
    ports = cell_ports(args.library)
    names = bit_names(module)
    missing = set(PINS) - set(names.values())
    if missing:
        sys.exit(f"gate_netlist: the netlist has no pin {sorted(missing)}")

    # Name the remaining nets
    def node(bit):
        if not isinstance(bit, int):
            sys.exit(f"gate_netlist: a cell input is tied to constant {bit}; map constants to tie cells first")
        return names.setdefault(bit, f"n{bit}")

    # Write one instance a cell
    lines, drivers = [], {}
    for number, (name, cell) in enumerate(sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0]))):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"gate_netlist: {name} is a {kind}, which the kit's SPICE library does not define")
        nodes = []
        for port in ports[kind]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in cell["connections"]:
                nodes.append(node(cell["connections"][port][0]))
            else:
                nodes.append(f"open{number}_{port.lower()}")
        for port, direction in cell["port_directions"].items():
            if direction == "output":
                drivers[cell["connections"][port][0]] = (name, cell)
        label = re.sub(r"\W", "_", name.lstrip("\\$"))
        lines.append(f"X{label if not name.startswith('$') else number} {' '.join(nodes)} {kind}")

    # Count the flops of each clock domain
    domains = {}
    for name, cell in module["cells"].items():
        if FLOPS.match(cell["type"]):
            source, inverted = clock_source(module, drivers, names, cell["connections"]["CLK"][0])
            if source == "CLK":
                domain = "CLK " + ("falling" if inverted else "rising")
            elif source not in module["cells"]:
                domain = f"{source} (undriven)"
            elif GATES.match(module["cells"][source]["type"]):
                domain = f"{source.lstrip(chr(92))} (gated)"
            else:
                domain = f"{source} (other)"
            domains[domain] = domains.get(domain, 0) + 1
    counts = {}
    for cell in module["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1

    # Write the subcircuit
    text = [f"* {args.name}: {args.top} synthesised by Yosys onto the sg13g2 standard cells",
            f"* written by rtl/gate_netlist.py from {args.json}",
            f".subckt {args.name} {' '.join(PINS)} VDDD VSS", *lines, f".ends {args.name}", ""]
    Path(args.output).write_text("\n".join(text))

    # Report
    print(f"gate_netlist: {len(lines)} cells in {args.output}")
    for kind, count in sorted(counts.items()):
        print(f"gate_netlist:   {count:4d} {kind}")
    for domain, count in sorted(domains.items()):
        print(f"gate_netlist: flops on {domain}: {count}")
    print(f"gate_netlist: flops in all: {sum(domains.values())}")


if __name__ == "__main__":
    main()
