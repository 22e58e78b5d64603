# caparray layout (Magic, IHP SG13G2): the capacitor array of the channel and its gain-word switches.
# Run by `make layout` from build/layout/: writes caparray.gds there and quits.
#
# Three unit MIMs, each drawn once by the kit's generator (sg13g2::cap_cmim) and placed by the grid below:
#   big   7.02 x 7.015 um (C1p, C1n, C2p, C2n; 160 + 160 + 3 + 3 units)
#   small 2.105 x 2.11 um (C3, C4 and the bank; 634 + 155 + 15 units)
#   CXN   2.0 x 2.0 um (XN's extra capacitance to VREF, 2 units; the generator's smallest)
# Magic's generator draws on a 5 nm grid about the unit's centre, so the units come out 7.02 x 7.02
# and 2.11 x 2.11 um (+0.07% and +0.24%, every unit of a size alike: C1/C2 and k keep their ratios).
# A MIM's top plate is the Vmim side on TopMetal1 (Magic's mimcap node, the kit's first pin, c0);
# its bottom plate is Metal5.
#
# Big array, 34 columns x 10 rows, a column-wise interleave (each column one capacitor):
#   columns P N N P P N N P P N N P P N N P | C2P | C2N | N P P N N P P N N P P N N P P N
#   the right half is the left half with P and N exchanged: each capacitor's centroid sits at the
#   array's centre (P at 7.5 and 25.5 on average) and each input has one edge column beside the ring;
#   C2p: rows 3..5 of column 16, C2n: rows 4..6 of column 17, a point-symmetric pair about the
#   centre (half a pitch off it each way); the rest of those two columns are dummies.
#   XN columns leave upward on TopMetal2, XP columns downward: the two inputs are routed alike
#   (mirror images), each bus on TopMetal2 over a TopMetal1 VREF shield; INP leaves upward and INN
#   downward on Metal4 under the ring, to Metal3 buses.
# Small array, 67 columns x 12 rows, above it: every top plate is TAP (TopMetal1 column straps joined by
#   a bar inside the ring's lower gap); bottom plates C3 -> VREF (Metal5 straps into the top ring),
#   C4 -> OUT (13 columns, symmetric about the centre column), bank units spread in symmetric pairs
#   of columns at the centre rows, each unit's bottom plate on a Metal4 track to its bit's bus.
# CXN (XN to VREF, 2 units of 2 x 2 um, design review R45) sits above the XN bus's left end, outside both
#   arrays: it is XN's deliberate extra capacitance, the one difference between XP and XN.
# Both arrays sit in a ring of dummy units whose two plates are tied to VREF (Metal5 and TopMetal1
# rings joined by TopVia1 at the corners). OUT lives only in the small array and above it, as far
# from XN as the array allows.
# Switches: 4 bit slices of 6 LV MOS (inverter, TG to OUT, TG to VREF), each device the kit's generator
# with its own guard ring; Metal2 drops from the pins onto Metal3 tracks.
# No router and no generator library: every coordinate below is written here (um).

drc off
units microns
snap internal
load caparray
select top cell
box values 0 0 0 0

proc g {v} { return [format "%.3f" [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x1 y1 x2 y2} {
  box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}
# a via of side s centred at (x, y)
proc V {layer x y s} {
  set h [expr {$s / 2.0}]
  R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc place {def x y} {
  box values 0 0 0 0
  getcell $def child 0 0 parent [g $x]um [g $y]um
  select clear
}
proc L {name layer x y} {
  box values [g $x]um [g $y]um [g $x]um [g $y]um
  label $name c $layer
}

# ---- unit cells (each drawn once by the kit's generator) --------------------------------------------
magic::gencell sg13g2::cap_cmim tmp_big w 7.02 l 7.015
set BIG [instance list celldef tmp_big]
delete
magic::gencell sg13g2::cap_cmim tmp_small w 2.105 l 2.11
set SMALL [instance list celldef tmp_small]
delete
magic::gencell sg13g2::cap_cmim tmp_cxn w 2.0 l 2.0
set CXNU [instance list celldef tmp_cxn]
delete
magic::gencell sg13g2::sg13_lv_nmos tmp_n w 0.5 l 0.13 nf 1 m 1 guard 1 viagate 0 viasrc 0 viadrn 0
set NMOS [instance list celldef tmp_n]
delete
magic::gencell sg13g2::sg13_lv_pmos tmp_p w 1.0 l 0.13 nf 1 m 1 guard 1 viagate 0 viasrc 0 viadrn 0
set PMOS [instance list celldef tmp_p]
delete
select clear

# unit geometry about its centre: Metal5 plate, MIM, TopMetal1 (Vmim) half sizes
set B_M5 4.11;  set B_MIM 3.51;  set B_M6 3.31
set S_M5 1.655; set S_MIM 1.055; set S_M6 0.855
set X_M5 1.6;   set X_MIM 1.0;   set X_M6 0.8

# ======================================================================================================
# Big array
# ======================================================================================================
set BPX 8.9;  set BPY 9.0;  set BNR 10;  set BNC 34
set BRING 10.5                         ;# ring row offset: room for the TopVia2 / Via4 exits
# rows 2|3 and 6|7 stand 1.5 um further apart (symmetric about the centre): room for the TopVia2 that
# takes C2p and C2n out past the dummies of their columns
proc by {r} {
  global BPY
  set y [expr {$r * $BPY}]
  if {$r >= 3} { set y [expr {$y + 1.5}] }
  if {$r >= 7} { set y [expr {$y + 1.5}] }
  return $y
}
set by_bot [expr {-$BRING}]
set by_top [expr {[by [expr {$BNR - 1}]] + $BRING}]
proc bx {c} { global BPX; return [expr {$c * $BPX}] }
# column kinds: P = C1p (XP/INP), N = C1n (XN/INN), Q = C2p column, M = C2n column
set left  {P N N P P N N P P N N P P N N P}
set right {N P P N N P P N N P P N N P P N}
set bcols [concat $left {Q M} $right]

# all units
for {set c 0} {$c < $BNC} {incr c} {
  for {set r 0} {$r < $BNR} {incr r} { place $BIG [bx $c] [by $r] }
}
for {set c -1} {$c <= $BNC} {incr c} { place $BIG [bx $c] $by_bot; place $BIG [bx $c] $by_top }
for {set r 0} {$r < $BNR} {incr r} { place $BIG [bx -1] [by $r]; place $BIG [bx $BNC] [by $r] }

# ring: Metal5 tabs and TopMetal1 straps through every ring unit
set xl [bx -1]; set xr [bx $BNC]
foreach y [list $by_bot $by_top] {
  R m5 $xl [expr {$y - 0.5}] $xr [expr {$y + 0.5}]
  R m6 $xl [expr {$y - 0.82}] $xr [expr {$y + 0.82}]
}
foreach x [list $xl $xr] {
  R m5 [expr {$x - 0.5}] $by_bot [expr {$x + 0.5}] $by_top
  R m6 [expr {$x - 0.82}] $by_bot [expr {$x + 0.82}] $by_top
}

# column straps between units r0..r1 of column c
proc bstrap_m5 {c y0 y1} { set x [bx $c]; R m5 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1 }
proc bstrap_m6 {c y0 y1} { set x [bx $c]; R m6 [expr {$x - 0.82}] $y0 [expr {$x + 0.82}] $y1 }
# top-plate exit on TopMetal2: TopVia2 in the gap above (dir 1) or below (dir -1) the end unit at row r
proc bexit_m7 {c r dir yend} {
  global B_M6
  set x [bx $c]; set y [by $r]
  if {$dir > 0} {
    R m6 [expr {$x - 0.95}] [expr {$y + $B_M6 - 0.1}] [expr {$x + 0.95}] [expr {$y + $B_M6 + 2.05}]
    V via6 $x [expr {$y + $B_M6 + 1.1}] 1.9
    R m7 [expr {$x - 1.0}] [expr {$y + $B_M6 + 0.1}] [expr {$x + 1.0}] $yend
  } else {
    R m6 [expr {$x - 0.95}] [expr {$y - $B_M6 - 2.05}] [expr {$x + 0.95}] [expr {$y - $B_M6 + 0.1}]
    V via6 $x [expr {$y - $B_M6 - 1.1}] 1.9
    R m7 [expr {$x - 1.0}] $yend [expr {$x + 1.0}] [expr {$y - $B_M6 - 0.1}]
  }
}
# bottom-plate exit on Metal4: Via4 0.81 um clear of the MIM, in the gap above/below the end unit
proc bexit_m4 {c r dir yend dx} {
  global B_M5 B_MIM
  set x [expr {[bx $c] + $dx}]; set y [by $r]
  if {$dir > 0} {
    set yv [expr {$y + $B_MIM + 0.81 + 0.15}]
    R m5 [expr {$x - 0.5}] [expr {$y + $B_M5 - 0.2}] [expr {$x + 0.5}] [expr {$yv + 0.25}]
    R m4 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] $yend
  } else {
    set yv [expr {$y - $B_MIM - 0.81 - 0.15}]
    R m5 [expr {$x - 0.5}] [expr {$yv - 0.25}] [expr {$x + 0.5}] [expr {$y - $B_M5 + 0.2}]
    R m4 [expr {$x - 0.2}] $yend [expr {$x + 0.2}] [expr {$yv + 0.2}]
  }
  V via4 $x $yv 0.3
}

# bus rows above and below the big array
set y_inp [expr {$by_top + 6.0}];  set y_xn [expr {$by_top + 10.0}]        ;# INP (Metal3, 1.0 tall), XN (TopMetal2, 3.0 tall) above
set y_inn -16.5; set y_xp -20.5        ;# INN and XP below, the mirror image
set yb_top [by [expr {$BNR - 1}]]
set ylast [expr {$BNR - 1}]
set c 0
foreach k $bcols {
  switch $k {
    P {
      bstrap_m5 $c 0 $yb_top; bstrap_m6 $c 0 $yb_top
      bexit_m7 $c 0 -1 [expr {$y_xp - 1.5}]
      bexit_m4 $c $ylast 1 [expr {$y_inp + 0.5}] 0
      V via3 [bx $c] $y_inp 0.3
    }
    N {
      bstrap_m5 $c 0 $yb_top; bstrap_m6 $c 0 $yb_top
      bexit_m7 $c $ylast 1 [expr {$y_xn + 1.5}]
      bexit_m4 $c 0 -1 [expr {$y_inn - 0.5}] 0
      V via3 [bx $c] $y_inn 0.3
    }
    Q {
      # C2p: rows 3..5 (XP top, VREF bottom), out downward past the dummies of rows 0..2; rows 0..2
      # and 6..9 dummies tied into the rings. Metal5 all VREF, into the top ring.
      bstrap_m5 $c 0 $by_top
      bstrap_m6 $c $by_bot [by 2]
      bstrap_m6 $c [by 3] [by 5]
      bexit_m7 $c 3 -1 [expr {$y_xp - 1.5}]
      bstrap_m6 $c [by 6] $by_top
    }
    M {
      # C2n: rows 4..6 (XN top, TAP bottom), out upward past the dummies of rows 7..9; rows 0..3 and
      # 7..9 dummies tied into the rings.
      bstrap_m5 $c [by 4] [by 6]; bstrap_m6 $c [by 4] [by 6]
      bexit_m7 $c 6 1 [expr {$y_xn + 1.5}]
      set x_c2n [expr {[bx $c] + 2.5}]
      bexit_m4 $c 6 1 [expr {$by_top + 13.9}] 2.5
      bstrap_m5 $c $by_bot [by 3]; bstrap_m6 $c $by_bot [by 3]
      bstrap_m5 $c [by 7] $by_top; bstrap_m6 $c [by 7] $by_top
    }
  }
  incr c
}
# buses (left ends are the ports)
set bxl -24.0
set bxr [expr {[bx [expr {$BNC - 1}]] + 1.0}]
R m3 $bxl [expr {$y_inp - 0.5}] $bxr [expr {$y_inp + 0.5}]
R m3 $bxl [expr {$y_inn - 0.5}] $bxr [expr {$y_inn + 0.5}]
R m7 $bxl [expr {$y_xn - 1.5}] $bxr [expr {$y_xn + 1.5}]
R m7 $bxl [expr {$y_xp - 1.5}] $bxr [expr {$y_xp + 1.5}]
# VREF shields on TopMetal1 under the two TopMetal2 buses, alike
R m6 [expr {$bxl + 2.0}] [expr {$y_xn - 1.9}] [expr {$bxr + 0.5}] [expr {$y_xn + 1.9}]
R m6 [expr {$bxl + 2.0}] [expr {$y_xp - 1.9}] [expr {$bxr + 0.5}] [expr {$y_xp + 1.9}]

# ring corners: TopMetal1 ring to Metal5 ring by TopVia1, and the VREF spine on the left
proc corner_tie {x y dir} {
  # dir -1: to the left of a ring unit at (x, y)
  set xv [expr {$x - 5.6}]
  R m5 [expr {$xv - 0.6}] [expr {$y - 0.5}] $x [expr {$y + 0.5}]
  R m6 [expr {$xv - 0.9}] [expr {$y - 0.82}] $x [expr {$y + 0.82}]
  V via5 $xv $y 0.62
}
corner_tie $xl $by_top -1
corner_tie $xl $by_bot -1
set xsp -19.0                           ;# VREF spine (Metal5) left of the big array
R m5 [expr {$xsp - 0.6}] [expr {$y_xp - 2.5}] [expr {$xsp + 0.6}] [expr {$by_top + 21.0}]
R m5 [expr {$xsp - 0.6}] [expr {$by_top - 0.5}] $xl [expr {$by_top + 0.5}]
R m5 [expr {$xsp - 0.6}] [expr {$by_bot - 0.5}] $xl [expr {$by_bot + 0.5}]
# shields onto the spine
foreach y [list $y_xn $y_xp] {
  R m5 [expr {$xsp - 0.6}] [expr {$y - 0.6}] [expr {$xsp + 2.6}] [expr {$y + 0.6}]
  V via5 [expr {$xsp + 1.5}] $y 0.62
}

# CXN: XN's extra capacitance to VREF (design review R45), two 2 x 2 um units above the XN bus's left
# end, beside the spine. C2p returns to VREF and C2n to TAP, so with XP and XN loaded alike the
# topology leaves a common-mode gain; XN needs C2^2/Ctot (about 14 fF with the drawn TAP) more to VREF
# than XP, counting these units' own fringe and stub. Everything else on XP and XN stays alike. Top
# plates (TopMetal1) joined and taken by TopVia2 onto a TopMetal2 stub down into the XN bus; bottom
# plates (Metal5) on a strap into the spine. The units' MIM stands 2 um clear of the bus's VREF shield
# (MIM.e asks 0.6 um to a TopMetal1 edge).
set yx [expr {$y_xn + 5.0}]
set xxa -14.0; set xxb [expr {$xxa + 3.9}]      ;# the small array's pitch
place $CXNU $xxa $yx; place $CXNU $xxb $yx
# the 2 x 2 um unit's own TopMetal1 is 1.6 um wide, under TM1.a's 1.64 um: one 1.64 um strap covers
# both units' TopMetal1 end to end
R m6 [expr {$xxa - 0.82}] [expr {$yx - 0.82}] [expr {$xxb + 0.82}] [expr {$yx + 0.82}]
R m5 [expr {$xsp - 0.6}] [expr {$yx - 0.5}] $xxb [expr {$yx + 0.5}]
# TopVia2 right of the right unit (as bexit_m7, turned to the side), TopMetal2 down into the bus
R m6 [expr {$xxb + $X_M6 - 0.1}] [expr {$yx - 0.95}] [expr {$xxb + $X_M6 + 2.05}] [expr {$yx + 0.95}]
V via6 [expr {$xxb + $X_M6 + 1.1}] $yx 1.9
R m7 [expr {$xxb + $X_M6 + 0.1}] [expr {$y_xn - 1.5}] [expr {$xxb + $X_M6 + 2.1}] [expr {$yx + 1.0}]

# ======================================================================================================
# Small array (above)
# ======================================================================================================
set SPX 3.9;  set SPY 4.3;  set SNR 12;  set SNC 67
set sxc [expr {16.5 * $BPX}]            ;# centre column over the big array's centre
set SDR 3.0                             ;# extra distance from the small array to its ring
set sy0 [expr {$by_top + 27.5 + $SDR}]
set sy_bot [expr {$by_top + 20.5}]
set sy_top [expr {$sy0 + ($SNR - 1) * $SPY + 4.6 + $SDR}]
proc sx {c} { global sxc SPX; return [expr {$sxc + ($c - 33) * $SPX}] }
proc sy {r} { global sy0 SPY; return [expr {$sy0 + $r * $SPY}] }

# unit kinds: 3 = C3, 4 = C4, b0..b3 = bank bit units
for {set c 0} {$c < $SNC} {incr c} { for {set r 0} {$r < $SNR} {incr r} { set skind($c,$r) 3 } }
# C4: the centre column (rows 1..11) and 12 full columns in symmetric pairs
for {set r 1} {$r < $SNR} {incr r} { set skind(33,$r) 4 }
foreach d {2 7 12 17 22 27} {
  foreach c [list [expr {33 - $d}] [expr {33 + $d}]] {
    for {set r 0} {$r < $SNR} {incr r} { set skind($c,$r) 4 }
  }
}
# bank: bit 3 at distances 4 and 14, bit 2 at 9 (two units each at rows 5, 6), bit 1 at 19 (one
# unit each, rows 5 and 6 crossed), bit 0 at the centre column's foot
foreach d {4 14} { foreach c [list [expr {33 - $d}] [expr {33 + $d}]] { set skind($c,5) b3; set skind($c,6) b3 } }
foreach c {24 42} { set skind($c,5) b2; set skind($c,6) b2 }
set skind(14,5) b1; set skind(52,6) b1
set skind(33,0) b0

for {set c 0} {$c < $SNC} {incr c} { for {set r 0} {$r < $SNR} {incr r} { place $SMALL [sx $c] [sy $r] } }
for {set c -1} {$c <= $SNC} {incr c} {
  set x [sx $c]
  if {$c < 0} { set x [expr {$x - $SDR}] }
  if {$c == $SNC} { set x [expr {$x + $SDR}] }
  place $SMALL $x $sy_bot; place $SMALL $x $sy_top
}
set sxl [expr {[sx -1] - $SDR}]; set sxr [expr {[sx $SNC] + $SDR}]
for {set r 0} {$r < $SNR} {incr r} { place $SMALL $sxl [sy $r]; place $SMALL $sxr [sy $r] }

# ring
foreach y [list $sy_bot $sy_top] {
  R m5 $sxl [expr {$y - 0.5}] $sxr [expr {$y + 0.5}]
  R m6 $sxl [expr {$y - 0.82}] $sxr [expr {$y + 0.82}]
}
foreach x [list $sxl $sxr] {
  R m5 [expr {$x - 0.5}] $sy_bot [expr {$x + 0.5}] $sy_top
  R m6 [expr {$x - 0.82}] $sy_bot [expr {$x + 0.82}] $sy_top
}
# ring corner ties (left), and the VREF spine from the big array
foreach y [list $sy_bot $sy_top] {
  set xv [expr {$sxl - 4.2}]
  R m5 [expr {$xv - 0.6}] [expr {$y - 0.5}] $sxl [expr {$y + 0.5}]
  R m6 [expr {$xv - 0.9}] [expr {$y - 0.82}] $sxl [expr {$y + 0.82}]
  V via5 $xv $y 0.62
}
R m5 [expr {$xsp - 0.6}] [expr {$sy_bot - 0.5}] $sxl [expr {$sy_bot + 0.5}]

# TopMetal1: every column strap (TAP) from the bar to the top row
set bar0 [expr {$sy0 - 4.5}]; set bar1 [expr {$sy0 - 2.5}]
R m6 [expr {[sx 0] - 0.82}] $bar0 [expr {[sx [expr {$SNC - 1}]] + 0.82}] $bar1
for {set c 0} {$c < $SNC} {incr c} {
  set x [sx $c]
  R m6 [expr {$x - 0.82}] [expr {$bar1 - 0.1}] [expr {$x + 0.82}] [sy [expr {$SNR - 1}]]
}
# TAP: TopVia2 on the bar, TopMetal2 down over the ring to the junction with C2n's Metal4 line
set xj $x_c2n
V via6 $xj [expr {($bar0 + $bar1) / 2.0}] 1.9
R m7 [expr {$xj - 1.0}] [expr {$by_top + 16.0}] [expr {$xj + 1.0}] $bar1
# junction: Metal4 -> Via4 -> Metal5 -> TopVia1 -> TopMetal1 -> TopVia2 -> TopMetal2, between the XN
# bus's shield (TopMetal1 to 1.64 um below) and the small array's ring (TopMetal1 1.68 um above)
set yj $by_top
V via4 $xj [expr {$yj + 13.5}] 0.3
R m5 [expr {$xj - 1.0}] [expr {$yj + 13.1}] [expr {$xj + 1.0}] [expr {$yj + 15.1}]
V via5 $xj [expr {$yj + 14.4}] 0.62
R m6 [expr {$xj - 1.1}] [expr {$yj + 13.6}] [expr {$xj + 1.1}] [expr {$yj + 18.0}]
V via6 $xj [expr {$yj + 17.0}] 1.9

# Metal5 per column, from the kind table: runs of one kind joined; C3 runs reach a ring; C4 runs
# and bank runs leave on Metal4 tracks (OUT at +1.0 um, bank at -1.0 um from the column's centre)
set y_out [expr {$sy_top + 3.1}]
foreach k {b0 b1 b2 b3} d {4.3 5.5 6.7 7.9} { set ybus($k) [expr {$sy_top + $d}] }
proc stab {c r0 r1} {
  # Metal5 tab through the gaps between rows r0..r1 (inclusive)
  set x [sx $c]
  R m5 [expr {$x - 1.2}] [sy $r0] [expr {$x + 1.2}] [sy $r1]
}
proc stab_ring {c side} {
  # Metal5 tab from the end unit of a C3 run into the ring row (VREF)
  global sy_bot sy_top SNR
  set x [sx $c]
  if {$side eq "bot"} {
    R m5 [expr {$x - 1.2}] $sy_bot [expr {$x + 1.2}] [sy 0]
  } else {
    R m5 [expr {$x - 1.2}] [sy [expr {$SNR - 1}]] [expr {$x + 1.2}] $sy_top
  }
}
proc svia {c r dx yend} {
  # Via4 in the gap above unit (c, r), Metal4 track up to yend
  global S_MIM S_M5
  set x [expr {[sx $c] + $dx}]; set y [sy $r]
  set yv [expr {$y + $S_MIM + 0.81 + 0.15}]
  R m5 [expr {$x - 0.25}] [expr {$y + $S_M5 - 0.2}] [expr {$x + 0.25}] [expr {$yv + 0.2}]
  V via4 $x $yv 0.3
  R m4 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] $yend
}
set lastr [expr {$SNR - 1}]
for {set c 0} {$c < $SNC} {incr c} {
  # runs of equal kind
  set runs {}
  set r0 0
  for {set r 1} {$r <= $SNR} {incr r} {
    if {$r == $SNR || $skind($c,$r) ne $skind($c,$r0)} {
      lappend runs [list $skind($c,$r0) $r0 [expr {$r - 1}]]
      set r0 $r
    }
  }
  foreach run $runs {
    lassign $run k a b
    if {$b > $a} { stab $c $a $b }
    switch -glob $k {
      3 {
        # into the top ring where the run reaches it; only runs cut off by a bank unit go down,
        # under the TAP bar (whose coupling to VREF counts against k)
        if {$b == $lastr} { stab_ring $c top } elseif {$a == 0} { stab_ring $c bot }
      }
      4 { svia $c $b 1.0 [expr {$y_out + 0.3}]; V via3 [expr {[sx $c] + 1.0}] $y_out 0.3 }
      b* { svia $c $b -1.0 [expr {$ybus($k) + 0.3}]; V via3 [expr {[sx $c] - 1.0}] $ybus($k) 0.3 }
    }
  }
}
# buses above the small array: OUT and the four bit lines (Metal3), wide enough for the switches
R m3 [expr {[sx 6] + 0.85}] [expr {$y_out - 0.3}] [expr {[sx 60] + 1.15}] [expr {$y_out + 0.3}]
set bt(b0) {33}; set bt(b1) {14 52}; set bt(b2) {24 42}; set bt(b3) {19 29 37 47}
foreach k {b0 b1 b2 b3} {
  set x0 98.0; set x1 152.0
  foreach c $bt($k) {
    set x [expr {[sx $c] - 1.0}]
    if {$x - 0.15 < $x0} { set x0 [expr {$x - 0.15}] }
    if {$x + 0.15 > $x1} { set x1 [expr {$x + 0.15}] }
  }
  R m3 $x0 [expr {$ybus($k) - 0.3}] $x1 [expr {$ybus($k) + 0.3}]
}

# ======================================================================================================
# Switches: four bit slices above the buses
# ======================================================================================================
set yN [expr {$sy_top + 13.1}];  set yP [expr {$yN + 6.3}]
foreach t {t_vss t_gtb t_out t_vref t_b t_vdd} d {1.5 2.1 2.7 3.3 3.9 4.5} { set $t [expr {$yN + $d}] }
set tb_gtb [expr {$yN - 2.1}]; set tb_gt [expr {$yN - 1.5}]
set tt_gt [expr {$yP + 1.8}]; set tt_gtb [expr {$yP + 2.4}]
set xend 157.0
proc m2v {x y0 y1} { R m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1 }
proc m3h {y x0 x1} { R m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
proc v2 {x y} { V via2 $x $y 0.2 }
# Pins: the generator's devices carry Metal1 only (no Via1, so its own Metal2 pads sit nowhere near
# each other); each pin gets a Via1 here. NMOS: drain/source Via1 low on the contact strip, Metal2 up to
# the middle tracks; gate Via1 on the lower poly contact, Metal2 down. PMOS: the mirror image.
proc v1 {x y} { V via1 $x $y 0.2 }
proc dsm1 {xd yd h} {
  # widened Metal1 on a drain/source strip of half height h at (xd, yd), 0.05 around the Via1
  R m1 [expr {$xd - 0.15}] [expr {$yd - $h}] [expr {$xd + 0.15}] [expr {$yd + $h}]
}
proc nds {x} { global yN; dsm1 $x $yN 0.18; v1 $x [expr {$yN + 0.02}] }
proc pds {x} { global yP; dsm1 $x $yP 0.43; v1 $x [expr {$yP - 0.30}] }
proc nline {x t} { global yN; nds $x; m2v $x [expr {$yN - 0.125}] [expr {$t + 0.15}]; v2 $x $t }
proc pline {x t} { global yP; pds $x; m2v $x [expr {$t - 0.15}] [expr {$yP - 0.155}]; v2 $x $t }
proc jline {x t} {
  global yN yP
  nds $x; pds $x
  m2v $x [expr {$yN - 0.125}] [expr {$yP - 0.155}]; v2 $x $t
}
proc ngate {x t} {
  global yN
  R m1 [expr {$x - 0.21}] [expr {$yN - 0.58}] [expr {$x + 0.21}] [expr {$yN - 0.36}]
  R m1 [expr {$x - 0.21}] [expr {$yN + 0.36}] [expr {$x + 0.21}] [expr {$yN + 0.58}]
  v1 $x [expr {$yN - 0.47}]
  R m2 [expr {$x - 0.145}] [expr {$t - 0.15}] [expr {$x + 0.145}] [expr {$yN - 0.37}]
  v2 $x $t
}
proc pgate {x t} {
  global yP
  R m1 [expr {$x - 0.21}] [expr {$yP + 0.61}] [expr {$x + 0.21}] [expr {$yP + 0.83}]
  R m1 [expr {$x - 0.21}] [expr {$yP - 0.83}] [expr {$x + 0.21}] [expr {$yP - 0.61}]
  v1 $x [expr {$yP + 0.72}]
  R m2 [expr {$x - 0.145}] [expr {$yP + 0.62}] [expr {$x + 0.145}] [expr {$t + 0.15}]
  v2 $x $t
}

for {set i 0} {$i < 4} {incr i} {
  set xs [expr {100.0 + 12.0 * $i}]
  set x0 [expr {$xs + 2.0}]; set x1 [expr {$xs + 5.0}]; set x2 [expr {$xs + 8.0}]
  # MIN/MIP (inverter, GTB = not GT), MON/MOP (B to OUT at GT = 1), MRN/MRP (B to VREF at GT = 0)
  foreach x [list $x0 $x1 $x2] { place $NMOS $x $yN; place $PMOS $x $yP }
  # inverter
  jline [expr {$x0 - 0.255}] $t_gtb
  nline [expr {$x0 + 0.255}] $t_vss
  pline [expr {$x0 + 0.255}] $t_vdd
  ngate $x0 $tb_gt;  pgate $x0 $tt_gt
  # transmission gate to OUT: NMOS gate GT, PMOS gate GTB
  jline [expr {$x1 - 0.255}] $t_out
  jline [expr {$x1 + 0.255}] $t_b
  ngate $x1 $tb_gt;  pgate $x1 $tt_gtb
  # transmission gate to VREF: NMOS gate GTB, PMOS gate GT
  jline [expr {$x2 - 0.255}] $t_vref
  jline [expr {$x2 + 0.255}] $t_b
  ngate $x2 $tb_gtb; pgate $x2 $tt_gt
  # slice tracks
  m3h $tb_gt  [expr {$xs + 0.85}] [expr {$xs + 5.15}]
  m3h $tb_gtb [expr {$xs + 0.25}] [expr {$xs + 8.15}]
  m3h $tt_gt  [expr {$xs + 0.85}] [expr {$xs + 8.15}]
  m3h $tt_gtb [expr {$xs + 0.25}] [expr {$xs + 5.15}]
  m3h $t_gtb  [expr {$xs + 0.25}] [expr {$xs + 1.9}]
  m3h $t_b    [expr {$xs + 4.6}]  [expr {$xs + 10.15}]
  # GT and GTB connectors at the slice's left edge
  m2v [expr {$xs + 1.0}] [expr {$tb_gt - 0.15}] [expr {$tt_gt + 0.15}]
  v2 [expr {$xs + 1.0}] $tb_gt; v2 [expr {$xs + 1.0}] $tt_gt
  m2v [expr {$xs + 0.4}] [expr {$tb_gtb - 0.15}] [expr {$tt_gtb + 0.15}]
  v2 [expr {$xs + 0.4}] $tb_gtb; v2 [expr {$xs + 0.4}] $t_gtb; v2 [expr {$xs + 0.4}] $tt_gtb
  # bit line from the bus below
  set xb [expr {$xs + 10.0}]
  m2v $xb [expr {$ybus(b$i) - 0.15}] [expr {$t_b + 0.15}]
  v2 $xb $ybus(b$i); v2 $xb $t_b
  # guard rings chained: NMOS rings (VSS), PMOS rings (VDD)
  foreach xa [list $x0 $x1 $x2] {
    set xn [expr {$xa + 3.0}]
    if {$xa == $x2} { set xn [expr {$xs + 14.0}] }
    if {$i == 3 && $xa == $x2} { set xn [expr {$xend + 0.3 + 0.7}] }
    R m1 [expr {$xa + 0.7}] [expr {$yN - 0.15}] [expr {$xn - 0.7}] [expr {$yN + 0.15}]
    R m1 [expr {$xa + 0.7}] [expr {$yP - 0.15}] [expr {$xn - 0.7}] [expr {$yP + 0.15}]
  }
  L GT$i m3 [expr {$xs + 4.0}] $tt_gt
}
# shared tracks
m3h $t_vss  101.5 [expr {$xend + 0.3}]
m3h $t_out  101.5 151.3
m3h $t_vref 101.5 160.3
m3h $t_vdd  101.5 [expr {$xend + 0.3}]
# wells: one n-well under the PMOS row, one p-well marker under the NMOS row
R nwell 100.775 [expr {$yP - 1.55}] 145.225 [expr {$yP + 1.55}]
# VSS and VDD: ring chains to their tracks
V via1 $xend $yN 0.2;  m2v $xend [expr {$yN - 0.15}] [expr {$t_vss + 0.15}]; v2 $xend $t_vss
V via1 $xend $yP 0.2;  m2v $xend [expr {$t_vdd - 0.15}] [expr {$yP + 0.15}]; v2 $xend $t_vdd
# OUT: bus to track
m2v 151.0 [expr {$y_out - 0.15}] [expr {$t_out + 0.15}]; v2 151.0 $y_out; v2 151.0 $t_out
# VREF: Metal5 from the small array's top ring up to the switches' track
R m5 159.5 $sy_top 160.5 [expr {$t_vref - 1.0}]
V via4 160.0 [expr {$t_vref - 1.3}] 0.3
R m4 159.7 [expr {$t_vref - 1.6}] 160.3 [expr {$t_vref + 0.3}]
V via3 160.0 $t_vref 0.3

# ======================================================================================================
# Ports (schematic order)
# ======================================================================================================
proc port_label {name layer x y} {
  L $name $layer $x $y
  box values [g $x]um [g $y]um [g $x]um [g $y]um
  select area label
  port make
  select clear
}
port_label INP  m3 [expr {$bxl + 0.5}] $y_inp
port_label INN  m3 [expr {$bxl + 0.5}] $y_inn
port_label XP   m7 [expr {$bxl + 1.0}] $y_xp
port_label XN   m7 [expr {$bxl + 1.0}] $y_xn
port_label TAP  m7 $xj [expr {$by_top + 21.5}]
port_label OUT  m3 200.0 $y_out
port_label VREF m5 $xsp 50.0
for {set i 0} {$i < 4} {incr i} {
  set xs [expr {100.0 + 12.0 * $i}]
  select clear
  box values [g [expr {$xs + 4.0}]]um [g $tt_gt]um [g [expr {$xs + 4.0}]]um [g $tt_gt]um
  select area label
  port make
  select clear
}
port_label VDD  m3 [expr {$xend + 0.1}] $t_vdd
port_label VSS  m3 [expr {$xend + 0.1}] $t_vss

select top cell
gds write caparray
quit -noprompt
