#!/usr/bin/env python3
"""Writes a copy of an extracted netlist with every capacitor scaled by one factor (DR-13: the kit moves
interconnect capacitance by about +-14 % between its cap corners, while `signoff extract` gives one netlist).

usage: scale_caps.py IN OUT FACTOR
A capacitor line is one whose instance name starts with C or c: `Cname n1 n2 value`. Its value (a number with an
optional SPICE suffix or exponent) is multiplied; every other line is copied as it is. A capacitor line whose value
can't be read fails the script, as does a netlist with no capacitor.
"""
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)$")


def scale_line(line, factor):
    words = line.split()
    if not words or words[0][0] not in "Cc" or len(words) < 4:
        return line, False
    match = VALUE.match(words[3])
    if not match:
        raise ValueError(f"capacitor value not read: {line.strip()}")
    value = float(match[1]) * SUFFIX.get(match[2], 1.0) * factor
    return " ".join([*words[:3], f"{value:.6g}", *words[4:]]) + "\n", True


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target, factor = argv[0], argv[1], float(argv[2])
    count = 0
    out = []
    for line in open(source):
        line, scaled = scale_line(line, factor)
        count += scaled
        out.append(line)
    if count == 0:
        raise SystemExit(f"{source}: no capacitor to scale")
    open(target, "w").writelines(out)
    print(f"{target}: {count} capacitors scaled by {factor}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
