#!/usr/bin/env python3
"""Extracted wiring capacitance from each output PMOS gate of rpge_amp to its output.

Reads the cells.spice of a signoff run and prints gate_wiring_p_ff, gate_wiring_n_ff and gate_wiring_ff.
"""
import argparse
import os
import re
import sys

CELL = "rpge_amp"
PAIRS = (("p", "gpp", "voutp"), ("n", "gpn", "voutn"))
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$")


class DataError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise DataError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(lines, name):
    """Element lines of one subcircuit, continuation lines joined."""
    body = None
    joined = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if body is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = []
            continue
        if head == ".ends":
            joined = body
            break
        if head.startswith("*"):
            continue
        if head.startswith("+") and body:
            body[-1] += " " + line.strip()[1:]
        else:
            body.append(line.strip())
    else:
        if body is None:
            raise DataError(f"no subcircuit {name}")
        raise DataError(f"subcircuit {name} has no .ends")
    return joined


def same_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def wiring(elements):
    """Capacitance between each gate and its output, and whether the netlist is extracted."""
    capacitors = []
    instances = set()
    nodes = set()
    for element in elements:
        words = element.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise DataError(f"short capacitor line: {element}")
            text = words[3]
            if "=" in text:
                text = text.split("=", 1)[1]
            capacitors.append((words[1].lower(), words[2].lower(), value_of(text)))
        if kind == "x":
            instances.add(words[0].lower())
        nodes.update(word.lower() for word in words[1:] if "=" not in word)
    if not capacitors:
        if {"xmopp", "xmopn"} <= instances:
            return None
        raise DataError(f"{CELL} has neither wiring capacitors nor the schematic's output devices")
    result = {}
    for side, gate, output in PAIRS:
        if not any(same_net(node, gate) for node in nodes) or not any(same_net(node, output) for node in nodes):
            raise DataError(f"{CELL} has no net {gate} or {output}")
        total = 0.0
        for first, second, value in capacitors:
            if (same_net(first, gate) and same_net(second, output)) or (
                    same_net(first, output) and same_net(second, gate)):
                total += value
        result[side] = total
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default="cells.spice")
    args = parser.parse_args(argv)
    path = args.netlist
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        try:
            with open(path) as handle:
                lines = handle.readlines()
        except OSError as error:
            raise DataError(f"cannot read {path}: {error}")
        result = wiring(subcircuit(lines, CELL))
    except DataError as error:
        print(f"gate_wiring: {error}", file=sys.stderr)
        return 1
    if result is None:
        print(f"{CELL} is the schematic, which has no wiring from the output gates to the outputs")
        result = {"p": 0.0, "n": 0.0}
    for side, gate, output in PAIRS:
        print(f"gate_wiring_{side}_ff = {result[side] * 1e15:.4g}")
    print(f"gate_wiring_ff = {max(result.values()) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
