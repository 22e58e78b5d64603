pseudores_dc: the pseudo-resistor cell alone: conductance, control range, held control, offset under signal
* Conductance G at 10 mV across the cell (A = Vc + 5 mV, B = Vc - 5 mV): mean of the currents into A
* and out of B over 10 mV. At the corner's own supply and temperature:
* - VCTRL swept 0..VDD at Vc = 0.3 V: g_max_ns (VCTRL = 0), g_min_ns (VCTRL = VDD), a table, the
*   VCTRL for 1.9 pS (fL 1 Hz in the channel) and 19 pS (fL 10 Hz), the supply current at 19 pS and
*   at VCTRL = 0; ring_minus_m_floor_mv, the isolbox's ring against M at VCTRL = VDD (no row);
* - g_cm_ratio: both ends moved together over Vc = 0.3 V +- 0.15 V at the VCTRL for 19 pS;
* - offset_rf2_mv, offset_rf1_mv (design review R19, R31): each end driven at 1 kHz in phase with the
*   channel's own amplitude (RF2: A = OUTS at alpha x 0.25 V, alpha = 0.86, B = TAP at 0.05 V; RF1:
*   A = TAP at 0.05 V, B = XN at 0), at the VCTRL for 19 pS; the DC offset of A over B at which the
*   mean current into A is zero, in periodic steady state: 40 ms transients (the middle node's own
*   time constant is about 4 ms at 19 pS), mean over the last 5 periods, the offset found by secant
*   from 0 and 10 mV and one more run (offset_rf*_residual_fa: the mean current at that third run).
* - g_held_ratio (R20): VCTRL chosen for 19 pS at 27 C and 1.2 V (the corner's process), then G at
*   1.08 / 1.32 V and 0 / 70 C: the largest over the smallest.
* - Fast settle (FS high, design review R37, R44): g_fs_vdd_ns, g_fs_ctrl0_ns, g_fs_10hz_ns at VCTRL =
*   VDD, 0 and the 10 Hz point, and g_fs_ns, the smallest of the three (the row's figure): in FS, PB
*   bypasses PO, so at VCTRL = 0 PO conducts beside it and the cell conducts 2% more than at VCTRL =
*   VDD (ss_cold), the smallest; for information the current with 50 mV across in FS
*   (i_fs_50mv_pa), the supply current in FS (idd_fs_na), and the charge that the release of FS (a
*   10 us edge, VCTRL at the 10 Hz point) leaves on each end (q_release_a_fc, q_release_b_fc): the
*   current into each end integrated from before the edge until the middle node has relaxed (25 ms,
*   about five of its time constants at 19 pS). The ends are held by the bench's sources at Vc, not by
*   12 pF: a series element between a source and an end leaves the fA currents of the other rows to
*   the last digits of the node voltages (a 1 Ohm resistor moved offset_rf2 from 6.3 to 6.8 mV at
*   ss_cold), and 12 pF would move an end by about 1 mV, which changes nothing in the cell.
* Every row but g_fs is taken with FS low.
* Every MIM unit's series resistor at 1 kOhm (build/mim_r1_pseudores.ngs from `make netlists`, sourced
* after every reset; design review R18): at 55 mOhm the four end units hang 18 S each on A and B, and
* the fA currents read through Va and Vb carried rounding errors of about 1 fA (g_min at ff_hot read
* 0.80 to 0.93 pS with the same node voltages; doc/notes/pseudores-fast-settle.md).
* gmin 1e-18: ngspice's default 1e-12 S across every junction of the isolbox puts pA on M, 1000x the
* reverse leak (doc/notes/pseudores-gmin-on-isolbox.md). Node sets: the floating-well loop has a false
* operating point (doc/notes/pseudores-false-operating-point.md); M and RING at Vc, G 0.35 V above.
.include benches/include/one_thread.ctl
.option gmin=1e-18 method=gear
.param vcc=0.3 off=0 aa=0.215 ab=0.05 vsig=0 dv=0.01 fsv=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl vctrl 0 {vdd/2}
Vcm vc 0 {vcc}
* FS at fsv x VDD (0: low); the release run gives it a falling edge by alter. A pwl written here
* would put its breakpoints into the offset runs' time steps and move their mean currents: offset_rf2
* read 6.70 against 6.30 mV at ss_cold with one.
Vfs fs 0 dc {fsv*vdd}
* DC ends, dv across (10 mV; 50 mV for i_fs_50mv_pa, 0 in the release run), for the conductance
* (vsig = 0) or driven ends for the offset runs (vsig = 1)
Va a vc dc {dv/2*(1-vsig)+off*vsig} sin({dv/2*(1-vsig)+off*vsig} {aa*vsig} 1k)
Vb b vc dc {-dv/2*(1-vsig)} sin({-dv/2*(1-vsig)} {ab*vsig} 1k)
Xdut a b vctrl fs vdd vss pseudores
* The run's temperature (C) as a node voltage, to restore the corner's own after the held-VCTRL runs
BTC tc 0 v = temper
.nodeset v(xdut.m)=0.3 v(xdut.g)=0.65 v(xdut.ring)=0.3
.control
setcs mimcell = "$ROOT/build/mim_r1_pseudores.ngs"
source $mimcell
op
let t_corner = v(tc)
let v_corner = v(vdd)
* VCTRL sweep at Vc = 0.3 V, 0 to VDD
let vd = v(vdd)
set vdds = "$&vd"
dc Vctl 0 $&vd 0.005
let gc = (i(vb) - i(va))/2/0.01
let idd = -i(vdd)
let gmax = gc[0]*1e9
let gmin = gc[length(gc)-1]*1e9
let idd_top = idd[0]*1e9
echo "g_max_ns = $&gmax"
echo "g_min_ns = $&gmin"
* The isolbox's ring against M at the floor (VCTRL = VDD), judged by no row: what is left across the
* p-well junction (cells/pseudores.sch, MW and MXW)
let ringoff = (v(xdut.ring)[length(gc)-1] - v(xdut.m)[length(gc)-1])*1e3
echo "ring_minus_m_floor_mv = $&ringoff"
echo "idd_max_na = $&idd_top"
meas dc vctrl_1hz when gc=1.9e-12 fall=1
meas dc vctrl_10hz when gc=19e-12 fall=1
set vc10 = "$&vctrl_10hz"
let k = 0
while k < length(gc)
  let vv = v(vctrl)[k]
  let gg = gc[k]*1e12
  let mm = (v(xdut.m)[k] - 0.3)*1e3
  let gm = v(xdut.g)[k] - v(xdut.m)[k]
  let rm = (v(xdut.ring)[k] - v(xdut.m)[k])*1e3
  echo "table vctrl $&vv g_ps $&gg m_off_mv $&mm g_minus_m_v $&gm ring_minus_m_mv $&rm"
  let k = k + 20
end
* supply current at 19 pS
alter Vctl dc = $vc10
op
let idd19 = -i(vdd)*1e9
echo "idd_na = $&idd19"
* common mode at held VCTRL (19 pS)
dc Vcm 0.15 0.45 0.01
let gcm = (i(vb) - i(va))/2/0.01
let gmx = vecmax(gcm)
let gmn = vecmin(gcm)
let r = gmx/gmn
echo "g_cm_ratio = $&r"
let moff = vecmax(abs(v(xdut.m) - v(vc)))*1e3
echo "m_offset_mv = $&moff"
* offsets under signal (periodic steady state), RF2's case then RF1's case
alterparam vsig = 1
foreach cas 2 1
  if $cas = 2
    alterparam aa = 0.215
    alterparam ab = 0.05
  else
    alterparam aa = 0.05
    alterparam ab = 0
  end
  alterparam off = 0
  reset
  source $mimcell
  alter Vctl dc = $vc10
  tran 2u 40m 0 2u
  meas tran ia_off0 avg i(va) from=35m to=40m
  set si1 = "$&ia_off0"
  alterparam off = 0.01
  reset
  source $mimcell
  alter Vctl dc = $vc10
  tran 2u 40m 0 2u
  meas tran ia_off10 avg i(va) from=35m to=40m
  set si2 = "$&ia_off10"
  let o3 = 0.01 - ($si2)*0.01/(($si2) - ($si1))
  set so3 = "$&o3"
  alterparam off = $so3
  reset
  source $mimcell
  alter Vctl dc = $vc10
  tran 2u 40m 0 2u
  meas tran ia_offsec avg i(va) from=35m to=40m
* secant from the run at o3 and the nearer of the first two
  let o3 = $so3
  let i1 = $si1
  let i2 = $si2
  let i3 = ia_offsec
  if abs(o3) < abs(o3 - 0.01)
    let o4 = o3 - i3*(o3 - 0)/(i3 - i1)
  else
    let o4 = o3 - i3*(o3 - 0.01)/(i3 - i2)
  end
  let omv = abs(o4)*1e3
  let osg = o4*1e3
  let ires = i3*1e15
  if $cas = 2
    echo "offset_rf2_mv = $&omv"
    echo "offset_rf2_signed_mv = $&osg"
    echo "offset_rf2_residual_fa = $&ires"
  else
    echo "offset_rf1_mv = $&omv"
    echo "offset_rf1_signed_mv = $&osg"
    echo "offset_rf1_residual_fa = $&ires"
  end
end
alterparam vsig = 0
alterparam off = 0
* fast settle: FS high, 10 mV across, at VCTRL = VDD, 0 and the 10 Hz point
alterparam fsv = 1
reset
source $mimcell
alter Vctl dc = $vdds
op
let gfs = (i(vb) - i(va))/2/0.01*1e9
let iddfs = -i(vdd)*1e9
let gmfs = v(xdut.g) - v(xdut.m)
echo "g_fs_vdd_ns = $&gfs"
set sgfs = "$&gfs"
echo "idd_fs_na = $&iddfs"
echo "g_minus_m_fs_v = $&gmfs"
alter Vctl dc = 0
op
let gfs0 = (i(vb) - i(va))/2/0.01*1e9
echo "g_fs_ctrl0_ns = $&gfs0"
set sgfs0 = "$&gfs0"
alter Vctl dc = $vc10
op
let gfs10 = (i(vb) - i(va))/2/0.01*1e9
echo "g_fs_10hz_ns = $&gfs10"
let gfsmin = $sgfs
if $sgfs0 < gfsmin
  let gfsmin = $sgfs0
end
if gfs10 < gfsmin
  let gfsmin = gfs10
end
echo "g_fs_ns = $&gfsmin"
* 50 mV across in FS, VCTRL = VDD: the current that the cell passes (the weak-inversion channel
* saturates over a few UT)
alterparam dv = 0.05
reset
source $mimcell
alter Vctl dc = $vdds
op
let ifs = (i(vb) - i(va))/2*1e12
echo "i_fs_50mv_pa = $&ifs"
* release of FS at 1 ms (10 us edge), VCTRL at the 10 Hz point, both ends at Vc: the charge that the
* cell delivers to each end (i(va), the current from A into its source) from 0.9 ms to 25 ms
alterparam dv = 0
reset
source $mimcell
alter Vctl dc = $vc10
alter @vfs[pwl] = [ 0 $vdds 1m $vdds 1.01m 0 ]
tran 2u 25m 0 20u
meas tran qa_c integ i(va) from=0.9m to=25m
meas tran qb_c integ i(vb) from=0.9m to=25m
meas tran qa_2ms integ i(va) from=0.9m to=3m
let qa = qa_c*1e15
let qb = qb_c*1e15
let qa2 = qa_2ms*1e15
echo "q_release_a_fc = $&qa"
echo "q_release_b_fc = $&qb"
echo "q_release_a_2ms_fc = $&qa2"
let nt = length(v(xdut.g)) - 1
let gmrel = v(xdut.g)[nt] - v(xdut.m)[nt]
let mrel = (v(xdut.m)[nt] - v(vc)[nt])*1e3
echo "g_minus_m_released_v = $&gmrel"
echo "m_released_mv = $&mrel"
alterparam fsv = 0
alterparam dv = 0.01
* held VCTRL (R20): chosen for 19 pS at 27 C and 1.2 V, then supply and temperature moved
alterparam vdd = 1.2
reset
source $mimcell
option temp = 27
dc Vctl 0 1.2 0.002
let gh = (i(vb) - i(va))/2/0.01
meas dc vctrl_held when gh=19e-12 fall=1
set vch = "$&vctrl_held"
set ghmax = 0
set ghmin = 1
foreach tk 0 70
  foreach vv 1.08 1.32
    alterparam vdd = $vv
    reset
    source $mimcell
    option temp = $tk
    alter Vctl dc = $vch
    op
    let g = (i(vb) - i(va))/2/0.01
    let gps = g*1e12
    echo "held vctrl $vch temp $tk vdd $vv g_ps $&gps"
    if g > $ghmax
      set ghmax = "$&g"
    end
    if g < $ghmin
      set ghmin = "$&g"
    end
  end
end
let ghr = $ghmax/$ghmin
echo "g_held_ratio = $&ghr"
.endc
.end
