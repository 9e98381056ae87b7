#!/usr/bin/env python3
"""Wiring capacitance of named nets in Magic's extraction of a block.

usage: wiring.py EXTRACTED NET [NET ...]

For each net, the sum of the wiring capacitors (the C lines) that touch it,
in fF, then the three largest shares by the net on the other side.
"""

import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_fingers import NetlistError, number  # noqa: E402


class WiringError(ValueError):
    pass


def farads(text):
    try:
        return number(text)
    except NetlistError as error:
        raise WiringError(str(error)) from None


def couplings(lines):
    """Capacitance in F between each pair of nets, from the C lines of a netlist."""
    pairs = defaultdict(float)
    seen_subcircuit = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            seen_subcircuit = True
        if fields[0][0] in "Cc":
            if len(fields) != 4:
                raise WiringError(f"a capacitor line that is not NAME A B VALUE: {line.strip()!r}")
            a, b, value = fields[1], fields[2], farads(fields[3])
            if a == b:
                continue
            pairs[tuple(sorted((a, b)))] += value
    if not seen_subcircuit:
        raise WiringError("no subcircuit in the netlist")
    return pairs


def report(pairs, nets):
    """Rows of (net, total fF, [(other net, fF), ...] largest first)."""
    rows = []
    for net in nets:
        shares = [(b if a == net else a, value * 1e15) for (a, b), value in pairs.items() if net in (a, b)]
        if not shares:
            raise WiringError(f"the net {net} touches no wiring capacitor")
        shares.sort(key=lambda share: -share[1])
        rows.append((net, sum(value for _, value in shares), shares))
    return rows


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            rows = report(couplings(source.readlines()), argv[1:])
    except (OSError, WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, total, shares in rows:
        largest = ", ".join(f"{other} {value:.2f}" for other, value in shares[:3])
        print(f"{net} = {total:.2f} fF ({largest})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
