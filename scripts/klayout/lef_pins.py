# LEF check of one cell against its GDS and .mag:
#  pins: every RECT of every LEF PIN lies on the cell's geometry of that layer and net. Nets come from
#        KLayout's net extraction of the GDS (diff minus poly, tap, poly, licon, li1, mcon, met1, via,
#        met2) named by the text labels (li1 67/5 or 67/16, met1 68/5 or 68/16, ...); a pin's geometry
#        is the union of the shapes on the pin's layer of the nets carrying the pin's name. VPB (nwell) must lie on nwell
#        under its 64/5 label; a pwell pin (VNB) must lie off nwell, within the cell's extent.
#  obs:  no OBS shape overlaps a PIN shape on the same layer (a `lef write -hide` abstract covers its
#        li1 pins with OBS and leaves the router no access).
#  size: LEF SIZE equals the .mag FIXED_BBOX (ORIGIN at its lower left), the width is a whole number
#        of sites and the height is one row.
# Writes REPORT, prints it; exit 0 only if all three pass.
# Run: $PYTHON_EXE scripts/klayout/lef_pins.py LEF GDS CELL MAG SITE_WIDTH ROW_HEIGHT REPORT
import os
import re
import sys
import klayout.db as db

NM = 0.001  # um per nm: every comparison is on the 1 nm grid
# GDS drawing layer of each LEF layer (sky130A); labels are on datatype 5 (or 16) of the same layer
DRAW = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "nwell": (64, 20)}
MAGIC_TECH_NM_PER_LAMBDA_RE = re.compile(r"^\s*scalefactor\s+(\d+)\s+nanometers", re.M)


def parse_lef(path, cell):
    text = open(path).read()
    m = re.search(r"^MACRO\s+%s\s*$(.*?)^END\s+%s\s*$" % (re.escape(cell), re.escape(cell)), text, re.S | re.M)
    if not m:
        raise SystemExit(f"lef_pins: no MACRO {cell} in {path}")
    body = m.group(1)
    size = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", body, re.M)
    origin = re.search(r"^\s*ORIGIN\s+([-\d.]+)\s+([-\d.]+)\s*;", body, re.M)
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        name, pbody = pm.group(1), pm.group(2)
        shapes = []
        layer = None
        for line in pbody.splitlines():
            t = line.split()
            if not t:
                continue
            if t[0] == "LAYER":
                layer = t[1]
            elif t[0] in ("RECT", "POLYGON"):
                nums = [float(x) for x in t[1:] if x != ";"]
                shapes.append((layer, t[0], nums, line.strip()))
        pins[name] = shapes
    obs = []
    om = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.S | re.M)
    if om:
        layer = None
        for line in om.group(1).splitlines():
            t = line.split()
            if t and t[0] == "LAYER":
                layer = t[1]
            elif t and t[0] in ("RECT", "POLYGON"):
                obs.append((layer, t[0], [float(x) for x in t[1:] if x != ";"], line.strip()))
    return size, origin, pins, obs


def to_nm(v):
    return int(round(v / NM))


def shape_region(kind, nums):
    if kind == "RECT":
        x1, y1, x2, y2 = (to_nm(v) for v in nums)
        return db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    pts = [db.Point(to_nm(nums[i]), to_nm(nums[i + 1])) for i in range(0, len(nums), 2)]
    return db.Region(db.Polygon(pts))


def mag_fixed_bbox_um(mag, tech):
    text = open(mag).read()
    ms = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.M)
    bb = re.search(r"^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text, re.M)
    if not bb:
        return None
    num, den = (int(ms.group(1)), int(ms.group(2))) if ms else (1, 1)
    lam_nm = int(MAGIC_TECH_NM_PER_LAMBDA_RE.search(open(tech).read()).group(1))
    um = lam_nm * NM * num / den
    return [int(v) * um for v in bb.groups()]


def main():
    if len(sys.argv) != 8:
        print("usage: lef_pins.py LEF GDS CELL MAG SITE_WIDTH ROW_HEIGHT REPORT", file=sys.stderr)
        return 2
    lef, gds, cell, mag, site_w, row_h, report = sys.argv[1:]
    site_w, row_h = float(site_w), float(row_h)
    pdk = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"))
    tech = os.path.join(pdk, "libs.tech", "magic", os.environ.get("PDK", "sky130A") + ".tech")

    size, origin, pins, obs = parse_lef(lef, cell)

    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit(f"lef_pins: no cell {cell} in {gds}")
    # net extraction on a flat copy in nm
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    l2n.threads = 1
    scale = ly.dbu / NM

    def lay(ln, dt, name):
        li = ly.find_layer(ln, dt)
        if li is None:
            li = ly.layer(ln, dt)
        return l2n.make_layer(li, name)

    def txt(ln, dt, name):
        li = ly.find_layer(ln, dt)
        if li is None:
            li = ly.layer(ln, dt)
        return l2n.make_text_layer(li, name)

    diff, tap, poly = lay(65, 20, "diff"), lay(65, 44, "tap"), lay(66, 20, "poly")
    licon, li1, mcon = lay(66, 44, "licon"), lay(67, 20, "li1"), lay(67, 44, "mcon")
    met1, via, met2 = lay(68, 20, "met1"), lay(68, 44, "via"), lay(69, 20, "met2")
    nwell = lay(64, 20, "nwell")
    sd = diff - poly
    l2n.register(sd, "sd")
    layers = {"li1": li1, "met1": met1, "met2": met2, "nwell": nwell}
    for a, b in [(sd, licon), (tap, licon), (poly, licon), (licon, li1), (li1, mcon), (mcon, met1),
                 (met1, via), (via, met2)]:
        l2n.connect(a, b)
    for r in (sd, tap, poly, li1, met1, met2, nwell):
        l2n.connect(r)
    # labels on the label purpose (5) or, as some writers put them, the pin purpose (16)
    for k in layers:
        ln = DRAW[k][0]
        for dt in (5, 16):
            l2n.connect(layers[k], txt(ln, dt, f"{k}.{dt}.txt"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())

    def net_shapes(name, layer):
        reg = db.Region()
        for net in circuit.each_net():
            if name in net.name.split(","):
                reg += l2n.shapes_of_net(net, layers[layer], True)
        return reg.transformed(db.ICplxTrans(scale)).merged()

    # pwell (the substrate) is not drawn in the GDS: a pwell pin must lie off nwell, within the cell's extent
    box = top.bbox().transformed(db.ICplxTrans(scale))
    nwell_all = db.Region(top.begin_shapes_rec(ly.find_layer(64, 20))).transformed(
        db.ICplxTrans(scale)).merged() if ly.find_layer(64, 20) is not None else db.Region()

    lines = [f"# LEF check of {cell}: {lef} against {gds} and {mag}"]
    failed = False
    off = []
    nrects = 0
    if not pins:
        off.append("no PIN in the LEF")
    for pin, shapes in pins.items():
        if not shapes:
            off.append(f"{pin}: no PORT geometry")
        for layer, kind, nums, src in shapes:
            nrects += 1
            r = shape_region(kind, nums)
            if layer == "pwell":
                outside = (r - db.Region(box)) + (r & nwell_all)
                if not outside.is_empty():
                    off.append(f"{pin} {layer} {src}: outside the cell's extent or on nwell ({outside.area() * NM * NM:.4f} um2)")
                continue
            if layer not in layers:
                off.append(f"{pin} {layer} {src}: layer not checked by this script")
                continue
            own = net_shapes(pin, layer)
            if own.is_empty():
                off.append(f"{pin} {layer} {src}: no {layer} shape of net {pin} in the GDS")
                continue
            bare = r - own
            if not bare.is_empty():
                off.append(f"{pin} {layer} {src}: {bare.area() * NM * NM:.4f} um2 off the {layer} of net {pin}")
    if off:
        failed = True
        lines.append(f"pins: FAIL - {len(off)} of {nrects} pin shapes off their net's geometry")
        lines += ["  " + o for o in off]
    else:
        lines.append(f"pins: pass - {nrects} rectangles of {len(pins)} pins ({' '.join(pins)}) lie on their net's geometry")

    over = []
    for layer, kind, nums, src in obs:
        o = shape_region(kind, nums)
        for pin, shapes in pins.items():
            for player, pkind, pnums, psrc in shapes:
                if player == layer and not (o & shape_region(pkind, pnums)).is_empty():
                    over.append(f"OBS {layer} {src} overlaps {pin} {psrc}")
    if over:
        failed = True
        lines.append(f"obs: FAIL - {len(over)} OBS/PIN overlaps")
        lines += ["  " + o for o in over[:20]]
    else:
        lines.append(f"obs: pass - none of {len(obs)} OBS shapes overlaps a pin shape of its layer")

    problems = []
    fb = mag_fixed_bbox_um(mag, tech)
    if size is None:
        problems.append("no SIZE in the LEF")
    if fb is None:
        problems.append(f"no FIXED_BBOX in {mag}")
    if size and fb:
        w, h = float(size.group(1)), float(size.group(2))
        ox, oy = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
        if to_nm(w) != to_nm(fb[2] - fb[0]) or to_nm(h) != to_nm(fb[3] - fb[1]):
            problems.append(f"SIZE {w:.3f} BY {h:.3f} but FIXED_BBOX is {fb[2] - fb[0]:.3f} x {fb[3] - fb[1]:.3f}")
        if to_nm(ox) != to_nm(-fb[0]) or to_nm(oy) != to_nm(-fb[1]):
            problems.append(f"ORIGIN {ox:.3f} {oy:.3f} but FIXED_BBOX starts at {fb[0]:.3f} {fb[1]:.3f}")
        if to_nm(w) % to_nm(site_w) != 0 or to_nm(w) == 0:
            problems.append(f"width {w:.3f} is not a whole number of {site_w} um sites")
        if to_nm(h) != to_nm(row_h):
            problems.append(f"height {h:.3f} is not the {row_h} um row")
        if not problems:
            lines.append(f"size: pass - SIZE {w:.3f} BY {h:.3f} = FIXED_BBOX = {to_nm(w) // to_nm(site_w)} sites x {row_h} um")
    if problems:
        failed = True
        lines.append("size: FAIL - " + "; ".join(problems))

    with open(report, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines[1:]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
