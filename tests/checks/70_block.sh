#!/usr/bin/env bash
# The 4x4 block: every gate on the outputs `make block` built (both variants), quick re-runs of the
# simulation, LVS and transistor count, and damaged copies (made here, in $BUILD/tests/70_block/)
# that each gate must catch. The flow itself runs in `make block`, not here.
cd "$ROOT" || exit 1
T=$BUILD/tests/70_block; rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"
CHECK="tclsh block/scripts/check_block.tcl"
SIGNOFF="tclsh block/scripts/signoff.tcl"
CASES=tests/cases/block
VARIANTS=$(echo 'source block/variants.tcl; puts [dict keys $variants]' | tclsh)
run_dir()  { echo "$BUILD/block/$1"; }
flow_dir() { echo "$BUILD/block/$1/flow/results/sky130hd/mul4x4_csa/base"; }

# a gate's own output, passed on: each of its `ok`/`not ok` lines counts
pass_on() {
    local out rc; out=$("$@" 2>&1); rc=$?
    grep -E '^(ok|not ok) - ' <<<"$out"
    fails=$((fails + $(grep -c '^not ok - ' <<<"$out")))
    if [ $rc -ne 0 ] && ! grep -q '^not ok - ' <<<"$out"; then notok "$*: exit $rc: $(tail -n 3 <<<"$out")"; fi
}
# a gate run on a damaged copy must say `not ok`
caught() {
    local what=$1; shift
    local out; out=$("$@" 2>&1)
    if grep -q '^not ok - ' <<<"$out"; then ok "damaged: $what is caught ($(grep -m1 '^not ok - ' <<<"$out" | cut -c10-))"
    else notok "damaged: $what passed the gate: $(tail -n 3 <<<"$out")"; fi
}
# and its undamaged control must pass
passes() {
    local what=$1; shift
    local out; out=$("$@" 2>&1)
    if grep -q '^ok - ' <<<"$out" && ! grep -q '^not ok - ' <<<"$out"; then ok "control: $what passes"
    else notok "control: $what fails: $(tail -n 3 <<<"$out")"; fi
}

# 1. every gate of both variants on the built outputs
for v in $VARIANTS; do
    if [ -f "$(run_dir $v)/signoff.done" ]; then pass_on $CHECK all $v
    else notok "$v: no sign-off in $(run_dir $v) (run make block)"; fi
done

# 2. quick re-runs on the built outputs: simulation of both netlists, LVS, transistor count
for v in $VARIANTS; do
    R=$(run_dir $v); F=$(flow_dir $v); W=$T/$v; mkdir -p "$W"
    [ -f "$F/6_final.v" ] || continue
    $SIGNOFF sim "$R/mul4x4_csa.v" $v "$W/sim" "$W/sim_structural.txt" >/dev/null 2>&1
    pass_on $CHECK sim $v "$W/sim_structural.txt"
    $SIGNOFF sim "$F/6_final.v" $v "$W/sim" "$W/sim_routed.txt" >/dev/null 2>&1
    pass_on $CHECK sim $v "$W/sim_routed.txt"
    $SIGNOFF lvs "$R/signoff/lvs/layout.spice" "$R/signoff/lvs/powered.v" $v "$W/lvs" "$W/lvs.txt" >/dev/null 2>&1
    pass_on $CHECK lvs $v "$W/lvs.txt"
    $SIGNOFF transistors "$R/signoff/lvs/layout.spice" "$W/transistors.txt" >/dev/null 2>&1
    pass_on $CHECK transistors $v "$W/transistors.txt"

    # 3. miswired copies: the nets on a full adder's COUT and SUM swapped, in each netlist
    tclsh $CASES/swap_pins.tcl "$R/mul4x4_csa.v" fa_r2_w3 COUT SUM "$W/structural_miswired.v" >/dev/null
    $SIGNOFF sim "$W/structural_miswired.v" $v "$W/sim" "$W/sim_structural_miswired.txt" >/dev/null 2>&1
    caught "$v structural netlist with fa_r2_w3 (full adder) COUT/SUM swapped (simulation)" $CHECK sim $v "$W/sim_structural_miswired.txt"
    tclsh $CASES/swap_pins.tcl "$F/6_final.v" fa_r2_w3 COUT SUM "$W/routed_miswired.v" >/dev/null
    $SIGNOFF sim "$W/routed_miswired.v" $v "$W/sim" "$W/sim_routed_miswired.txt" >/dev/null 2>&1
    caught "$v routed netlist with fa_r2_w3 (full adder) COUT/SUM swapped (simulation)" $CHECK sim $v "$W/sim_routed_miswired.txt"
    tclsh $CASES/swap_pins.tcl "$R/signoff/lvs/powered.v" fa_r2_w3 COUT SUM "$W/powered_miswired.v" >/dev/null
    $SIGNOFF lvs "$R/signoff/lvs/layout.spice" "$W/powered_miswired.v" $v "$W/lvs_miswired" "$W/lvs_miswired.txt" >/dev/null 2>&1
    caught "$v powered netlist with fa_r2_w3 (full adder) COUT/SUM swapped (LVS)" $CHECK lvs $v "$W/lvs_miswired.txt"
done

# 4. damaged copies of the kit variant's layout and results, one per gate
v=kit; R=$(run_dir $v); F=$(flow_dir $v); W=$T/damaged; mkdir -p "$W"
if [ -f "$F/6_final.gds" ]; then
    # DRC: two met1 shapes 0.135 um apart (rule 0.14) must fail both decks; at 0.14 um they pass
    $PYTHON_EXE $CASES/met1_spacing.py "$F/6_final.gds" 0.135 "$W/met1_0135.gds" >/dev/null
    $PYTHON_EXE $CASES/met1_spacing.py "$F/6_final.gds" 0.14 "$W/met1_0140.gds" >/dev/null
    for gap in 0135 0140; do
        $SIGNOFF magic_drc "$W/met1_$gap.gds" "$W/magic_$gap" "$W/magic_drc_$gap.txt" >/dev/null 2>&1
        $SIGNOFF klayout_drc "$W/met1_$gap.gds" "$W/klayout_$gap" "$W/klayout_drc_$gap.txt" >/dev/null 2>&1
    done
    caught "met1 spacing 0.135 um (Magic DRC)" $CHECK magic_drc $v "$W/magic_drc_0135.txt"
    caught "met1 spacing 0.135 um (KLayout DRC)" $CHECK klayout_drc $v "$W/klayout_drc_0135.txt"
    passes "met1 spacing 0.140 um (Magic DRC)" $CHECK magic_drc $v "$W/magic_drc_0140.txt"
    passes "met1 spacing 0.140 um (KLayout DRC)" $CHECK klayout_drc $v "$W/klayout_drc_0140.txt"

    # router: one violation left in the router's metrics
    L=$BUILD/block/$v/flow/logs/sky130hd/mul4x4_csa/base; RP=$BUILD/block/$v/flow/reports/sky130hd/mul4x4_csa/base
    sed -E 's/("detailedroute__route__drc_errors"[[:space:]]*:[[:space:]]*)[0-9]+/\11/' "$L/5_2_route.json" > "$W/5_2_route.json"
    $SIGNOFF route "$W/5_2_route.json" "$RP/5_route_drc.rpt" "$W/route.txt" >/dev/null 2>&1
    caught "one detailed-router violation" $CHECK route $v "$W/route.txt"

    # transistors: one transistor more in the block, one fewer in a full adder
    awk 'BEGIN{t=0} /^\.subckt mul4x4_csa[ \t]/{t=1} t && /^\.ends/{print "Xextra VSS a[0] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"; t=0} {print}' \
        "$R/signoff/lvs/layout.spice" > "$W/layout_extra.spice"
    awk 'BEGIN{t=0} /^\.subckt sky130_fd_sc_hd__fa_1[ \t]/{t=1} t && !done && /sky130_fd_pr__nfet_01v8/{done=1; next} {print}' \
        "$R/signoff/lvs/layout.spice" > "$W/layout_fewer.spice"
    $SIGNOFF transistors "$W/layout_extra.spice" "$W/transistors_extra.txt" >/dev/null 2>&1
    $SIGNOFF transistors "$W/layout_fewer.spice" "$W/transistors_fewer.txt" >/dev/null 2>&1
    caught "one transistor added to the block (377)" $CHECK transistors $v "$W/transistors_extra.txt"
    caught "one transistor removed from the full adder (368)" $CHECK transistors $v "$W/transistors_fewer.txt"

    # census: a buffer added by the flow
    { cat "$R/signoff/cells.txt"; echo "cell sky130_fd_sc_hd__buf_1 1"; } > "$W/cells_buffered.txt"
    caught "a buffer in the routed block" $CHECK census $v "$W/cells_buffered.txt"

    # SDC: a changed clock period in the SDC; a changed load in the spec
    sed -E 's/(-period )[0-9.]+/\15.5/' "$R/mul4x4_csa.sdc" > "$W/period.sdc"
    caught "SDC with the clock period changed" $CHECK sdc $v "$W/period.sdc"
    { cat spec/signoff.tcl; echo "dict set spec sdc output_load 0.006"; } > "$W/spec_load.tcl"
    caught "spec with another output load (built SDC compared)" env SPEC="$W/spec_load.tcl" $CHECK sdc $v "$R/mul4x4_csa.sdc"
    caught "spec with another output load (flow's SDC compared)" env SPEC="$W/spec_load.tcl" $CHECK sdc $v "$F/6_final.sdc"

    # STA: the built results compared with a spec whose derate, RC or typical corner changed
    slow=$(tclsh scripts/spec.tcl slow); typ=$(tclsh scripts/spec.tcl typical)
    { cat spec/signoff.tcl; echo "dict set spec derate $slow {late 1.10 early 0.95}"; } > "$W/spec_derate.tcl"
    caught "spec with another slow-corner derate" env SPEC="$W/spec_derate.tcl" $CHECK sta $v $slow "$R/signoff/sta_$slow.txt" "$R/mul4x4_csa.sdc"
    { cat spec/signoff.tcl; echo "dict set spec corners $slow rc nom"; } > "$W/spec_rc.tcl"
    caught "spec with another slow-corner RC" env SPEC="$W/spec_rc.tcl" $CHECK sta $v $slow "$R/signoff/sta_$slow.txt" "$R/mul4x4_csa.sdc"
    sed "s/^derate .*/derate {}/" "$R/signoff/sta_$slow.txt" > "$W/sta_noderate.txt"
    caught "slow-corner STA run without its derate" $CHECK sta $v $slow "$W/sta_noderate.txt" "$R/mul4x4_csa.sdc"
    { cat spec/signoff.tcl; echo "dict set spec typical $slow"; } > "$W/spec_typical.tcl"
    caught "spec with another typical corner (flow Liberty)" env SPEC="$W/spec_typical.tcl" $CHECK flow_liberty $v "$L/2_1_floorplan.log"

    # the kit fa_1 re-characterized (sta_kitref, liberty_fa): its STA missing; the Liberty files read in the
    # other order (kitref first: OpenROAD then times fa_1 with the kit's tables), once as run and once with
    # the recorded order rewritten so that only the interpolated tables give it away; a figure missing
    # from the Liberty comparison, and the comparison made at another load
    KITREF=$BUILD/kitref/lib/kitref__$typ.lib; KITLIB=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$typ.lib
    caught "re-characterized STA result missing" $CHECK sta_kitref $v $typ "$W/no_such_sta_kitref.txt" "$R/mul4x4_csa.sdc"
    env ODB="$F/6_final.odb" SDC="$R/mul4x4_csa.sdc" SPEC="$ROOT/spec/signoff.tcl" CORNER=$typ \
        LIBERTY="$KITREF $KITLIB" SPEF_OUT="$W/sta_reversed.spef" REPORT_OUT="$W/sta_reversed.rpt" \
        STA_OUT="$W/sta_kitref_reversed.txt" openroad -exit -no_init -threads 1 block/scripts/sta_corner.tcl \
        > "$W/sta_reversed.log" 2>&1
    caught "kitref Liberty read before the kit's (STA run)" $CHECK sta_kitref $v $typ "$W/sta_kitref_reversed.txt" "$R/mul4x4_csa.sdc"
    sed "s|^liberty .*|liberty {$KITLIB $KITREF}|" "$W/sta_kitref_reversed.txt" > "$W/sta_kitref_kittables.txt"
    out=$($CHECK sta_kitref $v $typ "$W/sta_kitref_kittables.txt" "$R/mul4x4_csa.sdc" 2>&1)
    if grep -q '^not ok - .*timed sky130_fd_sc_hd__fa_1 .* with the tables of' <<<"$out"; then
        ok "damaged: fa_1 timed with the kit's tables under the right read order is caught by the table check"
    else notok "damaged: fa_1 timed with the kit's tables passed the table check: $(grep 'with the tables of' <<<"$out")"; fi
    grep -v '^delay B SUM ' "$R/signoff/liberty_fa_$typ.txt" > "$W/liberty_fa_missing.txt"
    caught "Liberty comparison without the B->SUM delay" $CHECK liberty_fa $v $typ "$W/liberty_fa_missing.txt"
    other_load=$(tclsh scripts/spec.tcl bench loads | awk '{print $2}')
    sed -E "s/^point ([^ ]+) .*/point \\1 $other_load/" "$R/signoff/liberty_fa_$typ.txt" > "$W/liberty_fa_load.txt"
    caught "Liberty comparison at another bench load ($other_load pF)" $CHECK liberty_fa $v $typ "$W/liberty_fa_load.txt"

    # a sign-off value typed into the flow config
    { cat block/config.mk; echo "export CLOCK_PERIOD = $(tclsh scripts/spec.tcl sdc clock_period)"; } > "$W/config.mk"
    caught "clock period typed into the flow config" $CHECK no_retyped_values $v "$W/config.mk"

    # a result older than the layout it judges
    cp -p "$R/signoff/lvs.txt" "$W/lvs_stale.txt"; touch -d '2000-01-01' "$W/lvs_stale.txt"
    caught "a sign-off result older than the final GDS" $CHECK fresh $v "$F/6_final.gds" "$W/lvs_stale.txt"
fi

# 5. the committed report is the one the measurements give
if [ -f "$BUILD/block/kit/signoff.done" ] && [ -f "$BUILD/block/vadda/signoff.done" ]; then
    if tclsh block/scripts/write_report.tcl "$T/block_4x4.md" 2>"$T/report.err"; then
        if cmp -s "$T/block_4x4.md" reports/block_4x4.md; then ok "reports/block_4x4.md equals the report regenerated from the sign-off results"
        else notok "reports/block_4x4.md differs from the regenerated report (make block-report): $(diff reports/block_4x4.md "$T/block_4x4.md" | head -n 6 | tr '\n' ' ')"; fi
        sed -E '0,/\| [0-9]+\.[0-9]{3} ns/s//| 9.999 ns/' reports/block_4x4.md > "$T/report_changed.md" 2>/dev/null
        cmp -s "$T/block_4x4.md" "$T/report_changed.md" && notok "damaged: a changed delay in the report is not seen" \
            || ok "damaged: a changed delay in the report is caught"
    else notok "write_report.tcl failed: $(cat "$T/report.err")"; fi
else
    notok "no report: both variants must be signed off (make block)"
fi

exit $((fails > 0))
