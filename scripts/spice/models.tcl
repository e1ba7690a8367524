#!/usr/bin/env tclsh
# Writes the kit's model section of one process corner with the FET models narrowed to the devices
# the cells use: the `.lib PROCESS` section of libs.tech/combined/sky130.lib.spice, every line kept
# (parameters, the other model files, with absolute paths), but continuous/models_fet.spice, whose
# 2 MB take ngspice some 2.7 s to read in every session, replaced by the `.subckt DEVICE ... .ends`
# blocks of the given devices, copied unchanged. tests/checks/50_bench.sh shows the narrowed file and
# the kit's own section give the same numbers.
#   tclsh scripts/spice/models.tcl KIT PROCESS OUT DEVICE ...
#   e.g. tclsh scripts/spice/models.tcl /opt/pdk/sky130A tt build/models/tt.spice \
#            sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt
proc fail {msg} { puts stderr "models: $msg"; exit 2 }
if {[llength $argv] < 4} { fail "usage: models.tcl KIT PROCESS OUT DEVICE ..." }
set devices [lassign $argv kit process out]
set dir [file join $kit libs.tech combined]
set lib [file join $dir sky130.lib.spice]
if {![file exists $lib]} { fail "process kit not found: $lib is missing (set PDK_ROOT and PDK)" }

proc read_lines {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    return $lines
}

set section {}
set inside 0
foreach line [read_lines $lib] {
    if {[regexp -nocase "^\\.lib\\s+$process\\s*$" $line]} { set inside 1; continue }
    if {$inside && [regexp -nocase {^\.endl} $line]} { set inside 2; break }
    if {$inside} { lappend section $line }
}
if {$inside != 2} { fail "$lib has no section `.lib $process`" }

set fets {}
set body {}
foreach line $section {
    if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> inc]} {
        if {[file tail $inc] eq "models_fet.spice"} { set fets [file join $dir $inc]; continue }
        lappend body ".include [file join $dir $inc]"
    } else {
        lappend body $line
    }
}
if {$fets eq ""} { fail "section `.lib $process` of $lib includes no models_fet.spice" }

# the .subckt ... .ends blocks of the devices, in the order given
set blocks [dict create]
set current ""
foreach line [read_lines $fets] {
    if {$current eq "" && [regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name in $devices} {
        set current $name
        dict set blocks $name {}
    }
    if {$current ne ""} {
        dict lappend blocks $current $line
        if {[regexp -nocase "^\\.ends\\s+$current\\s*$" $line]} { set current "" }
    }
}
if {$current ne ""} { fail "$fets: .subckt $current has no .ends" }
foreach d $devices {
    if {![dict exists $blocks $d]} { fail "$fets: no .subckt $d" }
}

set text [list "* $process models of $lib with [file tail $fets] narrowed to: [join $devices {, }]" \
    "* written by scripts/spice/models.tcl; do not edit"]
lappend text {*}$body
foreach d $devices { lappend text {*}[dict get $blocks $d] }
file mkdir [file dirname $out]
set f [open $out.tmp w]
fconfigure $f -translation lf
puts $f [join $text \n]
close $f
file rename -force $out.tmp $out
