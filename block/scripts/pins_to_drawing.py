"""Copy of a routed GDS with every li1/metN pin shape (N/16) also on its drawing layer (N/20).

The flow writes I/O pins on the .pin purpose only, so a pin's short route stub would read as a
min-area error in the KLayout deck, which checks drawing shapes; Magic reads pins as metal.
Usage: python3 pins_to_drawing.py IN.gds OUT.gds
"""
import sys
import klayout.db as kdb

PIN, DRAWING = 16, 20
ROUTING_LAYERS = (67, 68, 69, 70, 71, 72)  # li1, met1 .. met5

layout = kdb.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()  # only the block's own pins: each cell's pins stay as drawn
moved = 0
for number in ROUTING_LAYERS:
    pin = layout.find_layer(number, PIN)
    if pin is None:
        continue
    drawing = layout.layer(number, DRAWING)
    for shape in top.shapes(pin).each(kdb.Shapes.SRegions):
        top.shapes(drawing).insert(shape)
        moved += 1
layout.write(sys.argv[2])
print(f"pins_to_drawing: {moved} pin shapes of {top.name} copied to drawing")
