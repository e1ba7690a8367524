# Instance census and logic area of the routed block (openroad). Environment: ODB, CENSUS_OUT.
# Physical-only cells are the kit's fill (LEF CLASS CORE SPACER), tap (CORE WELLTAP), antenna and
# decap cells (decap is CLASS CORE in the kit LEF, so it is also recognised by name); every other
# instance is a logic cell, and the logic area is the sum of their LEF sizes.
read_db $::env(ODB)
proc physical_only {master} {
    expr {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP} ||
          [string match *__decap_* [$master getName]] || [string match *__fill_* [$master getName]]}
}
set area 0.0
array set count {}
set phys 0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[physical_only $master]} { incr phys; continue }
    set name [$master getName]
    incr count($name)
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set f [open $::env(CENSUS_OUT) w]
foreach name [lsort [array names count]] { puts $f "cell $name $count($name)" }
puts $f "logic_instances [expr [join [lmap n [array names count] {set count($n)}] +]]"
puts $f "physical_only_instances $phys"
puts $f "logic_area_um2 [format %.3f $area]"
close $f
