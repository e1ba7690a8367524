# Writes the ngspice input of one corner: a circuit file per cell and one control deck that
# sources each circuit in turn and loops over the whole slew x load table with alter/tran/meas.
# Every line the deck echoes for the parser starts with "@".
#
# Stimulus of one run: the switching input rises (first half) then falls (second half) as a
# linear ramp whose 20-80 % time is the table slew (full swing over slew/0.6), the other
# inputs are held at the run's side state. The measured output carries the table load, every
# other output the table's smallest load. Each half lasts ramp + settle, settle growing with
# the load; the parser rejects a run whose outputs have not reached their rail by the end.
namespace eval deck {
    # window of one half: ramp + settle_base + settle_per_pf * load (characterizer settings, not
    # sign-off values; the parser rejects a half whose outputs have not reached their rail)
    variable t_start 0.1e-9
    variable settle_base 2.0e-9
    variable settle_per_pf 50e-9
    # ngspice chooses the time step from its truncation-error estimate; the longest step is a
    # tenth of a half (the flat tail after the edge)
    variable steps_per_half 10
    # Gear integration: the trapezoidal rule's step-to-step ringing of the supply currents in the
    # flat tail moved the internal energy by up to 20 %. chgtol 1e-16 C: the default 1e-14 C is
    # above the charge of a node of a few fF, so the truncation error of the cell's own nodes went
    # unchecked (a 1.5 ps error in a 30 ps transition). trtol 0.2: Gear damps an edge by about its step
    # (0.3 left transitions 1 % slow at the slow corner against a converged reference; 0.2, 0.5 %).
    variable options {method=gear chgtol=1e-16 trtol=0.2}
    # gmin of the leakage operating points: ngspice's default (1e-12 S from every node to ground)
    # carries several times the devices' own leakage; 1e-15 S is converged (1e-18 moves it under
    # 1 %). The transients keep ngspice's default gmin, set back after the operating points.
    variable leak_gmin 1e-15
    variable default_gmin 1e-12
}

# The runs of a cell: one per (stimulus case, measured output); a case in which no output
# switches still gets one run (it gives the input's charge).
proc deck::runs {cell} {
    set runs {}
    foreach c [cellfunc::cases $cell] {
        set outs [dict keys [dict get $c outputs]]
        if {![llength $outs]} { lappend runs [dict merge $c {measured {}}]; continue }
        foreach y $outs { lappend runs [dict merge $c [list measured $y]] }
    }
    return $runs
}

# Port list of .subckt <name> in a netlist file (continuation lines joined).
proc deck::subckt_ports {file name} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+([string map {. \\.} $name])\\s+(.*)$" $line -> - ports]} {
            return [lmap p [split [string trim $ports]] {expr {$p eq "" ? [continue] : $p}}]
        }
    }
    error "$file: no .subckt $name"
}

# Circuit of one cell: the corner's models (a file), temperature, the extracted netlist, supplies,
# input sources, loads.
proc deck::write_circuit {file cell netlist corner models} {
    set name [dict get $cell name]
    set ports [deck::subckt_ports $netlist $name]
    set pins [concat [dict get $cell inputs] [dict get $cell outputs] [dict get $cell power]]
    if {[lsort $ports] ne [lsort $pins]} {
        error "$netlist: .subckt $name ports {$ports} differ from function.tcl pins {$pins}"
    }
    set v [dict get $corner voltage]
    set f [open $file w]
    puts $f "* vadda characterization circuit: $name"
    puts $f ".include $models"
    puts $f ".temp [dict get $corner temperature]"
    variable options
    if {$options ne ""} { puts $f ".option $options" }
    puts $f ".include $netlist"
    puts $f "xdut $ports $name"
    foreach p [dict get $cell power] {
        puts $f "vsup_[string tolower $p] $p 0 [deck::rail $p $v]"
    }
    foreach p [dict get $cell inputs] {
        puts $f "vin_[string tolower $p] $p 0 pwl(0 0 1 0)"
    }
    foreach p [dict get $cell outputs] {
        puts $f "cload_[string tolower $p] $p 0 1e-15"
    }
    puts $f ".end"
    close $f
}

# Supply value of a power pin: the template's names (VPWR, VPB at the corner voltage; VGND,
# VNB at 0). Any other name is an error until the template says what it is.
proc deck::rail {pin v} {
    switch -- $pin {
        VPWR - VPB { return $v }
        VGND - VNB { return 0 }
        default { error "power pin $pin: not a template rail (VPWR VGND VPB VNB)" }
    }
}

proc deck::srcname {pin} { return "vin_[string tolower $pin]" }

# Control-language lines for one cell (appended to the control deck).
proc deck::cell_control {cell circuit spec corner} {
    variable t_start; variable settle_base; variable settle_per_pf; variable steps_per_half
    variable leak_gmin; variable default_gmin
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set v [dict get $corner voltage]
    set th [dict get $spec thresholds]
    set supplies [lmap p [dict get $cell power] {expr {[deck::rail $p $v] == 0 ? [continue] : "vsup_[string tolower $p]"}}]
    set L {}
    lappend L "source $circuit"
    lappend L "save all [join [lmap o $outputs {format "@cload_%s\[i\]" [string tolower $o]}]]"
    lappend L "let vdd = $v"
    lappend L "let vth = vdd * [dict get $th delay] / 100"
    lappend L "let vlo = vdd * [dict get $th slew_lower] / 100"
    lappend L "let vhi = vdd * [dict get $th slew_upper] / 100"
    lappend L "let swing = ([dict get $th slew_upper] - [dict get $th slew_lower]) / 100"
    lappend L "compose slews values [lmap s [dict get $spec index slew] {format %se-9 $s}]"
    lappend L "compose loads values [lmap c [dict get $spec index load] {format %se-12 $c}]"
    lappend L "let clmin = loads\[0\]"
    # leakage: an operating point per input state, at the low gmin
    lappend L "option gmin=$leak_gmin"
    set k 0
    foreach st [cellfunc::states $inputs] {
        dict for {p val} $st {
            lappend L "alter @[deck::srcname $p]\[pwl\] = \[ 0 [expr {$val ? $v : 0}] 1 [expr {$val ? $v : 0}] \]"
        }
        lappend L "op"
        lappend L "let pleak = -vdd * ([join [lmap s $supplies {format "i(%s)" $s}] " + "])"
        lappend L "echo \"@L $name $k pleak=\$&pleak\""
        lappend L "destroy all"
        incr k
    }
    lappend L "option gmin=$default_gmin"
    # timing, energy and input charge: every run at every table point
    set nsl [llength [dict get $spec index slew]]
    set ncl [llength [dict get $spec index load]]
    lappend L "foreach isl [lsearch -all [dict get $spec index slew] *]"
    lappend L " foreach icl [lsearch -all [dict get $spec index load] *]"
    lappend L "  let ramp = slews\[\$isl\] / swing"
    lappend L "  let cl = loads\[\$icl\]"
    lappend L "  let half = ramp + $settle_base + $settle_per_pf * cl * 1e12"
    lappend L "  let tmax = half / $steps_per_half"
    lappend L "  let t0 = $t_start"
    lappend L "  let t1 = t0 + ramp"
    lappend L "  let t2 = t0 + half"
    lappend L "  let t3 = t2 + ramp"
    lappend L "  let t4 = t2 + half"
    lappend L "  let tstop = t4 + tmax"
    set r 0
    foreach run [deck::runs $cell] {
        set in [dict get $run input]
        set y [dict get $run measured]
        lappend L "  alter @[deck::srcname $in]\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 \$&vdd \$&t2 \$&vdd \$&t3 0 \$&t4 0 \]"
        dict for {p val} [dict get $run side] {
            lappend L "  alter @[deck::srcname $p]\[pwl\] = \[ 0 [expr {$val ? $v : 0}] 1 [expr {$val ? $v : 0}] \]"
        }
        foreach o $outputs {
            lappend L "  alter cload_[string tolower $o] = [expr {$o eq $y ? {$&cl} : {$&clmin}}]"
        }
        lappend L "  tran \$&tmax \$&tstop 0 \$&tmax"
        set keys {}
        # every measured or computed vector is named m_<key>: a bare key (x1, y2, ...) would shadow the
        # voltage of a node of that name (an output pin X1 makes v(X1) the measured time x1)
        foreach h {1 2} from {t0 t2} to {t2 t4} edge {rise fall} {
            lappend L "  meas tran m_x$h when v($in)=\$&vth $edge=1"
            lappend L "  meas tran m_q$h integ i([deck::srcname $in]) from=\$&$from to=\$&$to"
            set s 0
            foreach sup $supplies {
                lappend L "  meas tran m_p${h}_$s integ i($sup) from=\$&$from to=\$&$to"
                lappend keys p${h}_$s
                incr s
            }
            lappend keys q$h
            if {$y ne ""} {
                foreach key {y l u} level {vth vlo vhi} {
                    lappend L "  meas tran m_$key$h when v($y)=\$&$level cross=last from=\$&$from to=\$&$to"
                }
                # delay and 20-80 % transition computed here, so the echo keeps 6 digits of each
                lappend L "  let m_d$h = m_y$h - m_x$h"
                lappend L "  let m_s$h = abs(m_u$h - m_l$h)"
                lappend keys d$h s$h
            }
        }
        set j 0
        foreach o $outputs {
            foreach at {t0 t2 t4} n {0 1 2} {
                lappend L "  meas tran m_v${j}_$n find v($o) at=\$&$at"
                lappend keys v${j}_$n
            }
            foreach h {1 2} from {t0 t2} to {t2 t4} {
                lappend L "  meas tran m_c${j}_$h integ @cload_[string tolower $o]\[i\] from=\$&$from to=\$&$to"
                lappend keys c${j}_$h
            }
            incr j
        }
        lappend L "  echo \"@T $name $r \$isl \$icl [join [lmap key $keys {format "%s=\$&m_%s" $key $key}]]\""
        lappend L "  destroy all"
        incr r
    }
    lappend L " end"
    lappend L "end"
    lappend L "remcirc"
    return $L
}

# Control deck of a corner: one .control block running every cell.
proc deck::write_control {file lines corner_name} {
    set f [open $file w]
    puts $f "* vadda characterization deck, corner $corner_name"
    puts $f ".control"
    puts $f "set noaskquit"
    foreach l $lines { puts $f $l }
    puts $f "echo \"@END\""
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
}
