# Write the GDS of one cell from its .mag; pin labels keep their port names (the LEF names).
# env: MAG (cell .mag), OUT (output .gds). Run from any directory:
#   MAG=cells/C/C.mag OUT=build/libs.ref/vadda/gds/C.gds magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/magic/gds.tcl </dev/null
if {[catch {
    set mag [file normalize $::env(MAG)]
    set out [file normalize $::env(OUT)]
    file mkdir [file dirname $out]
    load $mag
    select top cell
    gds write $out
    if {![file exists $out]} { error "gds write produced no $out" }
} err]} {
    puts stderr "gds.tcl: $err"
    exit 1
}
quit -noprompt
