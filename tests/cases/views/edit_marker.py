# A copy of a cell's GDS with its areaid.sc marker (81/4) changed: `drop` removes it, `shrink D` pulls
# its right edge in by D um (a negative D pushes it out).
#   $PYTHON_EXE edit_marker.py IN.gds OUT.gds CELL drop|shrink D
import sys
import klayout.db as db

src, dst, name, how = sys.argv[1:5]
ly = db.Layout()
ly.read(src)
cell = ly.cell(name)
li = ly.find_layer(81, 4)
if how == "drop":
    cell.shapes(li).clear()
else:
    d = int(round(float(sys.argv[5]) / ly.dbu))
    region = db.Region(cell.shapes(li)).merged()
    box = region.bbox()
    cell.shapes(li).clear()
    cell.shapes(li).insert(db.Box(box.left, box.bottom, box.right - d, box.top))
ly.write(dst)
