# Vadda sign-off values: the one place they are written.
# Read with `source spec/signoff.tcl` (sets the dict ::spec) or from the shell:
#   tclsh scripts/spec.tcl corners tt_025C_1v80 voltage
set spec [dict create]

dict set spec library name vadda
dict set spec library site unithd
dict set spec library site_width 0.46
dict set spec library row_height 2.72
dict set spec library rail_width 0.48

# name {process temperature voltage rc}; rc names a rules.openrcx.sky130A.<rc>.calibre file
dict set spec corners tt_025C_1v80 {process tt temperature 25  voltage 1.80 rc nom}
dict set spec corners ss_100C_1v60 {process ss temperature 100 voltage 1.60 rc max}
dict set spec corners ff_n40C_1v95 {process ff temperature -40 voltage 1.95 rc min}
# corners that have a Liberty file now (ff follows)
dict set spec characterized {tt_025C_1v80 ss_100C_1v60}
dict set spec typical tt_025C_1v80
dict set spec slow    ss_100C_1v60
dict set spec rc_rules {libs.tech/openlane/rules.openrcx.sky130A.%s.calibre}

# block constraints (ns, pF)
dict set spec sdc clock_name vclk
dict set spec sdc clock_period 5.0
dict set spec sdc input_delay 0.0
dict set spec sdc output_delay 0.0
dict set spec sdc output_load 0.005

# cell-delay derates per corner in the sign-off STA report; tt is a comparison report with none
dict set spec derate tt_025C_1v80 {}
dict set spec derate ss_100C_1v60 {late 1.05 early 0.95}
dict set spec derate ff_n40C_1v95 {late 1.05 early 0.95}

dict set spec limits max_transition 1.5
# the ceiling for an x1 output; the Liberty writes less where the tables reach max_transition sooner
dict set spec limits max_capacitance_x1 0.1565651

dict set spec index slew {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5}
dict set spec index load {0.0005 0.0013029 0.0033953 0.0088477 0.0230561 0.0600815 0.1565651}

dict set spec thresholds delay 50
dict set spec thresholds slew_lower 20
dict set spec thresholds slew_upper 80

# regression tolerances
dict set spec tolerance liberty_rel 0.01
dict set spec tolerance liberty_abs_ns 0.0005
dict set spec tolerance resim_rel 0.05
dict set spec tolerance resim_abs_ns 0.002

# functional simulation and side-by-side figures (scripts/sim, scripts/figures)
dict set spec bench input_slew 0.1       ;# ns between the slew thresholds
dict set spec bench loads {0.005 0.020}  ;# pF on each output; the first is the functional and energy load
dict set spec bench step 5.0             ;# ns each input state is held before it is sampled
dict set spec tolerance level_rel 0.10   ;# a settled output lies within this fraction of the supply from its rail
dict set spec tolerance report_rel 0.01  ;# a regenerated report's numbers against the committed report
dict set spec tolerance kit_bench_rel 0.25 ;# the kit peer on this bench against the kit Liberty at the same point
dict set spec tolerance figures_liberty_rel 0.05 ;# a cell on the figures bench against its own Liberty at the same point

# the template's devices: the only FET models the simulations load (scripts/spice/models.tcl)
dict set spec library devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}

# pin access (scripts/openroad/pin_access.tcl): OpenROAD's pin-access analysis on the flow's sky130hd
# tracks and routing layers; every signal pin of a cell has at least min_points access points in each
# orientation, beside the kit cells named (a tap cell, then a logic cell); kit peers are measured in kit_orients
dict set spec pinaccess min_points 2
dict set spec pinaccess orients {N FN FS S}
dict set spec pinaccess kit_orients {N}
dict set spec pinaccess neighbors {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__and2_1}
