#!/usr/bin/env bash
# LVS of every cell: Netgen unique match of the extraction against the hand-written schematic, port
# order, and exactly `transistors` devices of nfet_01v8/pfet_01v8_hvt; then damaged copies that must be
# caught: a device dropped or of another model, the schematic with A and B swapped (in the .subckt line;
# in the devices), and layout copies made here by Magic from the real .mag (the only contact of a node
# removed, an inner node cut; boxes in tests/cases/views/<cell>.lvs_damage.tcl), extracted and compared.
set -u
: "${ROOT:?}" "${BUILD:?}" "${PDK_ROOT:?}"
PDK=${PDK:-sky130A}
LIBREF=$BUILD/libs.ref/vadda
T=$BUILD/tests/31_lvs
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
export ROOT PDK_ROOT PDK
rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"
fn() { tclsh <(echo "source {$1}; puts [dict get \$cell $2]"); }

# lvs DIR LAYOUT SCHEMATIC CELL: run the sign-off script, its summary in DIR
lvs() { mkdir -p "$1"; tclsh "$ROOT/scripts/netgen/lvs.tcl" "$2" "$3" "$ROOT/cells/$4/function.tcl" "$1" >"$1/stdout" 2>&1; }
verdict() { grep "^$2: " "$1/$3.lvs.summary" 2>/dev/null | cut -c1-160; }
# expect DIR CELL KEY pass|FAIL WHAT
expect() {
    local v; v=$(verdict "$1" "$3" "$2")
    case "$v" in
        "$3: $4 "*) ok "$5 [$v]" ;;
        *) notok "$5 [${v:-no $3 verdict; see $1}]" ;;
    esac
}
# extract a .mag copy for LVS into its own folder
extract() { MAG=$1 OUT=$2 EXTDIR=$(dirname "$2")/ext $MAGIC "$ROOT/scripts/magic/extract_lvs.tcl" </dev/null >"$(dirname "$2")/extract.log" 2>&1; }
# copy the real .mag into DIR and apply CASE of the cell's damage file
damage() { local dir=$1 c=$2 case=$3; mkdir -p "$dir"; cp "$ROOT/cells/$c/$c.mag" "$dir/$c.mag"
    MAG=$dir/$c.mag CASES=$ROOT/tests/cases/views/$c.lvs_damage.tcl CASE=$case \
        $MAGIC "$ROOT/tests/cases/views/damage_layout.tcl" </dev/null >"$dir/damage.log" 2>&1; }

cells=$(for m in "$ROOT"/cells/*/*.mag; do c=$(basename "$m" .mag); [ "$(basename "$(dirname "$m")")" = "$c" ] && echo "$c"; done)
[ -n "$cells" ] || notok "no cells/<cell>/<cell>.mag found"

for c in $cells; do
    lay=$LIBREF/spice/$c.spice
    sch=$ROOT/cells/$c/$c.spice
    n=$(fn "$ROOT/cells/$c/function.tcl" transistors)
    set -- $(fn "$ROOT/cells/$c/function.tcl" inputs); a=$1; b=$2

    # --- the real cell
    lvs "$T/$c/real" "$lay" "$sch" "$c"
    expect "$T/$c/real" "$c" lvs pass "$c: LVS of the extraction against $c.spice: unique match"
    expect "$T/$c/real" "$c" ports pass "$c: port order of extraction and schematic equal"
    expect "$T/$c/real" "$c" devices pass "$c: exactly $n devices in the extraction"
    expect "$T/$c/real" "$c" models pass "$c: every device is sky130_fd_pr__nfet_01v8 or __pfet_01v8_hvt"

    # --- the device gates, on copies of the extraction
    d=$T/$c/one_device_dropped; mkdir -p "$d"
    awk '/^X/&&!done{done=1;next}1' "$lay" >"$d/lay.spice"
    lvs "$d" "$d/lay.spice" "$sch" "$c"
    expect "$d" "$c" devices FAIL "$c: damaged extraction with $((n - 1)) devices fails the device count"
    d=$T/$c/pfet_not_hvt; mkdir -p "$d"
    awk '/sky130_fd_pr__pfet_01v8_hvt/&&!done{sub(/sky130_fd_pr__pfet_01v8_hvt/,"sky130_fd_pr__pfet_01v8");done=1}1' "$lay" >"$d/lay.spice"
    lvs "$d" "$d/lay.spice" "$sch" "$c"
    expect "$d" "$c" models FAIL "$c: damaged extraction with one pfet_01v8 (not hvt) fails the model check"

    # --- (a) the schematic with inputs $a and $b swapped
    d=$T/$c/sch_ports_swapped; mkdir -p "$d"
    awk -v c="$c" -v a="$a" -v b="$b" 'tolower($1)==".subckt"&&$2==c{for(i=3;i<=NF;i++){if($i==a)$i=b;else if($i==b)$i=a}}1' "$sch" >"$d/sch.spice"
    lvs "$d" "$lay" "$d/sch.spice" "$c"
    expect "$d" "$c" ports FAIL "$c: schematic with $a and $b swapped in the .subckt line: port order mismatch"
    d=$T/$c/sch_inputs_swapped; mkdir -p "$d"
    awk -v a="$a" -v b="$b" '/^[XxMm]/{for(i=2;i<=5;i++){if($i==a)$i=b;else if($i==b)$i=a}}1' "$sch" >"$d/sch.spice"
    if cmp -s "$sch" "$d/sch.spice"; then notok "$c: swapping $a and $b in the schematic's devices changed nothing"; fi
    lvs "$d" "$lay" "$d/sch.spice" "$c"
    expect "$d" "$c" lvs FAIL "$c: schematic with inputs $a and $b swapped on its devices: LVS mismatch"

    # --- layout copies made here from the real .mag
    d=$T/$c/control
    damage "$d" "$c" control && extract "$d/$c.mag" "$d/lay.spice"
    lvs "$d" "$d/lay.spice" "$sch" "$c"
    expect "$d" "$c" lvs pass "$c: control: an untouched copy saved and extracted by this test still matches"
    cases=$ROOT/tests/cases/views/$c.lvs_damage.tcl
    if [ ! -f "$cases" ]; then notok "$c: no damage cases in $cases"; continue; fi
    for k in $(tclsh <(echo "source {$cases}; puts [dict keys \$damage]")); do
        why=$(tclsh <(echo "source {$cases}; puts [dict get \$damage $k why]"))
        d=$T/$c/layout_$k
        if ! damage "$d" "$c" "$k"; then notok "$c: layout damage '$k' could not be applied ($(tail -n 1 "$d/damage.log"))"; continue; fi
        if ! extract "$d/$c.mag" "$d/lay.spice"; then notok "$c: damaged layout '$k' did not extract"; continue; fi
        lvs "$d" "$d/lay.spice" "$sch" "$c"
        expect "$d" "$c" lvs FAIL "$c: layout $k ($why): LVS mismatch"
    done
done
exit $((fails > 0))
