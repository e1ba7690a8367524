#!/usr/bin/env bash
# The repository itself: kit check, runner, committed files.
cd "$ROOT" || exit 1
T=$BUILD/tests/10_repo; rm -rf "$T"; mkdir -p "$T"
source "$ROOT/tests/lib.sh"

# An unknown kit stops at once with a clear error and a non-zero exit.
for goal in all test; do
    out=$(PDK=nokit make -C "$ROOT" $goal 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q "process kit 'nokit' not found" <<<"$out"; then
        ok "PDK=nokit make $goal stops with a clear error (exit $rc)"
    else notok "PDK=nokit make $goal: exit $rc: $out"; fi
done

# The runner counts assertions and turns a silent non-zero exit into a failure.
mkdir -p "$T/r/tests/checks"
cp tests/run.tcl "$T/r/tests/run.tcl"
cp tests/cases/runner/*.sh "$T/r/tests/checks/"
out=$(BUILD=$T/r/build tclsh "$T/r/tests/run.tcl" 2>&1); rc=$?
last=$(tail -n 1 <<<"$out")
if [ "$last" = "2 passed, 3 failed" ] && [ $rc -ne 0 ]; then ok "runner counts 2 passed, 3 failed and exits non-zero"
else notok "runner on fixtures said '$last' (exit $rc)"; fi

# Generated and bulky files are never committed.
tracked=$(git ls-files | grep -E '\.(gds|oas|spef|def|odb|log|raw|vcd|ext|nodes|sim)$')
[ -z "$tracked" ] && ok "no GDS, extraction, waveform or log file is tracked" || notok "tracked: $tracked"
[ -f FIGURES-PENDING.md ] && ok "FIGURES-PENDING.md exists" || notok "FIGURES-PENDING.md missing"

# The spec reader refuses an unknown key instead of printing nothing.
tclsh scripts/spec.tcl corners nosuchcorner >/dev/null 2>&1 && notok "spec.tcl accepted an unknown corner" || ok "spec.tcl refuses an unknown key"

exit $((fails > 0))
