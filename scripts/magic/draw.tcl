# Drawing procedures for hand-placed cells (Magic, sky130A, magscale 1 2).
# Coordinates are given in microns and snapped to the 5 nm grid (1 um = 200 internal units).
snap internal

proc u {v} { return [expr {int(round($v * 200.0))}] }

# paint a rectangle: R layer x1 y1 x2 y2 (um)
proc R {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# 0.17 um square cut (ndiffc, pdiffc, polycont, viali) with lower-left corner (x, y)
proc CUT {layer x y} { R $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}] }

# a cut centred on cx: CUTC layer cx ybottom
proc CUTC {layer cx y} { CUT $layer [expr {$cx - 0.085}] $y }

# label + port on a rectangle: PIN name index layer x1 y1 x2 y2 class use ?abutment?
proc PIN {name idx layer x1 y1 x2 y2 cls use {shape ""}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
    port class $cls
    port use $use
    if {$shape ne ""} { port shape $shape }
}

# standard-cell template: rails, mcons on rails, properties
proc TEMPLATE {w} {
    R metal1 0 -0.24 $w 0.24
    R metal1 0 2.48 $w 2.96
    R locali 0 -0.085 $w 0.085
    R locali 0 2.635 $w 2.805
    for {set x 0.145} {$x + 0.17 <= $w} {set x [expr {$x + 0.46}]} {
        CUT viali $x -0.085
        CUT viali $x 2.635
    }
    R nwell -0.19 1.305 [expr {$w + 0.19}] 2.91
}

proc PROPERTIES {w} {
    set W [u $w]
    property FIXED_BBOX "0 0 $W 544"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    property MASKHINTS_NSDM 0um -0.19um ${w}um 1.015um
    property MASKHINTS_PSDM 0um 1.355um ${w}um 2.91um
    property MASKHINTS_HVTP 0um 1.25um ${w}um 2.72um
    property MASKHINTS_STDCELL 0um 0um ${w}um 2.72um
}
