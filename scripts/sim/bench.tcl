# The transient bench shared by the functional simulation (scripts/sim) and the side-by-side
# figures (scripts/figures): one ngspice deck drives every input of a cell through an Euler tour
# of the input cube (every single-input toggle from every state, both directions) and records
# the outputs, the input-source currents and the supply current; the measurements come from
# the recorded waveforms. Conditions (corners, slew, loads, step, thresholds) come from spec/signoff.tcl.
namespace eval bench {
    # gmin of the leakage operating points: ngspice's default (1e-12 S from every node to ground)
    # carries several times the devices' own leakage; 1e-15 S is converged (1e-18 moves it under
    # 1 %). The transient keeps ngspice's default gmin, set back after the operating points.
    variable leak_gmin 1e-15
    variable default_gmin 1e-12
    variable root [expr {[info exists ::env(ROOT)] ? $::env(ROOT)
                         : [file normalize [file join [file dirname [info script]] .. ..]]}]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
}

# The kit's models of one process, narrowed to the template's devices (mk/01_models.mk).
proc bench::models {process} {
    if {[info exists ::env(MODELS_DIR)]} { set dir $::env(MODELS_DIR) } \
    elseif {[info exists ::env(BUILD)]} { set dir [file join $::env(BUILD) models] } \
    else { variable root; set dir [file join $root build models] }
    set file [file normalize [file join $dir $process.spice]]
    if {![file exists $file]} { error "models missing: $file (make models)" }
    return $file
}

# A value of spec/signoff.tcl; a missing key is an error that names it.
proc bench::spec {args} {
    variable root
    variable spec
    if {![info exists spec]} {
        namespace eval ::bench::specfile [list source [file join $root spec signoff.tcl]]
        set spec [set ::bench::specfile::spec]
    }
    if {![dict exists $spec {*}$args]} { error "spec/signoff.tcl has no value at '$args'" }
    return [dict get $spec {*}$args]
}

# The dict `cell` of cells/<cell>/function.tcl.
proc bench::cell_info {cell} {
    variable root
    set file [file join $root cells $cell function.tcl]
    set i [interp create -safe]
    interp invokehidden $i source $file
    set info [$i eval {set cell}]
    interp delete $i
    foreach key {inputs outputs power} {
        if {![dict exists $info $key]} { error "$file: no '$key'" }
    }
    return $info
}

# Corner conditions: dict process temperature voltage.
proc bench::corner {name} {
    set c [spec corners $name]
    return [dict create process [dict get $c process] temperature [dict get $c temperature] \
                voltage [dict get $c voltage]]
}

# Port order of .subckt NAME in a SPICE file (continuation lines joined).
proc bench::subckt_ports {netlist subckt} {
    set f [open $netlist]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt *" $line] && [string equal -nocase [lindex $line 1] $subckt]} {
            return [lmap p [lrange $line 2 end] {expr {[string match *=* $p] ? [break] : $p}}]
        }
    }
    error "$netlist: no .subckt $subckt"
}

# Value of input k (0 = first of the inputs list, the most significant bit) in state s.
proc bench::bit {s k n} { expr {($s >> ($n - 1 - $k)) & 1} }

# Euler circuit of the directed n-cube from state 0: n*2^n single-input toggles, each
# (state, input) pair once, so every input toggles from every state in both directions.
proc bench::tour {n} {
    set states [expr {1 << $n}]
    set all {}
    for {set k 0} {$k < $n} {incr k} { lappend all $k }
    for {set v 0} {$v < $states} {incr v} { set unused($v) $all }
    set stack {0}
    set circuit {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $unused($v)]} {
            set k [lindex $unused($v) 0]
            set unused($v) [lrange $unused($v) 1 end]
            lappend stack [expr {$v ^ (1 << ($n - 1 - $k))}]
        } else {
            lappend circuit $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circuit]
}

# The toggled input index between two states that differ in one bit.
proc bench::toggled {s0 s1 n} {
    set d [expr {$s0 ^ $s1}]
    for {set k 0} {$k < $n} {incr k} {
        if {$d == (1 << ($n - 1 - $k))} { return $k }
    }
    error "states $s0 and $s1 differ in more than one input"
}

proc bench::supply_level {pin} {
    # power pins: the VPWR/VPB (n-well) family is high, VGND/VNB low
    expr {[regexp {^(VPWR|VPB|VDD|VCC)} $pin] ? 1 : 0}
}

# Expected outputs of the Verilog model over all input states, by simulating it in Icarus Verilog.
# Returns a dict state -> list of output values (0/1) in the order of `outputs`.
proc bench::model_truth {model module inputs outputs power dir} {
    file mkdir $dir
    set n [llength $inputs]
    set conns {}
    foreach p $inputs k [lsearch -all $inputs *] { lappend conns ".$p\(s\[[expr {$n - 1 - $k}]\])" }
    foreach p $outputs { lappend conns ".$p\($p\)" }
    set pconns [lmap p $power {format ".%s(1'b%d)" $p [supply_level $p]}]
    set fmt [join [lrepeat [llength $outputs] %b] " "]
    set tb [file join $dir truth_tb.v]
    set f [open $tb w]
    puts $f "`timescale 1ns/1ps
module truth_tb;
  reg \[[expr {$n - 1}]:0\] s;
  wire [join $outputs {, }];
  integer i;
  $module dut ([join $conns {, }]
`ifdef USE_POWER_PINS
    , [join $pconns {, }]
`endif
  );
  initial begin
    for (i = 0; i < [expr {1 << $n}]; i = i + 1) begin
      s = i; #1;
      \$display(\"STATE %0d $fmt\", i, [join $outputs {, }]);
    end
    \$finish;
  end
endmodule"
    close $f
    # with power pins connected if the model has them, otherwise without
    set vvp [file join $dir truth_tb.vvp]
    set log ""
    foreach defs {{-DUSE_POWER_PINS} {}} {
        if {![catch {exec iverilog -g2012 {*}$defs -o $vvp $tb $model 2>@1} out]} {
            set log ""
            break
        }
        append log $out\n
    }
    if {$log ne ""} { error "iverilog could not compile $model with a $module instance:\n$log" }
    set out [exec vvp -n $vvp]
    set truth [dict create]
    foreach line [split $out \n] {
        if {[lindex $line 0] ne "STATE"} continue
        set vals [lrange $line 2 end]
        foreach v $vals o $outputs {
            if {$v ni {0 1}} { error "model $model gives $o=$v in state [lindex $line 1]" }
        }
        dict set truth [lindex $line 1] $vals
    }
    if {[dict size $truth] != (1 << $n)} { error "model $model: [dict size $truth] states simulated, not [expr {1 << $n}]" }
    return $truth
}

# Write and run one deck. Options (dict):
#   netlist subckt inputs outputs power corner loads leakage(0/1) dir
# One instance per load, each with its own input and supply sources; an optional static
# instance whose DC inputs are set to each state in turn for an operating-point leakage (at leak_gmin).
# Returns a dict: tour, step, ramp, vdd, loads, wave (file), leak (state -> supply current).
proc bench::run {opts} {
    variable leak_gmin
    variable default_gmin
    dict with opts {}
    file mkdir $dir
    set n [llength $inputs]
    set c [corner $corner]
    set vdd [dict get $c voltage]
    set slew [spec bench input_slew]
    set step [spec bench step]
    set lo [spec thresholds slew_lower]
    set hi [spec thresholds slew_upper]
    # a linear ramp whose lower-to-upper threshold time is the input slew
    set ramp [expr {$slew * 100.0 / ($hi - $lo)}]
    set tour [tour $n]
    set tstop [expr {$step * [llength $tour]}]
    set ports [subckt_ports $netlist $subckt]

    set d {}
    lappend d "* bench: $subckt at $corner, loads $loads pF, input slew $slew ns"
    lappend d ".include \"[bench::models [dict get $c process]]\""
    lappend d ".include \"[file normalize $netlist]\""
    lappend d ".temp [dict get $c temperature]"
    set insts {}
    foreach load $loads li [lsearch -all $loads *] {
        set inst "l$li"
        lappend insts $inst
        lappend d "Vdd_$inst vdd_$inst 0 $vdd"
        foreach p $inputs k [lsearch -all $inputs *] {
            set pwl [list 0 [expr {[bit [lindex $tour 0] $k $n] * $vdd}]]
            for {set j 1} {$j < [llength $tour]} {incr j} {
                set a [bit [lindex $tour $j-1] $k $n]
                set b [bit [lindex $tour $j] $k $n]
                if {$a == $b} continue
                set t0 [expr {$j * $step}]
                lappend pwl ${t0}n [expr {$a * $vdd}] [format %.6fn [expr {$t0 + $ramp}]] [expr {$b * $vdd}]
            }
            lappend d "Vin_${inst}_$p in_${inst}_$p 0 PWL([join $pwl { }])"
        }
        set nodes [lmap port $ports {
            if {$port in $inputs} { set x in_${inst}_$port
            } elseif {$port in $outputs} { set x out_${inst}_$port
            } elseif {$port in $power} { expr {[supply_level $port] ? "vdd_$inst" : "0"}
            } else { error "$netlist: port $port of $subckt is not a pin of the cell" }
        }]
        lappend d "X$inst [join $nodes { }] $subckt"
        foreach o $outputs { lappend d "Cload_${inst}_$o out_${inst}_$o 0 ${load}p" }
    }
    if {$leakage} {
        lappend d "Vdd_lk vdd_lk 0 $vdd"
        foreach p $inputs { lappend d "Vin_lk_$p in_lk_$p 0 DC 0" }
        set nodes [lmap port $ports {
            if {$port in $inputs} { set x in_lk_$port
            } elseif {$port in $outputs} { set x out_lk_$port
            } else { expr {[supply_level $port] ? "vdd_lk" : "0"} }
        }]
        lappend d "Xlk [join $nodes { }] $subckt"
    }
    lappend d ".control"
    lappend d "set numdgt=12"
    if {$leakage} {
        lappend d "option gmin=$leak_gmin"
        for {set s 0} {$s < (1 << $n)} {incr s} {
            foreach p $inputs k [lsearch -all $inputs *] {
                lappend d "alter vin_lk_$p dc=[expr {[bit $s $k $n] * $vdd}]"
            }
            lappend d "op" "let leak = -vdd_lk#branch" "echo \"LEAK $s \$&leak\""
        }
        lappend d "option gmin=$default_gmin"
    }
    set vecs [lmap p $inputs {format v(in_%s_%s) [lindex $insts 0] $p}]
    foreach inst $insts {
        foreach o $outputs { lappend vecs v(out_${inst}_$o) }
        foreach p $inputs { lappend vecs i(vin_${inst}_$p) }
        lappend vecs i(vdd_$inst)
    }
    # tmax: a tenth of the input ramp keeps every edge and any glitch resolved
    lappend d "tran [expr {$ramp / 50.0}]n ${tstop}n 0 [expr {$ramp / 10.0}]n"
    lappend d "set wr_singlescale" "set wr_vecnames"
    lappend d "wrdata [file join [file normalize $dir] wave.txt] [join $vecs { }]"
    lappend d "quit" ".endc" ".end"

    set deck [file join $dir bench.sp]
    set f [open $deck w]
    puts $f [join $d \n]
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    file delete -force [file join $dir wave.txt]
    set log [file join $dir ngspice.log]
    set rc [catch {exec sh -c "cd '$dir' && exec ngspice -b bench.sp" > $log 2>@1} err]
    set f [open $log]
    set out [read $f]
    close $f
    if {![file exists [file join $dir wave.txt]]} {
        error "ngspice did not finish the transient of $deck (see $log)"
    }
    set leak [dict create]
    foreach line [split $out \n] {
        if {[lindex $line 0] eq "LEAK"} { dict set leak [lindex $line 1] [lindex $line 2] }
    }
    if {$leakage && [dict size $leak] != (1 << $n)} { error "ngspice gave no leakage for every state (see $log)" }
    return [dict create tour $tour step $step ramp $ramp vdd $vdd loads $loads insts $insts \
                wave [file join $dir wave.txt] leak $leak inputs $inputs outputs $outputs]
}

# Read wrdata output: dict vector-name -> list of values (including "time").
proc bench::read_wave {file} {
    set f [open $file]
    gets $f header
    set names [string tolower $header]
    set cols [dict create]
    foreach nm $names { dict set cols $nm {} }
    set data [read $f]
    close $f
    set rows [split [string trim $data] \n]
    set m [llength $names]
    set lists [lrepeat $m {}]
    foreach row $rows {
        if {[llength $row] != $m} continue
        set i 0
        foreach v $row {
            lset lists $i end+1 $v
            incr i
        }
    }
    foreach nm $names l $lists { dict set cols $nm $l }
    return $cols
}

# Index of the first sample at or after time t (binary search on the time list).
proc bench::index_at {times t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] < $t} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}

proc bench::value_at {times vals t} {
    set i [index_at $times $t]
    if {$i == 0} { return [lindex $vals 0] }
    set t1 [lindex $times $i]
    set t0 [lindex $times $i-1]
    set v1 [lindex $vals $i]
    set v0 [lindex $vals $i-1]
    if {$t1 == $t0} { return $v1 }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Crossings of level `th` in [ta, tb): list of {time direction}, direction 1 rising, -1 falling.
# A sample exactly on the level counts with the side it came from, so a touch is no crossing.
proc bench::crossings {times vals th ta tb} {
    set i [index_at $times $ta]
    set end [index_at $times $tb]
    set out {}
    set side [expr {[value_at $times $vals $ta] > $th ? 1 : -1}]
    for {} {$i <= $end && $i < [llength $times]} {incr i} {
        set v [lindex $vals $i]
        if {$v == $th} continue
        set s [expr {$v > $th ? 1 : -1}]
        if {$s != $side} {
            set t1 [lindex $times $i]
            set v1 $v
            set t0 [lindex $times $i-1]
            set v0 [lindex $vals $i-1]
            set tc [expr {$t0 + ($th - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$tc >= $ta && $tc < $tb} { lappend out [list $tc $s] }
            set side $s
        }
    }
    return $out
}

# Trapezoid integral of vals over [ta, tb].
proc bench::integral {times vals ta tb} {
    set i [index_at $times $ta]
    set end [index_at $times $tb]
    set tp $ta
    set vp [value_at $times $vals $ta]
    set sum 0.0
    for {} {$i < $end} {incr i} {
        set t [lindex $times $i]
        set v [lindex $vals $i]
        if {$t <= $tp} continue
        set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    set v [value_at $times $vals $tb]
    expr {$sum + 0.5 * ($v + $vp) * ($tb - $tp)}
}

# Per-toggle measurements of one run. Returns a list of dicts, one per window of the tour:
#   j, state, from, input (toggled index or -1 for the first window), t0, and per instance inst:
#   level(inst,o), cross(inst,o) (50 % crossings), vmin(inst,o) and vmax(inst,o) (over the window),
#   delay(inst,o), trans(inst,o), dir(inst,o),
#   charge(inst) (into the toggled input, C), energy(inst) (from the supply, J).
proc bench::windows {run} {
    dict with run {}
    set w [read_wave $wave]
    set times [dict get $w time]
    set n [llength $inputs]
    set lo [expr {[spec thresholds slew_lower] / 100.0 * $vdd}]
    set hi [expr {[spec thresholds slew_upper] / 100.0 * $vdd}]
    set mid [expr {[spec thresholds delay] / 100.0 * $vdd}]
    set step_s [expr {$step * 1e-9}]
    set ramp_s [expr {$ramp * 1e-9}]
    set result {}
    for {set j 0} {$j < [llength $tour]} {incr j} {
        set ta [expr {$j * $step_s}]
        set tb [expr {($j + 1) * $step_s}]
        set win [dict create j $j state [lindex $tour $j] t0 $ta]
        if {$j == 0} {
            dict set win from -1
            dict set win input -1
        } else {
            dict set win from [lindex $tour $j-1]
            set k [toggled [lindex $tour $j-1] [lindex $tour $j] $n]
            dict set win input $k
            # the ramp is linear: its 50 % point is half-way
            set tin [expr {$ta + $ramp_s * [spec thresholds delay] / 100.0}]
        }
        foreach inst $insts {
            foreach o $outputs {
                set v [dict get $w [string tolower v(out_${inst}_$o)]]
                dict set win level($inst,$o) [value_at $times $v $tb]
                # the extremes over the window (a quiet output's glitch)
                set i0 [index_at $times $ta]
                set i1 [index_at $times $tb]
                set span [lrange $v $i0 $i1]
                dict set win vmin($inst,$o) [tcl::mathfunc::min {*}$span]
                dict set win vmax($inst,$o) [tcl::mathfunc::max {*}$span]
                set xs [crossings $times $v $mid $ta $tb]
                dict set win cross($inst,$o) [llength $xs]
                if {$j > 0 && [llength $xs]} {
                    lassign [lindex $xs end] tc dir
                    dict set win dir($inst,$o) $dir
                    dict set win delay($inst,$o) [expr {$tc - $tin}]
                    set x1 [lindex [crossings $times $v $lo $ta $tb] end 0]
                    set x2 [lindex [crossings $times $v $hi $ta $tb] end 0]
                    if {$x1 ne "" && $x2 ne ""} { dict set win trans($inst,$o) [expr {abs($x2 - $x1)}] }
                }
            }
            if {$j > 0} {
                set p [lindex $inputs $k]
                dict set win charge($inst) [expr {-[integral $times [dict get $w [string tolower i(vin_${inst}_$p)]] $ta $tb]}]
                dict set win energy($inst) [expr {-$vdd * [integral $times [dict get $w i(vdd_$inst)] $ta $tb]}]
            }
        }
        lappend result $win
    }
    return $result
}
