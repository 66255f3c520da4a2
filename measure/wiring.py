# Wiring capacitance of an extracted netlist

import argparse
import pathlib
import re
import sys

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
RING_NODES = ["n0", "n1", "n2", "n3", "n4"]
STAGE_NODES = ["p1", "p2", "p3", "p4", "q1", "q2", "q3", "q4"]


def femtofarads(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([afpn]?)", text)
    if match is None:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, prefix = match.groups()
    return float(number) * UNITS[prefix] if prefix else float(number) * 1e15


def node_capacitance(netlist):
    """Total capacitance on each net from the parasitic capacitors of a netlist."""
    totals = {}
    for number, line in enumerate(netlist.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line!r}")
        value = femtofarads(fields[3])
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def main():
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of the extracted ring's nodes.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/ring.spice")
    args = parser.parse_args()
    path = pathlib.Path(args.netlist)
    if not path.is_file():
        sys.exit(f"wiring: {path} is missing; run signoff extract first")
    totals = node_capacitance(path.read_text())
    missing = [node for node in RING_NODES + STAGE_NODES if node not in totals]
    if missing:
        sys.exit(f"wiring: no capacitance on {', '.join(missing)} in {path}")
    for node in RING_NODES + STAGE_NODES:
        print(f"wiring_{node}_ff = {totals[node]:.2f}")


if __name__ == "__main__":
    main()
