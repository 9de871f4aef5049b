# sibtick_gen: the bias generator, drawn. One Magic script; run from build/layout by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sibtick_gen.tcl
# It writes sibtick_gen.gds in the current folder. Devices are the kit's own (magic::gencell with the
# sky130 device procedures); every wire is drawn below. Wiring rule: metal2 runs horizontally
# (stubs from device terminals, tracks), metal3 vertically (spines); metal1 only at the devices
# (straps to guard rings, gate spines, unit drains to cascode sources, the resistor chain).
# Floorplan, in um (origins are device centres):
#   y  -8..1    trim switches MW0-2, their TC2 pins below
#   y   2..26   resistor array (R_BC, R_BP, trim units, 2 dummies), PNP 3 x 3 array to its right
#   y  27..34   channel H1 (VSS, E2, E1 force, E1 sense, A, B, VBN, VBM, ta, tb)
#   y  36..76   PMOS unit column (14 units) and cascode column, OTA input pairs (common centroid),
#               NMOS bias column, start-up sense column, MSU5-7, MSU4, the two MIM capacitors
#   y  77..83   channel H2 (VDD, VBP, VBT, VCAS, da, db, XN, YN)
#   y  84..93   VCAS diode MCB, OTA loads, start-up pull-up chain MSU2A-F, MSU3, MSU8

drc off
snap internal
units microns
cellname create sibtick_gen
load sibtick_gen

proc g {v} { return [format %.3fum [expr {round($v*200)/200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
proc snap5 {v} { return [expr {round($v*200)/200.0}] }
# contacts: via1, via2, via3 with their metal pads; mcon on local interconnect (centres on the grid)
proc v1 {x y} { set x [snap5 $x]; set y [snap5 $y]
                R metal1 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
                R metal2 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
                R via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}] }
proc v2 {x y} { set x [snap5 $x]; set y [snap5 $y]
                R metal2 [expr {$x-.19}] [expr {$y-.19}] [expr {$x+.19}] [expr {$y+.19}]
                R metal3 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
                R via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}] }
proc v3 {x y} { set x [snap5 $x]; set y [snap5 $y]
                R metal3 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
                R metal4 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
                R via3 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}] }
proc mc {x y} { set x [snap5 $x]; set y [snap5 $y]
                R locali [expr {$x-.085}] [expr {$y-.085}] [expr {$x+.085}] [expr {$y+.085}]
                R metal1 [expr {$x-.145}] [expr {$y-.145}] [expr {$x+.145}] [expr {$y+.145}]
                R viali [expr {$x-.085}] [expr {$y-.085}] [expr {$x+.085}] [expr {$y+.085}] }
# a guard ring (local interconnect) tapped up to metal3
proc ringtap {x y} { mc $x $y; v1 $x $y; v2 $x $y }
# metal2 horizontal, metal3 vertical, metal1 either way
proc h2 {y x1 x2 {w .3}} { R metal2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc s3 {x y1 y2 {w .36}} { R metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# a terminal at (xt, y) to the spine at xs: via1, metal2 stub, via2
proc stub {xt y xs} { v1 $xt $y; h2 $y $xt $xs; v2 $xs $y }

# tracks of the two channels; drop NET X Y draws the spine from Y to NET's track and taps it there
array set trk {VSS 27.3 E2 28.1 E1F 28.8 E1S 29.5 A 30.2 B 30.9 VBN 31.6 VBM 32.3 ta 33.0 tb 33.7
               VDD 77.8 VBP 78.8 VBT 79.5 VCAS 80.2 da 80.9 db 81.6 XN 82.3 YN 83.0}
array set taps {}
proc drop {net x y} { global trk taps; s3 $x $y $trk($net); lappend taps($net) $x }

# place a kit device (centre at x y); returns nothing
proc place {name dev x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$dev $name {*}$args
    select cell $name
    set b [box values]
    set dx [expr {$x-([lindex $b 0]+[lindex $b 2])/2.0}]
    set dy [expr {$y-([lindex $b 1]+[lindex $b 3])/2.0}]
    if {$dx >= 0} {move e [g $dx]} else {move w [g [expr {-$dx}]]}
    if {$dy >= 0} {move n [g $dy]} else {move s [g [expr {-$dy}]]}
    select clear
}
# MOS column of N devices (the kit's m, each device wired on its own), gate contacts on top, guard
# ring. Row k geometry as the kit's procedure draws it: pitch p; diffusion from yb to yb+w; gate
# contact strip centred on yg; source and drain contact columns centred on xs, xd.
proc mos {name dev x y w l n} {
    global M
    place $name $dev $x $y w $w l $l m $n nf 1 guard 1 topc 1 botc 0
    set pf [string match *pfet* $dev]
    set p [expr {$w + ($pf ? 0.825 : 0.78)}]
    set M($name) [list $x $y $w $l $n $p [expr {$pf ? 0.205 : 0.16}]]
}
proc yb {name k} { global M; lassign $M($name) x y w l n p; return [expr {$y - $n*$p/2.0 + 0.235 + $k*$p}] }
proc yc {name k} { global M; return [expr {[yb $name $k] + [lindex $M($name) 2]/2.0}] }
proc yg {name k} { global M; lassign $M($name) x y w l n p gd; return [expr {[yb $name $k] + $w + $gd + 0.115}] }
proc xs {name} { global M; lassign $M($name) x y w l; return [expr {$x - $l/2.0 - 0.145}] }
proc xd {name} { global M; lassign $M($name) x y w l; return [expr {$x + $l/2.0 + 0.145}] }
# guard ring (local interconnect, 0.17 wide): centre lines of its left side and bottom side
proc rxl {name} { global M; lassign $M($name) x y w l; return [expr {$x - $l/2.0 - 0.715}] }
proc ryb {name} { global M; lassign $M($name) x y w l n p; return [expr {$y - $n*$p/2.0 - 0.24}] }
# source of row k strapped to the guard ring on metal1
proc stie {name k} {
    set yy [yc $name $k]; mc [rxl $name] $yy
    R metal1 [expr {[rxl $name]-.145}] [expr {$yy-.15}] [expr {[xs $name]+.115}] [expr {$yy+.15}]
}
# all gate strips of a column joined by a metal1 spine at its centre
proc gspine {name {w .3}} {
    global M; lassign $M($name) x y wd l n
    R metal1 [expr {$x-$w/2}] [expr {[yg $name 0]-.115}] [expr {$x+$w/2}] [expr {[yg $name [expr {$n-1}]]+.115}]
}
# diode: drain of row k joined to its gate strip on metal1
proc diode {name k} {
    global M; lassign $M($name) x y w l
    R metal1 [expr {$x+$l/2.0-.08}] [expr {[yc $name $k]}] [expr {[xd $name]+.115}] [expr {[yg $name $k]+.115}]
}

# ---------------------------------------------------------------- resistor array, trim switches
# 43 res_high_po 0.69/18.7 units at a 1.17 pitch, one orientation. Position i: 0 and 42 dummies;
# R_BP (RBP1, RBP2) at 11 and 31; the trim units (RT0_1,2 RT1_1 RT2_1 RT1_2 RT0_3,4) at 18-24; the 32
# fixed R_BC units in the rest, so that R_BP, the fixed R_BC and the trim all centre on 21.
set RX 26.0; set RY 14.0
place rarr sky130_fd_pr__res_high_po_0p69 $RX $RY w 0.69 l 18.7 nx 43 guard 1
proc rx {i} { global RX; return [expr {$RX - 24.57 + 1.17*$i}] }
set TOP [expr {$RY+10.35}]; set BOT [expr {$RY-10.35}]
proc pad {i end} { global RY; set y [expr {$end eq "t" ? $RY+10.35 : $RY-10.35}]
    R metal1 [expr {[rx $i]-.295}] [expr {$y-1.05}] [expr {[rx $i]+.295}] [expr {$y+1.05}] }
proc join1 {i j end} { global RY; set y [expr {$end eq "t" ? $RY+10.35 : $RY-10.35}]
    R metal1 [expr {[rx $i]-.295}] [expr {$y-1.05}] [expr {[rx $j]+.295}] [expr {$y+1.05}] }
# a pad to the guard ring (VSS): top ring centre RY+11.995, bottom RY-11.995
proc rtie {i end} { global RY; set s [expr {$end eq "t" ? 1 : -1}]
    set yr [expr {$RY + $s*11.995}]; mc [rx $i] $yr
    R metal1 [expr {[rx $i]-.145}] $yr [expr {[rx $i]+.145}] [expr {$RY + $s*10.35}] }
set pos {1 2 3 4 5 6 7 8 9 10 12 13 14 15 16 17 25 26 27 28 29 30 32 33 34 35 36 37 38 39 40 41}
# R_BC chain RBC1..32 from B: junction k-(k+1) at the bottom for odd k, at the top for even k;
# across R_BP and the trim units the top junctions jump on metal2 (y RY+9.65)
for {set k 1} {$k < 32} {incr k} {
    set a [lindex $pos [expr {$k-1}]]; set b [lindex $pos $k]
    set e [expr {$k % 2 ? "b" : "t"}]
    if {$b - $a == 1} { join1 $a $b $e } else {
        v1 [rx $a] [expr {$RY+9.65}]; v1 [rx $b] [expr {$RY+9.65}]; h2 [expr {$RY+9.65}] [rx $a] [rx $b] }
}
foreach i {0 42} { rtie $i t; rtie $i b }
# trim: RT0 (18 19 23 24) t0 to VSS, RT1 (20 22) t1 to t0, RT2 (21) t2 to t1
join1 18 20 t; join1 22 24 t; join1 18 19 b; join1 23 24 b; join1 20 22 b
foreach i {18 19 23 24} { rtie $i b }
v1 [rx 20] $TOP; v1 [rx 22] $TOP; h2 $TOP [rx 20] 29.1; v2 29.1 $TOP           ;# t0
v1 [rx 21] [expr {$RY+11.05}]; v1 [rx 41] [expr {$RY+11.05}]
h2 [expr {$RY+11.05}] [rx 21] [rx 41]; v2 27.5 [expr {$RY+11.05}]                ;# t2
v1 [rx 21] $BOT; h2 $BOT [rx 21] 28.3; v2 28.3 $BOT                             ;# t1
v1 [rx 11] [expr {$RY-9.65}]; v1 [rx 31] [expr {$RY-9.65}]; h2 [expr {$RY-9.65}] [rx 11] [rx 31] ;# rbp
# ends of the array to channel H1: B (RBC1 top), A (RBP1 top), E2 (RBP2 top)
v1 [rx 1] [expr {$RY+11.05}]; v2 [rx 1] [expr {$RY+11.05}]; drop B [rx 1] [expr {$RY+11.05}]
v1 [rx 11] [expr {$RY+11.05}]; v2 [rx 11] [expr {$RY+11.05}]; drop A [rx 11] [expr {$RY+11.05}]
v1 [rx 31] $TOP; v2 [rx 31] $TOP; drop E2 [rx 31] $TOP
# array guard ring to H1's VSS
ringtap 50.0 [expr {$RY+11.995}]; drop VSS 50.0 [expr {$RY+11.995}]

# trim switches MW0 (row 0), MW1, MW2: nfet 2/0.15, drains up the chain t0, t1, t2
mos mw sky130_fd_pr__nfet_01v8 26.0 -3.5 2 0.15 3
set sx [expr {[xs mw]-.08}]; set dx [expr {[xd mw]+.08}]
stub $dx [expr {[yc mw 2]+.5}] 27.5; s3 27.5 [expr {[yc mw 2]+.5}] [expr {$RY+11.05}]   ;# t2
stub $sx [expr {[yc mw 2]-.5}] 28.3; stub $dx [expr {[yc mw 1]+.5}] 28.3
s3 28.3 [expr {[yc mw 1]+.5}] $BOT                                             ;# t1
stub $sx [expr {[yc mw 1]-.5}] 29.1; stub $dx [expr {[yc mw 0]+.5}] 29.1
s3 29.1 [expr {[yc mw 0]+.5}] $TOP                                             ;# t0
stie mw 0                                                                      ;# MW0 source: VSS
# TC2 gates to their pins, metal3 down to y -12
foreach k {2 1 0} xg {24.5 23.7 22.9} {
    stub 26.0 [expr {[yg mw $k]+.04}] $xg; s3 $xg -12.0 [expr {[yg mw $k]+.04}]
}
# switch ring to the array's ring
mc 25.4 [expr {-3.5+4.41}]; mc 25.4 [expr {$RY-11.995}]
R metal1 25.255 [expr {-3.5+4.41}] 25.545 [expr {$RY-11.995}]

# ---------------------------------------------------------------- PNP 3 x 3 common centroid
# Cell (i,j), i,j = 0..2 (the design review's (-1..1, -1..1)): Q1 at (1,1); Q2a-e at (0,1) (1,2)
# (2,2) (2,0) (0,0); dummies QD1-3 at (2,1) (1,0) (0,2), emitter on the base. Each base ring is
# strapped to the collector ring (VSS) at the cell's bottom. Emitters leave on metal2 to spines
# at the array's right: E2 (77.1), and from Q1 two Kelvin wires, sense (78.1) and force (79.1).
set QX 56.0; set QY 4.0
box [g $QX] [g $QY] [g $QX] [g $QY]
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 qarr nx 3 ny 3
select clear
proc ex {i} { global QX; return [expr {$QX + 3.35 + 6.44*$i}] }
proc ey {j} { global QY; return [expr {$QY + 3.35 + 6.44*$j}] }
for {set i 0} {$i < 3} {incr i} { for {set j 0} {$j < 3} {incr j} {
    set ox [expr {$QX + 6.44*$i}]; set oy [expr {$QY + 6.44*$j}]
    R metal1 [expr {$ox+2.0}] [expr {$oy+.25}] [expr {$ox+4.7}] [expr {$oy+1.27}]
    foreach xm {2.4 3.35 4.3} { mc [expr {$ox+$xm}] [expr {$oy+1.125}]; mc [expr {$ox+$xm}] [expr {$oy+.38}] }
} }
foreach {i j} {2 1 1 0 0 2} { R metal1 [expr {[ex $i]-.35}] [expr {[ey $j]-2.15}] [expr {[ex $i]+.35}] [expr {[ey $j]-1.4}] }
v1 [ex 1] [ey 2]; v1 [ex 2] [ey 2]; h2 [ey 2] [ex 1] 77.1; v2 77.1 [ey 2]
v1 [ex 0] [expr {[ey 1]-1.1}]; h2 [expr {[ey 1]-1.1}] [ex 0] 77.1; v2 77.1 [expr {[ey 1]-1.1}]
v1 [ex 0] [ey 0]; v1 [ex 2] [ey 0]; h2 [ey 0] [ex 0] 77.1; v2 77.1 [ey 0]
drop E2 77.1 [ey 0]
stub [ex 1] [expr {[ey 1]+.4}] 78.1; drop E1S 78.1 [expr {[ey 1]+.4}]
stub [ex 1] [expr {[ey 1]+1.1}] 79.1; drop E1F 79.1 [expr {[ey 1]+1.1}]
stub [expr {$QX+3.35}] [expr {$QY+.75}] 54.0; drop VSS 54.0 [expr {$QY+.75}]

# ---------------------------------------------------------------- PMOS unit mirror and cascodes
# 14 units (lvt 2/8) in one column, each with its cascode (lvt 2/2) beside it in a second column.
# Rows 0-13 hold MP1 MP2 MP3 MP1 MP2 MP3 MP4 MP5 MP3 MP2 MP1 MP3 MP2 MP1: MP1, MP2, MP3 each centre
# on the middle of the column. Unit drains join their cascode sources on metal1 (p1..p5); unit
# sources are strapped to the guard ring (VDD); cascode gates share a metal1 spine (VCAS).
# The units of one branch share their drain node as in the schematic (p1, p2, p3 spines).
# Cascode drains go to spines over the unit column: E1 force, A, B, VBN, VBM.
mos pu sky130_fd_pr__pfet_01v8_lvt 10.0 56.0 2 8 14
mos pc sky130_fd_pr__pfet_01v8_lvt 16.96 56.0 2 2 14
set order {1 2 3 1 2 3 4 5 3 2 1 3 2 1}
array set dnet {1 E1F 2 A 3 B 4 VBN 5 VBM}
array set dspine {1 8.5 2 9.3 3 10.1 4 10.9 5 11.7}
array set pspine {1 15.6 2 16.4 3 17.2}
array set lo {}
for {set k 0} {$k < 14} {incr k} {
    set u [lindex $order $k]; set y [yc pu $k]
    stie pu $k
    R metal1 [expr {[xd pu]-.115}] [expr {$y-.7}] [expr {[xs pc]+.115}] [expr {$y+.3}]
    if {$u == 3 || $u == 5} { stub 13.4 [yg pu $k] 12.7 } else { stub 6.6 [yg pu $k] 7.3 }
    stub [xd pc] [expr {$y+.5}] $dspine($u)
    if {$u <= 3} { stub 15.0 [expr {$y-.5}] $pspine($u) }
    if {![info exists lo($u)]} { set lo($u) [expr {$y-.5}] }
    set hi($u) [expr {$y+.5}]
}
# the four units of MP1, MP2, MP3 share their drain node (p1, p2, p3) on spines over the cascodes
foreach u {1 2 3} { s3 $pspine($u) $lo($u) [expr {$hi($u)-1}] }
s3 7.3 [yg pu 0] [yg pu 13]; drop VBP 7.3 [yg pu 13]
s3 12.7 [yg pu 2] [yg pu 13]; drop VBT 12.7 [yg pu 13]
foreach u {1 2 3 4 5} { drop $dnet($u) $dspine($u) $hi($u) }
gspine pc
v1 16.96 [yg pc 13]; v2 16.96 [yg pc 13]; drop VCAS 16.96 [yg pc 13]
# the two guard rings joined on local interconnect, then to VDD
foreach yy [list [ryb pu] [expr {2*56.0-[ryb pu]}]] { R locali 14.7 [expr {$yy-.085}] 15.25 [expr {$yy+.085}] }
ringtap 6.2 [expr {2*56.0-[ryb pu]}]; drop VDD 6.2 [expr {2*56.0-[ryb pu]}]

# ---------------------------------------------------------------- OTA input pairs
# OTA_P: MN1 (lvt 16/4) and MN2 as two 8/4 halves each, rows MN1 MN2 MN2 MN1 (common centroid);
# sources (ta) on a metal1 spine at the left. Gate of MN2 is E1's sense wire, of MN1 node A.
mos np sky130_fd_pr__nfet_01v8_lvt 27.0 56.0 8 4 4
R metal1 24.55 [yb np 0] 24.85 [expr {[yb np 3]+8}]
stub 24.7 [expr {[yc np 0]-2}] 25.0; drop ta 25.0 [expr {[yc np 0]-2}]
foreach k {0 1 2 3} d {25.8 26.6 26.6 25.8} gt {27.4 28.2 28.2 27.4} {
    stub [xd np] [yc np $k] $d; stub 25.4 [yg np $k] $gt
}
s3 25.8 [yc np 0] [yc np 3]; drop da 25.8 [yc np 3]
s3 26.6 [yc np 1] [yc np 2]; drop VBP 26.6 [yc np 2]
s3 27.4 [yg np 0] [yg np 3]; drop A 27.4 [yg np 0]
s3 28.2 [yg np 1] [yg np 2]; drop E1S 28.2 [yg np 1]
ringtap 29.0 [ryb np]; drop VSS 29.0 [ryb np]
# OTA_C: MN3 (lvt 8/4) and MN4 as two 4/4 halves each, rows MN3 MN4 MN4 MN3; sources tb
mos nc sky130_fd_pr__nfet_01v8_lvt 35.0 56.0 4 4 4
R metal1 32.55 [yb nc 0] 32.85 [expr {[yb nc 3]+4}]
stub 32.7 [expr {[yc nc 0]-1}] 33.0; drop tb 33.0 [expr {[yc nc 0]-1}]
foreach k {0 1 2 3} d {33.8 34.6 34.6 33.8} gt {35.4 36.2 36.2 35.4} {
    stub [xd nc] [yc nc $k] $d; stub 33.4 [yg nc $k] $gt
}
s3 33.8 [yc nc 0] [yc nc 3]; drop db 33.8 [yc nc 3]
s3 34.6 [yc nc 1] [yc nc 2]; drop VBT 34.6 [yc nc 2]
s3 35.4 [yg nc 0] [yg nc 3]; drop B 35.4 [yg nc 0]
s3 36.2 [yg nc 1] [yg nc 2]; drop E1S 36.2 [yg nc 1]
ringtap 37.0 [ryb nc]; drop VSS 37.0 [ryb nc]

# ---------------------------------------------------------------- NMOS bias column
# rows MT1 (ta; VBN) MNB (VBN diode) MNV (VCAS; VBM) MNM (VBM diode) MT2 (tb; VBM), all 4/4,
# sources on VSS (metal1 spine strapped to the guard ring)
mos nn sky130_fd_pr__nfet_01v8 43.0 56.0 4 4 5
R metal1 40.55 [yb nn 0] 40.85 [expr {[yb nn 4]+4}]
foreach k {0 1 2 3 4} d {41.6 42.3 43.7 43.0 44.4} gt {42.3 42.3 43.0 43.0 43.0} {
    stie nn $k; stub [xd nn] [expr {[yc nn $k]+1}] $d; stub 41.25 [yg nn $k] $gt
}
drop ta 41.6 [expr {[yc nn 0]+1}]
drop VBN 42.3 [yg nn 1]
drop VBM 43.0 [yg nn 4]
drop VCAS 43.7 [expr {[yc nn 2]+1}]
drop tb 44.4 [expr {[yc nn 4]+1}]
ringtap 45.1 [ryb nn]; drop VSS 45.1 [ryb nn]

# ---------------------------------------------------------------- start-up sense (MSU1, MSU1B)
# rows MSU1B MSU1 MSU1 MSU1B (m=2 each, 4/4): XN - MSU1 - xs - MSU1B - VSS
mos ns sky130_fd_pr__nfet_01v8 51.0 56.0 4 4 4
foreach k {0 1 2 3} d {49.6 50.3 50.3 49.6} gt {51.7 51.0 51.0 51.7} {
    if {$k == 0 || $k == 3} { set yy [expr {[yc ns $k]-1}]; mc [rxl ns] $yy
        R metal1 [expr {[rxl ns]-.145}] [expr {$yy-.15}] [expr {[xs ns]+.115}] [expr {$yy+.15}]
    } else { stub [xs ns] [expr {[yc ns $k]-1}] 49.6 }
    stub [xd ns] [expr {[yc ns $k]+1}] $d; stub 49.25 [yg ns $k] $gt
}
s3 49.6 [expr {[yc ns 0]+1}] [expr {[yc ns 3]+1}]
s3 50.3 [expr {[yc ns 1]+1}] [expr {[yc ns 2]+1}]; drop XN 50.3 [expr {[yc ns 1]+1}]
s3 51.0 [yg ns 1] [yg ns 2]; drop VBN 51.0 [yg ns 2]
s3 51.7 [yg ns 0] [yg ns 3]; drop VBM 51.7 [yg ns 3]
ringtap 52.4 [ryb ns]; drop VSS 52.4 [ryb ns]

# ---------------------------------------------------------------- MSU5-7 (1/0.5), MSU4 (1/0.5)
mos s5 sky130_fd_pr__nfet_01v8 57.0 56.0 1 0.5 3
gspine s5 .26
foreach k {0 1 2} d {58.6 59.3 60.0} n {VBP VBT VCAS} {
    stie s5 $k; stub 57.5 [yc s5 $k] $d; drop $n $d [yc s5 $k]
}
stub 57.0 [yg s5 2] 60.7; drop XN 60.7 [yg s5 2]
ringtap 57.6 [ryb s5]; drop VSS 57.6 [ryb s5]
mos s4 sky130_fd_pr__nfet_01v8 64.0 56.0 1 0.5 1
stie s4 0
stub [xd s4] [yc s4 0] 67.5; drop YN 67.5 [yc s4 0]
stub 64.0 [yg s4 0] 68.2; drop XN 68.2 [yg s4 0]
ringtap 64.6 [ryb s4]; drop VSS 64.6 [ryb s4]

# ---------------------------------------------------------------- start-up capacitors (MIM 7 x 7)
# CSY: top YN, bottom VSS; CSX: top VDD, bottom XN. Bottom plates leave on their own metal3, top
# plates on metal4 to a via3 more than 1.34 um from the capacitor.
place csy sky130_fd_pr__cap_mim_m3_1 80.0 46.0 w 7 l 7
place csx sky130_fd_pr__cap_mim_m3_1 80.0 62.0 w 7 l 7
drop VSS 80.0 42.5
s3 80.0 65.5 $trk(XN); lappend taps(XN) 80.0
R metal4 73.1 45.8 77.0 46.2; v3 73.3 46.0; drop YN 73.3 46.0
R metal4 72.3 61.8 77.0 62.2; v3 72.5 62.0; drop VDD 72.5 62.0

# ---------------------------------------------------------------- top row: VCAS diode, OTA loads
# MCB (lvt 0.6/20): drain on its gate, source strapped to the guard ring (VDD)
mos mcb sky130_fd_pr__pfet_01v8_lvt 20.0 86.0 0.6 20 1
stie mcb 0; diode mcb 0
v1 20.0 [yg mcb 0]; v2 20.0 [yg mcb 0]; drop VCAS 20.0 [yg mcb 0]
ringtap 11.0 [ryb mcb]; drop VDD 11.0 [ryb mcb]
# ML1 (diode, da) and ML2 (drain VBP), lvt 2/16; gates joined on a metal1 spine
mos lp sky130_fd_pr__pfet_01v8_lvt 44.0 88.0 2 16 2
stie lp 0; stie lp 1; gspine lp; diode lp 0
v1 41.0 [yg lp 0]; v2 41.0 [yg lp 0]; drop da 41.0 [yg lp 0]
stub [xd lp] [yc lp 1] 53.0; drop VBP 53.0 [yc lp 1]
ringtap 37.0 [ryb lp]; drop VDD 37.0 [ryb lp]
# ML3 (diode, db) and ML4 (drain VBT), lvt 1/8
mos lc sky130_fd_pr__pfet_01v8_lvt 60.0 88.0 1 8 2
stie lc 0; stie lc 1; gspine lc; diode lc 0
v1 57.0 [yg lc 0]; v2 57.0 [yg lc 0]; drop db 57.0 [yg lc 0]
stub [xd lc] [yc lc 1] 65.0; drop VBT 65.0 [yc lc 1]
ringtap 63.0 [ryb lc]; drop VDD 63.0 [ryb lc]

# ---------------------------------------------------------------- start-up pull-up chain, latch
# MSU2A-F (lvt 0.45/20) in series, row k drain to row k+1 source on metal2 around the column
mos su2 sky130_fd_pr__pfet_01v8_lvt 79.0 89.0 0.45 20 6
stie su2 0; gspine su2
for {set k 0} {$k < 5} {incr k} {
    set y0 [yc su2 $k]; set y1 [yc su2 [expr {$k+1}]]; set ym [yg su2 $k]
    v1 [xd su2] $y0; h2 $y0 [xd su2] 90.15; R metal2 89.85 $y0 90.15 $ym
    h2 $ym 67.85 90.15; R metal2 67.85 $ym 68.15 $y1; h2 $y1 67.85 [xs su2]; v1 [xs su2] $y1
}
stub [xd su2] [yc su2 5] 90.8; drop XN 90.8 [yc su2 5]
v1 79.0 [yg su2 5]; v2 79.0 [yg su2 5]; drop YN 79.0 [yg su2 5]
ringtap 70.0 [ryb su2]; drop VDD 70.0 [ryb su2]
# MSU3 (0.55/1: VDD, gate XN, drain YN) and MSU8 (0.42/4, off: gate and source VDD, drain XN)
mos su3 sky130_fd_pr__pfet_01v8 96.0 86.0 0.55 1 1
stie su3 0
stub [expr {[xd su3]+.05}] [yc su3 0] 98.0; drop YN 98.0 [yc su3 0]
stub 96.0 [yg su3 0] 98.7
ringtap 96.0 [ryb su3]; drop VDD 96.0 [ryb su3]
mos su8 sky130_fd_pr__pfet_01v8 96.0 91.0 0.42 4 1
stie su8 0
R metal1 [expr {[xs su8]-.115}] [yc su8 0] [expr {96.0-1.9}] [expr {[yg su8 0]+.115}]
stub [xd su8] [yc su8 0] 98.7; s3 98.7 [yg su3 0] [yc su8 0]; drop XN 98.7 [yg su3 0]
ringtap 95.0 [ryb su8]; drop VDD 95.0 [ryb su8]

# ---------------------------------------------------------------- channel tracks and pins
foreach net [array names taps] {
    set xl [lsort -real $taps($net)]
    set x1 [lindex $xl 0]; set x2 [lindex $xl end]
    if {$net eq "VSS" || $net eq "VDD"} { set x1 [expr {min($x1, 1.0)}] }
    h2 $trk($net) [expr {$x1-.2}] [expr {$x2+.2}] [expr {$net eq "VSS" || $net eq "VDD" ? .6 : .3}]
    foreach x $xl { v2 $x $trk($net) }
}
proc pin {name layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
}
pin VDD metal2 1.0 77.6 2.0 78.0
pin VSS metal2 1.0 27.1 2.0 27.5
pin VBP metal2 [expr {[lindex [lsort -real $taps(VBP)] 0]-.1}] 78.7 [expr {[lindex [lsort -real $taps(VBP)] 0]+.1}] 78.9
pin VBT metal2 [expr {[lindex [lsort -real $taps(VBT)] 0]-.1}] 79.4 [expr {[lindex [lsort -real $taps(VBT)] 0]+.1}] 79.6
pin VCAS metal2 [expr {[lindex [lsort -real $taps(VCAS)] 0]-.1}] 80.1 [expr {[lindex [lsort -real $taps(VCAS)] 0]+.1}] 80.3
pin TC2\[2\] metal3 24.35 -12.0 24.65 -11.5
pin TC2\[1\] metal3 23.55 -12.0 23.85 -11.5
pin TC2\[0\] metal3 22.75 -12.0 23.05 -11.5

select top cell
gds write sibtick_gen
quit -noprompt
