* stability: the channel's loop gain by a zero-valued probe in the loop, Tian's method in
* Middlebrook's double-injection form (specification, stability row; design review R4).
* The loop is broken at the OTA's inverting input: VPRB (0 V) lies between the feedback network's node
* XN (the loop's return, driver side) and the OTA's pin XNO (forward side); IPRB (0 A) injects there.
* Every loop of the channel, the capacitive one and the pseudo-resistors' DC one, passes this pin.
*   run 1 (voltage injection): Tv = -v(xn)/v(xno)
*   run 2 (current injection, 1 A into xno): Ti = -i(vprb)/(1 + i(vprb))
*   T = (Tv Ti - 1)/(Tv + Ti + 2); pm_deg = 180 + phase(T) at the last fall of |T| through 1.
* At params gcode, bcode, ctrl (the locked row runs all eight ends). Prints ib_ratio, pm_deg, fc_hz.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
VSP sp 0 dc {vref}
VSN sn 0 dc {vref}
* The core sits one level down, as in neuramp, so that inner nodes keep the other benches' names.
.subckt loopdut vdd vss inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out xno xn
xc vdd vss inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out xno xn neuramp_core
.ends loopdut
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out xno xn loopdut
VPRB xn xno dc 0 ac 1
IPRB 0 xno dc 0 ac 0
.nodeset v(xn)={vcm} v(xno)={vcm}
.option method=gear reltol=1e-4
.include benches/include/op_check.ctl
.control
ac dec 20 1 10meg
let tv = -v(xn)/v(xno)
set tvplot = $curplot
alter vprb acmag=0
alter iprb acmag=1
ac dec 20 1 10meg
let ti = -i(vprb)/(1 + i(vprb))
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc_hz when tmag=1 cross=last
meas ac ph_c find tph at=$&fc_hz
* The continuous phase starts at 1 Hz: at the pin's fast end (fL near 500 Hz) it may carry whole turns
* (it read 442 deg at ctrl = 0 with the extracted core). The phase at the crossing, wrapped into
* (-360, 0] deg, gives the margin in (-180, 180] deg, so a wrapped turn can no longer pass a loop.
let ph_w = ph_c + 360*floor(-ph_c/360)
let pm_deg = 180 + ph_w
echo "pm_deg = $&pm_deg"
source $root/benches/include/op_final.ngs
.endc
.end
