#!/usr/bin/env bash
# Verilog models (scripts/verilog/specify.tcl): the generated $LIBREF/verilog/<cell>.v and <lib>.v
# simulated in Icarus (iverilog -g2012 -gspecify) over every input state against the cell's function
# (function.tcl, evaluated by the test); the specify block against the typical-corner Liberty it
# claims (static: every path and number; dynamic: every simulated delay); the power-pin and
# FUNCTIONAL variants compile. Damaged copies each check must catch: one specify delay changed,
# one output function changed.
set -u
: "${ROOT:?}" "${BUILD:?}"
LIBREF=${LIBREF:-$BUILD/libs.ref/vadda}
T=$BUILD/tests/41_verilog
CASES=$ROOT/tests/cases/char
rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"

LIBNAME=$(tclsh "$ROOT/scripts/spec.tcl" library name)
TYPICAL=$(tclsh "$ROOT/scripts/spec.tcl" typical)
TTLIB=$LIBREF/lib/${LIBNAME}__$TYPICAL.lib
ALL=$LIBREF/verilog/$LIBNAME.v
# the cells: CELLS if set, else every cells/<cell>/ with <cell>.mag and function.tcl
cells=${CELLS:-$(for m in "$ROOT"/cells/*/*.mag; do c=$(basename "$m" .mag)
        [ "$(basename "$(dirname "$m")")" = "$c" ] && [ -f "$ROOT/cells/$c/function.tcl" ] && echo "$c"; done)}
[ -n "$cells" ] || notok "no cells/<cell>/<cell>.mag with a function.tcl"

states() { tclsh "$CASES/check_states.tcl" "$ROOT" "$1" "$2" "$3"; }
delays() { tclsh "$CASES/check_delays.tcl" "$ROOT" "$1" "$2" "$TTLIB" "$3"; }
compiles() { local out=$1; shift; iverilog -g2012 -gspecify -o "$out" "$@"; }
# file $1 holds the whole text of file $2
contains() { tclsh <(printf 'set a [read [open {%s}]]; set b [read [open {%s}]]; exit [expr {[string first $b $a] < 0}]' "$1" "$2"); }

check "typical Liberty $TTLIB exists" test -s "$TTLIB"
check "library model $ALL exists" test -s "$ALL"
check "$LIBNAME.v compiles with USE_POWER_PINS" compiles "$T/pp.vvp" -DUSE_POWER_PINS "$ALL"
check "$LIBNAME.v compiles with FUNCTIONAL" compiles "$T/fn.vvp" -DFUNCTIONAL "$ALL"
for c in $cells; do
    model=$LIBREF/verilog/$c.v
    d=$T/$c; mkdir -p "$d"
    check "$c: model source cells/$c/$c.v has no delays" bash -c "! sed 's://.*::' '$ROOT/cells/$c/$c.v' | grep -qE '\\<specify\\>|#[0-9]'"
    if [ ! -s "$model" ]; then notok "$c: generated model $model missing"; continue; fi
    check "$c: $LIBNAME.v holds $c.v" contains "$ALL" "$model"
    check "$c: every input state gives the function's outputs" states "$model" "$c" "$d/states"
    check "$c: the same in $LIBNAME.v" states "$ALL" "$c" "$d/states_all"
    check "$c: specify delays equal the Liberty's at the stated point, in text and in simulation" \
        delays "$model" "$c" "$d/delays"

    what=$(tclsh "$CASES/damage_verilog.tcl" delay "$model" "$d/delay.v")
    fails_as "$c: damaged: $what fails the delay check" delays "$d/delay.v" "$c" "$d/delays_bad"
    what=$(tclsh "$CASES/damage_verilog.tcl" function "$model" "$d/function.v")
    fails_as "$c: damaged: $what fails the state check" states "$d/function.v" "$c" "$d/states_bad"
done

exit $((fails > 0))
