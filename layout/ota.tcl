# ota: layout of the OTA (cells/ota.sch), drawn with the kit's Magic device generators.
# Run by `make layout` from build/layout/: writes ota.gds there and quits.
#
# Floor plan: one row of device columns over a routing channel. Each column holds one or a few
# generator cells (each with its guard ring); every pin is reached by a Metal3 stub that runs left to a
# Metal4 bus of its net in the gap left of the column, and the buses drop to one Metal3 track per net in
# the channel under the row. The tables below place every device and name every pin's net by hand.
#
# Columns, left to right:
#   PAIR  M1/M2 (sg13_hv_pmos 800/1): two halves of 34 fingers of 25/1 (32 + a dummy at each end), in a
#         well of their own tied to TAIL. Fingers go in drain-sharing pairs, ABBA ABBA ... in the lower
#         half and BAAB BAAB ... in the upper one (A = M1, XN; B = M2, XP): common centroid in x and y.
#         XN and XP leave on buses of their own, each between two VSS shields, with straps of equal
#         length; OUT and O1 never come near them (their buses are in other columns, their tracks in the
#         channel, and XN/XP have no track).
#   NS1, NS2  the 4/40 NMOS units of MSA, MSB, MN2, MBD (gate VBN): two columns, each of two stacks
#         of six rows in their own guard rings, a dummy row at both ends of each stack. Six rows, not
#         one stack of ten: LU.b wants every part of N+Activ outside NWell within 20 um of a substrate
#         tie, and the middle of a 40 um gate is 20.55 um from the ring's sides, so the ring above or
#         below must be nearer (14.33 um at most with six rows). MSA/MSB in a checkerboard over the
#         four lower rows and the first two upper ones (A B A B | A B in NS1, B A B A | B A in NS2:
#         common centroid), MN2 and MBD above them.
#   NL4   MCA, MCB (8/4, two 4/4 fingers) side by side between dummy rows, then MCD (three rows of 8/4).
#   PL20  the 4/20 PMOS units: MLA MLB MLB MLA between dummies, then MP2 (nine rows) and MPB2.
#   RZ    rppd 0.5/58, beside the second stage, then CC: four cap_cmim of 28.07 um in a 2 x 2 array.
#   SM    stacked: MT, MIB, MPB1 (the IB mirror; MT between dummies), the 4/2 NMOS units (MFSO, MFSR
#         side by side over a dummy, MFD), and the two followers MFO/MFR side by side sharing their
#         drain (VDD), between dummies tied to the source beside them.

units microns
snap internal
drc off
load ota

# ---- small drawing procedures ---------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
set WW 0.3      ;# routing wire width (Metal3/Metal4)
set BP 0.8      ;# bus and track pitch
proc hwire {layer x1 x2 y} { global WW; rect $layer $x1 [expr {$y-$WW/2}] $x2 [expr {$y+$WW/2}] }
proc vwire {layer x y1 y2} { global WW; rect $layer [expr {$x-$WW/2}] $y1 [expr {$x+$WW/2}] $y2 }
# via n joins metal n and metal n+1 (1..4): a 0.2 um cut area with 0.05 um of metal around it
proc via {n x y} {
    set m1 m$n; set m2 m[expr {$n+1}]
    rect $m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect $m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# Via2 on a generator cell's Metal2 (a source/drain strip or a gate pad, which enclose the cut): no
# Metal2 of its own, so that nothing grows towards the cell's other Metal2
proc pvia {x y} {
    rect m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc lab {name layer x y {isport 0}} {
    box values [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
    if {$isport} { select area label; port make; select clear }
}

# ---- generator cells --------------------------------------------------------------------------------
# place: one generator cell with its lower left corner at (x, y); returns nothing. pins: its labels in
# the top cell's coordinates, as a dict name -> {x y}, and its box in PINS(inst,box).
proc place {inst gen x y params} {
    global PINS
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$params
    select cell $inst
    move to $x $y
    set ib [box values]
    select clear
    set cd [instance list celldef $inst]
    load $cd
    select top cell
    set cb [box values]
    set ox [expr {[lindex $ib 0]-[lindex $cb 0]}]
    set oy [expr {[lindex $ib 1]-[lindex $cb 1]}]
    set d [dict create]
    set p [port first]
    while {$p != -1} {
        set n [port $p name]
        findlabel $n
        set b [box values]
        dict set d $n [list [expr {([lindex $b 0]+[lindex $b 2])/2.0+$ox}] [expr {([lindex $b 1]+[lindex $b 3])/2.0+$oy}]]
        set p [port $p next]
    }
    load ota
    set PINS($inst) $d
    set PINS($inst,box) $ib
    puts "placed $inst ($gen): $ib"
}
proc px {inst name} { global PINS; return [lindex [dict get $PINS($inst) $name] 0] }
proc py {inst name} { global PINS; return [lindex [dict get $PINS($inst) $name] 1] }
proc bb {inst i} { global PINS; return [lindex $PINS($inst,box) $i] }

# ---- stubs and buses --------------------------------------------------------------------------------
# A stub joins a pin (Metal2 of a generator cell, at x, y) to the bus of its net in the current column:
# Metal3 from the pin to the bus, Via2 on the pin, Via3 on the bus. BUSX(col,bus) is the bus's x;
# BUSY(col,bus) collects the heights it must reach.
proc stub {col bus x y} {
    global BUSX BUSY
    set bx $BUSX($col,$bus)
    hwire m3 $bx $x $y
    pvia $x $y
    via 3 $bx $y
    lappend BUSY($col,$bus) $y
}
# ring tie: Metal1 from the guard ring's left side (its centre line at the offset of its B label) out
# to the bus, at the ring's lower corner, and a Via1-Via2-Via3 stack on the bus (the bus is the leftmost
# of its column, so no stub passes there)
proc tie {col bus inst} {
    global BUSX BUSY
    set d [expr {[py $inst B]-[bb $inst 1]}]
    set x [expr {[bb $inst 0]+$d}]
    set y [expr {[bb $inst 1]+$d}]
    set bx $BUSX($col,$bus)
    rect m1 [expr {$bx-0.15}] [expr {$y-0.15}] $x [expr {$y+0.15}]
    rect m2 [expr {$bx-0.2}] [expr {$y-0.2}] [expr {$bx+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$bx-0.2}] [expr {$y-0.2}] [expr {$bx+0.2}] [expr {$y+0.2}]
    via 1 $bx $y
    via 2 $bx $y
    via 3 $bx $y
    lappend BUSY($col,$bus) $y
}

# dummy finger f of a multi-finger cell: its gate's top contact joined to source/drain strip s (the
# strips sit at D0 + s x pitch) by a Metal2 jog; the jog covers the generator's gate pad up to its
# centre and runs down the strip to the row's centre
proc djog {inst f s} {
    set xs0 [px $inst D0]
    set xsd [expr {$xs0 + $s*([px $inst S1]-$xs0)}]
    set yc [py $inst D0]
    set xg [px $inst G$f]
    set ygt [py $inst G$f]
    if {$xsd < $xg} { set xa [expr {$xsd-0.15}] } else { set xa [expr {$xsd+0.15}] }
    rect m2 $xa [expr {$ygt-0.2}] $xg [expr {$ygt+0.2}]
    rect m2 [expr {$xsd-0.15}] $yc [expr {$xsd+0.15}] [expr {$ygt+0.2}]
}

# ---- placement table: columns, their buses (left to right) --------------------------------------------
# A bus name is a net, or NET.k for a second bus of the same net in the column (the VSS shields).
set COLS {
    PAIR {TAIL FA FB VSS XN VSS.2 XP VSS.3}
    NS1  {VSS FA FB OUT VBN}
    NS2  {VSS FA FB OUT VBN}
    NL4  {VSS VCN X1 O1 FA FB VBN}
    PL20 {VDD X1 O1 OUT VBF IB}
    RZ   {VSS O1 CZ}
    CC   {OUT CZ}
    SM   {VSS VDD IB TAIL VCN VBF OUTS REFS OUT VREF}
}
# channel tracks, from the row down; XP and XN have none (they stay in the PAIR column)
set TRACKS {O1 CZ OUT X1 FA FB TAIL VBN VCN VBF IB VREF OUTS REFS VDD VSS}
set PORTS {VDD VSS XP XN OUT IB VREF OUTS REFS}

set cursor 0.0
# open a column: its buses in a gap after the cursor; returns the x where its cells start
proc column {col} {
    global COLS BUSX cursor BP
    set buses [dict get $COLS $col]
    set i 0
    foreach b $buses {
        set BUSX($col,$b) [expr {$cursor + 1.5 + $i*$BP}]
        incr i
    }
    return [expr {$cursor + 1.5 + ($i-1)*$BP + 2.0}]
}
proc close_column {args} {
    global cursor
    set r $cursor
    foreach inst $args { set r [expr {max($r,[bb $inst 2])}] }
    set cursor $r
}

# ---- PAIR ------------------------------------------------------------------------------------------
set x0 [column PAIR]
set pairp {w 25 l 1 nf 34 m 1 guard 1 topc 1 botc 1 conn_gates 0}
place PA sg13_hv_pmos $x0 0 $pairp
place PB sg13_hv_pmos $x0 [expr {[bb PA 3]+1.0}] $pairp
# finger pairs k = 0..15 (fingers 2k+1, 2k+2 share drain strip 2k+2): A = M1 (FA, XN), B = M2 (FB, XP)
set PAT(PA) {A B B A A B B A A B B A A B B A}
set PAT(PB) {B A A B B A A B B A A B B A A B}
foreach h {PA PB} {
    set xs0 [px $h D0]
    set sp [expr {[px $h S1]-$xs0}]
    set yc [py $h D0]
    set ygt [py $h G0]
    set ygb [expr {2*$yc-$ygt}]
    set xl [expr {$xs0-0.5}]
    # sources (odd strips) and the two outer strips: TAIL
    set ys [expr {$yc}]
    stub PAIR TAIL [expr {$xs0+34*$sp}] $ys
    for {set s 0} {$s <= 34} {incr s} {
        if {$s % 2 == 1 || $s == 0} { pvia [expr {$xs0+$s*$sp}] $ys }
    }
    # drains: FA strap above the centre, FB strap below it
    set yfa [expr {$yc+3.0}]
    set yfb [expr {$yc-3.0}]
    set lastA 0; set lastB 0
    for {set k 0} {$k < 16} {incr k} {
        set xd [expr {$xs0+(2*$k+2)*$sp}]
        if {[lindex $PAT($h) $k] eq "A"} { pvia $xd $yfa; set lastA $xd } else { pvia $xd $yfb; set lastB $xd }
    }
    stub PAIR FA $lastA $yfa
    stub PAIR FB $lastB $yfb
    # gates: XN strap over the top contacts of the A fingers, XP strap under the bottom contacts of the
    # B fingers; the straps have the same length: XN's ends on the last finger pair (k = 15), XP's as
    # much further right as its bus is (over the dummy finger 33, which it does not touch)
    set xend [expr {[px $h G32]}]
    set xendp [expr {$xend + $BUSX(PAIR,XP) - $BUSX(PAIR,XN)}]
    for {set k 0} {$k < 16} {incr k} {
        foreach f [list [expr {2*$k+1}] [expr {2*$k+2}]] {
            set xg [px $h G$f]
            if {[lindex $PAT($h) $k] eq "A"} { pvia $xg $ygt } else { pvia $xg $ygb }
        }
    }
    hwire m3 $BUSX(PAIR,XN) $xend $ygt
    via 3 $BUSX(PAIR,XN) $ygt
    lappend BUSY(PAIR,XN) $ygt
    hwire m3 $BUSX(PAIR,XP) $xendp $ygb
    via 3 $BUSX(PAIR,XP) $ygb
    lappend BUSY(PAIR,XP) $ygb
    # dummy fingers 0 and 33: gate to the outer strip (TAIL)
    djog $h 0 0
    djog $h 33 34
    tie PAIR TAIL $h
}
close_column PA PB

# ---- NS1, NS2: 4/40 NMOS stacks (gate VBN, sources VSS) ------------------------------------------------
# two stacks a column, lower and upper; rows from the bottom: D dummy, A MSA, B MSB, N MN2, M MBD
set ROWS(NS1,a) {D A B A B D}
set ROWS(NS1,b) {D A B N N D}
set ROWS(NS2,a) {D B A B A D}
set ROWS(NS2,b) {D B A N M D}
set DRN(D) VSS; set DRN(A) FA; set DRN(B) FB; set DRN(N) OUT; set DRN(M) VBN
foreach col {NS1 NS2} {
    set x0 [column $col]
    set y0 0
    foreach h {a b} {
        set inst X$col$h
        place $inst sg13_lv_nmos $x0 $y0 {w 4 l 40 nf 1 m 6 guard 1 poverlap 0}
        set r 0
        foreach t $ROWS($col,$h) {
            set yc [py $inst D$r]
            stub $col $DRN($t) [px $inst D$r] [expr {$yc+0.9}]
            stub $col VSS [px $inst S$r] [expr {$yc-0.9}]
            # a gate contact per row: a dummy's gate goes to VSS with its drain and source (LVS drops it)
            if {$t eq "D"} { set gn VSS } else { set gn VBN }
            stub $col $gn [px $inst G$r] [py $inst G$r]
            incr r
        }
        tie $col VSS $inst
        set y0 [expr {[bb $inst 3]+1.0}]
    }
    close_column X${col}a X${col}b
}

# ---- NL4: MCA, MCB, MCD (4/4 fingers, two a row, gate VCN) ---------------------------------------------
# row: drain net, source net
set NL4ROWS {
    {VSS VSS} {X1 FA} {O1 FB} {VSS VSS}
    {VCN VBN} {VCN VBN} {VCN VBN}
    {VSS VSS}
}
set x0 [column NL4]
place XNL4 sg13_lv_nmos $x0 0 [list w 4 l 4 nf 2 m [llength $NL4ROWS] guard 1 poverlap 0 conn_gates 0]
set r 0
foreach row $NL4ROWS {
    lassign $row dn sn
    set x0s [px XNL4 D0_$r]
    set x1s [px XNL4 S1_$r]
    set x2s [expr {2*$x1s-$x0s}]
    set yc [py XNL4 D0_$r]
    pvia $x0s [expr {$yc+0.9}]
    stub NL4 $dn $x2s [expr {$yc+0.9}]
    stub NL4 $sn $x1s [expr {$yc-0.9}]
    # both fingers' gate contacts on one stub; a dummy row's gates to VSS
    if {$dn eq "VSS"} { set gn VSS } else { set gn VCN }
    pvia [px XNL4 G0_$r] [py XNL4 G0_$r]
    stub NL4 $gn [px XNL4 G1_$r] [py XNL4 G1_$r]
    incr r
}
tie NL4 VSS XNL4
close_column XNL4

# ---- PL20: 4/20 PMOS units, a gate contact per row ----------------------------------------------------
# row: gate net, drain net (sources VDD)
set PL20ROWS {
    {VDD VDD} {X1 X1} {X1 O1} {X1 O1} {X1 X1} {VDD VDD}
    {O1 OUT} {O1 OUT} {O1 OUT} {O1 OUT} {O1 OUT} {O1 OUT} {O1 OUT} {O1 OUT} {O1 OUT}
    {IB VBF} {VDD VDD}
}
set x0 [column PL20]
place XPL20 sg13_lv_pmos $x0 0 [list w 4 l 20 nf 1 m [llength $PL20ROWS] guard 1 poverlap 0]
set r 0
foreach row $PL20ROWS {
    lassign $row gn dn
    set yc [py XPL20 D$r]
    stub PL20 $dn [px XPL20 D$r] [expr {$yc+0.9}]
    stub PL20 VDD [px XPL20 S$r] [expr {$yc-0.9}]
    stub PL20 $gn [px XPL20 G$r] [py XPL20 G$r]
    incr r
}
tie PL20 VDD XPL20
close_column XPL20

# ---- RZ: rppd 0.5/58 (R1 at the top to O1, R2 at the bottom to CZ) -----------------------------------
set x0 [column RZ]
place XRZ rppd $x0 0 {w 0.5 l 58 bar 0 guard 1}
foreach {t n} {R1 O1 R2 CZ} {
    set x [px XRZ $t]; set y [py XRZ $t]
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    stub RZ $n $x $y
}
tie RZ VSS XRZ
close_column XRZ

# ---- CC: four cap_cmim 28.07 x 28.07 um, 2 x 2, plates joined by the generator ------------------------
set x0 [column CC]
place XCC cap_cmim $x0 0 {w 28.07 l 28.07 nx 2 ny 2}
# top plate (CZ): TopMetal1 from the lower left unit's top plate to a TopVia1 + Via4 on the CZ bus
set xc [px XCC C1_0]; set yc [py XCC C1_0]
set xc1 [px XCC C1_1]
set bx $BUSX(CC,CZ)
rect m6 [expr {$bx-0.82}] [expr {$yc-0.82}] [expr {$xc-13.0}] [expr {$yc+0.82}]
# the generator joins the units of a column only: TopMetal1 joins the two columns' top plates, and
# Metal5 their bottom plates across the 0.6 um gap (both off the MIM area)
rect m6 [expr {$xc+13.0}] [expr {$yc-0.82}] [expr {$xc1-13.0}] [expr {$yc+0.82}]
rect m5 [expr {$xc+14.3}] [expr {$yc-8.5}] [expr {$xc1-14.3}] [expr {$yc-7.5}]
rect m5 [expr {$bx-0.5}] [expr {$yc-0.5}] [expr {$bx+0.5}] [expr {$yc+0.5}]
rect via5 [expr {$bx-0.31}] [expr {$yc-0.31}] [expr {$bx+0.31}] [expr {$yc+0.31}]
via 4 $bx $yc
lappend BUSY(CC,CZ) $yc
# bottom plate (OUT): a Metal5 tab from the plate's left edge to a Via4 on the OUT bus
set yo [expr {$yc-8.0}]
set bx $BUSX(CC,OUT)
rect m5 [expr {$bx-0.15}] [expr {$yo-0.5}] [expr {$xc-14.3}] [expr {$yo+0.5}]
via 4 $bx $yo
lappend BUSY(CC,OUT) $yo
close_column XCC

# ---- SM: the IB mirror (MT, MIB, MPB1), the 4/2 NMOS units and the followers, stacked ------------------
set x0 [column SM]
# MT: 8 fingers of 2.1/4 between two dummies; strips 1 3 5 7 9 sources (VDD), 2 4 6 8 drains (TAIL),
# the outer strips 0 and 10 and the dummies' gates at VDD; the active gates on a strap over the top
# contacts
place XMT sg13_lv_pmos $x0 0 {w 2.1 l 4 nf 10 m 1 guard 1 conn_gates 0}
set xs0 [px XMT D0]; set sp [expr {[px XMT S1]-$xs0}]; set yc [py XMT D0]
foreach t {2 4 6} { pvia [expr {$xs0+$t*$sp}] [expr {$yc+0.5}] }
stub SM TAIL [expr {$xs0+8*$sp}] [expr {$yc+0.5}]
foreach t {0 1 3 5 7 9} { pvia [expr {$xs0+$t*$sp}] [expr {$yc-0.5}] }
stub SM VDD [expr {$xs0+10*$sp}] [expr {$yc-0.5}]
set ygt [py XMT G0]
for {set f 1} {$f < 8} {incr f} { pvia [px XMT G$f] $ygt }
stub SM IB [px XMT G8] $ygt
djog XMT 0 0
djog XMT 9 10
tie SM VDD XMT
place XMIB sg13_lv_pmos $x0 [expr {[bb XMT 3]+1.0}] {w 4 l 4 nf 1 m 1 guard 1}
place XMPB1 sg13_lv_pmos $x0 [expr {[bb XMIB 3]+1.0}] {w 2 l 4 nf 1 m 1 guard 1}
foreach {inst dn} {XMIB IB XMPB1 VCN} {
    set yc [py $inst D]
    stub SM $dn [px $inst D] [expr {$yc+0.5}]
    stub SM VDD [px $inst S] [expr {$yc-0.5}]
    stub SM IB [px $inst G] [py $inst G]
    tie SM VDD $inst
}
# 4/2 NMOS units (gate VBF, sources VSS): MFSO and MFSR side by side above a dummy, then MFD (4 rows)
set NL2ROWS {VSS OUTS REFS VBF VBF VBF VBF VSS}
place XNL2 sg13_lv_nmos $x0 [expr {[bb XMPB1 3]+1.0}] [list w 4 l 2 nf 1 m [llength $NL2ROWS] guard 1 poverlap 0]
set r 0
foreach dn $NL2ROWS {
    set yc [py XNL2 D$r]
    stub SM $dn [px XNL2 D$r] [expr {$yc+0.9}]
    stub SM VSS [px XNL2 S$r] [expr {$yc-0.9}]
    if {$dn eq "VSS"} { set gn VSS } else { set gn VBF }
    stub SM $gn [px XNL2 G$r] [py XNL2 G$r]
    incr r
}
tie SM VSS XNL2
# followers MFO, MFR 2/2 side by side, sharing their drain (VDD), between two dummies tied to the
# source beside them: strips OUTS OUTS | VDD | REFS REFS; gates OUTS, OUT (MFO), VREF (MFR), REFS
place XFOL sg13_lv_nmos $x0 [expr {[bb XNL2 3]+1.0}] {w 2 l 2 nf 4 m 1 guard 1 conn_gates 0}
set xs0 [px XFOL D0]; set sp [expr {[px XFOL S1]-$xs0}]; set yc [py XFOL D0]
pvia $xs0 [expr {$yc+0.6}]
stub SM OUTS [expr {$xs0+$sp}] [expr {$yc+0.6}]
stub SM VDD [expr {$xs0+2*$sp}] $yc
pvia [expr {$xs0+3*$sp}] [expr {$yc-0.6}]
stub SM REFS [expr {$xs0+4*$sp}] [expr {$yc-0.6}]
set ygt [py XFOL G0]
stub SM OUT [px XFOL G1] $ygt
stub SM VREF [px XFOL G2] [expr {2*$yc-$ygt}]
djog XFOL 0 0
djog XFOL 3 4
tie SM VSS XFOL
close_column XMT XMIB XMPB1 XNL2 XFOL

# ---- buses and the channel ------------------------------------------------------------------------------
set ytrack 0
set TRACKY [dict create]
set i 0
foreach n $TRACKS { dict set TRACKY $n [expr {-2.0-$i*$BP}]; incr i }
set TRX [dict create]
foreach {col buses} $COLS {
    foreach b $buses {
        set net [lindex [split $b .] 0]
        set x $BUSX($col,$b)
        if {[info exists BUSY($col,$b)]} { set ys $BUSY($col,$b) } else { set ys {} }
        if {[dict exists $TRACKY $net]} {
            set yt [dict get $TRACKY $net]
            lappend ys $yt
            via 3 $x $yt
            dict lappend TRX $net $x
        }
        if {$col eq "PAIR" && [string match VSS* $b]} {
            # shields: as long as the XN/XP buses
            foreach y $BUSY(PAIR,XN) { lappend ys $y }
            foreach y $BUSY(PAIR,XP) { lappend ys $y }
        }
        set ys [lsort -real $ys]
        vwire m4 $x [expr {[lindex $ys 0]-0.15}] [expr {[lindex $ys end]+0.15}]
    }
}
dict for {net xs} $TRX {
    set xs [lsort -real $xs]
    set yt [dict get $TRACKY $net]
    set xa [expr {[lindex $xs 0]-0.5}]
    hwire m3 $xa [expr {[lindex $xs end]+0.5}] $yt
    lab $net m3 [expr {$xa+0.2}] $yt [expr {[lsearch $PORTS $net] >= 0}]
}
foreach n {XN XP} {
    set ys [lsort -real $BUSY(PAIR,$n)]
    lab $n m4 $BUSX(PAIR,$n) [lindex $ys 0] 1
}

select top cell
puts "ota: bounding box [box values]"
gds write ota
# EXTBlock over the rppd: layout/ota_fix.py (see there)
puts [exec klayout -b -r [file join [file dirname [file normalize [info script]]] ota_fix.py]]
quit -noprompt
