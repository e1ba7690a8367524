# Extract one cell with parasitic capacitance for simulation: C only, every coupling and substrate cap
# (ext2spice cthresh 0), flat (hierarchy off), one .subckt named after the cell with Magic's port order
# (subcircuit top on). No extresist: the file says so in its header. The capacitors are put in one
# order (pex_order.tcl): Magic writes them in an order that changes from run to run.
# The .ext files go to EXTDIR (scratch in the build tree), never beside the source .mag.
# Run: MAG=cells/C/C.mag OUT=build/libs.ref/vadda/spice/C.pex.spice EXTDIR=build/work/views/C/pex \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/magic/extract_pex.tcl </dev/null
if {[catch {
    set mag    [file normalize $::env(MAG)]
    set out    [file normalize $::env(OUT)]
    set extdir [file normalize $::env(EXTDIR)]
    set cell   [file rootname [file tail $mag]]
    file mkdir $extdir [file dirname $out]
    # no file lock: another Magic holding the source .mag would make this load read-only (nothing is saved)
    locking disable
    load $mag
    select top cell
    extract path $extdir
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice extresist off
    ext2spice format ngspice
    set raw [file join $extdir $cell.pex.raw.spice]
    ext2spice -p $extdir -o $raw
    set f [open $raw]; set lines [split [string trimright [read $f] \n] \n]; close $f
    source [file join [file dirname [file normalize [info script]]] pex_order.tcl]
    set lines [pex_order::lines $lines]
    if {[lsearch -regexp $lines "^\\.subckt $cell "] < 0} { error "no .subckt $cell in $raw" }
    if {[lsearch -regexp $lines {^C}] < 0} { error "no capacitor in $raw" }
    # header: Magic's first comment line, then what the file holds
    set lines [linsert $lines 1 "* parasitics: C only (Magic ext2spice cthresh 0), no R"]
    set f [open $out w]; puts $f [join $lines \n]; close $f
} err]} {
    puts stderr "extract_pex.tcl: $err"
    exit 1
}
quit -noprompt
