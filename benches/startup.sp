* startup: the bias starts after a supply ramp of {tramp} from 0 V (the locked row runs 1 us and 1 ms)
* and its start-up injector lets go (specification, start-up row; design review R8, R16).
* t_start_us: from VDD at 90% to IB within 10% of its prediction at this corner, for good (the last
* time the error falls through 10%; 0 if it never leaves the band after VDD reaches 90%). With IB
* outside the band at the record's end the bias has not started: no time is printed.
* ib_ratio (IB over its prediction) and inject_pct (injector's current over IB) at the record's end,
* 400 us after the ramp.
* ring_fwd_max_mv (judged by no row): the largest forward bias of any pseudores cell's p-well (M) over
* its isolbox ring (RING) in the record. At power-up OUTS and TAP kick M up through the cell's
* capacitors faster than the follower MF lifts G, so RING = G - VSG(MW) sits below M for some us
* (cells/pseudores.sch; doc/notes/out-dc-rest-ff-hot.md, "Power-up"). The kit's isolbox model is
* made for reverse bias: a ring sink drawn from D let this reach about 0.35 V, where the record
* stopped on a time step too small at M.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
.param vdd0=0
VSP sp 0 dc {vref}
VSN sn 0 dc {vref}
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
* The record starts from every node discharged (uic: no operating point at t = 0, where the supply is
* 0 V and the MIM-loaded nodes would leave ngspice a singular matrix and its transient fallback).
.tran 0.1u {tramp + 400u} 0 {min(tramp/20, 2u)} uic
.include benches/include/ib_sum.ctl
.control
* IB: the bias cell's output mirror, its five branches (ib_sum.ctl).
save v(vdd) v(ibpred) @n.x1.xc.xbias.xminj.nsg13_hv_nmos[ids]
save @n.x1.xc.xbias.xms0.nsg13_hv_nmos[ids] @n.x1.xc.xbias.xms1.nsg13_hv_nmos[ids]
save @n.x1.xc.xbias.xms2.nsg13_hv_nmos[ids] @n.x1.xc.xbias.xms3.nsg13_hv_nmos[ids]
save @n.x1.xc.xbias.xms4.nsg13_hv_nmos[ids]
save v(x1.xc.xrf1.m) v(x1.xc.xrf1.ring) v(x1.xc.xrf2.m) v(x1.xc.xrf2.ring) v(x1.xc.xrp.m) v(x1.xc.xrp.ring)
run
let ib = abs($ibsum)
let ratio = ib/v(ibpred)
let err = abs(ratio - 1)
let n = length(time) - 1
let v90 = 0.9*v(vdd)[n]
meas tran t90 when v(vdd)=$&v90 rise=1
let ratio_end = ratio[n]
let inj = abs(@n.x1.xc.xbias.xminj.nsg13_hv_nmos[ids])
let inject_pct = inj[n]/ib[n]*100
echo "ib_ratio = $&ratio_end"
echo "inject_pct = $&inject_pct"
let fw1 = vecmax(v(x1.xc.xrf1.m) - v(x1.xc.xrf1.ring))
let fw2 = vecmax(v(x1.xc.xrf2.m) - v(x1.xc.xrf2.ring))
let fw3 = vecmax(v(x1.xc.xrp.m) - v(x1.xc.xrp.ring))
let fwd = 1000*max(max(fw1, fw2), fw3)
echo "ring_fwd_max_mv = $&fwd"
let tl = 0
meas tran tl when err=0.1 fall=last
if err[n] lt 0.1
  let ts = (tl - t90)*1e6
  if ts lt 0
    let ts = 0
  end
  echo "t_start_us = $&ts"
else
  echo "startup: IB is $&ratio_end of its prediction at the record's end; the bias has not started"
end
.endc
.end
