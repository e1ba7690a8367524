#!/usr/bin/env tclsh
# Measure one extracted cell on the bench of scripts/sim/bench.tcl at one corner, for the
# side-by-side figures. One ngspice deck: one instance per bench load, plus a static instance
# for the operating-point leakage of every input state.
#   tclsh measure.tcl -cell CELL -netlist PEX.spice -subckt NAME -corner CORNER -dir RUNDIR -out FIG.tcl
#         (-mag CELL.mag | -lef LIB.lef) ?-row 1?
# The pins are those of cells/CELL/function.tcl. With -row 1, NAME is CELL's kit_peer and the bench
# measures a row of it: one instance per entry of CELL's kit_peer_row (the peer's pins given as CELL's),
# area the row's. The arcs are the (input, output) pairs that some single-input toggle of the Verilog
# model cells/CELL/CELL.v switches. Writes a Tcl dict (SI units):
#   area: width height sites (from the .mag FIXED_BBOX by Magic, or the LEF SIZE)
#   delay {IN OUT LOADINDEX} worst 50 %-50 % delay over every toggle of IN that switches OUT
#   trans {OUT LOADINDEX}    worst 20-80 % output transition over every switching toggle
#   energy                   supply energy per output transition at the first load (see below)
#   leakage                  supply power averaged over every input state (DC operating points)
#   cin {IN}                 charge into IN per toggle / supply voltage, averaged over its toggles
source [file join [file dirname [file dirname [file normalize [info script]]]] sim bench.tcl]

set opt [dict create]
foreach {k v} $argv { dict set opt $k $v }
foreach k {-cell -netlist -subckt -corner -dir -out} {
    if {![dict exists $opt $k]} { puts stderr "measure: $k missing"; exit 2 }
}
set cell [dict get $opt -cell]
set info [bench::cell_info $cell]
set inputs [dict get $info inputs]
set outputs [dict get $info outputs]
set n [llength $inputs]
set loads [bench::spec bench loads]
set dir [file normalize [dict get $opt -dir]]
set site [bench::spec library site_width]
set netlist [dict get $opt -netlist]
set subckt [dict get $opt -subckt]
set row [expr {[dict exists $opt -row] && [dict get $opt -row]}]
set label $subckt
set copies 1
if {$row} {
    # a row of the kit peer: a wrapper with one instance per kit_peer_row entry
    if {![dict exists $info kit_peer_row] || [dict get $info kit_peer] ne $subckt} {
        puts stderr "measure: -row needs cells/$cell/function.tcl to give kit_peer $subckt and kit_peer_row"
        exit 2
    }
    set ports [bench::subckt_ports $netlist $subckt]
    set copies [llength [dict get $info kit_peer_row]]
    set wrap ${subckt}_row$copies
    set w [list "* a row of $copies $subckt, pins as $cell's" ".include \"[file normalize $netlist]\"" \
               ".subckt $wrap [join [concat $inputs $outputs [dict get $info power]] { }]"]
    foreach map [dict get $info kit_peer_row] i [lsearch -all [dict get $info kit_peer_row] *] {
        set nodes [lmap port $ports {
            if {[dict exists $map $port]} { dict get $map $port
            } elseif {$port in [dict get $info power]} { set port
            } else { puts stderr "measure: kit_peer_row entry $i does not map $subckt's pin $port"; exit 2 }
        }]
        lappend w "X$i [join $nodes { }] $subckt"
    }
    lappend w ".ends"
    file mkdir $dir
    set netlist [file join $dir $wrap.spice]
    set f [open $netlist w]; puts $f [join $w \n]; close $f
    set subckt $wrap
    set label "$copies x [dict get $opt -subckt]"
}

# area
if {[dict exists $opt -mag]} {
    set mag [file normalize [dict get $opt -mag]]
    file mkdir $dir
    set tcl [file join $dir area.tcl]
    set f [open $tcl w]
    puts $f "load $mag\nputs \"AREA \[cif scale out\] \[property FIXED_BBOX\]\"\nquit -noprompt"
    close $f
    set magic [list magic -dnull -noconsole -rcfile \
                   [file join $bench::pdk_root $bench::pdk libs.tech magic $bench::pdk.magicrc]]
    set out [exec sh -c "cd '$dir' && exec [join $magic { }] area.tcl 2>&1"]
    if {![regexp {AREA (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $out -> scale x1 y1 x2 y2]} {
        puts stderr "measure: $mag has no FIXED_BBOX property"
        exit 2
    }
    set width [expr {round(($x2 - $x1) * $scale * 1000) / 1000.0}]
    set height [expr {round(($y2 - $y1) * $scale * 1000) / 1000.0}]
    set area_src "FIXED_BBOX of $mag"
} elseif {[dict exists $opt -lef]} {
    set f [open [dict get $opt -lef]]
    set lef [read $f]
    close $f
    set macro [dict get $opt -subckt]
    if {![regexp "MACRO $macro\\s.*?SIZE (\\S+) BY (\\S+) ;" $lef -> width height]} {
        puts stderr "measure: no MACRO $macro SIZE in [dict get $opt -lef]"
        exit 2
    }
    set width [expr {$width * $copies}]
    set area_src "SIZE of MACRO $macro in [dict get $opt -lef][expr {$copies > 1 ? ", $copies abutted" : ""}]"
} else {
    puts stderr "measure: -mag or -lef needed for the area"
    exit 2
}

set run [bench::run [dict create netlist $netlist subckt $subckt \
                         inputs $inputs outputs $outputs power [dict get $info power] \
                         corner [dict get $opt -corner] loads $loads leakage 1 dir [file join $dir spice]]]
set wins [bench::windows $run]
set vdd [dict get $run vdd]
set insts [dict get $run insts]

set fig [dict create cell $cell subckt $subckt label $label netlist [file normalize $netlist] \
             corner [dict get $opt -corner] vdd $vdd loads $loads slew [bench::spec bench input_slew] \
             width $width height $height sites [expr {$width / $site}] area [expr {$width * $height}] \
             area_source $area_src]
# worst delay per arc and load, worst transition per output and load
foreach w [lrange $wins 1 end] {
    set k [dict get $w input]
    set in [lindex $inputs $k]
    foreach inst $insts li [lsearch -all $insts *] {
        foreach o $outputs {
            if {![dict exists $w delay($inst,$o)]} continue
            set d [dict get $w delay($inst,$o)]
            if {![dict exists $fig delay [list $in $o $li]] || $d > [dict get $fig delay [list $in $o $li]]} {
                dict set fig delay [list $in $o $li] $d
            }
            if {[dict exists $w trans($inst,$o)]} {
                set t [dict get $w trans($inst,$o)]
                if {![dict exists $fig trans [list $o $li]] || $t > [dict get $fig trans [list $o $li]]} {
                    dict set fig trans [list $o $li] $t
                }
            }
        }
    }
}
# the arcs of the model: the pairs some single-input toggle switches; each has a delay at every load,
# no other pair has one
set truth [bench::model_truth [file join $bench::root cells $cell $cell.v] $cell $inputs $outputs \
               [dict get $info power] [file join $dir truth]]
foreach in $inputs k [lsearch -all $inputs *] {
    foreach o $outputs oi [lsearch -all $outputs *] {
        set arc 0
        for {set s 0} {$s < (1 << $n)} {incr s} {
            set t [expr {$s ^ (1 << ($n - 1 - $k))}]
            if {[lindex [dict get $truth $s] $oi] != [lindex [dict get $truth $t] $oi]} { set arc 1; break }
        }
        foreach li [lsearch -all $loads *] {
            if {$arc && ![dict exists $fig delay [list $in $o $li]]} {
                puts stderr "measure: no toggle of $in switched $o at load $li"
                exit 1
            }
            if {!$arc && [dict exists $fig delay [list $in $o $li]]} {
                puts stderr "measure: a toggle of $in switched $o at load $li, which the model never switches"
                exit 1
            }
        }
    }
}
# energy per output transition: all supply energy (VPWR with VPB) drawn over the single-input
# toggles of the tour at the first load, divided by the output transitions they cause
set inst [lindex $insts 0]
set etotal 0.0
set ntrans 0
set prev [lindex $wins 0]
foreach w [lrange $wins 1 end] {
    set etotal [expr {$etotal + [dict get $w energy($inst)]}]
    foreach o $outputs {
        if {abs([dict get $w level($inst,$o)] - [dict get $prev level($inst,$o)]) > $vdd / 2} { incr ntrans }
    }
    set prev $w
}
dict set fig energy [expr {$etotal / $ntrans}]
dict set fig energy_toggles [expr {[llength $wins] - 1}]
dict set fig energy_transitions $ntrans
# input capacitance
foreach in $inputs k [lsearch -all $inputs *] {
    set qs [lmap w [lrange $wins 1 end] {
        expr {[dict get $w input] == $k ? abs([dict get $w charge($inst)]) : [continue]}
    }]
    dict set fig cin $in [expr {([tcl::mathop::+ {*}$qs] / [llength $qs]) / $vdd}]
}
# leakage
set leak [dict get $run leak]
dict set fig leakage_states [lmap s [lsort -integer [dict keys $leak]] {expr {[dict get $leak $s] * $vdd}}]
dict set fig leakage [expr {[tcl::mathop::+ {*}[dict get $fig leakage_states]] / [dict size $leak]}]

set out [dict get $opt -out]
file mkdir [file dirname $out]
set f [open $out w]
foreach {k v} $fig { puts $f [list $k $v] }
close $f
puts "measure $label: worst delay [join [lmap li [lsearch -all $loads *] {
    format %.1f [expr {1e12 * [tcl::mathfunc::max {*}[lmap {a d} [dict get $fig delay] {expr {[lindex $a 2] == $li ? $d : [continue]}}]]}]
}] /] ps, [format %.2f [expr {[dict get $fig energy] * 1e15}]] fJ, [format %.1f [dict get $fig sites]] sites"
