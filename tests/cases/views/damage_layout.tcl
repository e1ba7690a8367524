# Damage a copy of a cell's layout for 31_lvs.sh: erase one type in one box (um), then paint back the
# layers listed in `restore` (e.g. the poly and li1 pads of an erased contact) and save the copy in place.
# The box must hit the type, or the case is stale: exit 3. CASE=control saves the copy untouched.
# Run: MAG=copy/C.mag CASES=tests/cases/views/C.lvs_damage.tcl CASE=contact \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc damage_layout.tcl </dev/null
if {[catch {
    set mag [file normalize $::env(MAG)]
    load $mag
    select top cell
    if {$::env(CASE) ne "control"} {
        source $::env(CASES)
        set c [dict get $damage $::env(CASE)]
        set type [dict get $c type]
        box values {*}[lmap v [dict get $c box] {string cat $v um}]
        select area $type
        set hit [lindex [what -list] 0]
        select clear
        if {$type ni $hit} { puts stderr "damage_layout: box [dict get $c box] holds no $type (holds: $hit)"; exit 3 }
        erase $type
        foreach t [dict get $c restore] { paint $t }
        puts "damage_layout: erased $type in [dict get $c box] um, restored {[dict get $c restore]}"
    }
    save [file rootname $mag]
} err]} {
    puts stderr "damage_layout: $err"
    exit 1
}
quit -noprompt
