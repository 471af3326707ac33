#!/usr/bin/env python3
"""Fill junction areas into a netlist: a line 'xname d g s b TYPE w=W l=L' gets ad/as/pd/ps."""
import re, sys
KINDS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
         "nl": "sky130_fd_pr__nfet_01v8_lvt", "pl": "sky130_fd_pr__pfet_01v8_lvt"}
def fmt(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")
out = []
for line in open(sys.argv[1]):
    m = re.match(r"^(x\S+ \S+ \S+ \S+ \S+) (nl|pl|n|p) w=([\d.]+) l=([\d.]+)\s*$", line)
    if m:
        w = float(m.group(3))
        a, p = 0.29 * w, 2 * (w + 0.29)
        line = f"{m.group(1)} {KINDS[m.group(2)]} w={m.group(3)} l={m.group(4)} ad={fmt(a)} as={fmt(a)} pd={fmt(p)} ps={fmt(p)}\n"
    out.append(line)
sys.stdout.write("".join(out))
