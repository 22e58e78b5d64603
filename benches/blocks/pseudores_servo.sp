pseudores_servo: the pseudo-resistor's replica servo, its loop gain and phase margin (design review R38)
* The cell alone, both ends at Vc = 0.3 V, the corner's supply; VCTRL at ctrl x VDD, FS at fs x VDD.
* The servo's loop (D -> MX -> E -> PFR -> GR -> MR -> D, CD the dominant pole at D) is broken at its
* summing node D by a zero-valued probe, Tian's method in Middlebrook's double-injection form, as
* benches/stability.sp does for the channel. The cell is a leaf, so the probe sits in a generated
* copy of the very netlist simulated: build/netlists/pseudores_loop.spice (benches/include/
* servo_loop.awk, `make netlists`), where every gate on D (MX's) is moved to DX and D, DX are ports.
* VPRB (0 V) lies between D (the loop's return: MR's drain and CD) and DX (the forward side, MX's
* gate); IPRB (0 A) injects at DX.
*   run 1 (voltage injection): Tv = -v(d)/v(dx)
*   run 2 (current injection, 1 A into dx): Ti = -i(vprb)/(1 + i(vprb))
*   T = (Tv Ti - 1)/(Tv + Ti + 2); servo_pm_deg = 180 + phase(T) at the last fall of |T| through 1,
*   the phase wrapped into (-360, 0] deg; servo_fc_hz that crossing; servo_t0_db |T| at 1 mHz,
*   servo_tmax_db its largest; servo_d_v, servo_e_v, servo_g_minus_m_v the operating point.
* gmin 1e-18 and the node sets: as the pseudores bench (doc/notes/pseudores-gmin-on-isolbox.md).
.include benches/include/one_thread.ctl
.include build/netlists/pseudores_loop.spice
.option gmin=1e-18 method=gear
.param ctrl=0 fs=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl vctrl 0 {ctrl*vdd}
Vfs fs 0 {fs*vdd}
Vcm vc 0 0.3
Xdut vc vc vctrl fs vdd vss d dx pseudores_loop
VPRB d dx dc 0 ac 1
IPRB 0 dx dc 0 ac 0
.nodeset v(xdut.m)=0.3 v(xdut.g)=0.65 v(xdut.ring)=0.3
.control
op
let gm_v = v(xdut.g) - v(xdut.m)
echo "servo_d_v = $&v(d)"
echo "servo_e_v = $&v(xdut.e)"
echo "servo_g_minus_m_v = $&gm_v"
ac dec 20 1m 1g
let tv = -v(d)/v(dx)
set tvplot = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 1m 1g
let ti = -i(vprb)/(1 + i(vprb))
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let t0 = db(tmag[0])
echo "servo_t0_db = $&t0"
let tmax = db(vecmax(tmag))
echo "servo_tmax_db = $&tmax"
* At the top end of VCTRL the limiter PLIM holds D and the loop gain at ff_hot is near 1 (0.9 dB at
* 1 mHz): where |T| stays under 1 at every frequency the loop cannot ring (Nyquist, the open loop
* being stable), and the bench prints servo_fc_hz = 0 and servo_pm_deg = 180 with a line that says so.
if vecmax(tmag) < 1
  echo "servo: |T| under 1 at every frequency (servo_tmax_db above): no crossing"
  echo "servo_fc_hz = 0"
  echo "servo_pm_deg = 180"
else
  meas ac servo_fc_hz when tmag=1 cross=last
  meas ac ph_c find tph at=$&servo_fc_hz
  let ph_w = ph_c + 360*floor(-ph_c/360)
  let servo_pm_deg = 180 + ph_w
  echo "servo_pm_deg = $&servo_pm_deg"
end
.endc
.end
