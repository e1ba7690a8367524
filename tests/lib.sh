# Sourced by tests/checks/*.sh after $T (the script's scratch folder) is set: each assertion
# prints `ok - <what>` or `not ok - <what>`; failures are counted in $fails.
fails=0
ok()       { echo "ok - $*"; }
notok()    { echo "not ok - $*"; fails=$((fails + 1)); }
# check WHAT CMD...: CMD must succeed; fails_as WHAT CMD...: CMD must fail (a damaged case)
check()    { local what=$1; shift; if "$@" >>"$T/log" 2>&1; then ok "$what"; else notok "$what"; fi; }
fails_as() { local what=$1; shift; if "$@" >>"$T/log" 2>&1; then notok "$what (passed)"; else ok "$what"; fi; }
