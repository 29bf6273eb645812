#!/usr/bin/env python3
# ==== wiring.py: extracted wiring capacitance of the delay line's nets ====
import collections
import re
import sys

SUPPLIES = {"vss", "vdd"}
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
LINE_NETS = (["PHIL", "PHI0"] + [net for stage in range(1, 9) for net in (f"n{stage}", f"PHI{stage}")]
             + ["PHI8_dn", "CKL"] + [f"VAR{k}_i" for k in range(40)])
USAGE = "usage: wiring.py NETLIST [NET ...]  (default: the line's loaded nodes and VAR k_i lines)"


class WiringError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match or match[2].lower()[:1] not in SCALE:
        raise WiringError(f"capacitor value not read: {text}")
    return float(match[1]) * SCALE[match[2].lower()[:1]]


def caps(path):
    """{net: {other: farads}} from the C lines of a netlist."""
    out = collections.defaultdict(lambda: collections.defaultdict(float))
    for line in open(path):
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            a, b, farads = words[1].lower(), words[2].lower(), value(words[3])
            out[a][b] += farads
            out[b][a] += farads
    if not out:
        raise WiringError(f"{path}: no capacitor")
    return out


def report(path, nets):
    # Net names compared in lower case (Magic writes some so)
    table = caps(path)
    missing = [net for net in nets if net.lower() not in table]
    if missing:
        raise WiringError(f"{path}: no capacitance on {', '.join(missing)} (net missing from the netlist)")

    rows = []
    for net in nets:
        parts = table[net.lower()]
        total = sum(parts.values())
        supply = sum(farads for other, farads in parts.items() if other in SUPPLIES)
        var = sum(farads for other, farads in parts.items() if re.fullmatch(r"var\d+_i", other))
        rows.append((net, total * 1e15, supply * 1e15, var * 1e15, (total - supply - var) * 1e15))

    print(f"{'net':10s} {'total fF':>9s} {'to VSS/VDD':>11s} {'to VAR k_i':>11s} {'to others':>10s}")
    for row in rows:
        print(f"{row[0]:10s} {row[1]:9.2f} {row[2]:11.2f} {row[3]:11.2f} {row[4]:10.2f}")
    return rows


def main(argv):
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        report(argv[0], argv[1:] or LINE_NETS)
    except (WiringError, OSError) as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
