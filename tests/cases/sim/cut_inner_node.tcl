# Magic batch (test input of tests/checks/60_sim.sh): cut an inner node of a copy of a layout by
# erasing all its li1. env CUT_MAG: the copy (edited in place); CUT_NODE: the node, by its
# extracted name (a label or Magic's a_X_Y# name).
set mag $::env(CUT_MAG)
set node $::env(CUT_NODE)
load $mag
select top cell
set cellbox [box values]
select clear
set empty [select bbox]
set found ""
foreach layer {locali poly ndiff pdiff polycont ndiffc pdiffc metal1} {
    goto $node
    select clear
    select net $layer
    if {[select bbox] ne $empty} { set found $layer; break }
}
if {$found eq ""} { puts "CUT-ERROR no material of node $node found"; quit -noprompt }
box values {*}$cellbox
select less area *,-locali
set bb [select bbox]
if {$bb eq $empty} { puts "CUT-ERROR node $node has no li1"; quit -noprompt }
delete
select clear
save $mag
puts "CUT-DONE node $node (found on $found): li1 erased within $bb"
quit -noprompt
