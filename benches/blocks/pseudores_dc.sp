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
* gmin 1e-18: ngspice's default 1e-12 S across every junction of the isolbox puts pA on M, 1000x the
* reverse leak (doc/notes/pseudores-gmin-on-isolbox.md). Node sets: the floating-well loop has a false
* operating point (doc/notes/pseudores-false-operating-point.md); M and RING at Vc, G 0.35 V above.
.option gmin=1e-18 method=gear
.param vcc=0.3 off=0 aa=0.215 ab=0.05 vsig=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl vctrl 0 {vdd/2}
Vcm vc 0 {vcc}
* DC ends for the conductance (vsig = 0) or driven ends for the offset runs (vsig = 1)
Va a vc dc {0.005*(1-vsig)+off*vsig} sin({0.005*(1-vsig)+off*vsig} {aa*vsig} 1k)
Vb b vc dc {-0.005*(1-vsig)} sin({-0.005*(1-vsig)} {ab*vsig} 1k)
Xdut a b vctrl vdd vss pseudores
* The run's temperature (C) as a node voltage, to restore the corner's own after the held-VCTRL runs
BTC tc 0 v = temper
.nodeset v(xdut.m)=0.3 v(xdut.g)=0.65 v(xdut.ring)=0.3
.control
op
let t_corner = v(tc)
let v_corner = v(vdd)
* VCTRL sweep at Vc = 0.3 V, 0 to VDD
let vd = v(vdd)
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
  alter Vctl dc = $vc10
  tran 2u 40m 0 2u
  meas tran ia_off0 avg i(va) from=35m to=40m
  set si1 = "$&ia_off0"
  alterparam off = 0.01
  reset
  alter Vctl dc = $vc10
  tran 2u 40m 0 2u
  meas tran ia_off10 avg i(va) from=35m to=40m
  set si2 = "$&ia_off10"
  let o3 = 0.01 - ($si2)*0.01/(($si2) - ($si1))
  set so3 = "$&o3"
  alterparam off = $so3
  reset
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
* held VCTRL (R20): chosen for 19 pS at 27 C and 1.2 V, then supply and temperature moved
alterparam vdd = 1.2
reset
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
