# The standard-cell marker (areaid.sc, GDS 81/4) of a cell covers exactly its boundary (0, 0, W, H um).
#   $PYTHON_EXE marker.py CELL.gds CELL W H   -> prints "marker: PASS|FAIL ..." and exits 0|1
import sys
import klayout.db as db

gds, name, w, h = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
ly = db.Layout()
ly.read(gds)
cell = ly.cell(name)
if cell is None:
    print(f"marker: FAIL no cell {name} in {gds}")
    sys.exit(1)
li = ly.find_layer(81, 4)
region = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
want = db.Region(db.DBox(0, 0, w, h).to_itype(ly.dbu))
if region.is_empty():
    print(f"marker: FAIL {name} has no 81/4 (areaid.sc) shape")
    sys.exit(1)
if (region ^ want).is_empty():
    print(f"marker: PASS 81/4 covers exactly 0 0 {w:.3f} {h:.3f}")
    sys.exit(0)
box = region.bbox().to_dtype(ly.dbu)
print(f"marker: FAIL 81/4 is {box} ({region.count()} shapes), not exactly 0 0 {w:.3f} {h:.3f}")
sys.exit(1)
