# Abutment array around one cell, Magic DRC (drc(full)) and GDS of the array.
# Three rows of 2.72 um: row 0 normal, row 1 flipped (MX) sharing the VPWR rail, row -1 flipped sharing
# the VGND rail. Each row has the kit's tap cell at both ends and in the middle (latch-up rules), the cell
# abutted to itself (N|N, N|FN right-to-right, FN|N left-to-left) and kit cells (inv_1, fa_1) on both sides.
# env: MAG (cell .mag), OUTDIR; writes OUTDIR/<cell>_array.mag, OUTDIR/<cell>_array.gds and
# OUTDIR/<cell>_array.magic.txt ("<count>\t<rule>" lines, then "total\t<n>").
set kitmag $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/mag
set mag    [file normalize $::env(MAG)]
set cell   [file rootname [file tail $mag]]
set outdir [file normalize $::env(OUTDIR)]
set top    ${cell}_array
file mkdir $outdir

proc width_of {path} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp {string FIXED_BBOX 0 0 (\d+) 544} $text -> w]} { error "no FIXED_BBOX in $path" }
    return $w
}
set tap  sky130_fd_sc_hd__tapvpwrvgnd_1
set inv  sky130_fd_sc_hd__inv_1
set kfa  sky130_fd_sc_hd__fa_1
set width($cell) [width_of $mag]
foreach k [list $tap $inv $kfa] { set width($k) [width_of $kitmag/$k.mag] }

# rows: {y-origin vertical-flip} and a list of {cell horizontal-flip}
set V $cell
set rows [list \
    [list 0 0    [list $tap 0 $inv 0 $V 0 $V 0 $tap 0 $V 1 $V 0 $kfa 0 $tap 0]] \
    [list 1088 1 [list $tap 0 $V 0 $kfa 0 $V 1 $tap 0 $inv 0 $V 1 $V 0 $tap 0]] \
    [list 0 1    [list $tap 0 $kfa 0 $V 1 $V 1 $tap 0 $V 0 $inv 0 $V 0 $tap 0]]]

set f [open $outdir/$top.mag w]
puts $f "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
set n 0
foreach row $rows {
    lassign $row y0 vflip seq
    set x 0
    foreach {c hflip} $seq {
        set w $width($c)
        set a [expr {$hflip ? -1 : 1}]; set c0 [expr {$hflip ? $x + $w : $x}]
        set e [expr {$vflip ? -1 : 1}]
        puts $f "use $c u[incr n]"
        puts $f "transform $a 0 $c0 0 $e $y0"
        puts $f "box 0 0 $w 544"
        incr x $w
    }
}
puts $f "<< end >>"
close $f

addpath [file dirname $mag]
addpath $kitmag
load $outdir/$top.mag
select top cell
drc style drc(full)
drc check
drc catchup
set out [open $outdir/$top.magic.txt w]
set total 0
foreach {why boxes} [drc listall why] {
    set k [llength $boxes]
    incr total $k
    puts $out "$k\t$why"
}
puts $out "total\t$total"
close $out
gds write $outdir/$top.gds
quit -noprompt
