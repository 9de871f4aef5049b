# Layout picture for the datasheet. Run in Magic from build/layout, with the cell's name in CELL:
#   CELL=sibtick_gen magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../scripts/layout_png.tcl
# Reads CELL.gds, flattens it, and draws its main layers as filled rectangles in ImageMagick's
# vector format (CELL.mvg, 800 pixels on the long side); `make layout-png` converts that file to
# doc/img/CELL_layout.png.
set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
save ${cell}_flat

# layer groups drawn from the bottom up: colour (RGBA) and the .mag layers that make them
set groups {
    nwell   #c8e6c880 {nwell}
    diff    #2e9d3ab0 {pdiff ndiff pdiffc ndiffc psubdiff nsubdiff psubdiffcont nsubdiffcont pmos nmos pmoslvt nmoslvt pnp nbase}
    poly    #d0302ac0 {poly polycont xpolycontact ppolyres xpolyres}
    li      #8a6fb060 {locali viali}
    metal1  #2d5fd080 {metal1 viali via1}
    metal2  #c040c070 {metal2 via1 via2}
    metal3  #20b0b070 {metal3 via2 via3}
    metal4  #e08a2070 {metal4 via3 mimcap mimcapcontact}
}
set f [open ${cell}_flat.mag]
set rects {}
set layer ""
while {[gets $f line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        lappend rects [list $layer $x1 $y1 $x2 $y2]
    }
}
close $f
set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
foreach r $rects {
    lassign $r l x1 y1 x2 y2
    set xmin [expr {min($xmin,$x1)}]; set ymin [expr {min($ymin,$y1)}]
    set xmax [expr {max($xmax,$x2)}]; set ymax [expr {max($ymax,$y2)}]
}
set s [expr {800.0/max($xmax-$xmin,$ymax-$ymin)}]
set w [expr {int(($xmax-$xmin)*$s)+1}]; set h [expr {int(($ymax-$ymin)*$s)+1}]
set o [open $cell.mvg w]
puts $o "viewbox 0 0 $w $h"
puts $o "fill white"
puts $o "rectangle 0,0 $w,$h"
foreach {name colour layers} $groups {
    puts $o "fill $colour"
    foreach r $rects {
        lassign $r l x1 y1 x2 y2
        if {[lsearch -exact $layers $l] < 0} continue
        puts $o [format "rectangle %.1f,%.1f %.1f,%.1f" [expr {($x1-$xmin)*$s}] [expr {($ymax-$y2)*$s}] \
            [expr {($x2-$xmin)*$s}] [expr {($ymax-$y1)*$s}]]
    }
}
close $o
quit -noprompt
