#!/usr/bin/env bash
# Views of every cell: LEF (template, pins on their shapes, SIZE, reproducible, committed = regenerated
# through the sign-off rule of mk/views.mk), LVS netlist and CDL, netlist with parasitic C (header, port
# order, capacitors), the kit references; then damaged copies (LEF pin moved off its shape, LEF SIZE off
# by a site, committed LEF with one coordinate changed or missing, pex with two pins swapped or no
# capacitors) that each check must catch.
set -u
: "${ROOT:?}" "${BUILD:?}" "${PDK_ROOT:?}"
PDK=${PDK:-sky130A}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
LIBREF=$BUILD/libs.ref/vadda
T=$BUILD/tests/30_views
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
SITE=$(tclsh "$ROOT/scripts/spec.tcl" library site)
SITE_W=$(tclsh "$ROOT/scripts/spec.tcl" library site_width)
ROW_H=$(tclsh "$ROOT/scripts/spec.tcl" library row_height)
export ROOT PDK_ROOT PDK
rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"
# a damaged copy is caught: the check fails and its report ($2) holds the expected verdict ($3)
caught() { local what=$1 rep=$2 pat=$3; shift 3
    if "$@" >>"$T/log" 2>&1; then notok "$what (check passed)"
    elif grep -q -- "$pat" "$rep" 2>/dev/null; then ok "$what"
    else notok "$what (failed without '$pat' in $rep)"; fi; }

# value of `dict get $cell KEY` in a function.tcl
fn() { tclsh <(echo "source {$1}; puts [dict get \$cell $2]"); }
# .subckt pins of CELL in FILE, one line
subckt_pins() { awk -v c="$2" 'tolower($1)==".subckt" && $2==c {$1="";$2=""; print; exit}' "$1" | xargs; }
# the checks, each usable on the real file and on a damaged copy
lef_check()   { "$PYTHON_EXE" "$ROOT/scripts/klayout/lef_pins.py" "$1" "$LIBREF/gds/$2.gds" "$2" \
                  "$ROOT/cells/$2/$2.mag" "$SITE_W" "$ROW_H" "$3"; }
lef_equal()   { cmp "$1" "$2"; }
# the LEF sign-off rule of mk/views.mk ($(VIEWS_SIGNOFF)/CELL.lef.pass: the LEF check, then the committed
# LEF against the regenerated one) with the committed-LEF folder $1 and the report folder $2, for cell
# $3; the built LEF and GDS are taken as they are (make -o), never remade
lef_signoff() { make -s --no-print-directory -C "$ROOT" BUILD="$BUILD" -o "$LIBREF/lef/$3.lef" -o "$LIBREF/gds/$3.gds" \
                  VIEWS_LEFDIR="$1" VIEWS_SIGNOFF="$2" "$2/$3.lef.pass" && [ -f "$2/$3.lef.pass" ]; }
# the rails of LEF $1 are met1 rectangles rail_width high across the whole SIZE width, centred on 0 and
# on the row height
RAIL_W=$(tclsh "$ROOT/scripts/spec.tcl" library rail_width)
rails_ok() { awk -v rw="$RAIL_W" '
    $1=="SIZE" { w = $2; h = $4 }
    $1=="PIN" { pin = $2 } $1=="END" && $2==pin { pin = "" }
    $1=="RECT" && (pin=="VGND" || pin=="VPWR") { n[pin]++; r[pin] = sprintf("%.3f %.3f %.3f %.3f", $2, $3, $4, $5) }
    END { g = sprintf("%.3f %.3f %.3f %.3f", 0, -rw/2, w, rw/2); v = sprintf("%.3f %.3f %.3f %.3f", 0, h-rw/2, w, h+rw/2)
          if (n["VGND"] != 1 || r["VGND"] != g) { print "VGND rail " r["VGND"] " (" n["VGND"] " rects), want " g; bad = 1 }
          if (n["VPWR"] != 1 || r["VPWR"] != v) { print "VPWR rail " r["VPWR"] " (" n["VPWR"] " rects), want " v; bad = 1 }
          exit bad }' "$1"; }
marker_ok() { "$PYTHON_EXE" "$ROOT/scripts/klayout/marker.py" "$1" "$2" "$3" "$ROW_H"; }
pex_ports_ok() { [ "$(subckt_pins "$1" "$2")" = "$3" ]; }
pex_has_caps() { grep -Eq '^C[^ ]* [^ ]+ [^ ]+ [0-9.]+[a-z]?( |$)' "$1" && ! grep -q '^R' "$1"; }
pex_header()  { sed -n 2p "$1" | grep -qx '\* parasitics: C only (Magic ext2spice cthresh 0), no R'; }

cells=$(for m in "$ROOT"/cells/*/*.mag; do c=$(basename "$m" .mag); [ "$(basename "$(dirname "$m")")" = "$c" ] && echo "$c"; done)
[ -n "$cells" ] || notok "no cells/<cell>/<cell>.mag found"

for c in $cells; do
    f=$ROOT/cells/$c/function.tcl
    lef=$LIBREF/lef/$c.lef
    ins=$(fn "$f" inputs); outs=$(fn "$f" outputs); pwr=$(fn "$f" power)
    order=$(echo $ins $(printf '%s\n' $pwr | sort) $outs)
    mkdir -p "$T/$c"

    # --- LEF
    check "$c: LEF $lef exists" test -s "$lef"
    check "$c: LEF is CLASS CORE, SITE $SITE, SYMMETRY X Y" bash -c \
        "grep -qx '  CLASS CORE ;' '$lef' && grep -qx '  SITE $SITE ;' '$lef' && grep -qx '  SYMMETRY X Y ;' '$lef'"
    lef_pins=$(awk '$1=="PIN"{print $2}' "$lef" | sort | xargs)
    want_pins=$(printf '%s\n' $ins $outs $pwr | sort | xargs)
    check "$c: LEF pins {$lef_pins} are the cell's pins" test "$lef_pins" = "$want_pins"
    for p in $ins $outs; do
        layers=$(awk -v p="$p" '$1=="PIN"&&$2==p{inp=1} inp&&$1=="LAYER"{print $2} inp&&$1=="END"&&$2==p{exit}' "$lef" | sort -u | xargs)
        check "$c: signal pin $p on li1 (LEF layers: $layers)" test "$layers" = li1
    done
    for p in VPWR VGND; do
        blk=$(awk -v p="$p" '$1=="PIN"&&$2==p{inp=1} inp{print} inp&&$1=="END"&&$2==p{exit}' "$lef")
        check "$c: rail $p on met1 with SHAPE ABUTMENT" bash -c \
            "grep -q 'SHAPE ABUTMENT' <<<'$blk' && [ \"\$(awk '\$1==\"LAYER\"{print \$2}' <<<'$blk' | sort -u | xargs)\" = met1 ]"
    done
    # --- template: rails rail_width wide, the standard-cell marker over the whole cell
    width=$(awk '$1=="SIZE"{print $2}' "$lef")
    check "$c: rails VGND and VPWR are met1 rail_width $RAIL_W um high across the width $width um" rails_ok "$lef"
    awk '$1=="PIN"&&$2=="VGND"{g=1} g&&$1=="RECT"&&!done{$3=sprintf("%.3f",$3+0.005);done=1;print "        " $0; next} {print}' \
        "$lef" >"$T/$c/rail_narrow.lef"
    fails_as "$c: damaged LEF, VGND rail 0.005 um narrower than rail_width, fails the rail check" rails_ok "$T/$c/rail_narrow.lef"
    awk '$1=="PIN"&&$2=="VGND"{g=1} g&&$1=="RECT"&&!done{$3=sprintf("%.3f",$3-0.005);done=1;print "        " $0; next} {print}' \
        "$lef" >"$T/$c/rail_wide.lef"
    fails_as "$c: damaged LEF, VGND rail 0.005 um wider than rail_width, fails the rail check" rails_ok "$T/$c/rail_wide.lef"
    check "$c: the standard-cell marker (areaid.sc 81/4) covers exactly the cell" marker_ok "$LIBREF/gds/$c.gds" "$c" "$width"
    "$PYTHON_EXE" "$ROOT/tests/cases/views/edit_marker.py" "$LIBREF/gds/$c.gds" "$T/$c/marker_shrunk.gds" "$c" shrink 0.005
    fails_as "$c: damaged GDS, standard-cell marker 0.005 um short of the right edge, fails the marker check" \
        marker_ok "$T/$c/marker_shrunk.gds" "$c" "$width"
    "$PYTHON_EXE" "$ROOT/tests/cases/views/edit_marker.py" "$LIBREF/gds/$c.gds" "$T/$c/marker_grown.gds" "$c" shrink -0.005
    fails_as "$c: damaged GDS, standard-cell marker 0.005 um past the right edge, fails the marker check" \
        marker_ok "$T/$c/marker_grown.gds" "$c" "$width"
    "$PYTHON_EXE" "$ROOT/tests/cases/views/edit_marker.py" "$LIBREF/gds/$c.gds" "$T/$c/marker_none.gds" "$c" drop
    fails_as "$c: damaged GDS without the standard-cell marker fails the marker check" marker_ok "$T/$c/marker_none.gds" "$c" "$width"
    if lef_check "$lef" "$c" "$T/$c/lef_check.txt" >>"$T/log" 2>&1; then
        ok "$c: LEF check: $(grep -E '^(pins|obs|size):' "$T/$c/lef_check.txt" | tr '\n' ' ')"
    else
        notok "$c: LEF check: $(grep -E '^(pins|obs|size):' "$T/$c/lef_check.txt" | tr '\n' ' ')"
    fi
    MAG=$ROOT/cells/$c/$c.mag OUT=$T/$c/regen.lef $MAGIC "$ROOT/scripts/magic/lef.tcl" </dev/null >>"$T/log" 2>&1
    check "$c: LEF regenerated now equals $lef byte for byte" lef_equal "$T/$c/regen.lef" "$lef"
    if lef_signoff "$ROOT/views/lef" "$T/$c/signoff" "$c" >>"$T/log" 2>&1 && grep -q "^committed: pass" "$T/$c/signoff/$c.lef.txt"; then
        ok "$c: the LEF sign-off rule passes: committed views/lef/$c.lef equals the regenerated LEF"
    else
        notok "$c: the LEF sign-off rule fails on views/lef/$c.lef: $(grep '^committed:' "$T/$c/signoff/$c.lef.txt" 2>/dev/null)"
    fi

    # --- netlists
    check "$c: LVS netlist $LIBREF/spice/$c.spice has .subckt $c" bash -c "grep -q '^.subckt $c ' '$LIBREF/spice/$c.spice'"
    cdl=$LIBREF/cdl/$c.cdl
    n=$(fn "$f" transistors)
    check "$c: CDL .SUBCKT pins in port order ($order)" test "$(subckt_pins "$cdl" "$c")" = "$order"
    check "$c: CDL has *.PININFO and $n M devices of nfet_01v8/pfet_01v8_hvt" bash -c \
        "grep -q '^\*.PININFO ' '$cdl' && [ \$(grep -cE '^M[^ ]+ ([^ ]+ ){4}(nfet_01v8|pfet_01v8_hvt) ' '$cdl') -eq $n ] && [ \$(grep -c '^M' '$cdl') -eq $n ]"
    pex=$LIBREF/spice/$c.pex.spice
    check "$c: pex netlist header says C only, no R" pex_header "$pex"
    check "$c: pex .subckt pins in port order ($order)" pex_ports_ok "$pex" "$c" "$order"
    check "$c: pex pins equal the schematic's .subckt" test "$(subckt_pins "$pex" "$c")" = "$(subckt_pins "$ROOT/cells/$c/$c.spice" "$c")"
    check "$c: pex has capacitors ($(grep -c '^C' "$pex")) and no resistor" pex_has_caps "$pex"
    check "$c: pex has the $n devices" test "$(grep -c '^X' "$pex")" -eq "$n"

    # --- damaged copies
    # a pin rectangle moved by one 5 nm grid step: Magic's rectangles are maximal strips, so it leaves its shape
    awk -v p="${ins%% *}" '$1=="PIN"&&$2==p{inp=1} inp&&$1=="RECT"&&!done{$2=sprintf("%.3f",$2+0.005);$4=sprintf("%.3f",$4+0.005);done=1;print "        " $0; next} {print}' \
        "$lef" >"$T/$c/pin_nudged.lef"
    caught "$c: damaged LEF, ${ins%% *} pin rectangle moved 0.005 um off its shape, fails the LEF check" \
        "$T/$c/pin_nudged.txt" "^  ${ins%% *} .* off the .* of net ${ins%% *}" \
        lef_check "$T/$c/pin_nudged.lef" "$c" "$T/$c/pin_nudged.txt"
    for p in $outs; do
        awk -v p="$p" '$1=="PIN"&&$2==p{inp=1} inp&&$1=="RECT"&&!done{$2=sprintf("%.3f",$2+1.0);$4=sprintf("%.3f",$4+1.0);done=1;print "        " $0; next} {print}' \
            "$lef" >"$T/$c/pin_moved_$p.lef"
        caught "$c: damaged LEF, $p pin rectangle moved 1 um, fails the LEF check" "$T/$c/pin_moved_$p.txt" "^  $p " \
            lef_check "$T/$c/pin_moved_$p.lef" "$c" "$T/$c/pin_moved_$p.txt"
    done
    printf 'locking disable\nload %s\nselect top cell\nlef write %s -hide\nquit -noprompt\n' "$ROOT/cells/$c/$c.mag" "$T/$c/hide.lef" >"$T/$c/hide.tcl"
    $MAGIC "$T/$c/hide.tcl" </dev/null >>"$T/log" 2>&1
    caught "$c: damaged LEF written with lef write -hide (OBS over the li1 pins) fails the LEF check" "$T/$c/hide.txt" "^obs: FAIL" \
        lef_check "$T/$c/hide.lef" "$c" "$T/$c/hide.txt"
    awk -v w="$SITE_W" '$1=="SIZE"{$2=sprintf("%.3f",$2+w); print "  " $0; next} {print}' "$lef" >"$T/$c/size.lef"
    caught "$c: damaged LEF, SIZE one site wider than FIXED_BBOX, fails the LEF check" "$T/$c/size.txt" "^size: FAIL" \
        lef_check "$T/$c/size.lef" "$c" "$T/$c/size.txt"
    # the LEF sign-off rule on a committed-LEF folder holding a copy with one coordinate changed by
    # 0.005 um, and on one without the cell's LEF
    mkdir -p "$T/$c/committed_changed" "$T/$c/committed_none"
    awk '$1=="RECT"&&!done{$2=sprintf("%.3f",$2+0.005);done=1;print "        " $0; next} {print}' \
        "$ROOT/views/lef/$c.lef" >"$T/$c/committed_changed/$c.lef"
    if [ "$(diff "$ROOT/views/lef/$c.lef" "$T/$c/committed_changed/$c.lef" | grep -c '^>')" -ne 1 ]; then
        notok "$c: the committed LEF copy does not differ in exactly one line: no case"
    else
        caught "$c: damaged committed LEF, one RECT coordinate changed by 0.005 um, fails the LEF sign-off rule" \
            "$T/$c/committed_changed/signoff/$c.lef.txt" "^committed: FAIL .* differs from the regenerated LEF" \
            lef_signoff "$T/$c/committed_changed" "$T/$c/committed_changed/signoff" "$c"
    fi
    caught "$c: no committed LEF fails the LEF sign-off rule" "$T/$c/committed_none/signoff/$c.lef.txt" "^committed: FAIL .* missing" \
        lef_signoff "$T/$c/committed_none" "$T/$c/committed_none/signoff" "$c"
    set -- $order
    sed "s/^\.subckt $c .*/.subckt $c $2 $1 ${*:3}/" "$pex" >"$T/$c/pex_swapped.spice"
    fails_as "$c: pex copy with pins $1 and $2 swapped fails the port-order check" \
        pex_ports_ok "$T/$c/pex_swapped.spice" "$c" "$order"
    grep -v '^C' "$pex" >"$T/$c/pex_nocap.spice"
    fails_as "$c: pex copy without capacitors fails the capacitor check" pex_has_caps "$T/$c/pex_nocap.spice"
done

# --- the kit's cells extracted by the same script
for k in sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ha_1; do
    kp=$BUILD/kitref/$k.pex.spice
    check "kitref: $k.pex.spice has header, .subckt $k and capacitors" bash -c \
        "sed -n 2p '$kp' | grep -q 'parasitics: C only' && grep -q '^.subckt $k ' '$kp' && grep -q '^C' '$kp'"
done
check "no Magic .ext/.nodes/.sim output in cells/" test -z "$(find "$ROOT/cells" \( -name '*.ext' -o -name '*.nodes' -o -name '*.sim' -o -name '*.res.ext' \) -print -quit)"

exit $((fails > 0))
