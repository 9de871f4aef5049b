# sibtick_kdist: the current distribution, drawn. One Magic script; run from build/layout by
# `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sibtick_kdist.tcl
# It writes sibtick_kdist.gds in the current folder. Devices are the kit's own (magic::gencell with
# the sky130 device procedures); every wire is drawn below. Wiring rule as in sibtick_gen: metal2
# runs horizontally (stubs from device terminals, tracks), metal3 vertically (spines); metal1 only
# at the devices (straps to guard rings, unit drains to cascode sources, gate joins).
#
# ---------------------------------------------------------------- the unit array, as data
# One name a position: 7 columns, rows listed top to bottom (the first and last rows are the end
# dummies). Each position is a unit (lvt 2/8) with its cascode (lvt 2/2) beside it in the same row,
# so the cascode array is interleaved exactly as the unit array.
#   RP RC  I_R's PTAT and CTAT units (schematic MRP, MRC)      cascode MRK
#   CP CC  I_C's PTAT and CTAT units (MCP, MCC)                cascode MCK
#   BP BT  IB_INT's and IB_V2I's units (MBP, MBT)              cascodes MBPK, MBTK
#   H1 H2  I_C's half PTAT unit, two units in series (MCH1, MCH2); cascode beside H2 (MCK)
#   T1-T4  I_C's quarter CTAT unit, four in series (MCT1-4); cascode beside T4 (MCK)
#   E1-E8  I_C's eighth CTAT unit, eight in series (MCE1-8); cascode beside E8 (MCK)
#   D      dummy unit and dummy cascode (MUD, MKD), every terminal on VDD
# Beside H1, T1-T3 and E1-E7 (no cascode of their own) stands a dummy cascode. The stacks fill the
# middle column from row 5 to row 19, each symmetric about the centre and monotonic in its own
# slot (H, T, E), so that its inner nodes are short segments that never overlap.
# The pattern is point-symmetric about the centre (row 12, column 3): every kind's centroid, so
# each output's PTAT and CTAT share, sits on the array's middle. The middle row holds the CP unit
# at the centre, four units moved out of the middle column to make room for the stacks (CC, CP in
# mirrored pairs) and two spare positions (D) at its ends. To change a count, edit that row alone:
# the pair of D (columns 0 and 6) becomes two units of one kind, or a mirrored pair of units
# becomes D or another kind; then set the same counts in the schematic (the kind's m, its
# cascode's m, and the m of MUD and MKD: every D here is one MUD and one MKD). An odd
# change puts its single unit in column 2 or 4 of that row, a column pitch from the centre (the
# kind's centroid moves by 15.6 um / N).
set ROWS {
    {D  D  D  D  D  D  D}
    {CC RC CC RC CP RC CC}
    {RC CC RC RP RC CC RC}
    {CC RC CC RC CC RC RP}
    {RC BP RC CC RC BP RC}
    {CC RC CC E8 CC RC CC}
    {RC CC CP E7 RC CC RC}
    {CC RC CC E6 CC RC CC}
    {RC BT RC E5 RC BT RC}
    {RP RC CC T4 CC RC CC}
    {RC CC RC T3 RC CC CP}
    {CC RC CC H2 CC RC CC}
    {D  CC CP CP CP CC D}
    {CC RC CC H1 CC RC CC}
    {CP CC RC T2 RC CC RC}
    {CC RC CC T1 CC RC RP}
    {RC BT RC E4 RC BT RC}
    {CC RC CC E3 CC RC CC}
    {RC CC RC E2 CP CC RC}
    {CC RC CC E1 CC RC CC}
    {RC BP RC CC RC BP RC}
    {RP RC CC RC CC RC CC}
    {RC CC RC RP RC CC RC}
    {CC RC CP RC CC RC CC}
    {D  D  D  D  D  D  D}
}
# The TC1 trim column (lvt 0.65/20), bottom to top: the bit of each device (MTR0-4), D the end
# dummies (MTRD). Bit b has 2^b devices, mirrored about the middle row (bit 0).
set TRIM {D 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 D}

# What each unit name is: gate, source, drain, cascode drain ("" = a dummy cascode beside it)
array set U {
    RP {VBP VDD r1 r2}   RC {VBT VDD r1 r2}   CP {VBP VDD c1 c2}   CC {VBT VDD c1 c2}
    BP {VBP VDD b1 b2}   BT {VBT VDD b3 b4}
    H1 {VBP VDD ch {}}   H2 {VBP ch c1 c2}
    T1 {VBT VDD ct1 {}}  T2 {VBT ct1 ct2 {}}  T3 {VBT ct2 ct3 {}}  T4 {VBT ct3 c1 c2}
    E1 {VBT VDD ce1 {}}  E2 {VBT ce1 ce2 {}}  E3 {VBT ce2 ce3 {}}  E4 {VBT ce3 ce4 {}}
    E5 {VBT ce4 ce5 {}}  E6 {VBT ce5 ce6 {}}  E7 {VBT ce6 ce7 {}}  E8 {VBT ce7 c1 c2}
}

# Floorplan, in um (164 x 92):
#   x   1..110   the unit array: 7 column pairs (unit column, cascode column) at a 15.6 um pitch
#   x 113..134   the TC1 trim column; x 134..151 the bit slices (inverter, bit switch) and the EN
#                inverters, with their spines; x 154..165 the output switches (EN steering)
#   y   4..9     pins (metal3 ends at the bottom edge) and the bottom channel (VSS, ENB, ENI)
#   y  10..82    the arrays and columns
#   y  83..96    the top channel (VDD, bias lines, drain nodes, trim nodes)

drc off
snap internal
units microns
cellname create sibtick_kdist
load sibtick_kdist

proc g {v} { return [format %.3fum [expr {round($v*200)/200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
proc snap5 {v} { return [expr {round($v*200)/200.0}] }
# contacts: via1, via2 with their metal pads; mcon on local interconnect (centres on the grid)
proc v1 {x y} { set x [snap5 $x]; set y [snap5 $y]
                R metal1 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
                R metal2 [expr {$x-.16}] [expr {$y-.16}] [expr {$x+.16}] [expr {$y+.16}]
                R via1 [expr {$x-.13}] [expr {$y-.13}] [expr {$x+.13}] [expr {$y+.13}] }
proc v2 {x y} { set x [snap5 $x]; set y [snap5 $y]
                R metal2 [expr {$x-.19}] [expr {$y-.19}] [expr {$x+.19}] [expr {$y+.19}]
                R metal3 [expr {$x-.2}] [expr {$y-.2}] [expr {$x+.2}] [expr {$y+.2}]
                R via2 [expr {$x-.14}] [expr {$y-.14}] [expr {$x+.14}] [expr {$y+.14}] }
proc mc {x y} { set x [snap5 $x]; set y [snap5 $y]
                R locali [expr {$x-.085}] [expr {$y-.085}] [expr {$x+.085}] [expr {$y+.085}]
                R metal1 [expr {$x-.145}] [expr {$y-.145}] [expr {$x+.145}] [expr {$y+.145}]
                R viali [expr {$x-.085}] [expr {$y-.085}] [expr {$x+.085}] [expr {$y+.085}] }
# a guard ring (local interconnect) tapped up to metal3
proc ringtap {x y} { mc $x $y; v1 $x $y; v2 $x $y }
# metal2 horizontal, metal3 vertical
proc h2 {y x1 x2 {w .3}} { R metal2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc s3 {x y1 y2 {w .36}} { R metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
# a terminal at (xt, y) to the spine at xs: via1, metal2 stub, via2
proc stub {xt y xs} { v1 $xt $y; h2 $y $xt $xs; v2 $xs $y }
# a gate strip tapped straight up to the spine above it
proc gtap {x y} { v1 $x $y; v2 $x $y }

# tracks of the two channels; drop NET X Y draws the spine from Y to NET's track, tapped there
# (top channel: the bias lines next to VDD, the nodes that EN moves, r2 c2 b2 b4, 1.4 um further up)
array set trk {VSS 8.6 ENB 7.6 ENI 6.9
               VDD 83.0 VCAS 84.0 VBP 84.7 VBT 85.4 r1 86.8 c1 87.5 b1 88.2 b3 88.9
               r2 90.3 c2 91.0 b2 91.7 b4 92.4 tr0 93.1 tr1 93.8 tr2 94.5 tr3 95.2 tr4 95.9}
set PINY 4.0
array set taps {}
proc drop {net x y} { global trk taps; s3 $x $y $trk($net); lappend taps($net) $x }

# place a kit device (centre near x y, on the 5 nm grid); returns its bounding box where it landed
proc place {name dev x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$dev $name {*}$args
    select cell $name
    set b [box values]
    set dx [expr {$x-([lindex $b 0]+[lindex $b 2])/2.0}]
    set dy [expr {$y-([lindex $b 1]+[lindex $b 3])/2.0}]
    if {$dx >= 0} {move e [g $dx]} else {move w [g [expr {-$dx}]]}
    if {$dy >= 0} {move n [g $dy]} else {move s [g [expr {-$dy}]]}
    set b [box values]
    select clear
    return $b
}
# MOS column of N devices (the kit's m, each device wired on its own), gate contacts on top, guard
# ring. Row k as the kit's procedure draws it: pitch p; diffusion from yb to yb+w; gate contact
# strip centred on yg; source and drain contact columns centred on xs, xd.
proc mos {name dev x y w l n} {
    global M BB
    set BB($name) [place $name $dev $x $y w $w l $l m $n nf 1 guard 1 topc 1 botc 0]
    lassign $BB($name) x1 y1 x2 y2
    set x [expr {($x1+$x2)/2.0}]; set y [expr {($y1+$y2)/2.0}]
    set pf [string match *pfet* $dev]
    set p [expr {$w + ($pf ? 0.825 : 0.78)}]
    set M($name) [list $x $y $w $l $n $p [expr {$pf ? 0.205 : 0.16}]]
}
proc yb {name k} { global M; lassign $M($name) x y w l n p; return [expr {$y - $n*$p/2.0 + 0.235 + $k*$p}] }
proc yc {name k} { global M; return [expr {[yb $name $k] + [lindex $M($name) 2]/2.0}] }
proc yg {name k} { global M; lassign $M($name) x y w l n p gd; return [expr {[yb $name $k] + $w + $gd + 0.115}] }
proc xs {name} { global M; lassign $M($name) x y w l; return [expr {$x - $l/2.0 - 0.145}] }
proc xd {name} { global M; lassign $M($name) x y w l; return [expr {$x + $l/2.0 + 0.145}] }
# guard ring (local interconnect, 0.17 wide): centre lines of its sides, 0.265 um inside the
# device's bounding box (the kit rounds the ring onto the grid, so it is found from the box)
proc rxl {name} { global BB; return [expr {[lindex $BB($name) 0] + .265}] }
proc ryb {name} { global BB; return [expr {[lindex $BB($name) 1] + .265}] }
proc rxr {name} { global BB; return [expr {[lindex $BB($name) 2] - .265}] }
proc ryt {name} { global BB; return [expr {[lindex $BB($name) 3] - .265}] }
# n-well over the boxes of two PMOS columns and the space between them
proc well {a b} { global BB; lassign $BB($a) x1 y1; lassign $BB($b) q q x2 y2; R nwell $x1 $y1 $x2 $y2 }
# source of row k strapped to the guard ring on metal1
proc stie {name k} {
    set yy [yc $name $k]; mc [rxl $name] $yy
    R metal1 [expr {[rxl $name]-.145}] [expr {$yy-.15}] [expr {[xs $name]+.115}] [expr {$yy+.15}]
}
# a dummy: source on the ring, gate strip joined to source and drain on metal1
proc dummy {name k} {
    global M; lassign $M($name) x y w l
    stie $name $k
    R metal1 [expr {[xs $name]-.115}] [yc $name $k] [expr {$x-$l/2.0+.08}] [expr {[yg $name $k]+.115}]
    R metal1 [expr {$x+$l/2.0-.08}] [yc $name $k] [expr {[xd $name]+.115}] [expr {[yg $name $k]+.115}]
}

# ---------------------------------------------------------------- unit and cascode array
# Pair i: unit column u$i (lvt 2/8) at x0, cascode column k$i (lvt 2/2) at x0 + 6.96, 25 rows each.
# A unit's drain joins its cascode's source on metal1 (the bridge); the bridges of one node (r1, c1,
# b1, b3) join on a spine, since the schematic gives each output one node under its cascodes.
# Spines at x0 + SLOT: over the unit column the gates (VBP, VBT), the unit drains (r1, c1, b1, b3)
# and in the middle column the series stacks' inner nodes (ch, ct1-3, ce1-7) as short segments in
# three slots; VCAS over the cascode column; the cascode drains (r2, c2, b2, b4), which EN swings
# by up to 0.7 V, at the right of the cascode column, so that no stub of theirs crosses a bias
# line and VBP, VBT, VCAS have no moving neighbour within 1.6 um.
array set SLOT {b1 -3.6 ch -3.6 b3 -2.8 ce1 -2.8 ce2 -2.8 ce3 -2.8 ce4 -2.8 ce5 -2.8 ce6 -2.8 ce7 -2.8
                ct1 -2.0 ct2 -2.0 ct3 -2.0
                r1 -1.2 VBP 0.4 VBT 1.2 c1 2.8 VCAS 6.2 r2 8.6 c2 9.4 b2 10.2 b4 11.0}
set PITCH 15.6
# keep NET Y: the lowest tap of NET in this column (rows run bottom up: the first one is kept)
proc keep {net y} { upvar lo lo; if {![info exists lo($net)]} { set lo($net) $y } }
set AX 6.0; set AY 46.0; set NCOL 7; set NROW [llength $ROWS]
for {set i 0} {$i < $NCOL} {incr i} {
    set x0 [expr {$AX + $PITCH*$i}]; set xk [expr {$x0 + 6.96}]
    mos u$i sky130_fd_pr__pfet_01v8_lvt $x0 $AY 2 8 $NROW
    mos k$i sky130_fd_pr__pfet_01v8_lvt $xk $AY 2 2 $NROW
    array unset lo; array unset seg
    for {set k 0} {$k < $NROW} {incr k} {
        set n [lindex [lindex $ROWS [expr {$NROW-1-$k}]] $i]
        set y [yc u$i $k]
        if {$n eq "D"} { dummy u$i $k; dummy k$i $k; continue }
        lassign $U($n) gn sn dn cn
        gtap [expr {$x0+$SLOT($gn)}] [yg u$i $k]; keep $gn [yg u$i $k]
        if {$sn eq "VDD"} { stie u$i $k } else {
            stub [xs u$i] [expr {$y-.5}] [expr {$x0+$SLOT($sn)}]; lappend seg($sn) [expr {$y-.5}]
        }
        if {$cn eq ""} {
            stub [xd u$i] [expr {$y+.5}] [expr {$x0+$SLOT($dn)}]; lappend seg($dn) [expr {$y+.5}]
            dummy k$i $k
            continue
        }
        R metal1 [expr {[xd u$i]-.115}] [expr {$y-.7}] [expr {[xs k$i]+.115}] [expr {$y+.3}]
        stub [expr {$x0+5.0}] [expr {$y-.5}] [expr {$x0+$SLOT($dn)}]; keep $dn [expr {$y-.5}]
        gtap [expr {$x0+$SLOT(VCAS)}] [yg k$i $k]; keep VCAS [yg k$i $k]
        stub [xd k$i] [expr {$y+.5}] [expr {$x0+$SLOT($cn)}]; keep $cn [expr {$y+.5}]
    }
    # spines: from the lowest tap to the track
    foreach net [array names lo] { drop $net [expr {$x0+$SLOT($net)}] $lo($net) }
    # the stacks' inner nodes: one segment between the two terminals of each
    foreach net [array names seg] {
        s3 [expr {$x0+$SLOT($net)}] [lindex $seg($net) 0] [lindex $seg($net) end]
    }
    # the pair's guard rings joined on local interconnect, then to VDD
    foreach yy [list [ryb u$i] [ryt u$i]] {
        R locali [expr {$x0+4.7}] [expr {$yy-.085}] [expr {$x0+5.25}] [expr {$yy+.085}]
    }
    ringtap [expr {$x0+4.4}] [ryt u$i]; drop VDD [expr {$x0+4.4}] [ryt u$i]
}

# one n-well under the whole array (VDD), so that the pairs' wells do not stand apart
well u0 k[expr {$NCOL-1}]

# ---------------------------------------------------------------- TC1 trim column
# 33 rows of lvt 0.65/20 in the order of TRIM; gates on VBP, sources on the ring (VDD), drains on
# the bit's node tr0..tr4 (spines over the gate, up to the top channel).
set TX [expr {$AX + $PITCH*($NCOL-1) + 24.0}]
mos ta sky130_fd_pr__pfet_01v8_lvt $TX $AY 0.65 20 [llength $TRIM]
array unset lo
for {set k 0} {$k < [llength $TRIM]} {incr k} {
    set b [lindex $TRIM $k]
    if {$b eq "D"} { dummy ta $k; continue }
    stie ta $k
    gtap [expr {$TX-8.0}] [yg ta $k]; keep VBP [yg ta $k]
    stub [xd ta] [yc ta $k] [expr {$TX-6.0+0.8*$b}]; keep tr$b [yc ta $k]
}
drop VBP [expr {$TX-8.0}] $lo(VBP)
foreach b {0 1 2 3 4} { drop tr$b [expr {$TX-6.0+0.8*$b}] $lo(tr$b) }
ringtap [expr {$TX-9.0}] [ryt ta]; drop VDD [expr {$TX-9.0}] [ryt ta]

# ---------------------------------------------------------------- bit slices and EN inverters
# Slice i (y = ys): the inverter MIP_i (pfet 1/0.5) over MIN_i (nfet 0.5/0.5), gates joined by a
# metal1 line through both, drains by a metal2 line (TB_i); beside MIP_i the bit switch MTS_i
# (pfet 1/0.5: source c1, drain tr_i, gate TB_i). Below the slices the EN inverters: MI1 over MI2
# (EN -> ENB), MI3 over MI4 (ENB -> ENI). Spines: TC1[i] and EN at the left, down to the pins;
# c1, tr0..tr4 at the right, up to the top channel; ENB and ENI at the right, down to the bottom
# channel. VDD on a spine over the PMOS rings' left sides, VSS over the NMOS rings' right sides.
set SX [expr {$TX + 16.0}]
proc xtc {i} { global SX; return [expr {$SX-1.8-0.8*$i}] }
set XC1 [expr {$SX+5.2}]
proc xtr {i} { global SX; return [expr {$SX+6.0+0.8*$i}] }
set XENB [expr {$SX+10.0}]; set XENI [expr {$SX+10.8}]
# an inverter: p over n at x, NMOS centred on ys; input tapped at the left between the rings. The
# drain vias sit 0.05 um out of the drain column, clear of the gate line (xo: the output line).
proc xo {name} { return [expr {[xd $name]+.05}] }
proc inverter {p n x ys} {
    mos $n sky130_fd_pr__nfet_01v8 $x $ys 0.5 0.5 1
    mos $p sky130_fd_pr__pfet_01v8 $x [expr {$ys+3.2}] 1 0.5 1
    stie $n 0; stie $p 0
    R metal1 [expr {$x-.115}] [expr {[yg $n 0]-.115}] [expr {$x+.115}] [expr {[yg $p 0]+.115}]
    v1 [xo $n] [yc $n 0]; v1 [xo $p] [yc $p 0]
    R metal2 [expr {[xo $n]-.15}] [yc $n 0] [expr {[xo $n]+.15}] [yc $p 0]
}
# the input's tap point, between the two rings, moved left off the output line
proc intap {n p} {
    global M; set x [lindex $M($n) 0]
    set ym [expr {([ryt $n]+[ryb $p])/2.0}]
    R metal1 [expr {$x-.65}] [expr {$ym-.15}] [expr {$x+.115}] [expr {$ym+.15}]
    return [list [expr {$x-.5}] $ym]
}
for {set i 0} {$i < 5} {incr i} {
    set ys [expr {14.0 + 6.4*($i+1)}]
    inverter sp$i sn$i $SX $ys
    mos ss$i sky130_fd_pr__pfet_01v8 [expr {$SX+3.0}] [expr {$ys+3.2}] 1 0.5 1
    # TB_i up the output line to the switch's gate
    R metal2 [expr {[xo sp$i]-.15}] [yc sp$i 0] [expr {[xo sp$i]+.15}] [yg sp$i 0]
    h2 [yg sp$i 0] [xo sp$i] [expr {$SX+3.0}]; v1 [expr {$SX+3.0}] [yg ss$i 0]
    # TC1[i] down to its pin
    lassign [intap sn$i sp$i] xt yt
    stub $xt $yt [xtc $i]; s3 [xtc $i] $PINY $yt
    # switch: source c1, drain tr_i
    stub [xs ss$i] [expr {[yc ss$i 0]-.25}] $XC1; drop c1 $XC1 [expr {[yc ss$i 0]-.25}]
    stub [xd ss$i] [expr {[yc ss$i 0]+.25}] [xtr $i]; drop tr$i [xtr $i] [expr {[yc ss$i 0]+.25}]
    # rings
    foreach yy [list [ryb sp$i] [ryt sp$i]] {
        R locali [expr {[rxr sp$i]-.015}] [expr {$yy-.085}] [expr {[rxl ss$i]+.015}] [expr {$yy+.085}]
    }
    well sp$i ss$i
    ringtap [rxl sp$i] [ryt sp$i]; drop VDD [rxl sp$i] [ryt sp$i]
    ringtap [rxr sn$i] $ys; drop VSS [rxr sn$i] $ys
}
set ys 14.0
inverter en1p en1n $SX $ys
inverter en2p en2n [expr {$SX+3.0}] $ys
# ENB: MI1/MI2 drains to the gates of MI3/MI4, and down to the ENB spine
R metal2 [expr {[xo en1p]-.15}] [yc en1p 0] [expr {[xo en1p]+.15}] [yg en1p 0]
h2 [yg en1p 0] [xo en1p] [expr {$SX+3.0}]; v1 [expr {$SX+3.0}] [yg en2p 0]
R metal2 [expr {[xo en1n]-.15}] [expr {$ys-2.3}] [expr {[xo en1n]+.15}] [yc en1n 0]
h2 [expr {$ys-2.3}] [expr {[xo en1n]-.15}] $XENB; v2 $XENB [expr {$ys-2.3}]; drop ENB $XENB [expr {$ys-2.3}]
# ENI: MI3/MI4 drains down to the ENI spine
R metal2 [expr {[xo en2n]-.15}] [expr {$ys-1.6}] [expr {[xo en2n]+.15}] [yc en2n 0]
h2 [expr {$ys-1.6}] [expr {[xo en2n]-.15}] $XENI; v2 $XENI [expr {$ys-1.6}]; drop ENI $XENI [expr {$ys-1.6}]
# EN down to its pin
lassign [intap en1n en1p] xt yt
stub $xt $yt [xtc 5]; s3 [xtc 5] $PINY $yt
foreach {a b} {en1p en2p en1n en2n} {
    foreach yy [list [ryb $a] [ryt $a]] {
        R locali [expr {[rxr $a]-.015}] [expr {$yy-.085}] [expr {[rxl $b]+.015}] [expr {$yy+.085}]
    }
}
well en1p en2p
ringtap [rxl en1p] [ryt en1p]; drop VDD [rxl en1p] [ryt en1p]
ringtap [rxr en1n] $ys; drop VSS [rxr en1n] $ys

# ---------------------------------------------------------------- EN steering (output switches)
# One column of nfet 2/0.15 (rows bottom to top below), and above it the two lvt PMOS 1/0.35 of the
# IB transmission gates. Each row: drain (the cascode drain node), source (output or VSS), gate.
set DX [expr {$SX + 16.0}]
set DROWS {
    {MRO r2 IR ENI} {MRO r2 IR ENI} {MRO r2 IR ENI} {MRO r2 IR ENI} {MRO r2 IR ENI}
    {MRD r2 VSS ENB} {MRD r2 VSS ENB}
    {MCO c2 IC ENI} {MCO c2 IC ENI} {MCO c2 IC ENI} {MCO c2 IC ENI} {MCO c2 IC ENI}
    {MCD c2 VSS ENB} {MCD c2 VSS ENB}
    {MBPN b2 IB_INT ENI} {MBPD b2 VSS ENB} {MBTN b4 IB_V2I ENI} {MBTD b4 VSS ENB}
}
set EROWS { {MBPP b2 IB_INT ENB} {MBTP b4 IB_V2I ENB} }
set j 0
foreach net {r2 c2 b2 b4 IR IC IB_INT IB_V2I ENI ENB} { set XD($net) [expr {$DX+1.8+0.8*$j}]; incr j }
mos sw sky130_fd_pr__nfet_01v8 $DX 40.0 2 0.15 [llength $DROWS]
mos tg sky130_fd_pr__pfet_01v8_lvt $DX 70.0 1 0.35 [llength $EROWS]
array unset lo
foreach col {sw tg} rows [list $DROWS $EROWS] {
    for {set k 0} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows $k] dev dn sn gn
        set y [yc $col $k]
        if {$sn eq "VSS"} { stie $col $k } else {
            stub [xs $col] [expr {$y-.25}] $XD($sn); set hi($sn) [expr {$y-.25}]
        }
        stub [xd $col] [expr {$y+.25}] $XD($dn); keep $dn [expr {$y+.25}]
        stub $DX [expr {[yg $col $k]+.1}] $XD($gn); set hi($gn) [expr {[yg $col $k]+.1}]
    }
}
# drain nodes up to the top channel from their lowest tap; gates down to the bottom channel and
# outputs down to their pins from their highest
foreach net {r2 c2 b2 b4} { drop $net $XD($net) $lo($net) }
foreach net {ENI ENB} { drop $net $XD($net) $hi($net) }
foreach net {IR IC IB_INT IB_V2I} { s3 $XD($net) $PINY $hi($net) }
ringtap $DX [ryb sw]; drop VSS $DX [ryb sw]
ringtap [rxl tg] 70.0; drop VDD [rxl tg] 70.0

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
proc tpin {name net} {
    global trk taps; set x [lindex [lsort -real $taps($net)] 0]
    pin $name metal2 [expr {$x-.1}] [expr {$trk($net)-.1}] [expr {$x+.1}] [expr {$trk($net)+.1}]
}
proc bpin {name x} { global PINY; pin $name metal3 [expr {$x-.15}] $PINY [expr {$x+.15}] [expr {$PINY+.5}] }
pin VDD metal2 1.0 82.8 2.0 83.2
pin VSS metal2 1.0 8.4 2.0 8.8
tpin VBP VBP; tpin VBT VBT; tpin VCAS VCAS
bpin EN [xtc 5]
for {set i 0} {$i < 5} {incr i} { bpin TC1\[$i\] [xtc $i] }
foreach net {IR IC IB_INT IB_V2I} { bpin $net $XD($net) }

select top cell
gds write sibtick_kdist
quit -noprompt
