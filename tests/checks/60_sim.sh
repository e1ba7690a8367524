#!/usr/bin/env bash
# 60_sim: ngspice on each cell's extracted netlist with parasitics agrees with its Verilog model at the
# spec's typical and slow corners (every input state, every single-input toggle); a model with a wrong
# function and a layout copy with an inner node cut must both fail that check. The level limit
# (level_rel): low outputs (VGND lifted) and high outputs (VPWR lowered) 0.95x the tolerance off the
# rail pass, 1.05x fail. The quiet-output limit (an output that must not change stays within level_rel
# of its rail over the whole toggle): a coupling capacitor kicking it 0.90-1.00x the limit passes,
# 1.00-1.10x fails.
set -u
cd "$ROOT"
BUILD=${BUILD:-$ROOT/build}
LIBREF=$BUILD/libs.ref/vadda
T=$BUILD/tests/60_sim
rm -rf "$T" && mkdir -p "$T"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
source "$ROOT/tests/lib.sh"

cells=$(make -s --no-print-directory -C "$ROOT" sim-cells)
typical=$(tclsh scripts/spec.tcl typical)
lim=$(tclsh scripts/spec.tcl tolerance level_rel)
vdd=$(tclsh scripts/spec.tcl corners "$typical" voltage)
tol_v=$(echo "puts [format %.3f [expr {$lim * $vdd}]]" | tclsh)
slow=$(tclsh scripts/spec.tcl slow)

# run_sim: cell corner netlist model dir; exit status 0 pass, 1 functional failure, 2 no result
run_sim() {
    mkdir -p "$5"
    tclsh scripts/sim/run_sim.tcl -cell "$1" -corner "$2" -netlist "$3" -model "$4" -dir "$5" \
        -report "$5/report.md" >"$5/run.out" 2>&1
}
# caught WHAT cell corner netlist model dir: a damaged case the functional check must fail
caught() {
    local what=$1; shift
    run_sim "$@"; local rc=$?
    if [ $rc -eq 1 ] && grep -q "^RESULT FAIL" "$5/report.md"; then
        ok "$what fails the check ($(tail -n 1 "$5/run.out"))"
    else
        notok "$what was not caught (exit $rc, $5/report.md)"
    fi
}
# levels REPORT E: in the table of a run_sim report, how many settled outputs expected at E are flagged
# LEVEL, how many expected at the other value, how many flagged CROSSING, and the largest distance
# (V) of an output expected at E from its rail
levels() {
    awk -v e="$2" -v vdd="$vdd" -F'|' '/^\| [0-9]+ \|/ {
        for (i = 5; i < NF - 1; i++) { split($i, f, " ")
            if (f[2] == e) { d = e ? vdd - f[1] : f[1]; if (d < 0) d = -d; if (d > dev) dev = d; if ($i ~ /LEVEL/) s++ }
            else if ($i ~ /LEVEL/) o++
            if ($i ~ /CROSSING/) c++ } }
        END { printf "%d %d %d %.3f\n", s, o, c, dev }' "$1"
}
# the count line run_sim writes when every state and toggle is right
full_count() {
    echo "source cells/$1/function.tcl; set n [llength [dict get \$cell inputs]];
          puts \"states [expr {1<<\$n}]/[expr {1<<\$n}] right, toggles [expr {\$n<<\$n}]/[expr {\$n<<\$n}] right\"" | tclsh
}

for cell in $cells; do
    model=cells/$cell/$cell.v
    pex=$LIBREF/spice/$cell.pex.spice
    count=$(full_count "$cell")
    for corner in $typical $slow; do
        d=$T/$cell/$corner
        run_sim "$cell" "$corner" "$pex" "$model" "$d"; rc=$?
        if [ $rc -eq 0 ] && grep -q "^RESULT PASS" "$d/report.md" && grep -q "^$count" "$d/report.md"; then
            ok "$cell at $corner: extracted netlist matches $model ($count)"
        else
            notok "$cell at $corner: extracted netlist vs $model: $(tail -n 1 "$d/run.out") (report $d/report.md)"
        fi
        if [ -f "$BUILD/signoff/sim/${cell}_$corner.pass" ] && grep -q "^RESULT PASS" "$BUILD/signoff/sim/${cell}_$corner.md"; then
            ok "$cell at $corner: make sim wrote a passing report"
        else
            notok "$cell at $corner: no passing $BUILD/signoff/sim/${cell}_$corner.md from make sim"
        fi
    done

    # damaged: the model with a wrong function (its last output inverted)
    d=$T/$cell/wrong_model
    mkdir -p "$d"
    if tclsh tests/cases/sim/wrong_model.tcl "$cell" "$model" "$d/$cell.v" 2>"$d/make.err"; then
        caught "$cell: a model with a wrong function" "$cell" "$typical" "$pex" "$d/$cell.v" "$d/run"
    else
        notok "$cell: could not write the wrong-function model: $(cat "$d/make.err")"
    fi

    # just inside and just past the level limit, on each rail: the cell's VGND lifted (low outputs) or
    # its VPWR lowered (high outputs) by 0.95x and 1.05x the tolerance; 0.95x must pass with the
    # outputs of that level really that far off the rail, 1.05x must fail on them alone
    for rail in VGND VPWR; do
        if [ $rail = VGND ]; then side=low; e=0; else side=high; e=1; fi
        for k in 0.95 1.05; do
            d=$T/$cell/level_${side}_$k
            mkdir -p "$d"
            frac=$(echo "puts [format %.4g [expr {$lim * $k}]]" | tclsh)
            if ! tclsh tests/cases/sim/shift_rail.tcl "$pex" "$cell" "$typical" $rail "$frac" "$d/$cell.pex.spice" 2>"$d/shift.err"; then
                notok "$cell: could not shift $rail: $(cat "$d/shift.err")"; continue
            fi
            run_sim "$cell" "$typical" "$d/$cell.pex.spice" "$model" "$d/run"; rc=$?
            read -r at_side at_other crossing dev < <(levels "$d/run/report.md" $e)
            what="$cell: $side outputs $k x the level tolerance off the rail ($rail shifted $frac x VDD; worst $side output $dev V off, limit $tol_v V)"
            if [ "$k" = 0.95 ]; then
                if [ $rc -eq 0 ] && grep -q "^RESULT PASS" "$d/run/report.md"                     && awk -v d="$dev" -v t="$tol_v" 'BEGIN { exit !(d > 0.9 * t && d <= t) }'; then
                    ok "$what pass"
                else
                    notok "$what: exit $rc, not a pass just inside the limit ($d/run/report.md)"
                fi
            elif [ $rc -eq 1 ] && grep -q "^RESULT FAIL" "$d/run/report.md" && [ "$at_side" -gt 0 ] \
                && [ "$at_other" -eq 0 ] && [ "$crossing" -eq 0 ]; then
                ok "$what fail the level check ($at_side $side outputs flagged, none other)"
            else
                notok "$what not caught as a level failure (exit $rc; flagged $side $at_side, other $at_other, crossing $crossing; $d/run/report.md)"
            fi
        done
    done

    # just inside and just past the quiet-output limit: a capacitor from the input to the output of the
    # window with the largest quiet excursion (so one of its toggles must leave the output unchanged),
    # sized by secant steps until the excursion lies 0.90-1.00x (must pass) and 1.00-1.10x (must fail,
    # as a glitch alone: no level or crossing fault) the level tolerance
    rep=$T/$cell/$typical/report.md
    read -r win qout < <(sed -n 's/^quiet outputs: .*(window \([0-9]*\) \([^)]*\)).*/\1 \2/p' "$rep")
    qin=$(awk -F'|' -v j="$win" '$2 == " " j " " { split($4, f, " "); print f[1] }' "$rep")
    if [ -z "$qin" ] || [ -z "$qout" ]; then notok "$cell: no quiet window in $rep to couple"; else
        for side in inside past; do
            if [ $side = inside ]; then lo=0.90; hi=1.00; else lo=1.00; hi=1.10; fi
            target=$(echo "puts [expr {($lo + $hi) / 2 * $tol_v}]" | tclsh)
            c0=0; e0=$(sed -n 's/^quiet outputs: largest excursion from the rail \([0-9.]*\) V.*/\1/p' "$rep"); c1=5
            for step in 1 2 3 4 5 6; do
                d=$T/$cell/glitch_${side}_$step
                mkdir -p "$d"
                tclsh tests/cases/sim/couple.tcl "$pex" "$cell" "$qin" "$qout" "$c1" "$d/$cell.pex.spice"
                run_sim "$cell" "$typical" "$d/$cell.pex.spice" "$model" "$d/run"; rc=$?
                e1=$(sed -n 's/^quiet outputs: largest excursion from the rail \([0-9.]*\) V.*/\1/p' "$d/run/report.md")
                [ -n "$e1" ] || break
                awk -v e="$e1" -v t="$tol_v" -v lo=$lo -v hi=$hi 'BEGIN { exit !(e > lo * t && e <= hi * t) }' && break
                read -r c0 e0 c1 < <(echo "set c [expr {$c1 + ($target - $e1) * ($c1 - $c0) / ($e1 - $e0)}]; puts \"$c1 $e1 [format %.4f [expr {\$c < 0.01 ? 0.01 : \$c}]]\"" | tclsh)
            done
            what="$cell: $qout kicked by $c1 fF from $qin, quiet excursion $e1 V against the limit $tol_v V"
            glitches=$(grep -c 'GLITCH' "$d/run/report.md")
            if ! awk -v e="$e1" -v t="$tol_v" -v lo=$lo -v hi=$hi 'BEGIN { exit !(e > lo * t && e <= hi * t) }'; then
                notok "$what: no coupling found with the excursion in ($lo, $hi] x the limit"
            elif [ $side = inside ] && [ $rc -eq 0 ] && grep -q "^RESULT PASS" "$d/run/report.md"; then
                ok "$what ($lo-$hi x): passes"
            elif [ $side = past ] && [ $rc -eq 1 ] && [ "$glitches" -gt 0 ] && ! grep -q 'LEVEL\|CROSSING' "$d/run/report.md"; then
                ok "$what ($lo-$hi x): fails as a glitch alone ($glitches windows)"
            else
                notok "$what ($side): exit $rc, $glitches GLITCH windows ($d/run/report.md)"
            fi
        done
    fi

    # damaged: a copy of the layout with the inner node that drives an output cut (its li1 erased)
    d=$T/$cell/cut
    mkdir -p "$d"
    case=tests/cases/sim/$cell.cut
    if [ ! -f "$case" ]; then
        notok "$cell: no inner-node cut case $case"
        continue
    fi
    pin=$(grep -v '^#' "$case" | head -n 1)
    rails=$(echo "source cells/$cell/function.tcl; puts [dict get \$cell power]" | tclsh)
    node=$(tclsh tests/cases/sim/inner_node.tcl "$pex" "$pin" $rails 2>"$d/node.err")
    cp "cells/$cell/$cell.mag" "$d/$cell.mag"
    CUT_MAG=$d/$cell.mag CUT_NODE=$node $MAGIC tests/cases/sim/cut_inner_node.tcl </dev/null >"$d/cut.log" 2>&1
    if [ -n "$node" ] && grep -q "^CUT-DONE" "$d/cut.log" \
        && MAG=$d/$cell.mag OUT=$d/$cell.pex.spice EXTDIR=$d/ext $MAGIC scripts/magic/extract_pex.tcl </dev/null >"$d/ext.log" 2>&1 \
        && [ -s "$d/$cell.pex.spice" ]; then
        caught "$cell: layout with inner node $node (drives $pin) cut" "$cell" "$typical" "$d/$cell.pex.spice" "$model" "$d/run"
    else
        notok "$cell: could not cut the inner node driving $pin ('$node' $(cat "$d/node.err"); $(grep CUT- "$d/cut.log"); logs in $d)"
    fi
done
[ -n "$cells" ] || notok "no cells from make sim-cells"
exit $((fails > 0))
