#!/usr/bin/env tclsh
# Sign-off of the routed 4x4 block, one step per subcommand; `all` runs every step of a variant.
#   tclsh signoff.tcl all VARIANT                       -> $BUILD/block/VARIANT/signoff/*.txt
#   tclsh signoff.tcl route FLOW_LOG_JSON DRC_RPT OUT
#   tclsh signoff.tcl magic_drc GDS WORKDIR OUT
#   tclsh signoff.tcl klayout_drc GDS WORKDIR OUT
#   tclsh signoff.tcl extract GDS WORKDIR SPICE_OUT
#   tclsh signoff.tcl lvs LAYOUT_SPICE POWERED_V VARIANT WORKDIR OUT
#   tclsh signoff.tcl transistors LAYOUT_SPICE OUT
#   tclsh signoff.tcl sim NETLIST_V VARIANT WORKDIR OUT
#   tclsh signoff.tcl rc_reference ODB VARIANT WORKDIR OUT
#   tclsh signoff.tcl sta ODB SDC VARIANT CORNER WORKDIR OUT
#   tclsh signoff.tcl sta_kitref ODB SDC VARIANT CORNER WORKDIR OUT    (the kit variant)
#   tclsh signoff.tcl liberty_kitref VARIANT CORNER WORKDIR OUT         (the kit variant)
# Each OUT is a text file of `key value` lines that tests/checks/70_block.sh and the report read.
# Environment (exported by the top Makefile): ROOT, BUILD, LIBREF, PDK_ROOT, PDK, PYTHON_EXE.
set here [file dirname [file normalize [info script]]]
set root [expr {[info exists env(ROOT)] ? $env(ROOT) : [file normalize $here/../..]}]
foreach {var default} [list BUILD $root/build PDK_ROOT /opt/pdk PDK sky130A PYTHON_EXE /opt/eda/bin/python3] {
    if {![info exists env($var)]} { set env($var) $default }
}
if {![info exists env(LIBREF)]} { set env(LIBREF) $env(BUILD)/libs.ref/vadda }
set spec_file [expr {[info exists env(SPEC)] ? $env(SPEC) : "$root/spec/signoff.tcl"}]
source $spec_file
source $root/block/variants.tcl
set top mul4x4_csa
set kit [file join $env(PDK_ROOT) $env(PDK)]
set kitref $kit/libs.ref/sky130_fd_sc_hd
set magic_cmd [list magic -dnull -noconsole -rcfile $kit/libs.tech/magic/$env(PDK).magicrc]

# The Vadda cells the variant places (block/variants.tcl), each with the views named in INTERFACES.md.
proc vadda_cells {variant} { variant_cells $::root $variant }
proc run {log args} {
    if {[catch {exec {*}$args >& $log} err]} { error "[lindex $args 0] failed (see $log): $err" }
}
proc write_result {out lines} {
    file mkdir [file dirname $out]
    set f [open $out w]; puts $f [join $lines \n]; close $f
}
proc step {name} { puts "block sign-off: $name"; flush stdout }

proc route {json rpt out} {
    set f [open $json]; set text [read $f]; close $f
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> metric]} {
        error "no detailedroute__route__drc_errors in $json"
    }
    set f [open $rpt]; set items [regexp -all -line {^\s*violation type:} [read $f]]; close $f
    # the routed wire (the flow's metrics) and its met1 share (the router's log beside them)
    foreach key {wirelength vias} {
        if {![regexp "\"detailedroute__route__$key\"\\s*:\\s*(\\d+)" $text -> $key]} { error "no detailedroute__route__$key in $json" }
    }
    set f [open [file rootname $json].log]; set log [read $f]; close $f
    if {![regexp {Total wire length on LAYER met1 = (\d+) um} $log -> met1]} { error "no met1 wire length in [file rootname $json].log" }
    write_result $out [list "router_violations $metric" "router_report_items $items" \
                           "route_wirelength_um $wirelength" "route_met1_um $met1" "route_vias $vias"]
}

proc magic_drc {gds work out} {
    file mkdir $work
    set ::env(GDS) $gds; set ::env(TOP) $::top; set ::env(DRC_OUT) $out
    run $work/magic_drc.log {*}$::magic_cmd $::here/magic_drc.tcl
}

proc klayout_drc {gds work out} {
    file mkdir $work
    set pins $work/[file rootname [file tail $gds]]_pins.gds
    run $work/pins_to_drawing.log $::env(PYTHON_EXE) $::here/pins_to_drawing.py $gds $pins
    set report $work/klayout_drc.lyrdb
    file delete $report
    run $work/klayout_drc.log klayout -b -r $::kit/libs.tech/klayout/drc/$::env(PDK)_mr.drc \
        -rd input=$pins -rd top_cell=$::top -rd report=$report \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
    if {![file exists $report]} { error "KLayout wrote no report $report" }
    if {[catch {exec $::env(PYTHON_EXE) $::here/count_lyrdb.py $report > $out 2>> $work/klayout_drc.log} err]} {
        error "count_lyrdb.py failed: $err"
    }
}

proc extract {gds work spice} {
    file mkdir $work/ext
    set ::env(GDS) $gds; set ::env(TOP) $::top; set ::env(EXT_DIR) $work/ext; set ::env(SPICE_OUT) $spice
    run $work/magic_extract.log {*}$::magic_cmd $::here/magic_extract.tcl
}

proc cell_spice {variant} {
    set files [list $::kitref/spice/sky130_fd_sc_hd.spice]
    foreach cell [vadda_cells $variant] { lappend files $::root/cells/$cell/$cell.spice }
    return $files
}

proc lvs {layout powered variant work out} {
    file mkdir $work
    set report $work/lvs.rpt
    file delete $report [file rootname $report].json
    set ::env(LAYOUT_SPICE) $layout; set ::env(POWERED_V) $powered; set ::env(TOP) $::top
    set ::env(CELL_SPICE) [cell_spice $variant]
    set ::env(SETUP) $::kit/libs.tech/netgen/$::env(PDK)_setup.tcl
    set ::env(LVS_OUT) $report
    set ::env(MAGIC_EXT_USE_GDS) 1
    run $work/netgen.log netgen -batch source $::here/netgen_lvs.tcl
    set f [open $report]; set text [read $f]; close $f
    set final [lindex [regexp -all -inline -line {^Final result:\s*(.*)$} $text] end]
    set f [open [file rootname $report].json]; set json [read $f]; close $f
    set bad [regexp -all {"bad(nets|elements)":\s*\[\s*[^]\s]} $json]
    set match [expr {$final eq "Circuits match uniquely." && $bad == 0}]
    write_result $out [list "lvs [expr {$match ? "match" : "mismatch"}]" "final_result {$final}" \
        "json_bad_entries $bad" "report $report"]
}

proc transistors {layout out} {
    run $out.log tclsh $::here/count_transistors.tcl $layout $::top $out
}

# Icarus Verilog over all 256 operand pairs; kit models with -DFUNCTIONAL -DUNIT_DELAY=#1.
proc sim {netlist variant work out} {
    file mkdir $work
    set name [file rootname [file tail $out]]
    set models [list $::kitref/verilog/primitives.v $::kitref/verilog/sky130_fd_sc_hd.v]
    foreach cell [vadda_cells $variant] { lappend models $::env(LIBREF)/verilog/$cell.v }
    set vvp $work/$name.vvp
    run $work/$name.iverilog.log iverilog -g2005 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp \
        $::root/block/sim/tb_mul4x4.v $netlist {*}$models
    run $work/$name.vvp.log vvp -n $vvp
    set f [open $work/$name.vvp.log]; set text [read $f]; close $f
    if {![regexp {RESULT pairs=(\d+) errors=(\d+)} $text -> pairs errors]} { set pairs 0; set errors -1 }
    write_result $out [list "netlist $netlist" "pairs $pairs" "errors $errors"]
}

proc liberty {variant corner} {
    set libs [list $::kitref/lib/sky130_fd_sc_hd__$corner.lib]
    if {[llength [vadda_cells $variant]]} { lappend libs $::env(LIBREF)/lib/[dict get $::spec library name]__$corner.lib }
    return $libs
}

# The kit cells that Vadda cells name as their kit_peer, re-characterized by Vadda's characterizer
# (mk/char.mk, target kitref-liberty): each kit cell's extraction by the views' script, simulated and
# tabled as the Vadda cells are, all in one Liberty per corner.
proc kitref_lib {corner} { file join $::env(BUILD) kitref lib kitref__$corner.lib }
proc kit_only {variant} {
    if {[llength [vadda_cells $variant]]} { error "variant $variant places Vadda cells: [vadda_cells $variant]" }
}
# the kit Liberty, then the re-characterized cells: this OpenROAD times a cell defined twice with
# the tables of the LAST file read (it links it to the first); the STA result records the tables that
# timed each cell, and check_block.tcl's sta_kitref gate checks they are the kitref Liberty's
proc kitref_liberty {variant corner} {
    kit_only $variant
    list {*}[liberty $variant $corner] [kitref_lib $corner]
}

# What each RC rules file of the spec's corners gives the block: `rules RC FILE`, then
# `net_wire_cap RC NET PF` for every net (rc_reference.tcl, one openroad run per rules file).
proc rc_reference {odb variant work out} {
    file mkdir $work
    set lines {}
    set rcs {}
    dict for {c d} [dict get $::spec corners] { if {[dict get $d rc] ni $rcs} { lappend rcs [dict get $d rc] } }
    foreach rc $rcs {
        set rules [file join $::kit [format [dict get $::spec rc_rules] $rc]]
        set ::env(ODB) $odb; set ::env(LIBERTY) [liberty $variant [dict get $::spec typical]]; set ::env(RULES) $rules
        set ::env(SPEF_OUT) $work/rc_$rc.spef; set ::env(CAP_OUT) $work/rc_$rc.txt
        run $work/rc_$rc.log openroad -exit -no_init -threads 1 $::here/rc_reference.tcl
        lappend lines "rules $rc $rules"
        set f [open $work/rc_$rc.txt]
        foreach line [split [string trim [read $f]] \n] { lappend lines "net_wire_cap $rc [join [lrange $line 1 end]]" }
        close $f
    }
    write_result $out $lines
}

proc sta {odb sdc variant corner work out {libs {}} {tag sta}} {
    file mkdir $work
    set ::env(ODB) $odb; set ::env(SDC) $sdc; set ::env(SPEC) $::spec_file; set ::env(CORNER) $corner
    set ::env(LIBERTY) [expr {[llength $libs] ? $libs : [liberty $variant $corner]}]
    set ::env(SPEF_OUT) $work/${tag}_$corner.spef
    set ::env(REPORT_OUT) $work/${tag}_$corner.rpt
    set ::env(STA_OUT) $out
    run $work/${tag}_$corner.log openroad -exit -no_init -threads 1 $::here/sta_corner.tcl
}
proc sta_kitref {odb sdc variant corner work out} {
    sta $odb $sdc $variant $corner $work $out [kitref_liberty $variant $corner] sta_kitref
}

# Each re-characterized kit cell in the kit Liberty and in the kitref one at the bench point of the
# figures (spec bench: input slew, first load): OpenSTA's table look-up (scripts/figures/kit_liberty.tcl)
# of every arc's delay (worst of rise and fall), every output's transition and every input's capacitance,
# over the pins of the Vadda cell it is paired with. OUT: `point SLEW_NS LOAD_PF`, `library kit|kitref
# FILE`, `cell CELL` for each, then `delay CELL IN OUT KIT KITREF` (ns), `trans CELL OUT KIT KITREF` (ns),
# `cin CELL IN KIT KITREF` (pF).
proc liberty_kitref {variant corner work out} {
    kit_only $variant
    set slew [dict get $::spec bench input_slew]
    set load [lindex [dict get $::spec bench loads] 0]
    set libs [dict create kit [lindex [liberty $variant $corner] 0] kitref [kitref_lib $corner]]
    set lines [list "point $slew $load"]
    dict for {which lib} $libs {
        if {![file exists $lib]} { error "Liberty missing: $lib" }
        lappend lines "library $which $lib"
    }
    set pairs [kitref_pairs $::root]
    if {![llength $pairs]} { error "no cells/*/function.tcl names a kit cell of the block as its kit_peer" }
    foreach {cell -} $pairs { lappend lines "cell $cell" }
    foreach {cell -} $pairs {
        lassign [peer_pins $::root $cell] inputs outputs
        set fig [dict create]
        dict for {which lib} $libs {
            set dir $work/$cell/$which
            file mkdir $dir
            set ::env(KL_LIB) $lib; set ::env(KL_CELL) $cell; set ::env(KL_INPUTS) $inputs; set ::env(KL_OUTPUTS) $outputs
            set ::env(KL_SLEW) $slew; set ::env(KL_LOADS) [list $load]; set ::env(KL_DIR) $dir
            set ::env(KL_OUT) $dir/liberty.tcl
            file delete $::env(KL_OUT)
            run $dir/sta.log sta -no_init -no_splash -exit $::root/scripts/figures/kit_liberty.tcl
            set f [open $::env(KL_OUT)]; dict set fig $which [dict create {*}[read $f]]; close $f
        }
        foreach in $inputs {
            foreach o $outputs {
                lappend lines "delay $cell $in $o [lmap w {kit kitref} {expr {[dict get $fig $w delay [list $in $o 0]] * 1e9}}]"
            }
        }
        foreach o $outputs { lappend lines "trans $cell $o [lmap w {kit kitref} {expr {[dict get $fig $w trans [list $o 0]] * 1e9}}]" }
        foreach in $inputs { lappend lines "cin $cell $in [lmap w {kit kitref} {expr {[dict get $fig $w cin $in] * 1e12}}]" }
    }
    write_result $out $lines
}

proc openroad_script {script log args} {
    foreach {var value} $args { set ::env($var) $value }
    run $log openroad -exit -no_init -threads 1 $script
}

proc all {variant} {
    set run $::env(BUILD)/block/$variant
    set results $run/flow/results/sky130hd/$::top/base
    set logs $run/flow/logs/sky130hd/$::top/base
    set reports $run/flow/reports/sky130hd/$::top/base
    set so $run/signoff
    file delete -force $so
    file mkdir $so
    set gds $results/6_final.gds
    set odb $results/6_final.odb
    step "$variant: router violations";  route $logs/5_2_route.json $reports/5_route_drc.rpt $so/route.txt
    step "$variant: Magic DRC";          magic_drc $gds $so/magic $so/magic_drc.txt
    step "$variant: KLayout DRC";        klayout_drc $gds $so/klayout $so/klayout_drc.txt
    step "$variant: extraction";         extract $gds $so/lvs $so/lvs/layout.spice
    step "$variant: powered netlist"
    openroad_script $::here/powered_netlist.tcl $so/lvs/powered_netlist.log ODB $odb NETLIST_OUT $so/lvs/powered.v
    step "$variant: LVS";                lvs $so/lvs/layout.spice $so/lvs/powered.v $variant $so/lvs $so/lvs.txt
    step "$variant: transistors";        transistors $so/lvs/layout.spice $so/transistors.txt
    step "$variant: cells and area"
    openroad_script $::here/cell_census.tcl $so/cell_census.log ODB $odb CENSUS_OUT $so/cells.txt
    step "$variant: simulation";         sim $run/$::top.v $variant $so/sim $so/sim_structural.txt
    sim $results/6_final.v $variant $so/sim $so/sim_routed.txt
    step "$variant: parasitics of every RC rules file"
    rc_reference $odb $variant $so/rc_reference $so/rc_reference.txt
    foreach corner [dict get $::spec characterized] {
        step "$variant: STA $corner";    sta $odb $run/$::top.sdc $variant $corner $so/sta $so/sta_$corner.txt
    }
    if {[llength [vadda_cells $variant]] == 0} {
        set cells [dict keys [kitref_pairs $::root]]
        foreach corner [dict get $::spec characterized] {
            step "$variant: STA $corner, $cells re-characterized by Vadda's characterizer"
            sta_kitref $odb $run/$::top.sdc $variant $corner $so/sta $so/sta_kitref_$corner.txt
            step "$variant: $cells, kit Liberty vs re-characterized, $corner"
            liberty_kitref $variant $corner $so/liberty_kitref/$corner $so/liberty_kitref_$corner.txt
        }
    }
}

set cmd [lindex $argv 0]
if {$cmd ni {all route magic_drc klayout_drc extract lvs transistors sim rc_reference sta sta_kitref liberty_kitref}} {
    puts stderr "usage: tclsh signoff.tcl all VARIANT | <step> ARGS (see the header)"
    exit 2
}
if {$cmd ne "all"} { file delete [lindex $argv end] }
$cmd {*}[lrange $argv 1 end]
