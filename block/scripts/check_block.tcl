#!/usr/bin/env tclsh
# Gates of the 4x4 block, printed as `ok - ...` / `not ok - ...`; exit 1 if any failed.
#   tclsh check_block.tcl all VARIANT               every gate on $BUILD/block/VARIANT
#   tclsh check_block.tcl <gate> VARIANT FILE...     one gate on the given files (damaged copies in tests)
# Gates: route, magic_drc, klayout_drc, lvs, transistors, census, sim, sdc, sta, flow_liberty,
#        no_retyped_values, fresh, home.
# Sign-off values come from the spec (env SPEC, default spec/signoff.tcl); the block's own
# figures (376 transistors, 256 pairs, 16/4/8 cells) come from the request and the netlist.
set here [file dirname [file normalize [info script]]]
set root [expr {[info exists env(ROOT)] ? $env(ROOT) : [file normalize $here/../..]}]
if {![info exists env(BUILD)]} { set env(BUILD) $root/build }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(PDK)]} { set env(PDK) sky130A }
set spec_file [expr {[info exists env(SPEC)] ? $env(SPEC) : "$root/spec/signoff.tcl"}]
source $spec_file
source $root/block/variants.tcl
set top mul4x4_csa
set failures 0

# the block's composition: 16 and2_1 (6 T), 4 ha_1 (14 T), 8 full adders (28 T) = 376 transistors
proc expected_cells {variant} {
    list sky130_fd_sc_hd__and2_1 16 sky130_fd_sc_hd__ha_1 4 [dict get $::variants $variant fa_cell] 8
}
set expected_transistors 376
set expected_pairs 256

proc ok {cond what} {
    if {$cond} { puts "ok - $what" } else { puts "not ok - $what"; incr ::failures }
    flush stdout
}
# `key value...` lines of a result file as a dict (the first word is the key; repeated keys append)
proc results {file} {
    set d [dict create]
    if {![file exists $file]} { return $d }
    set f [open $file]
    foreach line [split [read $f] \n] {
        if {[llength $line] == 0} continue
        dict lappend d [lindex $line 0] [lrange $line 1 end]
    }
    close $f
    return $d
}
proc value {d key} {
    if {[dict exists $d $key]} { return [lindex [dict get $d $key] 0 0] }
    return ""
}
proc numeq {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) < 1e-9} }

proc route {variant file} {
    set d [results $file]
    set n [value $d router_violations]; set items [value $d router_report_items]
    ok [expr {$n eq "0" && $items eq "0"}] "$variant: detailed router violations 0 (metric '$n', report items '$items')"
}
proc magic_drc {variant file} {
    set n [value [results $file] total]
    ok [expr {$n eq "0"}] "$variant: Magic drc(full) of the final GDS: '$n' errors"
}
proc klayout_drc {variant file} {
    set n [value [results $file] total]
    ok [expr {$n eq "0"}] "$variant: KLayout sky130A_mr.drc feol/beol/offgrid of the final GDS: '$n' items"
}
proc lvs {variant file} {
    set d [results $file]
    ok [expr {[value $d lvs] eq "match"}] "$variant: LVS Magic extraction vs powered netlist: '[value $d lvs]' ([value $d final_result])"
}
proc transistors {variant file} {
    set d [results $file]
    set logic [value $d logic_transistors]; set total [value $d total_transistors]
    set phys [value $d physical_only_transistors]
    ok [expr {$logic eq $::expected_transistors}] "$variant: extracted logic-cell transistors '$logic' = $::expected_transistors"
    ok [expr {[string is integer -strict $phys] && $total eq $::expected_transistors + $phys}] \
        "$variant: every extracted transistor is in a logic cell or a fill/tap/decap cell (total '$total', physical-only '$phys')"
    set cells [lmap c [dict get [dict merge {cell {}} $d] cell] {lrange $c 0 1}]
    ok [expr {[lsort -index 0 $cells] eq [lsort -index 0 [lmap {c n} [expected_cells $variant] {list $c $n}]]}] \
        "$variant: extracted cell instances $cells"
}
proc census {variant file} {
    set d [results $file]
    set cells [lmap c [dict get [dict merge {cell {}} $d] cell] {lrange $c 0 1}]
    ok [expr {[lsort -index 0 $cells] eq [lsort -index 0 [lmap {c n} [expected_cells $variant] {list $c $n}]]}] \
        "$variant: routed block keeps the netlist's logic cells, nothing added: $cells"
    set area [value $d logic_area_um2]
    ok [expr {[string is double -strict $area] && $area > 0}] "$variant: logic area '$area' um2"
}
proc sim {variant file} {
    set d [results $file]
    set pairs [value $d pairs]; set errors [value $d errors]
    ok [expr {$pairs eq $::expected_pairs && $errors eq "0"}] \
        "$variant: Icarus, [file tail [value $d netlist]]: $pairs operand pairs, '$errors' products differ from a*b"
}

# An SDC (ours or the flow's write_sdc) holds exactly the spec's clock, delays and load.
proc sdc {variant file} {
    set s [dict get $::spec sdc]
    set f [open $file]; set text [read $f]; close $f
    set seen [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*create_clock\s.*-name\s+(\S+).*-period\s+(\S+)} $line -> name period]} {
            dict lappend seen clock_name $name; dict lappend seen clock_period $period
        } elseif {[regexp {^\s*set_input_delay\s+(\S+)\s+-clock\s+(?:\[get_clocks \{)?([^\s\}\]]+)} $line -> v c]} {
            dict lappend seen input_delay $v; dict lappend seen clock_ref $c
        } elseif {[regexp {^\s*set_output_delay\s+(\S+)\s+-clock\s+(?:\[get_clocks \{)?([^\s\}\]]+)} $line -> v c]} {
            dict lappend seen output_delay $v; dict lappend seen clock_ref $c
        } elseif {[regexp {^\s*set_load\s+(?:-pin_load\s+)?(\S+)} $line -> v]} {
            dict lappend seen output_load $v
        }
    }
    foreach key {clock_period input_delay output_delay output_load} {
        set values [expr {[dict exists $seen $key] ? [dict get $seen $key] : {}}]
        set good [expr {[llength $values] > 0}]
        foreach v $values { if {![numeq $v [dict get $s $key]]} { set good 0 } }
        ok $good "$variant: [file tail $file] $key [lsort -unique $values] = spec [dict get $s $key]"
    }
    set names [lsort -unique [concat [dict get [dict merge {clock_name {}} $seen] clock_name] \
        [dict get [dict merge {clock_ref {}} $seen] clock_ref]]]
    ok [expr {$names eq [list [dict get $s clock_name]]}] "$variant: [file tail $file] clock '$names' = spec [dict get $s clock_name]"
}

# The STA result was made with the spec's RC rules, derates and corner Liberty, on the spec's SDC.
proc sta {variant corner file sdc_file} {
    set d [results $file]
    set rc [dict get $::spec corners $corner rc]
    set rules [file join $::env(PDK_ROOT) $::env(PDK) [format [dict get $::spec rc_rules] $rc]]
    ok [expr {[value $d corner] eq $corner}] "$variant $corner: STA result of corner '[value $d corner]'"
    ok [expr {[value $d rc_rules] eq $rules}] "$variant $corner: parasitics with [file tail [value $d rc_rules]] (spec: $rc)"
    set derate [lindex [dict get [dict merge {derate {{}}} $d] derate] 0 0]
    set want [dict get $::spec derate $corner]
    set same [expr {[dict size $derate] == [dict size $want]}]
    dict for {k v} $want { if {![dict exists $derate $k] || ![numeq [dict get $derate $k] $v]} { set same 0 } }
    ok $same "$variant $corner: cell-delay derate '$derate' = spec '$want'"
    set libs [lindex [dict get [dict merge {liberty {{}}} $d] liberty] 0 0]
    set good [expr {[llength $libs] > 0}]
    foreach lib $libs { if {![string match *_$corner.lib [file tail $lib]]} { set good 0 } }
    set fa [dict get $::variants $variant fa_cell]
    if {![string match sky130_fd_sc_hd__* $fa] && [lsearch -glob $libs */vadda__$corner.lib] < 0} { set good 0 }
    ok $good "$variant $corner: Liberty at the corner: [lmap l $libs {file tail $l}]"
    ok [expr {[value $d sdc] eq $sdc_file}] "$variant $corner: STA read the block SDC [file tail [value $d sdc]]"
    set delay [value $d worst_delay_ns]
    ok [expr {[string is double -strict $delay] && $delay > 0}] "$variant $corner: worst delay '$delay' ns"
}

# The flow timed with the spec's typical corner (kit Liberty, and Vadda Liberty for the Vadda cell).
proc flow_liberty {variant log} {
    set typical [dict get $::spec typical]
    set f [open $log]; set libs [regexp -all -inline -line {^read_liberty\s+(\S+)} [read $f]]; close $f
    set libs [lmap {- l} $libs {file tail $l}]
    set want [list sky130_fd_sc_hd__$typical.lib]
    set fa [dict get $::variants $variant fa_cell]
    if {![string match sky130_fd_sc_hd__* $fa]} { lappend want vadda__$typical.lib }
    ok [expr {[lsort $libs] eq [lsort $want]}] "$variant: flow read Liberty $libs (spec typical: $want)"
}

# No sign-off value is retyped in the flow config or the block's scripts: each comes from the spec.
proc no_retyped_values {variant args} {
    set values [concat [dict keys [dict get $::spec corners]] \
        [dict get $::spec sdc clock_period] [dict get $::spec sdc output_load]]
    dict for {c d} [dict get $::spec derate] { lappend values {*}[dict values $d] }
    dict for {c d} [dict get $::spec corners] { lappend values [file tail [format [dict get $::spec rc_rules] [dict get $d rc]]] }
    foreach file $args {
        set f [open $file]; set text [read $f]; close $f
        set found {}
        foreach v [lsort -unique $values] {
            if {[regexp "(^|\[^0-9A-Za-z_.\])[string map {. \\.} $v](\[^0-9A-Za-z_\]|\$)" $text]} { lappend found $v }
        }
        ok [expr {$found eq ""}] "$variant: no spec value typed into [file tail $file] ($found)"
    }
}

# The flow ran with HOME set to a folder emptied before the run (mk/block.mk): afterwards it holds
# only the empty folders the tools made there (KLayout's ~/.klayout), no file.
proc home {variant dir} {
    if {![file isdirectory $dir]} { ok 0 "$variant: the flow's HOME $dir exists"; return }
    set files {}; set dirs 0; set todo [list $dir]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach e [glob -nocomplain -directory $d -types {f d l hidden} *] {
            if {[file tail $e] in {. ..}} continue
            if {[file type $e] eq "directory"} { incr dirs; lappend todo $e } else { lappend files $e }
        }
        foreach e [glob -nocomplain -directory $d -types {f d l} *] {
            if {[file type $e] eq "directory"} { incr dirs; lappend todo $e } else { lappend files $e }
        }
    }
    ok [expr {$files eq ""}] "$variant: the flow's HOME [file tail $dir]/ holds no file ($dirs empty folders made by the tools; files: $files)"
}

# Every sign-off result is newer than the final layout it judges.
proc fresh {variant gds args} {
    set stale {}
    foreach file $args {
        if {![file exists $file] || [file mtime $file] < [file mtime $gds]} { lappend stale [file tail $file] }
    }
    ok [expr {$stale eq ""}] "$variant: sign-off results newer than the final GDS ($stale)"
}

proc all {variant} {
    set run $::env(BUILD)/block/$variant
    set so $run/signoff
    set base $run/flow/results/sky130hd/$::top/base
    set logs $run/flow/logs/sky130hd/$::top/base
    if {![file exists $base/6_final.gds]} { ok 0 "$variant: routed block $base/6_final.gds exists"; return }
    set outs [lmap n {route magic_drc klayout_drc lvs transistors cells sim_structural sim_routed} {set _ $so/$n.txt}]
    foreach corner [dict get $::spec characterized] { lappend outs $so/sta_$corner.txt }
    fresh $variant $base/6_final.gds {*}$outs
    home $variant $run/home
    route $variant $so/route.txt
    magic_drc $variant $so/magic_drc.txt
    klayout_drc $variant $so/klayout_drc.txt
    lvs $variant $so/lvs.txt
    transistors $variant $so/transistors.txt
    census $variant $so/cells.txt
    sim $variant $so/sim_structural.txt
    sim $variant $so/sim_routed.txt
    sdc $variant $run/$::top.sdc
    sdc $variant $base/6_final.sdc
    foreach corner [dict get $::spec characterized] { sta $variant $corner $so/sta_$corner.txt $run/$::top.sdc }
    flow_liberty $variant $logs/2_1_floorplan.log
    no_retyped_values $variant $::root/block/config.mk {*}[glob $::root/block/scripts/*.tcl]
}

set cmd [lindex $argv 0]
if {$cmd ni {all route magic_drc klayout_drc lvs transistors census sim sdc sta flow_liberty no_retyped_values fresh home}} {
    puts stderr "usage: tclsh check_block.tcl all VARIANT | <gate> VARIANT FILE..."
    exit 2
}
$cmd {*}[lrange $argv 1 end]
exit [expr {$failures > 0}]
