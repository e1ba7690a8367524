# Magic extraction of a routed GDS for LVS. Environment: GDS, TOP, EXT_DIR (scratch for .ext),
# SPICE_OUT. Hierarchical: each cell becomes a .subckt, the block instantiates them.
cd $env(EXT_DIR)  ;# ext2spice reads the .ext files from the working folder
gds readonly true
gds read $env(GDS)
load $env(TOP)
select top cell
extract path $env(EXT_DIR)
extract all
ext2spice lvs
ext2spice -o $env(SPICE_OUT)
if {![file exists $env(SPICE_OUT)]} { puts "magic_extract: ext2spice wrote no $env(SPICE_OUT)"; quit -noprompt }
puts "magic_extract: wrote $env(SPICE_OUT)"
quit -noprompt
