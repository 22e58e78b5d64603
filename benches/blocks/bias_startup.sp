* bias_startup: start-up of the bias cell after a supply ramp from 0 to {vdd} in {tramp} (1e-6, 1e-3)
* Code 8 (BT3 tied to the ramping supply); IB loaded like the OTA's: a diode-connected LV PMOS
* 4/4 um to VDD through a 0 V source that reads IB. R is read from a separate rppd of the core
* resistor's size (w 0.5 um, l 216.5 um, b 0) with 50 mV across from a steady supply.
* Prediction (R16): IB_pred = M x factor(8) x n UT ln(K) / R, n = 1.551 (fitted at tt), K = 4,
*   M = 55.4/28, factor(8) = 28.5/27.7.
* t_start_us: from VDD reaching 90% of {vdd} to IB entering +-10% of IB_pred for good (last exit).
* inject_pct: injector (XMINJ) current over IB at the end; ib_ratio: IB over IB_pred at the end.
.include benches/include/one_thread.ctl
.param tramp=1e-6
.param tstop={tramp+300e-6}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddr vddr 0 {vdd}
but ut 0 v=8.617333e-5*(temper+273.15)
xrref vddr rrn 0 rppd w=0.5e-6 l=216.5e-6 b=0 m=1
vrr rrn 0 {vdd-0.05}
xdut vdd 0 0 0 0 vdd ib bias
vm ibn ib 0
xl ibn ibn vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
.option method=gear reltol=1e-4
.tran 20n {tstop}
.control
save v(vdd) v(ut) i(vm) i(vrr) @n.xdut.xminj.nsg13_hv_nmos[ids]
run
let ut = v(ut)
let r = 0.05/i(vrr)
let pred = (55.4/28)*(28.5/27.7)*1.551*ut*ln(4)/r
let er = abs(i(vm)/pred - 1)
let vfin = v(vdd)[length(v(vdd))-1]
meas tran t90 when v(vdd)=$&vfin*0.9 cross=1
* last sample outside +-10% (ngspice's meas does not see let vectors): max index of the bad ones
let n = length(er)-1
let idx = vector(length(er))
let bad = er gt 0.1
let ilast = vecmax(bad*idx)
* never inside at the end: i1 stays at the last sample and tin is 1 s (t_start_us about 1e6)
let i1 = ilast + 1
let tin = 1
if i1 <= n
  let tin = time[i1]
else
  let i1 = n
end
* IB may settle before VDD reaches 90% (slow ramps): then t_start_us is 0 and vdd_in says where it settled
let t_start_us = 1e6*(tin - t90)
if t_start_us < 0
  let t_start_us = 0
end
let vdd_in = v(vdd)[i1]
let ib_ratio = i(vm)[n]/pred[n]
let inject_pct = 100*@n.xdut.xminj.nsg13_hv_nmos[ids][n]/i(vm)[n]
let ib_ua = 1e6*i(vm)[n]
echo "t_start_us = $&t_start_us"
echo "vdd_in = $&vdd_in"
echo "ib_ua = $&ib_ua"
echo "ib_ratio = $&ib_ratio"
echo "inject_pct = $&inject_pct"
.endc
.end
