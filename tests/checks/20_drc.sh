#!/bin/bash
# 20_drc: layout and DRC sign-off of every cell (layout helper).
#  - the committed .mag is exactly what cells/<cell>/<cell>.tcl draws (timestamp aside)
#  - built sign-off ($BUILD/signoff/drc, `make drc`): Magic drc(full) on the lone cell shows only the tap-only
#    rules, KLayout's kit deck finds nothing in the cell GDS, both are clean on the abutment array
#  - damaged copies (tests/cases/drc/<cell>.damage): a spacing cut 0.005 um below its rule must be reported
#    by Magic and by KLayout; the undamaged spot is measured exactly at the rule
# Runs from the repository root with ROOT, BUILD, PDK_ROOT, PDK set; scratch in $BUILD/tests/20_drc.
set -u
: "${ROOT:?}" "${BUILD:?}" "${PDK_ROOT:?}" "${PDK:?}"
cd "$ROOT"
T=$BUILD/tests/20_drc
rm -rf "$T"; mkdir -p "$T"
PY=${PYTHON_EXE:-/opt/eda/bin/python3}
LIBREF=$BUILD/libs.ref/vadda
SIGNOFF=$BUILD/signoff/drc
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
source "$ROOT/tests/lib.sh"
# here a check is an expression to eval, then its text
check() { if eval "$1"; then ok "$2"; else notok "$2"; fi; }

# count of one rule in a count file ("<n>\t<rule text>"); Magic rule texts end in "(<id>)"
rule_count() {
    awk -F'\t' -v id="$2" '$1 != "total" && ($2 == id || $2 ~ ("\\(" id "\\)$")) { n += $1 } END { print n + 0 }' "$1"
}

for mag in cells/*/*.mag; do
    cell=$(basename "$mag" .mag)
    W=$T/$cell; mkdir -p "$W"

    # the committed layout is the drawing of its placement script
    place=cells/$cell/$cell.tcl
    if [ -f "$place" ]; then
        mkdir -p "$W/drawn"
        CELL=$cell PLACE=$ROOT/$place OUT=$W/drawn/$cell.mag $MAGIC scripts/magic/draw_cell.tcl </dev/null >"$W/draw.log" 2>&1
        check "[ -f $W/drawn/$cell.mag ] && cmp -s <(grep -v '^timestamp' $mag) <(grep -v '^timestamp' $W/drawn/$cell.mag)" \
            "$cell: committed .mag equals the drawing of $place"
    fi

    # built sign-off
    if [ -f "$SIGNOFF/$cell.drc.pass" ] && [ "$SIGNOFF/$cell.drc.pass" -nt "$mag" ]; then
        ok "$cell: DRC sign-off built and newer than the layout ($SIGNOFF/$cell.drc.pass)"
    else
        notok "$cell: no current DRC sign-off in $SIGNOFF (make drc)"
    fi
    tclsh scripts/magic/drc_verdict.tcl "$cell" "$SIGNOFF" > "$W/verdict.txt"
    while IFS= read -r line; do
        case "$line" in pass\ -\ *) ok "${line#pass - }" ;; *) notok "${line#FAIL - }" ;; esac
    done < "$W/verdict.txt"

    # damaged copies
    cases=tests/cases/drc/$cell.damage
    if [ ! -f "$cases" ]; then notok "$cell: no damaged cases in $cases"; continue; fi
    grep -v '^\s*#' "$cases" | grep -v '^\s*$' | while read -r name layer gdsl x1 y1 x2 y2 rule mrule krule; do
        D=$W/$name; mkdir -p "$D"
        # the undamaged spot sits exactly at the rule: nothing below it, something within 0.005 um above it
        read -r below upto < <("$PY" tests/cases/drc/space_at.py "$LIBREF/gds/$cell.gds" "$cell" "$gdsl" $x1 $y1 $x2 $y2 $rule)
        if [ "${below:-x}" = 0 ] && [ "${upto:-0}" -gt 0 ]; then
            ok "$cell $name: undamaged spacing is exactly the $krule rule ($rule um) and passes"
        else
            echo "not ok - $cell $name: undamaged spacing is not at the rule (pairs below: ${below:-?}, up to +0.005: ${upto:-?})"
        fi
        cp "$mag" "$D/$cell.mag"
        ROOT=$ROOT MAG=$D/$cell.mag LAYER=$layer BOX="$x1 $y1 $x2 $y2" $MAGIC tests/cases/drc/damage.tcl </dev/null >"$D/damage.log" 2>&1
        MAG=$D/$cell.mag REPORT=$D/$cell.magic.txt $MAGIC scripts/magic/drc_cell.tcl </dev/null >"$D/drc.log" 2>&1
        MAG=$D/$cell.mag OUT=$D/$cell.gds $MAGIC scripts/magic/gds.tcl </dev/null >"$D/gds.log" 2>&1
        scripts/klayout/drc.sh "$D/$cell.gds" "$cell" "$D" >/dev/null 2>&1
        m=$( [ -f "$D/$cell.magic.txt" ] && rule_count "$D/$cell.magic.txt" "$mrule" || echo 0)
        k=$( [ -f "$D/$cell.klayout.txt" ] && rule_count "$D/$cell.klayout.txt" "$krule" || echo 0)
        if [ "$m" -gt 0 ]; then echo "ok - $cell $name: spacing $rule - 0.005 um caught by Magic ($m x $mrule)"
        else echo "not ok - $cell $name: spacing $rule - 0.005 um not caught by Magic ($mrule)"; fi
        if [ "$k" -gt 0 ]; then echo "ok - $cell $name: spacing $rule - 0.005 um caught by KLayout ($k x $krule)"
        else echo "not ok - $cell $name: spacing $rule - 0.005 um not caught by KLayout ($krule)"; fi
    done > "$W/damage.txt"
    cat "$W/damage.txt"
    grep -q '^not ok' "$W/damage.txt" && fails=$((fails + 1))
    [ -s "$W/damage.txt" ] || notok "$cell: no damaged case ran"
done
exit $((fails > 0))
