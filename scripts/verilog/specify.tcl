#!/usr/bin/env tclsh
# Writes the Verilog models: cells/<cell>/<cell>.v plus a specify block whose delays come from
# the typical-corner Liberty, and the library file vadda.v (all models concatenated).
#   tclsh scripts/verilog/specify.tcl ?-lib LIBERTY? ?-cells "CELL ..."? ?-outdir DIR?
# Defaults: $LIBREF/lib/vadda__<spec typical>.lib, every cells/*/function.tcl, $LIBREF/verilog.
#
# Table point: the middle of the 7x7 table (index_1 and index_2 entry n/2, counted from 0, of
# the arc's delay template), stated in a comment in each specify block.
# One state-dependent path per Liberty timing group: `if (side states of that sense)
# (IN +=> OUT)` or `-=>`, with (rise, fall) = that group's cell_rise and cell_fall at the
# point, the numbers copied as written in the Liberty. A non-unate arc (A->SUM) therefore
# has two paths, each with its own sense's delays, so the simulated delay in each side state
# is the one STA uses; the worst of both would overstate the faster sense.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root scripts char libparse.tcl]
source [file join $root scripts char cellfunc.tcl]
source [file join $root spec signoff.tcl]

proc env_or {name default} { expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default} }
proc fail {msg} { puts stderr "specify: $msg"; exit 2 }
set build [env_or BUILD [file join $root build]]
set libref [env_or LIBREF [file join $build libs.ref vadda]]
set opts [dict create -lib [file join $libref lib [dict get $spec library name]__[dict get $spec typical].lib] \
    -cells {} -outdir [file join $libref verilog]]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { fail "unknown option $k" }
    dict set opts $k $v
}
set cells [dict get $opts -cells]
if {![llength $cells]} {
    set cells [lsort [lmap f [glob -nocomplain [file join $root cells * function.tcl]] {file tail [file dirname $f]}]]
}
set libfile [dict get $opts -lib]
if {[catch {set tree [libparse::parse_file $libfile]} err]} { fail "$libfile: $err" }
set body [lindex [libparse::find $tree library] 3]

# Index lists of a template.
proc template_index {body name} {
    foreach kind {lu_table_template power_lut_template} {
        set g [libparse::find $body $kind [list $name]]
        if {$g ne ""} {
            return [list [libparse::split_values [libparse::complex [lindex $g 3] index_1]] \
                         [libparse::split_values [libparse::complex [lindex $g 3] index_2]]]
        }
    }
    error "no template $name"
}

# Specify lines of one cell.
proc specify_lines {body cell libfile} {
    set name [dict get $cell name]
    set cg [libparse::find $body cell [list $name]]
    if {$cg eq ""} { error "$libfile has no cell $name" }
    set lines {}
    set point ""
    set arcs [cellfunc::arcs $cell]
    foreach pin [libparse::groups [lindex $cg 3] pin] {
        set out [lindex $pin 2]
        foreach tg [libparse::groups [lindex $pin 3] timing] {
            set tb [lindex $tg 3]
            set in [libparse::attr $tb related_pin]
            set sense [libparse::attr $tb timing_sense]
            set arc [lmap a $arcs {expr {[dict get $a input] eq $in && [dict get $a output] eq $out
                                         && [dict get $a sense] eq $sense ? $a : [continue]}}]
            if {[llength $arc] != 1} { error "$name: Liberty arc $in->$out $sense is not in function.tcl" }
            set d {}
            foreach t {cell_rise cell_fall} {
                set g [libparse::find $tb $t]
                if {$g eq ""} { error "$name $in->$out $sense: no $t" }
                lassign [template_index $body [lindex $g 2 0]] i1 i2
                set r [expr {[llength $i1] / 2}]
                set c [expr {[llength $i2] / 2}]
                set p "[lindex $i1 $r] ns input transition, [lindex $i2 $c] pF load"
                if {$point eq ""} { set point $p } elseif {$point ne $p} { error "$name: tables differ in index" }
                lappend d [lindex [libparse::table $g] $r $c]
            }
            set cond [cellfunc::vcond [dict get [lindex $arc 0] sides]]
            set pol [expr {$sense eq "positive_unate" ? "+" : "-"}]
            set path "($in ${pol}=> $out) = ([lindex $d 0], [lindex $d 1]);"
            lappend lines [expr {$cond eq "" ? "        $path" : "        if ($cond) $path"}]
        }
    }
    set head [list "`ifndef FUNCTIONAL" \
        "    // delays (rise, fall) from [file tail $libfile] at the table's middle point:" \
        "    // $point" \
        "    specify"]
    return [concat $head $lines [list "    endspecify" "`endif"]]
}

set outdir [dict get $opts -outdir]
file mkdir $outdir
set all {}
foreach c $cells {
    if {[catch {
        set cell [cellfunc::load [file join $root cells $c function.tcl]]
        set src [file join $root cells $c $c.v]
        if {![file exists $src]} { error "model source missing: $src" }
        set f [open $src]; set text [read $f]; close $f
        set spec_lines [specify_lines $body $cell $libfile]
        set out {}
        set done 0
        foreach line [split [string trimright $text \n] \n] {
            if {[regexp {^\s*endmodule\M} $line]} {
                if {$done} { error "$src: more than one endmodule" }
                lappend out {*}$spec_lines ""
                set done 1
            }
            lappend out $line
        }
        if {!$done} { error "$src: no endmodule" }
        set model "// Generated by scripts/verilog/specify.tcl from cells/$c/$c.v and [file tail $libfile]. Do not edit.\n[join $out \n]\n"
    } err]} { fail $err }
    set f [open [file join $outdir $c.v] w]; fconfigure $f -translation lf; puts -nonewline $f $model; close $f
    append all $model "\n"
}
set f [open [file join $outdir [dict get $spec library name].v] w]
fconfigure $f -translation lf
puts -nonewline $f $all
close $f
puts "specify: wrote [llength $cells] model(s) and [dict get $spec library name].v in $outdir"
