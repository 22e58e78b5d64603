pseudores_dc: conductance of the pseudo-resistor cell against VCTRL and common mode
* The cell alone: 10 mV across it (A = Vc + 5 mV, B = Vc - 5 mV), G = mean of the currents into A and
* out of B over 10 mV. Both ends moved together over Vc = 0.3 V +- 0.15 V at VCTRL = VDD/2 (g_cm_ratio);
* at Vc = 0.3 V: G at VCTRL 0 (g_max_ns, the high end) and VDD (g_min_ns), VDD/2 (g_mid_ps), a table
* of G against VCTRL, the VCTRL for 1.9 pS (fL 1 Hz) and 19 pS (fL 10 Hz), and the supply current.
* gmin 1e-18: ngspice's default 1e-12 S across every junction of the isolbox puts pA on M, 1000x the
* reverse leak (doc/notes/pseudores-gmin-on-isolbox.md). nodeset: the floating-well loop has a false
* operating point with M at -6 V (doc/notes/pseudores-false-operating-point.md).
.option gmin=1e-18
.param vcc=0.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl vctrl 0 {vdd/2}
Vcm vc 0 {vcc}
Va a vc 0.005
Vb b vc -0.005
Xdut a b vctrl vdd vss pseudores
.nodeset v(xdut.m)=0.3 v(xdut.g)=0.6 v(xdut.n1)=1.0 v(xdut.r)=0.7
.control
* common-mode sweep at VCTRL = VDD/2
dc Vcm 0.15 0.45 0.01
let gcm = (i(vb) - i(va))/2/0.01
let gmx = vecmax(gcm)
let gmn = vecmin(gcm)
let r = gmx/gmn
echo "g_cm_ratio = $&r"
let moff = vecmax(abs(v(xdut.m) - v(vc)))*1e3
echo "m_offset_mv = $&moff" 
* VCTRL sweep at Vc = 0.3 V, 0 to VDD
let vd = v(vdd)[0]
dc Vctl 0 $&vd 0.05
let gc = (i(vb) - i(va))/2/0.01
let idd = -i(vdd)
let gmax = gc[0]*1e9
let gmin = gc[length(gc)-1]*1e9
let imax = vecmax(idd)*1e9
echo "g_max_ns = $&gmax"
echo "g_min_ns = $&gmin"
echo "idd_na = $&imax"
meas dc vctrl_1hz when gc=1.9e-12 fall=1
meas dc vctrl_10hz when gc=19e-12 fall=1
let k = 0
while k < length(gc)
  let vv = v(vctrl)[k]
  let gg = gc[k]*1e12
  let mm = (v(xdut.m)[k] - 0.3)*1e3
  echo "table vctrl $&vv g_ps $&gg m_off_mv $&mm"
  let k = k + 2
end
op
let gm = (i(vb) - i(va))/2/0.01*1e12
echo "g_mid_ps = $&gm"
.endc
.end
