#!/usr/bin/env bash
# 33_pinaccess: every signal pin of every cell of the Makefile's CELLS is reachable by the router.
# OpenROAD's own pin-access analysis (scripts/openroad/pin_access.tcl: the cell placed from LEF in N, FN,
# FS and S between kit cells, the sky130hd tracks and routing layers) finds at least the spec's
# pinaccess min_points access points on each signal pin in each orientation (pin_verdict.tcl); damaged
# LEF copies (tests/cases/pinaccess/cases.txt: the pin shrunk to one access point, an OBS on met1 or li1
# over it, an li1 OBS one grid step into it) fail for the stated reason, and the cases just inside (the
# pin shrunk to two access points, an OBS touching it) pass; the build's gate report and the committed
# reports/pin_access.md equal the ones regenerated here within the spec's report_rel (a number shifted
# 0.5x the tolerance passes, 1.5x fails, on either side).
set -u
: "${ROOT:?}" "${BUILD:?}"
cd "$ROOT"
LIBREF=$BUILD/libs.ref/vadda
PA=$BUILD/signoff/pinaccess
T=$BUILD/tests/33_pinaccess
rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PLATFORM=$FLOW_HOME/platforms/sky130hd
LAYERS=$(awk '$2=="MIN_ROUTING_LAYER"{a=$4} $2=="MAX_ROUTING_LAYER"{b=$4} END{if(a!=""&&b!="")print a "-" b}' "$PLATFORM/config.mk")
NEIGHBORS=$(tclsh scripts/spec.tcl pinaccess neighbors)
ORIENTS=$(tclsh scripts/spec.tcl pinaccess orients)
KIT_ORIENTS=$(tclsh scripts/spec.tcl pinaccess kit_orients)
MIN=$(tclsh scripts/spec.tcl pinaccess min_points)
report_rel=$(tclsh scripts/spec.tcl tolerance report_rel)
cases() { grep -v '^#' "$1" | grep -v '^[[:space:]]*$'; }

# measure CELL "LEFS" "ORIENTS" OUT: the analysis as mk/pinaccess.mk runs it
measure() { env CELL="$1" LEFS="$2" PLATFORM="$PLATFORM" LAYERS="$LAYERS" NEIGHBORS="$NEIGHBORS" ORIENTS="$3" OUT="$4" \
    openroad -no_init -no_splash -exit -threads 1 scripts/openroad/pin_access.tcl </dev/null >"$4.log" 2>&1; }
# gate RESULT REPORT ?ORIENTS?
gate() { tclsh scripts/openroad/pin_verdict.tcl "$@" >/dev/null; }
peer_of() { echo "source cells/$1/function.tcl; if {[dict exists \$cell kit_peer]} {puts [dict get \$cell kit_peer]}" | tclsh; }

[ -n "$LAYERS" ] || notok "no MIN_ROUTING_LAYER / MAX_ROUTING_LAYER in $PLATFORM/config.mk"
cells=$(make -s --no-print-directory -C "$ROOT" pinaccess-cells)
[ -n "$cells" ] || notok "no cells from make pinaccess-cells"
pairs=()
for cell in $cells; do
    R=$T/$cell
    mkdir -p "$R"
    lef=$LIBREF/lef/$cell.lef

    # the gate on the real cell, every orientation
    if ! measure "$cell" "$lef" "$ORIENTS" "$R/$cell.pa"; then
        notok "$cell: pin_access.tcl failed: $(tail -n 3 "$R/$cell.pa.log" | tr '\n' ' ')"; continue
    fi
    if gate "$R/$cell.pa" "$R/$cell.txt"; then
        ok "$cell: every signal pin has at least $MIN access points, $(sed -n 's/^access points //p' "$R/$cell.txt")"
    else
        notok "$cell: pin-access gate fails: $(grep '^FAIL' "$R/$cell.txt" | head -n 4 | tr '\n' ' ')"
    fi
    # the build's gate stamp and report (make pinaccess) agree with this run
    if [ -f "$PA/$cell.pass" ] && tclsh scripts/figures/compare.tcl "$PA/$cell.txt" "$R/$cell.txt" >"$R/compare.out" 2>&1; then
        ok "$cell: build's $PA/$cell.pass and report agree with the regenerated gate report"
    else
        notok "$cell: build's pin-access report $PA/$cell.txt missing, failed or differs (make pinaccess): $(head -n 2 "$R/compare.out" | tr '\n' ' ')"
    fi

    # damaged copies, on the pin with the fewest access points in N
    read -r pin pts < <(tclsh tests/cases/pinaccess/pick_pin.tcl "$R/$cell.pa" N)
    read -r -a p <<<"$pts"
    n=0
    while IFS=';' read -r name damage passes pattern; do
        n=$((n + 1))
        damage=${damage//%POINTS1%/${p[*]:0:2}}; damage=${damage//%POINTS2%/${p[*]:0:4}}
        pattern=${pattern//%PIN%/$pin}
        copy=$R/case$n.lef
        # shellcheck disable=SC2086
        if ! tclsh tests/cases/pinaccess/damage_lef.tcl "$lef" "$copy" "$pin" $damage 2>>"$T/log"; then
            notok "$cell: $name: damage_lef.tcl $pin $damage failed"; continue
        fi
        if cmp -s "$lef" "$copy"; then notok "$cell: $name: the copy equals the LEF"; continue; fi
        measure "$cell" "$copy" N "$R/case$n.pa"
        if [ ! -s "$R/case$n.pa" ]; then notok "$cell: $name: no result: $(tail -n 2 "$R/case$n.pa.log" | tr '\n' ' ')"; continue; fi
        if gate "$R/case$n.pa" "$R/case$n.txt" N; then got=yes; else got=no; fi
        if [ "$got" != "$passes" ]; then
            notok "$cell: $name ($pin, $damage): gate passes=$got, expected $passes: $(grep '^FAIL' "$R/case$n.txt" | head -n 2 | tr '\n' ' ')"
        elif ! grep -Eq -- "$pattern" "$R/case$n.txt"; then
            notok "$cell: $name ($pin): gate passes=$got as expected, but its report lacks '$pattern'"
        else
            ok "$cell: $name ($pin, $damage): gate passes=$got: $(grep -E -- "$pattern" "$R/case$n.txt" | head -n 1)"
        fi
    done < <(cases tests/cases/pinaccess/cases.txt)

    # the kit peer, for the report
    peer=$(peer_of "$cell")
    if [ -n "$peer" ]; then
        if [ ! -s "$T/kit/$peer.pa" ]; then
            mkdir -p "$T/kit"
            measure "$peer" "" "$KIT_ORIENTS" "$T/kit/$peer.pa" || notok "$cell: kit peer $peer could not be measured"
        fi
        pairs+=("$R/$cell.pa:$T/kit/$peer.pa")
    else
        pairs+=("$R/$cell.pa:")
    fi
done

# the report regenerated from these measurements against the build's and the committed one
if tclsh scripts/openroad/pin_report.tcl "$T/pin_access.md" "${pairs[@]}" >"$T/report.out" 2>&1; then
    ok "reports/pin_access.md regenerated from the measurements ($(grep -c '^| ' "$T/pin_access.md") table rows)"
    for f in "$PA/pin_access.md:build report" "reports/pin_access.md:committed report"; do
        file=${f%%:*}; what=${f#*:}
        if [ -s "$file" ] && tclsh scripts/figures/compare.tcl "$file" "$T/pin_access.md" >"$T/compare.out" 2>&1; then
            ok "$what $file agrees with the regenerated one (numbers within $report_rel)"
        else
            notok "$what $file differs from the regenerated one (make pinaccess; make update-pinaccess): $(head -n 4 "$T/compare.out" | tr '\n' ' ')"
        fi
    done
    # the comparison on this report: the cell area of each cell's met1 row shifted by 0.5x / 1.5x report_rel
    for cell in $cells; do
        for s in "0.5 yes" "1.5 no" "-0.5 yes" "-1.5 no"; do
            read -r shift passes <<<"$s"
            factor=$(echo "puts [expr {1 + $shift * $report_rel}]" | tclsh)
            read -r old new < <(tclsh tests/cases/figures/edit_figures.tcl report "$T/pin_access.md" "$T/shifted.md" "| $cell |" "$factor")
            for side in regenerated committed; do
                if [ $side = regenerated ]; then pr=("$T/pin_access.md" "$T/shifted.md"); else pr=("$T/shifted.md" "$T/pin_access.md"); fi
                if tclsh scripts/figures/compare.tcl "${pr[@]}" >/dev/null 2>&1; then got=yes; else got=no; fi
                if [ "$got" = "$passes" ]; then
                    ok "$cell: $side report with the cell area shifted by $shift x report_rel ($old -> $new): comparison passes=$got"
                else
                    notok "$cell: $side report with the cell area shifted by $shift x report_rel ($old -> $new): comparison passes=$got, expected $passes"
                fi
            done
        done
    done
else
    notok "the report could not be regenerated: $(tail -n 3 "$T/report.out" | tr '\n' ' ')"
fi
exit $((fails > 0))
