#!/usr/bin/env bash
# 62_request: the one list. spec/request_items.tcl names every item of the request (each cell with the
# name it gets, each block, view, corner, check and fault case); every word of the request
# (tests/fixtures/REQUEST.md, a copy of ../shared/REQUEST.md) lies in a quote of an item or of the
# narrative; FIGURES-PENDING.md holds one `not built` row for each item whose evidence is missing and
# none for a built one, and its other rows are figure rows of built cells.
# Damaged cases: a sentence added to the request, a quote dropped or changed by one character, an
# unknown kind or evidence, an item added that is not built, a row dropped, a `not built` row for a
# built item, a figure row of a cell not built.
set -u
cd "$ROOT" || exit 1
T=$BUILD/tests/62_request; rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"
ITEMS="tclsh scripts/figures/items.tcl"
REQ=tests/fixtures/REQUEST.md
CELLS=$(make -s --no-print-directory -C "$ROOT" sim-cells)

# the fixture is the request as the user wrote it (where the shared copy is on this machine)
if [ -f "$ROOT/../shared/REQUEST.md" ]; then
    check "$REQ equals ../shared/REQUEST.md (copy it again with cp if the request changed)" cmp "$ROOT/../shared/REQUEST.md" "$REQ"
fi

# --- coverage of the request
if $ITEMS coverage -request "$REQ" >"$T/coverage.txt" 2>&1; then
    ok "$(tail -n 1 "$T/coverage.txt")"
else
    notok "request coverage: $(head -n 5 "$T/coverage.txt" | tr '\n' ';')"
fi
cp "$REQ" "$T/req_added.md"
echo "The library also needs a three-input majority gate." >>"$T/req_added.md"
if ! $ITEMS coverage -request "$T/req_added.md" >"$T/added.txt" 2>&1 && grep -q '^not an item nor narrative: "The library also needs a three-input majority gate."' "$T/added.txt"; then
    ok "a sentence added to the request is reported as neither an item nor narrative"
else notok "a sentence added to the request: $(head -n 3 "$T/added.txt" | tr '\n' ';')"; fi
# a copy of the items without the quote of vadda_pp4_1 (its item keeps an empty quote list)
sed 's/{a four-bit partial-product row, pp4, whose AND gates share one NMOS on the multiplier bit.}//' \
    spec/request_items.tcl >"$T/items_noquote.tcl"
if ! $ITEMS coverage -request "$REQ" -items "$T/items_noquote.tcl" >"$T/noquote.txt" 2>&1 \
        && grep -q '^not an item nor narrative: "\(- \)\?a four-bit partial-product row, pp4' "$T/noquote.txt"; then
    ok "the items without pp4's quote leave that stretch of the request uncovered"
else notok "items without pp4's quote: $(head -n 3 "$T/noquote.txt" | tr '\n' ';')"; fi
sed 's/{a half adder;}/{a half-adder;}/' spec/request_items.tcl >"$T/items_typo.tcl"
if ! $ITEMS coverage -request "$REQ" -items "$T/items_typo.tcl" >"$T/typo.txt" 2>&1 \
        && grep -q '^quote not in the request: "a half-adder;"' "$T/typo.txt"; then
    ok "a quote changed by one character is reported as not in the request"
else notok "a quote changed by one character: $(head -n 3 "$T/typo.txt" | tr '\n' ';')"; fi
for bad in "kind:item vadda_x_1 gadget w r {} {}" "evidence:item vadda_x_1 cell w r {} {{exists vadda_x_1}}"; do
    what=${bad%%:*}
    { cat spec/request_items.tcl; echo "${bad#*:}"; } >"$T/items_$what.tcl"
    out=$($ITEMS status -cells "$CELLS" -items "$T/items_$what.tcl" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "item vadda_x_1: unknown $what" <<<"$out"; then ok "an item with an unknown $what stops with '$out'"
    else notok "an item with an unknown $what: exit $rc: $out"; fi
done

# --- the list against the items
$ITEMS status -cells "$CELLS" >"$T/status.txt" 2>&1 || notok "items status failed: $(tail -n 2 "$T/status.txt")"
built=$(grep -c ' built$' "$T/status.txt"); missing=$(grep -c ' missing: ' "$T/status.txt")
# pending_ok LIST [ITEMS]: the list's `not built` rows are those the items give, and every other row is a
# figure row of a cell of CELLS
pending_ok() {
    local regen=$T/regen_$(basename "$1")
    cp "$1" "$regen"
    $ITEMS update -pending "$regen" -cells "$CELLS" ${2:+-items "$2"} || return 2
    if ! cmp -s "$1" "$regen"; then echo "differs from the regenerated list:"; diff "$1" "$regen" | head -n 6; return 1; fi
    awk -F'|' -v cells=" $CELLS " 'NR > 1 && $2 ~ /[^ ]/ && prev_sep {
            id = $2; gsub(/^ +| +$/, "", id); w = $3; gsub(/^ +| +$/, "", w)
            if (w != "not built" && index(cells, " " id " ") == 0) { print "figure row of " id ", not a cell of CELLS"; bad = 1 } }
        /^\|[ -]+\|/ { prev_sep = 1 } END { exit bad }' "$1"
}
if pending_ok FIGURES-PENDING.md >"$T/pending.txt" 2>&1; then
    ok "FIGURES-PENDING.md holds one 'not built' row for each of the $missing items not built, none for the $built built"
else notok "FIGURES-PENDING.md against the items: $(head -n 6 "$T/pending.txt" | tr '\n' ';')"; fi
row=$(grep -m1 '| not built |' FIGURES-PENDING.md)
grep -vF "$row" FIGURES-PENDING.md >"$T/dropped.md"
fails_as "FIGURES-PENDING.md without the row '${row:0:40}...' fails" pending_ok "$T/dropped.md"
echo "| vadda_ha_1 | not built | half adder through every check | - | REQUEST.md, central cells |" | cat FIGURES-PENDING.md - >"$T/built_row.md"
fails_as "FIGURES-PENDING.md with a 'not built' row for vadda_ha_1, which is built, fails" pending_ok "$T/built_row.md"
echo "| vadda_sfa1_1 | area | <= 14 sites | 15.00 sites | reports/vadda_sfa1_1.md |" | cat FIGURES-PENDING.md - >"$T/figure_row.md"
fails_as "FIGURES-PENDING.md with a figure row of vadda_sfa1_1, not a cell of CELLS, fails" pending_ok "$T/figure_row.md"
{ cat spec/request_items.tcl; echo 'item vadda_mux2_1 cell "two-input multiplexer" "issue 0" {} {{cell vadda_mux2_1}}'; } >"$T/items_more.tcl"
fails_as "an item added that is not built, with no row in FIGURES-PENDING.md, fails" pending_ok FIGURES-PENDING.md "$T/items_more.tcl"
# a built item is built because of its evidence: without it the item needs a row
sed 's/{{cell vadda_ha_1}}/{{cell vadda_ha_1} {file no\/such\/file}}/' spec/request_items.tcl >"$T/items_unbuilt.tcl"
fails_as "vadda_ha_1 with evidence that is missing (so not built), with no row, fails" pending_ok FIGURES-PENDING.md "$T/items_unbuilt.tcl"

exit $((fails > 0))
