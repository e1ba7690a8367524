#!/bin/bash
# KLayout DRC of one GDS with the kit's deck (front end, back end and off-grid checks on).
# usage: drc.sh GDS TOPCELL OUTDIR   ->  OUTDIR/TOPCELL.lyrdb (report), OUTDIR/TOPCELL.klayout.txt
#        (one line per rule with items: "<count>\t<rule>", then "total\t<n>")
# The deck exits 0 whatever it finds; the count comes from the report. One thread: make -j decides how many jobs run.
set -euo pipefail
gds=$(realpath "$1"); top=$2; outdir=$3
mkdir -p "$outdir"; outdir=$(realpath "$outdir")
deck=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/klayout/drc/${PDK:-sky130A}_mr.drc
rdb=$outdir/$top.lyrdb
rm -f "$rdb"
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$rdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > "$outdir/$top.klayout.log" 2>&1
[ -s "$rdb" ] || { echo "drc.sh: no report from klayout, see $outdir/$top.klayout.log" >&2; exit 1; }
"${PYTHON_EXE:-/opt/eda/bin/python3}" - "$rdb" > "$outdir/$top.klayout.txt" <<'PY'
import sys, klayout.rdb as rdb
db = rdb.ReportDatabase("drc"); db.load(sys.argv[1])
counts = {}
for item in db.each_item():
    name = db.category_by_id(item.category_id()).name()
    counts[name] = counts.get(name, 0) + 1
for name in sorted(counts): print(f"{counts[name]}\t{name}")
print(f"total\t{sum(counts.values())}")
PY
