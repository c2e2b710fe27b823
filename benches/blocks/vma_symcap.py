#!/usr/bin/env python3
"""Command bench "vma_symcap" (signoff/vma.toml): the extracted VMA's side nets against their
twins, capacitance by capacitance (review R27).

A summing-node input that sees a supply or bias net through more capacitance than its twin
turns a disturbance of that net into a differential error at the output (about 8 fF over the
300 fF Cf was the case found). This reads every capacitor of the netlist that signoff supplies
($SIGNOFF_NETLIST: the C-only extraction of layout/vma.tcl's cell), sums the capacitance between
each pair of nets, and compares each side-1 net with its side-2 twin net by net: C(inp, n)
against C(inn, twin(n)), where twin(n) is n's own twin for a side net and n itself for a common
net (rails, biases, tails).
Figures (fF): in_pair_diff_ff, the largest such difference for inp and inn over every other net;
out_pair_diff_ff, the same for outp and outn; in_total_ff and inn_total_ff, their totals.
Exits non-zero, printing no figure, when the netlist is missing, has no vma subcircuit or no
capacitor on inp, inn, outp or outn, or has a capacitor line it cannot read.
"""
import os
import re
import sys
from collections import defaultdict

TWINS = [("inp", "inn"), ("outp", "outn"), ("trimp", "trimn"), ("gb1", "gb2"), ("ca1", "ca2"),
         ("cb1", "cb2"), ("dn1", "dn2"), ("dp1", "dp2"), ("im1", "im2")]


class BenchError(Exception):
    pass


def vma_caps(text):
    """{(a, b): farads} (both orders) over the capacitor lines of the .subckt vma in text."""
    caps = defaultdict(float)
    inside, seen = False, False
    for n, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = w[1] == "vma"
            seen = seen or inside
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside and w[0][0] in "Cc":
            if len(w) < 4:
                raise BenchError(f"line {n}: capacitor without a value: {line!r}")
            m = re.match(r"^([0-9.eE+-]+)([fpnu]?)[fF]?$", w[3])
            if not m:
                raise BenchError(f"line {n}: capacitor value {w[3]!r} not read")
            v = float(m.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2)]
            caps[(w[1], w[2])] += v
            caps[(w[2], w[1])] += v
    if not seen:
        raise BenchError("no .subckt vma")
    return caps


def pair_diff(caps, a, b):
    """The largest |C(a, n) - C(b, twin(n))| over every net n other than a and b, in farads."""
    twin = {}
    for x, y in TWINS:
        twin[x], twin[y] = y, x
    nets = {p for p, _ in caps}
    if a not in nets or b not in nets:
        raise BenchError(f"no capacitor on {a if a not in nets else b}")
    worst = 0.0
    for n in nets - {a, b}:
        worst = max(worst, abs(caps.get((a, n), 0.0) - caps.get((b, twin.get(n, n)), 0.0)))
    return worst


def total(caps, a):
    return sum(v for (p, _), v in caps.items() if p == a)


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        with open(path) as f:
            caps = vma_caps(f.read())
        figs = [("in_pair_diff_ff", pair_diff(caps, "inp", "inn")),
                ("out_pair_diff_ff", pair_diff(caps, "outp", "outn")),
                ("inp_total_ff", total(caps, "inp")), ("inn_total_ff", total(caps, "inn"))]
    except (OSError, BenchError) as e:
        print(f"vma_symcap: {path or 'SIGNOFF_NETLIST unset'}: {e}", file=sys.stderr)
        return 1
    print(f"simulated: nothing; read the capacitors of the vma netlist that signoff supplies ({path})")
    for name, v in figs:
        print(f"{name} = {v * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
