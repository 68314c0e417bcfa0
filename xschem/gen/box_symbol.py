#!/usr/bin/env python3
"""Writes the box symbols of cgm_ref and lna_replica: python3 xschem/gen/box_symbol.py xschem"""
import sys

def sym(name, left, right, path):
    n = max(len(left), len(right))
    h = 20 * n + 20
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
         "V {}", "S {}", "E {}"]
    L.append("B 4 -60 -10 60 %d {}" % (h - 10))
    ordered = []
    for i, (pin, d) in enumerate(left):
        ordered.append((pin, d, -80, 20 * i + 10, 0))
    for i, (pin, d) in enumerate(right):
        ordered.append((pin, d, 80, 20 * i + 10, 1))
    for pin, d, x, y, side in ordered:
        x0 = -60 if side == 0 else 60
        L.append("L 4 %d %d %d %d {}" % (x, y, x0, y))
        L.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, pin, d))
        if side == 0:
            L.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (pin, -55, y - 7))
        else:
            L.append("T {%s} %d %d 0 1 0.2 0.2 {}" % (pin, 55, y - 7))
    L.append("T {@symname} -55 %d 0 0 0.25 0.25 {}" % (h - 5))
    L.append("T {@name} -55 -30 0 0 0.25 0.25 {}")
    L.append("T {Written by xschem/gen/box_symbol.py} -55 %d 0 0 0.15 0.15 {}" % (h + 15))
    open(path, "w").write("\n".join(L) + "\n")

out = sys.argv[1]
# pin order is the port order: B lines are written in this order
sym("cgm_ref", [], [("IREF", "out"), ("VCAS", "out"), ("VDD", "inout"), ("VSS", "inout")], out + "/cgm_ref.sym")
sym("lna_replica", [("IREF", "in"), ("G", "out"), ("VCAS", "in"), ("VDD", "inout"), ("VSS", "inout")], [], out + "/lna_replica.sym")
