# Write the LEF abstract of one cell with Magic's `lef write -toplayer`
# (signal pins on their top layer, li1; rails on met1 with SHAPE ABUTMENT; no -hide).
# CLASS CORE, the spec's site and SYMMETRY X Y are set here, so every cell's LEF states the template.
# The output carries no date: the same .mag gives the same bytes.
# Run: MAG=cells/C/C.mag OUT=build/libs.ref/vadda/lef/C.lef \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/magic/lef.tcl </dev/null
if {[catch {
    source [file join $::env(ROOT) spec signoff.tcl]
    set mag [file normalize $::env(MAG)]
    set out [file normalize $::env(OUT)]
    if {[file extension $out] ne ".lef"} { error "OUT must end in .lef: $out" }
    # another Magic holding the .mag (its file lock) would make this load read-only, and a read-only
    # cell is not the edit root: lef write then drops the LEF header. Nothing here writes the source.
    locking disable
    load $mag
    select top cell
    property LEFclass CORE
    property LEFsite [dict get $spec library site]
    property LEFsymmetry "X Y"
    file mkdir [file dirname $out]
    lef write $out -toplayer
    if {![file exists $out]} { error "lef write produced no $out" }
    set f [open $out]; set first [gets $f]; close $f
    if {![string match "VERSION *" $first]} { error "$out has no LEF header (cell loaded read-only?)" }
} err]} {
    puts stderr "lef.tcl: $err"
    exit 1
}
quit -noprompt
