#!/usr/bin/env bash
# The narrowed models (scripts/spice/models.tcl, $BUILD/models/<process>.spice) that every ngspice deck
# reads give the same numbers as the kit's own `.lib sky130.lib.spice <process>`: each cell, at each
# characterized corner, at the DC operating point of two input states and through a short transient, the
# same printed values to every digit. Damaged: the narrowed models of another process, or narrowed to one
# device only, must fail the same comparison. An unknown process or device stops models.tcl.
set -u
: "${ROOT:?}" "${BUILD:?}" "${PDK_ROOT:?}"
PDK=${PDK:-sky130A}
KIT=$PDK_ROOT/$PDK
LIBREF=$BUILD/libs.ref/vadda
MODELS_DIR=${MODELS_DIR:-$BUILD/models}
T=$BUILD/tests/43_models
rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"
echo "set num_threads=1" >"$T/.spiceinit"

cells=$(make -s --no-print-directory -C "$ROOT" bench-cells 2>/dev/null)
[ -n "$cells" ] || notok "no cells in the Makefile's list"
corners=$(tclsh "$ROOT/scripts/spec.tcl" characterized)
devices=$(tclsh "$ROOT/scripts/spec.tcl" library devices)
# the processes of the spec's corners: another one stands in for a corner's own in a damaged case
procs=$(echo "source {$ROOT/spec/signoff.tcl}; puts [lsort -unique [lmap {k v} [dict get \$spec corners] {dict get \$v process}]]" | tclsh)

# deck NAME CELL CORNER MODELSLINE: every input low, then every input high (operating points), then a
# transient with the first input rising; prints the node voltages and supply currents
deck() {
    local name=$1 cell=$2 corner=$3 models=$4 v temp ports
    v=$(tclsh "$ROOT/scripts/spec.tcl" corners "$corner" voltage)
    temp=$(tclsh "$ROOT/scripts/spec.tcl" corners "$corner" temperature)
    ports=$(awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c { $1 = ""; $2 = ""; print; exit }' "$LIBREF/spice/$cell.pex.spice")
    local ins=$(tclsh <(echo "source {$ROOT/cells/$cell/function.tcl}; puts [dict get \$cell inputs]"))
    local first=${ins%% *}
    {
        echo "* models check: $cell $corner"
        echo "$models"
        echo ".include $LIBREF/spice/$cell.pex.spice"
        echo ".temp $temp"
        echo "X1 $ports $cell"
        for p in $ports; do
            case $p in
                VPWR|VPB) echo "V$p $p 0 $v" ;;
                VGND|VNB) echo "V$p $p 0 0" ;;
                *) if [[ " $ins " == *" $p "* ]]; then
                       if [ "$p" = "$first" ]; then echo "V$p $p 0 pwl(0 0 0.1n 0 0.2n $v)"; else echo "V$p $p 0 0"; fi
                   else echo "C$p $p 0 5f"; fi ;;
            esac
        done
        local outs=$(for p in $ports; do case $p in VPWR|VPB|VGND|VNB) ;; *) [[ " $ins " == *" $p "* ]] || echo "v($p)" ;; esac; done)
        echo ".control"
        echo "set numdgt=12"
        echo "op"; echo "print all"
        for p in $ins; do [ "$p" = "$first" ] || echo "alter V$p dc = $v"; done
        echo "op"; echo "print all"
        echo "tran 5p 1n"; echo "wrdata $name.tran" $outs "i(VVPWR)"
        echo "quit"; echo ".endc"; echo ".end"
    } >"$T/$name.cir"
    (cd "$T" && ngspice -b "$name.cir" 2>"$name.err" | grep -E '^[a-z0-9_.#()]+ = ' >"$name.out" && cat "$name.tran" >>"$name.out")
    [ -s "$T/$name.out" ]
}
same() { [ -s "$T/$1.out" ] && [ -s "$T/$2.out" ] && cmp -s "$T/$1.out" "$T/$2.out"; }

for k in $corners; do
    proc=$(tclsh "$ROOT/scripts/spec.tcl" corners "$k" process)
    narrowed=$MODELS_DIR/$proc.spice
    if [ ! -s "$narrowed" ]; then notok "$k: narrowed models $narrowed missing (make models)"; continue; fi
    for c in $cells; do
        deck "$c.$k.kit" "$c" "$k" ".lib $KIT/libs.tech/combined/sky130.lib.spice $proc" \
            || { notok "$c $k: the deck with the kit's models did not run"; continue; }
        deck "$c.$k.narrowed" "$c" "$k" ".include $narrowed" || { notok "$c $k: the deck with $narrowed did not run"; continue; }
        check "$c $k: the narrowed $proc models give the kit's numbers ($(wc -l <"$T/$c.$k.kit.out") values, every digit)" \
            same "$c.$k.kit" "$c.$k.narrowed"
        other=$(for p in $procs; do [ "$p" != "$proc" ] && echo "$p" && break; done)
        tclsh "$ROOT/scripts/spice/models.tcl" "$KIT" "$other" "$T/$other.spice" $devices
        deck "$c.$k.other" "$c" "$k" ".include $T/$other.spice"
        fails_as "$c $k: damaged: the $other models in place of $proc fail the comparison" same "$c.$k.kit" "$c.$k.other"
        tclsh "$ROOT/scripts/spice/models.tcl" "$KIT" "$proc" "$T/one.spice" ${devices%% *}
        deck "$c.$k.one" "$c" "$k" ".include $T/one.spice"
        fails_as "$c $k: damaged: models narrowed to ${devices%% *} alone fail the comparison" same "$c.$k.kit" "$c.$k.one"
    done
done
# unknown process or device: models.tcl stops with a message and writes nothing
for bad in "nosuchcorner|$devices" "tt|no_such_device"; do
    out=$(tclsh "$ROOT/scripts/spice/models.tcl" "$KIT" "${bad%%|*}" "$T/bad.spice" ${bad#*|} 2>&1); rc=$?
    if [ $rc -ne 0 ] && [ ! -e "$T/bad.spice" ] && grep -q '^models: ' <<<"$out"; then ok "models.tcl stops on process ${bad%%|*}, devices ${bad#*|} ($out)"
    else notok "models.tcl on process ${bad%%|*}, devices ${bad#*|}: exit $rc, $out"; fi
done
exit $((fails > 0))
