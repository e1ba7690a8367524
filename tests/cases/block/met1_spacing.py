"""Damaged copy of a routed GDS: two 0.5 um met1 squares in an empty corner of the top cell,
SPACING um apart (the met1 rule met1.2 is 0.14 um).
Usage: python3 met1_spacing.py IN.gds SPACING OUT.gds"""
import sys
import klayout.db as kdb

layout = kdb.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
gap = float(sys.argv[2])
met1 = layout.layer(68, 20)
top.shapes(met1).insert(kdb.DBox(1.0, 1.0, 1.5, 1.5))
top.shapes(met1).insert(kdb.DBox(1.5 + gap, 1.0, 2.0 + gap, 1.5))
layout.write(sys.argv[3])
