#!/usr/bin/env tclsh
# Gates of the 4x4 block, printed as `ok - ...` / `not ok - ...`; exit 1 if any failed.
#   tclsh check_block.tcl all VARIANT               every gate on $BUILD/block/VARIANT
#   tclsh check_block.tcl <gate> VARIANT FILE...     one gate on the given files (damaged copies in tests)
# Gates: route, magic_drc, klayout_drc, lvs, transistors, census, sim, sdc, sta, sta_kitref, liberty_fa,
#        flow_liberty, no_retyped_values, fresh, home.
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
source $root/scripts/char/libparse.tcl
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
proc sta {variant corner file sdc_file {label ""}} {
    set name [expr {$label eq "" ? $variant : $label}]
    set d [results $file]
    set rc [dict get $::spec corners $corner rc]
    set rules [file join $::env(PDK_ROOT) $::env(PDK) [format [dict get $::spec rc_rules] $rc]]
    ok [expr {[value $d corner] eq $corner}] "$name $corner: STA result of corner '[value $d corner]'"
    ok [expr {[value $d rc_rules] eq $rules}] "$name $corner: parasitics with [file tail [value $d rc_rules]] (spec: $rc)"
    set derate [lindex [dict get [dict merge {derate {{}}} $d] derate] 0 0]
    set want [dict get $::spec derate $corner]
    set same [expr {[dict size $derate] == [dict size $want]}]
    dict for {k v} $want { if {![dict exists $derate $k] || ![numeq [dict get $derate $k] $v]} { set same 0 } }
    ok $same "$name $corner: cell-delay derate '$derate' = spec '$want'"
    set libs [lindex [dict get [dict merge {liberty {{}}} $d] liberty] 0 0]
    set good [expr {[llength $libs] > 0}]
    foreach lib $libs { if {![string match *_$corner.lib [file tail $lib]]} { set good 0 } }
    set fa [dict get $::variants $variant fa_cell]
    if {![string match sky130_fd_sc_hd__* $fa] && [lsearch -glob $libs */vadda__$corner.lib] < 0} { set good 0 }
    ok $good "$name $corner: Liberty at the corner: [lmap l $libs {file tail $l}]"
    ok [expr {[value $d sdc] eq $sdc_file}] "$name $corner: STA read the block SDC [file tail [value $d sdc]]"
    set delay [value $d worst_delay_ns]
    ok [expr {[string is double -strict $delay] && $delay > 0}] "$name $corner: worst delay '$delay' ns"
}

# The kit variant timed again with its full adder re-characterized by Vadda's characterizer: the same
# STA gates, the kit Liberty read first and $BUILD/kitref/lib/kitref__<corner>.lib last (OpenROAD times
# a cell defined twice with the last file's tables), the table entries OpenSTA interpolated for the full
# adder all found in that file's full adder (to the digits printed), every other logic cell linked to the kit library.
proc sta_kitref {variant corner file sdc_file} {
    set fa [dict get $::variants $variant fa_cell]
    if {![string match sky130_fd_sc_hd__* $fa]} { ok 0 "$variant $corner: re-characterized column is for a kit full adder, not $fa"; return }
    set d [results $file]
    ok [expr {[dict size $d] > 0}] "$variant $corner, $fa re-characterized: STA result [file tail $file] exists"
    sta $variant $corner $file $sdc_file "$variant, $fa re-characterized,"
    set kitlib [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    set kitref [file join $::env(BUILD) kitref lib kitref__$corner.lib]
    set libs [lindex [dict get [dict merge {liberty {{}}} $d] liberty] 0 0]
    ok [expr {$libs eq [list $kitlib $kitref]}] \
        "$variant $corner: Liberty read in order: kit, then the re-characterized full adder ([lmap l $libs {file tail $l}])"
    # the full adder's tables in the kitref Liberty
    set table_values {}
    if {[file exists $kitref]} {
        foreach rec [libparse::records [libparse::parse_file $kitref]] {
            lassign $rec path kind name values
            if {$kind eq "complex" && $name eq "values" && [string match "*/cell($fa)#*/timing()#*" $path]} {
                lappend table_values {*}$values
            }
        }
    }
    set used {}
    foreach t [dict get [dict merge {dcalc_tables {}} $d] dcalc_tables] {
        if {[lindex $t 0] eq $fa} { set used $t }
    }
    set printed [lrange $used 4 end]
    # report_dcalc printed the entries rounded to dcalc_digits decimals
    set digits [value $d dcalc_digits]
    set half [expr {[string is integer -strict $digits] ? 0.5 * 10.0 ** -$digits + 1e-12 : -1}]
    set foreign {}
    foreach x $printed {
        set found 0
        foreach v $table_values { if {abs($v - $x) <= $half} { set found 1; break } }
        if {!$found} { lappend foreign $x }
    }
    ok [expr {[llength $printed] >= 4 && [llength $table_values] && $foreign eq ""}] \
        "$variant $corner: OpenSTA timed $fa ([lindex $used 1] [lindex $used 2]->[lindex $used 3]) with the tables of\
 [file tail $kitref]: [expr {[llength $printed] - [llength $foreign]}] of [llength $printed] interpolated entries are its\
 (not its: $foreign)"
    set files [dict create]
    foreach lf [dict get [dict merge {library_file {}} $d] library_file] { dict set files [lindex $lf 0] [lindex $lf 1] }
    set bound [dict create]
    foreach cl [dict get [dict merge {cell_library {}} $d] cell_library] {
        lassign $cl cell lib n
        dict lappend bound $cell [list $lib $n]
    }
    set others {}
    foreach {cell n} [expected_cells $variant] {
        if {$cell eq $fa} continue
        set b [expr {[dict exists $bound $cell] ? [dict get $bound $cell] : {}}]
        if {$b ne [list [list sky130_fd_sc_hd__$corner $n]]} { lappend others "$cell {$b}" }
    }
    set kit_file [expr {[dict exists $files sky130_fd_sc_hd__$corner] ? [dict get $files sky130_fd_sc_hd__$corner] : ""}]
    ok [expr {$others eq "" && $kit_file eq $kitlib}] \
        "$variant $corner: every other logic cell linked to the kit library sky130_fd_sc_hd__$corner ($others)"
}

# The kit full adder's figures in the kit Liberty and in the re-characterized one at the spec's bench
# point: every arc (inputs x outputs of the Vadda cell it is measured beside), transition and input
# capacitance present and positive in both, read from the two expected files.
proc liberty_fa {variant corner file} {
    set fa [dict get $::variants $variant fa_cell]
    set d [results $file]
    set pins [peer_pins $::root $fa]
    lassign $pins inputs outputs
    set point [lindex [dict get [dict merge {point {{}}} $d] point] 0]
    set want [list [dict get $::spec bench input_slew] [lindex [dict get $::spec bench loads] 0]]
    ok [expr {[llength $point] == 2 && [numeq [lindex $point 0] [lindex $want 0]] && [numeq [lindex $point 1] [lindex $want 1]]}] \
        "$variant $corner: $fa Liberty figures at the bench point '$point' (spec: slew ns, load pF $want)"
    set libs [dict create]
    foreach l [dict get [dict merge {library {}} $d] library] { dict set libs [lindex $l 0] [lindex $l 1] }
    set kitlib [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    set kitref [file join $::env(BUILD) kitref lib kitref__$corner.lib]
    ok [expr {$libs eq [list kit $kitlib kitref $kitref]}] "$variant $corner: $fa figures from the kit and the kitref Liberty ($libs)"
    set need {}
    foreach in $inputs { foreach o $outputs { lappend need [list delay $in $o] } }
    foreach o $outputs { lappend need [list trans $o] }
    foreach in $inputs { lappend need [list cin $in] }
    set missing {}
    foreach key $need {
        set row {}
        foreach entry [expr {[dict exists $d [lindex $key 0]] ? [dict get $d [lindex $key 0]] : {}}] {
            if {[lrange $entry 0 [expr {[llength $key] - 2}]] eq [lrange $key 1 end]} { set row [lrange $entry [llength $key]-1 end] }
        }
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]] || ![string is double -strict [lindex $row 1]]
            || [lindex $row 0] <= 0 || [lindex $row 1] <= 0} { lappend missing $key }
    }
    ok [expr {[llength $inputs] && $missing eq ""}] \
        "$variant $corner: $fa kit vs re-characterized Liberty: [llength $need] figures present and positive (missing: $missing)"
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
    set kitfa [string match sky130_fd_sc_hd__* [dict get $::variants $variant fa_cell]]
    if {$kitfa} {
        foreach corner [dict get $::spec characterized] {
            set kitref_outs [list $so/sta_kitref_$corner.txt $so/liberty_fa_$corner.txt]
            lappend outs {*}$kitref_outs
            fresh "$variant $corner (kitref)" [file join $::env(BUILD) kitref lib kitref__$corner.lib] {*}$kitref_outs
        }
    }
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
    if {$kitfa} {
        foreach corner [dict get $::spec characterized] {
            sta_kitref $variant $corner $so/sta_kitref_$corner.txt $run/$::top.sdc
            liberty_fa $variant $corner $so/liberty_fa_$corner.txt
        }
    }
    flow_liberty $variant $logs/2_1_floorplan.log
    no_retyped_values $variant $::root/block/config.mk {*}[glob $::root/block/scripts/*.tcl]
}

set cmd [lindex $argv 0]
if {$cmd ni {all route magic_drc klayout_drc lvs transistors census sim sdc sta sta_kitref liberty_fa flow_liberty no_retyped_values fresh home}} {
    puts stderr "usage: tclsh check_block.tcl all VARIANT | <gate> VARIANT FILE..."
    exit 2
}
$cmd {*}[lrange $argv 1 end]
exit [expr {$failures > 0}]
