# OpenSTA script: the kit cell re-characterized by Vadda's characterizer (make kitref-liberty) against
# the kit's own Liberty for the same cell. Run as `sta -no_init -no_splash -exit kitref_lib.tcl` with env
#   KR_LIB (re-characterized Liberty), KR_LIBNAME (its expected library name), KR_KITLIB (kit Liberty),
#   KR_CELL (kit cell), ROOT (repository).
# Checks: the library name; the cell under its kit name; its area equal to the kit's; the same input
# and output pins; every output's function with the kit's truth table. Exits 1 on any difference.
source [file join $env(ROOT) scripts char cellfunc.tcl]
set cell $env(KR_CELL)
read_liberty $env(KR_KITLIB)
read_liberty $env(KR_LIB)
set bad {}
set kitlib [lindex [get_libs *] 0]
set lib [lindex [get_libs *] 1]
if {[get_name $lib] ne $env(KR_LIBNAME)} { lappend bad "library name '[get_name $lib]', not $env(KR_LIBNAME)" }
set mine [sta::LibertyLibrary_find_liberty_cell $lib $cell]
set kit [sta::LibertyLibrary_find_liberty_cell $kitlib $cell]
if {$mine eq "" || $mine eq "NULL"} { puts "kitref_lib: no cell $cell in $env(KR_LIB)"; exit 1 }
set a [get_property $mine area]; set k [get_property $kit area]
if {abs($a - $k) > 1e-6} { lappend bad "area $a, kit $k" }
proc pins {lib cell dir} {
    lsort [lmap p [get_lib_pins [get_name $lib]/$cell/*] {
        expr {[get_property $p direction] eq $dir ? [get_name $p] : [continue]}
    }]
}
foreach dir {input output} {
    if {[pins $lib $cell $dir] ne [pins $kitlib $cell $dir]} {
        lappend bad "$dir pins {[pins $lib $cell $dir]}, kit {[pins $kitlib $cell $dir]}"
    }
}
set inputs [pins $kitlib $cell input]
foreach o [pins $kitlib $cell output] {
    set fm [[get_lib_pins [get_name $lib]/$cell/$o] function]
    set fk [[get_lib_pins [get_name $kitlib]/$cell/$o] function]
    foreach st [cellfunc::states $inputs] {
        if {[catch {set ym [cellfunc::eval $fm $st]}] || [cellfunc::eval $fk $st] != $ym} {
            lappend bad "$o = '$fm' differs from the kit's '$fk' at [cellfunc::when $st]"
            break
        }
    }
}
if {[llength $bad]} { puts "kitref_lib: $cell in $env(KR_LIB): [join $bad {; }]"; exit 1 }
puts "kitref_lib: $cell in [get_name $lib]: area $a um2, pins and functions as the kit's"
