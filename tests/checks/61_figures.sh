#!/usr/bin/env bash
# 61_figures: each cell's side-by-side figures are regenerated from measurement here (cell and kit peer
# on the same bench); the build's report and datasheet and the committed reports/<cell>.md agree with
# them within the spec's report_rel (a number shifted 0.5x the tolerance up or down passes, 1.5x fails,
# on either side of the comparison); FIGURES-PENDING.md holds exactly the rows of the missed goals
# (copies with a row dropped or added fail);
# the pending logic lists a figure 6 % past its goal and not one 6 % inside; the kit peer on this bench
# agrees with the kit Liberty within kit_bench_rel, and the cell itself with its own Liberty within
# figures_liberty_rel. Each comparison has a damaged case that must fail.
set -u
cd "$ROOT"
BUILD=${BUILD:-$ROOT/build}
LIBREF=$BUILD/libs.ref/vadda
FIG=$BUILD/signoff/figures
T=$BUILD/tests/61_figures
rm -rf "$T" && mkdir -p "$T"
source "$ROOT/tests/lib.sh"
edit() { tclsh tests/cases/figures/edit_figures.tcl "$@"; }
cases() { grep -v '^#' "$1" | grep -v '^[[:space:]]*$'; }

cells=$(make -s --no-print-directory -C "$ROOT" figure-cells)
corner=$(tclsh scripts/spec.tcl typical)
report_rel=$(tclsh scripts/spec.tcl tolerance report_rel)
bench_rel=$(tclsh scripts/spec.tcl tolerance kit_bench_rel)

for cell in $cells; do
    peer=$(echo "source cells/$cell/function.tcl; puts [dict get \$cell kit_peer]" | tclsh)
    # the peer's figures: kit/<peer>.tcl, or kit/<peer>_row<N>.tcl beside a row of N (kit_peer_row)
    tag=$(echo "source scripts/figures/figlib.tcl; puts [figlib::peer_tag [bench::cell_info $cell]]" | tclsh)
    row=$(echo "source cells/$cell/function.tcl; puts [dict exists \$cell kit_peer_row]" | tclsh)
    kitlib=${peer%%__*}
    R=$T/$cell
    mkdir -p "$R/fig/kit"

    # the figures exist
    for f in "$FIG/$cell.md" "$LIBREF/doc/$cell.md" "reports/$cell.md"; do
        if [ -s "$f" ]; then ok "$cell: $f exists"; else notok "$cell: $f missing (make figures; make update-figures)"; fi
    done

    # regenerate from measurement
    if tclsh scripts/figures/measure.tcl -cell "$cell" -netlist "$LIBREF/spice/$cell.pex.spice" -subckt "$cell" \
            -corner "$corner" -mag "cells/$cell/$cell.mag" -dir "$R/run/$cell" -out "$R/fig/$cell.tcl" >"$R/measure.out" 2>&1 \
        && tclsh scripts/figures/measure.tcl -cell "$cell" -netlist "$BUILD/kitref/$peer.pex.spice" -subckt "$peer" \
            -corner "$corner" -lef "$PDK_ROOT/$PDK/libs.ref/$kitlib/lef/$kitlib.lef" -dir "$R/run/kit" -row "$row" \
            -out "$R/fig/kit/$tag.tcl" >>"$R/measure.out" 2>&1 \
        && tclsh scripts/figures/report.tcl -cell "$cell" -fig "$R/fig/$cell.tcl" -kit "$R/fig/kit/$tag.tcl" \
            -report "$R/$cell.md" -datasheet "$R/doc/$cell.md" -model "cells/$cell/$cell.v" -truthdir "$R/truth" \
            >>"$R/measure.out" 2>&1; then
        ok "$cell: figures regenerated from measurement beside $peer ($(grep '^measure' "$R/measure.out" | tr '\n' ';'))"
    else
        notok "$cell: figures could not be regenerated: $(tail -n 3 "$R/measure.out")"
        continue
    fi

    # the build's report and datasheet and the committed report agree with the regenerated ones
    for pair in "$FIG/$cell.md:build report" "$LIBREF/doc/$cell.md:datasheet" "reports/$cell.md:committed report"; do
        f=${pair%%:*}; what=${pair#*:}
        regen=$R/$cell.md; [ "$what" = datasheet ] && regen=$R/doc/$cell.md
        if [ -s "$f" ] && tclsh scripts/figures/compare.tcl "$f" "$regen" >"$R/compare.out" 2>&1; then
            ok "$cell: $what $f agrees with the regenerated one (numbers within $report_rel)"
        else
            notok "$cell: $what $f differs from the regenerated one: $(head -n 4 "$R/compare.out" | tr '\n' ' ')"
        fi
    done
    # the comparison passes a shift inside report_rel and catches one just past it, up and down, with the
    # shifted number on the regenerated side and on the committed side (compare.tcl COMMITTED REGENERATED)
    while IFS=';' read -r row shift passes; do
        factor=$(echo "puts [expr {1 + $shift * $report_rel}]" | tclsh)
        read -r old new < <(edit report "$R/$cell.md" "$R/shifted.md" "$row" "$factor")
        # the change exceeds one unit of the number's last digit (the comparison's rounding floor)
        unit=$(echo "puts [expr {pow(10, -([string length $old] - [string first . $old] - 1))}]" | tclsh)
        if ! awk -v a="$old" -v b="$new" -v u="$unit" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d > u) }'; then
            notok "$cell: '$row' $old -> $new is within one unit of its last digit: no case"; continue
        fi
        for side in regenerated committed; do
            if [ $side = regenerated ]; then pair=("$R/$cell.md" "$R/shifted.md"); else pair=("$R/shifted.md" "$R/$cell.md"); fi
            if tclsh scripts/figures/compare.tcl "${pair[@]}" >/dev/null 2>&1; then got=yes; else got=no; fi
            if [ "$got" = "$passes" ]; then
                ok "$cell: $side report with '$row' shifted by $shift x report_rel ($old -> $new): comparison passes=$got"
            else
                notok "$cell: $side report with '$row' shifted by $shift x report_rel ($old -> $new): comparison passes=$got, expected $passes"
            fi
        done
    done < <(cases tests/cases/figures/report_shift.txt)

    # FIGURES-PENDING.md holds exactly this cell's rows regenerated from the measurement: the pending
    # file's rows of the cell against those pending.tcl writes into a copy of it from the figures
    pending_ok() { # PENDING SCRATCH
        cp "$1" "$2.regen.md"
        tclsh scripts/figures/pending.tcl -pending "$2.regen.md" -figdir "$R/fig" "$cell" || return 2
        grep "^| $cell |" "$1" >"$2.rows"
        grep "^| $cell |" "$2.regen.md" >"$2.rows.regen"
        tclsh scripts/figures/compare.tcl "$2.rows" "$2.rows.regen"
    }
    if pending_ok FIGURES-PENDING.md "$R/pending" >"$R/compare.out" 2>&1; then
        ok "$cell: FIGURES-PENDING.md holds exactly the rows of the missed goals ($(wc -l <"$R/pending.rows.regen") rows)"
    else
        notok "$cell: FIGURES-PENDING.md rows differ from the regenerated ones: $(head -n 4 "$R/compare.out" | tr '\n' ' ')"
    fi
    # damaged copies of FIGURES-PENDING.md: one of this cell's rows dropped, a row added
    awk -v c="| $cell |" 'index($0, c) == 1 && !done { done = 1; next } { print }' FIGURES-PENDING.md >"$R/pending_dropped.md"
    echo "| $cell | area | <= 1 sites | 99.00 sites | reports/$cell.md |" | cat FIGURES-PENDING.md - >"$R/pending_extra.md"
    # (a cell whose goals are all met has no row to drop; the added row is its case)
    damages=extra; grep -q "^| $cell |" FIGURES-PENDING.md && damages="dropped extra"
    for damage in $damages; do
        how=$damage; [ $damage = extra ] && how=added
        if pending_ok "$R/pending_$damage.md" "$R/pending_$damage" >/dev/null 2>&1; then
            notok "$cell: FIGURES-PENDING.md with a row $how passed the pending check"
        else
            ok "$cell: FIGURES-PENDING.md with a row $how fails the pending check"
        fi
    done

    # the pending logic: 6 % past a goal is listed, 6 % inside is not
    i=0
    while IFS=';' read -r figure factor listed; do
        i=$((i + 1))
        name=$(edit goal "$cell" "$R/fig" "$R/goal$i" "$figure" "$factor")
        cp FIGURES-PENDING.md "$R/goal$i/pending.md"
        tclsh scripts/figures/pending.tcl -pending "$R/goal$i/pending.md" -figdir "$R/goal$i" "$cell"
        if grep -qF "| $cell | $name |" "$R/goal$i/pending.md"; then got=yes; else got=no; fi
        if [ "$got" = "$listed" ]; then
            ok "$cell: $name at $factor x its goal: listed=$got"
        else
            notok "$cell: $name at $factor x its goal: listed=$got, expected $listed"
        fi
    done < <(cases tests/cases/figures/goal_cases.txt)

    # the bench: the kit peer measured here agrees with the kit Liberty at the same point
    tclsh scripts/figures/bench_check.tcl -cell "$cell" -bench "$R/fig/kit/$tag.tcl" -dir "$R/liberty" | tee "$R/bench.out"
    [ "${PIPESTATUS[0]}" -eq 0 ] || fails=$((fails + 1))
    while IFS=';' read -r family factor; do
        what=$(edit scale "$R/fig/kit/$tag.tcl" "$R/damaged.tcl" "$family" "$factor")
        if tclsh scripts/figures/bench_check.tcl -cell "$cell" -bench "$R/damaged.tcl" -dir "$R/liberty_damaged" >/dev/null 2>&1; then
            notok "$cell: bench figures with $what x $factor were not caught by the bench check"
        else
            ok "$cell: bench figures with $what x $factor are caught by the bench check"
        fi
    done < <(cases tests/cases/figures/bench_damage.txt)
    while IFS=';' read -r family shift passes; do
        rel=$(echo "puts [expr {$shift * $bench_rel}]" | tclsh)
        what=$(edit setrel "$R/fig/kit/$tag.tcl" "$R/liberty/liberty.tcl" "$R/shifted.tcl" "$family" "$rel")
        if tclsh scripts/figures/bench_check.tcl -cell "$cell" -bench "$R/shifted.tcl" -dir "$R/liberty_shifted" >/dev/null 2>&1; then
            got=yes
        else
            got=no
        fi
        if [ "$got" = "$passes" ]; then
            ok "$cell: bench $what at $shift x kit_bench_rel from the Liberty: check passes=$got"
        else
            notok "$cell: bench $what at $shift x kit_bench_rel from the Liberty: check passes=$got, expected $passes"
        fi
    done < <(cases tests/cases/figures/bench_limit.txt)

    # the cell's own figures agree with its own Liberty (made by scripts/char, no shared code)
    own_lib=$LIBREF/lib/vadda__$corner.lib
    own_rel=$(tclsh scripts/spec.tcl tolerance figures_liberty_rel)
    tclsh scripts/figures/bench_check.tcl -cell "$cell" -bench "$R/fig/$cell.tcl" -dir "$R/own" \
        -lib "$own_lib" -tol figures_liberty_rel | tee "$R/own.out"
    [ "${PIPESTATUS[0]}" -eq 0 ] || fails=$((fails + 1))
    while IFS=';' read -r family shift passes; do
        rel=$(echo "puts [expr {$shift * $own_rel}]" | tclsh)
        what=$(edit setrel "$R/fig/$cell.tcl" "$R/own/liberty.tcl" "$R/own_shifted.tcl" "$family" "$rel")
        if tclsh scripts/figures/bench_check.tcl -cell "$cell" -bench "$R/own_shifted.tcl" -dir "$R/own_shifted" \
                -lib "$own_lib" -tol figures_liberty_rel >/dev/null 2>&1; then got=yes; else got=no; fi
        if [ "$got" = "$passes" ]; then
            ok "$cell: $what at $shift x figures_liberty_rel from its own Liberty: check passes=$got"
        else
            notok "$cell: $what at $shift x figures_liberty_rel from its own Liberty: check passes=$got, expected $passes"
        fi
    done < <(cases tests/cases/figures/bench_limit.txt)
    # the Liberty is read for the arcs the bench measured: a bench delay on a pin pair that no toggle of
    # the model switches (so the Liberty has no arc there) must fail; a cell whose every input reaches
    # every output has no such pair
    pair=$(tclsh tests/cases/figures/extra_arc.tcl "$cell" "$R/fig/$cell.tcl" "$R/own_extra.tcl")
    if [ -n "$pair" ]; then
        if tclsh scripts/figures/bench_check.tcl -cell "$cell" -bench "$R/own_extra.tcl" -dir "$R/own_extra" \
                -lib "$own_lib" -tol figures_liberty_rel >"$R/own_extra.out" 2>&1; then
            notok "$cell: bench figures with a delay on $pair (no arc in its Liberty) passed the check against its own Liberty"
        else
            ok "$cell: bench figures with a delay on $pair (no arc in its Liberty) fail the check against its own Liberty ($(grep -m1 '^not ok' "$R/own_extra.out" | cut -c 8-))"
        fi
    fi
done
[ -n "$cells" ] || notok "no cells from make figure-cells"
exit $((fails > 0))
