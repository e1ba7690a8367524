# Smallest spacing on one GDS layer near a spot: prints the number of edge pairs closer than RULE and
# closer than RULE + 0.005 um within 0.5 um of the spot.
# usage: space_at.py GDS TOP LAYER/DATATYPE x1 y1 x2 y2 RULE_UM
import sys, klayout.db as db
gds, top, ld, x1, y1, x2, y2, rule = sys.argv[1:]
l, d = (int(v) for v in ld.split("/"))
ly = db.Layout(); ly.read(gds)
cell = ly.cell(top)
reg = db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged()
win = db.Box(*(round(float(v) / ly.dbu) for v in (x1, y1, x2, y2))).enlarged(round(0.5 / ly.dbu))
r = round(float(rule) / ly.dbu)
def count(dist):
    return sum(1 for ep in reg.space_check(dist).each() if ep.bbox().touches(win))
print(count(r), count(r + round(0.005 / ly.dbu)))
