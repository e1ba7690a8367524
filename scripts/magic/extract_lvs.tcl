# Extract one cell for LVS: `extract all; ext2spice lvs; ext2spice` (devices and nets, no parasitics).
# The .ext files go to EXTDIR (scratch in the build tree), never beside the source .mag.
# Run: MAG=cells/C/C.mag OUT=build/libs.ref/vadda/spice/C.spice EXTDIR=build/work/views/C/lvs \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/magic/extract_lvs.tcl </dev/null
if {[catch {
    set mag    [file normalize $::env(MAG)]
    set out    [file normalize $::env(OUT)]
    set extdir [file normalize $::env(EXTDIR)]
    file mkdir $extdir [file dirname $out]
    # no file lock: another Magic holding the source .mag would make this load read-only (nothing is saved)
    locking disable
    load $mag
    select top cell
    extract path $extdir
    extract all
    ext2spice lvs
    ext2spice -p $extdir -o $out
    if {![file exists $out]} { error "ext2spice produced no $out" }
} err]} {
    puts stderr "extract_lvs.tcl: $err"
    exit 1
}
quit -noprompt
