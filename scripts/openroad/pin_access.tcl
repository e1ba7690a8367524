# Pin access of one cell as the router sees it, and its met1 use, from LEF only (OpenROAD, odb).
#   openroad -no_init -no_splash -exit -threads 1 pin_access.tcl   with the environment:
#     CELL       the macro to analyse
#     LEFS       LEF files read after the platform's tech LEF and kit LEF (the cell's own LEF; empty for a kit cell)
#     PLATFORM   the flow's platform folder ($FLOW_HOME/platforms/sky130hd): lef/*.tlef, lef/*_merged.lef,
#                make_tracks.tcl
#     LAYERS     signal routing layers as the platform sets them, MIN-MAX (MIN_ROUTING_LAYER-MAX_ROUTING_LAYER)
#     NEIGHBORS  the kit cells that abut the cell: a tap cell, then a logic cell
#     ORIENTS    DEF orientations to check (default N FN FS S)
#     OUT        the result file: one Tcl list per line (read by pin_verdict.tcl and pin_report.tcl)
# For each orientation a fresh two-row placement of unithd sites (row 0 N, row 1 flipped FS, sharing the
# rail) holds the cell twice in that orientation, once between two logic cells and once between a tap
# cell and a logic cell, at different met1 track phases; the other row holds kit cells only. Every signal
# pin of every instance gets a net of its own. OpenROAD's `pin_access` (the detailed router's pin-access
# analysis, the flow's routing layers) then runs, and the access points it stored for the cell's pins
# are read back through odb (dbBlock getAccessPoints, dbAccessPoint getMPin / getPoint / getLayer; the
# preferred point of each instance pin with dbITerm getPrefAccessPoints). Only one orientation of the
# cell is placed per run, so every access point of its pins belongs to that orientation; the cell's
# instances must fall into one pin-access class (dbInst getPinAccessIdx), which the script checks.
# met1 use: the union of the met1 OBS and signal-pin shapes of the dbMaster inside the cell outline
# (VPWR/VGND apart), and the rails' area inside the outline.
foreach v {CELL LEFS PLATFORM LAYERS NEIGHBORS OUT} {
    if {![info exists ::env($v)]} { puts stderr "pin_access.tcl: $v not set"; exit 2 }
}
set cellname $::env(CELL)
set orients [expr {[info exists ::env(ORIENTS)] ? $::env(ORIENTS) : {N FN FS S}}]
set odb_orient {N R0 FN MY FS MX S R180}

read_lef [lindex [glob $::env(PLATFORM)/lef/*.tlef] 0]
read_lef [lindex [glob $::env(PLATFORM)/lef/*_merged.lef] 0]
foreach lef $::env(LEFS) { read_lef $lef }

set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set master [$db findMaster $cellname]
if {$master eq "NULL"} { puts stderr "pin_access.tcl: no macro $cellname in the LEFs read"; exit 2 }
lassign $::env(NEIGHBORS) tapname logicname
set tap [$db findMaster $tapname]
set logic [$db findMaster $logicname]
if {$tap eq "NULL" || $logic eq "NULL"} { puts stderr "pin_access.tcl: kit cells $::env(NEIGHBORS) not found"; exit 2 }
set site [$master getSite]
if {$site eq "NULL"} { puts stderr "pin_access.tcl: $cellname has no SITE"; exit 2 }
set sw [$site getWidth]
set rh [$site getHeight]
proc um {v} { return [format %.3f [expr {double($v) / $::dbu}]] }

# --- met1 use of the master: union area of rectangles (coordinate compression), clipped to the outline
proc union_area {rects} {
    set xs {}
    foreach r $rects { lassign $r x0 y0 x1 y1; lappend xs $x0 $x1 }
    set xs [lsort -integer -unique $xs]
    set area 0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set iv {}
        foreach r $rects {
            lassign $r x0 y0 x1 y1
            if {$x0 <= $xa && $x1 >= $xb && $y1 > $y0} { lappend iv [list $y0 $y1] }
        }
        set len 0; set top ""
        foreach i [lsort -integer -index 0 $iv] {
            lassign $i a b
            if {$top eq "" || $a > $top} { incr len [expr {$b - $a}]; set top $b } \
            elseif {$b > $top} { incr len [expr {$b - $top}]; set top $b }
        }
        set area [expr {$area + wide($len) * ($xb - $xa)}]
    }
    return $area
}
set W [$master getWidth]; set H [$master getHeight]
proc clip {b} {
    set r [list [expr {max([$b xMin], 0)}] [expr {max([$b yMin], 0)}] \
                [expr {min([$b xMax], $::W)}] [expr {min([$b yMax], $::H)}]]
    lassign $r x0 y0 x1 y1
    return [expr {$x1 > $x0 && $y1 > $y0 ? [list $r] : {}}]
}
set obs {}; set pins {}; set rails {}
foreach b [$master getObstructions] {
    if {[$b getTechLayer] ne "NULL" && [[$b getTechLayer] getName] eq "met1"} { lappend obs {*}[clip $b] }
}
set signal {}
set pinarea {}
set pinshapes {}
foreach mt [$master getMTerms] {
    set power [expr {[$mt getSigType] in {POWER GROUND}}]
    if {!$power} { lappend signal [$mt getName] }
    set own {}
    foreach mp [$mt getMPins] {
        foreach b [$mp getGeometry] {
            if {[$b getTechLayer] eq "NULL"} continue
            if {!$power} { dict lappend pinshapes [list [$mt getName] [[$b getTechLayer] getName]] $b }
            if {[[$b getTechLayer] getName] ne "met1"} continue
            lappend own {*}[clip $b]
        }
    }
    if {$power} { lappend rails {*}$own } else { lappend pins {*}$own; dict set pinarea [$mt getName] [union_area $own] }
}
set area2 [expr {double($dbu) * $dbu}]
set out [open $::env(OUT).tmp w]
puts $out [list cell $cellname [um $W] [um $H]]
puts $out [list orients $orients]
puts $out [list signal $signal]
puts $out [list setup layers $::env(LAYERS) neighbors $::env(NEIGHBORS)]
puts $out [list met1 [format %.4f [expr {[union_area $pins] / $area2}]] [format %.4f [expr {[union_area $obs] / $area2}]] \
    [format %.4f [expr {[union_area [concat $pins $obs]] / $area2}]] [format %.4f [expr {[union_area $rails] / $area2}]] \
    [format %.4f [expr {double($W) * $H / $area2}]]]
foreach p $signal { puts $out [list met1pin $p [format %.4f [expr {[dict get $pinarea $p] / $area2}]]] }
# an OBS over a signal pin's shape on the pin's own layer (the pin-access analysis below does not see
# an OBS on the pin layer li1): the overlap's area, when there is one
dict for {key boxes} $pinshapes {
    lassign $key p layer
    set cut {}
    foreach ob [$master getObstructions] {
        if {[$ob getTechLayer] eq "NULL" || [[$ob getTechLayer] getName] ne $layer} continue
        foreach b $boxes {
            set r [list [expr {max([$ob xMin], [$b xMin])}] [expr {max([$ob yMin], [$b yMin])}] \
                        [expr {min([$ob xMax], [$b xMax])}] [expr {min([$ob yMax], [$b yMax])}]]
            lassign $r x0 y0 x1 y1
            if {$x1 > $x0 && $y1 > $y0} { lappend cut $r }
        }
    }
    if {[llength $cut]} { puts $out [list overlap $p $layer [format %.6f [expr {[union_area $cut] / $area2}]]] }
}

# --- the test placement
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pinaccess_$cellname]
# cell row: tap logic CELL logic [gap] tap CELL logic tap; the gap (0 or 1 site) puts the two instances
# of the cell at different met1 track phases
set cw [$master getWidth]; set tw [$tap getWidth]; set lw [$logic getWidth]
set x1 [expr {$tw + $lw}]
set met1 [$tech findLayer [lindex [split $::env(LAYERS) -] 0]]
set nsites [expr {(2 * $tw + 3 * $lw + 2 * $cw + $tw) / $sw + 2}]
$block setDieArea [odb::new_Rect 0 0 [expr {$nsites * $sw}] [expr {2 * $rh}]]
odb::dbRow_create $block row0 $site 0 0 R0 HORIZONTAL $nsites $sw
odb::dbRow_create $block row1 $site 0 $rh MX HORIZONTAL $nsites $sw
source $::env(PLATFORM)/make_tracks.tcl
set_routing_layers -signal $::env(LAYERS)
lassign [[$block findTrackGrid $met1] getGridPatternX 0] -> -> pitch
# met1's horizontal tracks across the cell (a router's wire over it): a track is free when a wire of
# met1's width along it, the whole cell long, keeps met1's spacing from every met1 shape of the master
# (OBS, signal pins, rails)
lassign [[$block findTrackGrid $met1] getGridPatternY 0] y0 ny ystep
set hw [expr {[$met1 getWidth] / 2}]
set sp [$met1 getSpacing]
set m1 [concat $obs $pins $rails]
set free {}; set tracks {}
for {set k 0} {$k < $ny} {incr k} {
    set y [expr {$y0 + $k * $ystep}]
    if {$y - $hw < 0 || $y + $hw > $H} continue
    lappend tracks [um $y]
    set ok 1
    foreach r $m1 {
        lassign $r -  ry0 - ry1
        if {$ry0 < $y + $hw + $sp && $ry1 > $y - $hw - $sp} { set ok 0; break }
    }
    if {$ok} { lappend free [um $y] }
}
puts $out [list met1tracks $tracks $free]
set gap 0
if {(($x1 + $cw + $lw + $tw) - $x1) % $pitch == 0} { set gap $sw }

set n 0
proc place {master x y orient} {
    set i [odb::dbInst_create $::block $master u[incr ::n]]
    $i setOrient $orient
    $i setLocation $x $y
    $i setPlacementStatus FIRM
    foreach it [$i getITerms] {
        if {[$it getSigType] in {POWER GROUND}} continue
        $it connect [odb::dbNet_create $::block n[$i getName]_[[$it getMTerm] getName]]
    }
    return $i
}
proc place_row {seq y rowo cello} {
    set x 0; set cells {}
    foreach m $seq {
        if {$m eq "gap"} { incr x $::sw; continue }
        set i [place $m $x $y [expr {$m eq $::master ? $cello : $rowo}]]
        if {$m eq $::master} { lappend cells $i }
        incr x [$m getWidth]
    }
    return $cells
}
set cellseq [list $tap $logic $master $logic]
if {$gap} { lappend cellseq gap }
lappend cellseq $tap $master $logic $tap
set kitseq [list $tap $logic $logic $logic $logic $logic $tap]

foreach o $orients {
    if {![dict exists $odb_orient $o]} { puts stderr "pin_access.tcl: orientation $o unknown"; exit 2 }
    set oo [dict get $odb_orient $o]
    foreach i [$block getInsts] { odb::dbInst_destroy $i }
    foreach net [$block getNets] { odb::dbNet_destroy $net }
    if {$o in {N FN}} {
        set insts [place_row $cellseq 0 R0 $oo]
        place_row $kitseq $rh MX MX
    } else {
        place_row $kitseq 0 R0 R0
        set insts [place_row $cellseq $rh MX $oo]
    }
    # with no access point on a pin, pin_access stops with an error naming the instance and pin
    utl::teeStringBegin
    set failed [catch {pin_access} err]
    set log [utl::teeStringEnd]
    if {$failed} {
        set msg [lsearch -inline -regexp [split $log \n] "\\\[ERROR $err\\\]"]
        puts $out [list error $o [expr {$msg ne "" ? $msg : $err}]]
        if {[regexp {No access point for ([^/\s]+)/(\S+)} $msg -> inst p]} { puts $out [list pin $o $p 0 {} -] }
        break
    }
    # the access points below are read by master: this needs the orientation's instances in one class
    set classes [lsort -unique [lmap i $insts {$i getPinAccessIdx}]]
    if {[llength $classes] != 1} {
        puts stderr "pin_access.tcl: $cellname $o: instances at different met1 track phases fall into\
            [llength $classes] pin-access classes; this script reads one class per run"
        exit 2
    }
    puts $out [list place $o [lmap i $insts {list [$i getName] {*}[lmap v [$i getLocation] {um $v}]}] \
        [lmap i $insts {expr {([lindex [$i getLocation] 0]) % $pitch}}]]
    # the access points of this orientation's pin-access class, by pin
    set aps [dict create]
    foreach ap [$block getAccessPoints] {
        set mp [$ap getMPin]
        if {$mp eq "NULL" || [$mp getMaster] ne $master} continue
        lassign [$ap getPoint] x y
        dict lappend aps [[$mp getMTerm] getName] [list [um $x] [um $y] [[$ap getLayer] getName]]
    }
    foreach p $signal {
        set pts [expr {[dict exists $aps $p] ? [lsort -unique [dict get $aps $p]] : {}}]
        set nopref 0
        foreach i $insts {
            if {[llength [[$i findITerm $p] getPrefAccessPoints]] == 0} { incr nopref }
        }
        puts $out [list pin $o $p [llength $pts] $pts $nopref]
    }
}
close $out
file rename -force $::env(OUT).tmp $::env(OUT)
