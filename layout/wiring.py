#!/usr/bin/env python3
"""Sums the extracted wiring capacitance of the line's nets, from a Magic netlist with capacitors (signoff's pex or
`signoff extract`): for each loaded node and each VAR k_i line, the total and its parts (to the supplies, which
carry the substrate, and to every other net). Net names are compared in lower case (Magic writes some so).

    python3 layout/wiring.py build/signoff/dline/netlists/dline.spice
    python3 layout/wiring.py build/extracted/dline_tile_top.spice OUT IN
"""
import collections
import re
import sys

SUPPLIES = {"vss", "vdd"}


def value(text):
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def caps(path):
    """{net: {other: farads}} from the C lines of a netlist."""
    out = collections.defaultdict(lambda: collections.defaultdict(float))
    for line in open(path):
        t = line.split()
        if t and t[0][0] in "cC" and len(t) >= 4:
            a, b, v = t[1].lower(), t[2].lower(), value(t[3])
            out[a][b] += v
            out[b][a] += v
    return out


def report(path, nets):
    c = caps(path)
    rows = []
    for n in nets:
        parts = c.get(n.lower(), {})
        total = sum(parts.values())
        supply = sum(v for o, v in parts.items() if o in SUPPLIES)
        var = sum(v for o, v in parts.items() if re.fullmatch(r"var\d+_i", o))
        rows.append((n, total * 1e15, supply * 1e15, var * 1e15, (total - supply - var) * 1e15))
    print(f"{'net':10s} {'total fF':>9s} {'to VSS/VDD':>11s} {'to VAR k_i':>11s} {'to others':>10s}")
    for r in rows:
        print(f"{r[0]:10s} {r[1]:9.2f} {r[2]:11.2f} {r[3]:11.2f} {r[4]:10.2f}")
    return rows


if __name__ == "__main__":
    path = sys.argv[1]
    nets = sys.argv[2:] or (["PHIL", "PHI0"] + [n for s in range(1, 9) for n in (f"n{s}", f"PHI{s}")] + ["PHI8_dn", "CKL"]
                            + [f"VAR{k}_i" for k in range(40)])
    report(path, nets)
