"""Counts the items of a KLayout report database: python3 count_lyrdb.py REPORT.lyrdb
Prints `<rule> <items>` for each rule with items, then `total N` (all items of the report)."""
import sys
import klayout.rdb as rdb

db = rdb.ReportDatabase("")
db.load(sys.argv[1])
for category in db.each_category():
    if category.num_items():
        print(f"{category.name()} {category.num_items()}")
print(f"total {db.num_items()}")
