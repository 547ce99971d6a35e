#!/usr/bin/env python3
# Flat schematic of a drawn cell
import argparse
import sys
from pathlib import Path

# Wire-load estimates of the schematics; the drawn cell has its own wiring
ESTIMATES = {"cparasitic"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Map each subcircuit name to (ports, body lines)."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {current[0]}")
                current = (words[1], words[2:], [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends outside a subcircuit")
                name, ports, body = current
                if name in subcircuits:
                    raise NetlistError(f"{path}: subcircuit {name} defined twice")
                subcircuits[name] = (ports, body)
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits


def split_instance(line):
    """Instance name, nodes, model and parameters of an X line."""
    words = line.split()
    parameters = [word for word in words[1:] if "=" in word]
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise NetlistError(f"instance without a model: {line}")
    return words[0], positional[:-1], positional[-1], parameters


def flatten(subcircuits, top, prefix="", mapping=None, out=None):
    """Device lines of top with its own subcircuits expanded, nets renamed x1_n."""
    ports, body = subcircuits[top]
    mapping = mapping or {port: port for port in ports}
    out = [] if out is None else out

    def net(name):
        if name in mapping:
            return mapping[name]
        if name == "0":
            return "0"
        return f"{prefix}{name}"

    for line in body:
        if line[0] in ".":
            continue
        if line[0] not in "xX":
            raise NetlistError(f"{top}: only subcircuit instances are expected, got: {line}")
        name, nodes, model, parameters = split_instance(line)
        if model in ESTIMATES:
            continue
        if model in subcircuits:
            child_ports, _ = subcircuits[model]
            if len(child_ports) != len(nodes):
                raise NetlistError(f"{top}: {name} has {len(nodes)} nodes, {model} has {len(child_ports)} ports")
            child = {port: net(node) for port, node in zip(child_ports, nodes)}
            flatten(subcircuits, model, f"{prefix}{name}_", child, out)
        else:
            out.append(" ".join([f"X{prefix}{name[1:]}" if prefix else name,
                                 *[net(node) for node in nodes], model, *parameters]))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one flat subcircuit of a cell for LVS.")
    parser.add_argument("top", help="subcircuit to flatten")
    parser.add_argument("netlists", nargs="+", help="SPICE files that define it and its leaves")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        subcircuits = read_subcircuits(args.netlists)
        if args.top not in subcircuits:
            raise NetlistError(f"no subcircuit {args.top} in {', '.join(args.netlists)}")
        ports, _ = subcircuits[args.top]
        devices = flatten(subcircuits, args.top)
    except (OSError, NetlistError) as error:
        print(f"flatten: {error}", file=sys.stderr)
        return 1

    lines = [f"* {args.top}, flattened for LVS; wire-load estimates left out",
             f".subckt {args.top} {' '.join(ports)}", *devices, f".ends {args.top}"]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"{args.output}: {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
