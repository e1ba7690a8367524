# Sign-off STA of the routed block at one corner (openroad). Environment:
#   ODB, SDC (written from the spec), SPEC (spec/signoff.tcl), CORNER (a spec corner name),
#   LIBERTY (the Liberty files of that corner), PDK_ROOT, PDK, SPEF_OUT, STA_OUT, REPORT_OUT.
# Parasitics: OpenRCX with the rules file the spec names for the corner's rc; derates from the spec.
source $::env(SPEC)
set corner $::env(CORNER)
set rc [dict get $spec corners $corner rc]
set rules [file join $::env(PDK_ROOT) $::env(PDK) [format [dict get $spec rc_rules] $rc]]
set derate [dict get $spec derate $corner]

read_db $::env(ODB)
foreach lib $::env(LIBERTY) { read_liberty $lib }
read_sdc $::env(SDC)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $::env(SPEF_OUT)
read_spef $::env(SPEF_OUT)
dict for {edge factor} $derate { set_timing_derate -cell_delay -$edge $factor }

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4 > $::env(REPORT_OUT)
report_checks -path_delay min -digits 4 >> $::env(REPORT_OUT)

# worst delay = latest data arrival at an output (the input delays are the spec's, 0 here)
proc arrival_at_end {path_end} { get_property [lindex [get_property $path_end points] end] arrival }
set worst [find_timing_paths -path_delay max -group_path_count 1]
set f [open $::env(STA_OUT) w]
puts $f "corner $corner"
puts $f "rc_rules $rules"
puts $f "derate {$derate}"
puts $f "liberty {$::env(LIBERTY)}"
puts $f "sdc $::env(SDC)"
puts $f "worst_delay_ns [format %.4f [arrival_at_end $worst]]"
puts $f "worst_slack_ns [format %.4f [get_property $worst slack]]"
puts $f "worst_path [get_full_name [get_property $worst startpoint]] [get_full_name [get_property $worst endpoint]]"
foreach port [lsort -dictionary [lmap p [get_ports -filter "direction == output"] {get_full_name $p}]] {
    set path [find_timing_paths -to [get_ports $port] -path_delay max]
    puts $f "arrival_ns $port [format %.4f [arrival_at_end $path]] [get_full_name [get_property $path startpoint]]"
}
close $f
