#!/usr/bin/env bash
# KLayout XOR (diffusion, poly, li1, met1) of every cell's GDS against every kit cell of the same box:
# the cell must equal no kit cell. Damaged: the kit's fa_1 copied under the cell's name (as drawn and
# mirrored) must be flagged; a copy with one li1 square added is no longer equal, and the XOR area
# reported is that square's.
set -u
: "${ROOT:?}" "${BUILD:?}" "${PDK_ROOT:?}"
PDK=${PDK:-sky130A}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
LIBREF=$BUILD/libs.ref/vadda
KIT_GDS=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
T=$BUILD/tests/32_xor
rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"
xor() { "$PYTHON_EXE" "$ROOT/scripts/klayout/xor.py" "$1" "$2" "$KIT_GDS" "$3" >>"$T/log" 2>&1; }
line() { grep "^$2" "$1" 2>/dev/null | head -n 1; }

cells=$(for m in "$ROOT"/cells/*/*.mag; do c=$(basename "$m" .mag); [ "$(basename "$(dirname "$m")")" = "$c" ] && echo "$c"; done)
[ -n "$cells" ] || notok "no cells/<cell>/<cell>.mag found"
for c in $cells; do
    r=$T/$c.xor.txt
    if xor "$LIBREF/gds/$c.gds" "$c" "$r"; then
        ok "$c: equal to no kit cell ($(line "$r" 'kit cells of the same box'); $(line "$r" 'smallest xor area'))"
    else
        notok "$c: XOR against the kit: $(line "$r" 'result') $(line "$r" 'smallest xor area')"
    fi
    if [ "$(line "$r" 'kit cells of the same box: ' | awk '{print $NF}')" = 0 ]; then
        ok "$c: note: no kit cell has the same box, so none can be equal"
    fi
done

# damaged: the kit's fa_1 under the name vadda_fa_1
k=sky130_fd_sc_hd__fa_1
for mode in copy mirror; do
    g=$T/${mode}_of_fa_1/vadda_fa_1.gds; mkdir -p "$(dirname "$g")"
    "$PYTHON_EXE" "$ROOT/tests/cases/views/kit_copy.py" "$KIT_GDS" "$k" vadda_fa_1 "$g" $([ $mode = mirror ] && echo mirror) >>"$T/log" 2>&1
    r=$(dirname "$g")/xor.txt
    if xor "$g" vadda_fa_1 "$r"; then
        notok "damaged: $k ${mode/copy/copied} as vadda_fa_1 was not flagged ($(line "$r" 'result'))"
    elif grep -q "^result: FAIL - equal to kit cell $k " "$r"; then
        ok "damaged: $k ${mode/copy/copied} as vadda_fa_1 is flagged ($(line "$r" 'result'))"
    else
        notok "damaged: $k ${mode/copy/copied} as vadda_fa_1: check failed without naming $k ($(tail -n 1 "$T/log"))"
    fi
done
g=$T/addli1_of_fa_1/vadda_fa_1.gds; mkdir -p "$(dirname "$g")"
"$PYTHON_EXE" "$ROOT/tests/cases/views/kit_copy.py" "$KIT_GDS" "$k" vadda_fa_1 "$g" addli1 >>"$T/log" 2>&1
r=$(dirname "$g")/xor.txt
if xor "$g" vadda_fa_1 "$r" && grep -q "^$k R0 total 0.0289 .*67/20 0.0289 " "$r"; then
    ok "one li1 square (0.0289 um2) added to the copy: not equal, XOR 0.0289 um2 on li1 against $k"
else
    notok "one li1 square added to the copy: expected a pass with XOR 0.0289 um2 on li1 ($(line "$r" 'smallest xor area'))"
fi
exit $((fails > 0))
