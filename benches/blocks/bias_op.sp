* bias_op: operating point of the bias cell at all 16 trim codes (one copy per code)
* Each copy's IB pin is loaded like the OTA's: a diode-connected LV PMOS 4/4 um to VDD, with a 0 V
* source in series that reads IB. xdut holds code 8 (its VDD pin is read for idd_ua, its injector
* for inject_pct). R is read from a separate rppd of the core resistor's size (w, l, b as R1) with
* 50 mV across, at the core resistor's own potential (VDD end), body at VSS.
* Prediction (R16): IB_pred = M x factor(code) x n UT ln(K) / R, factor(code) = (20.5 + code)/27.7,
*   n = 1.551 (slope factor of the gm-setting sg13_hv_pmos, fitted at tt), K = 4, M = 55.4/28.
.include benches/include/one_thread.ctl
.param vr=0.05
vdd vdd 0 {vdd}
but ut 0 v=8.617333e-5*(temper+273.15)
xrref vdd rrn 0 rppd w=0.5e-6 l=216.5e-6 b=0 m=1
vrr rrn 0 {vdd-vr}
xc0 vdd 0 0 0 0 0 ib0 bias
vm0 ibn0 ib0 0
xl0 ibn0 ibn0 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc1 vdd 0 vdd 0 0 0 ib1 bias
vm1 ibn1 ib1 0
xl1 ibn1 ibn1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc2 vdd 0 0 vdd 0 0 ib2 bias
vm2 ibn2 ib2 0
xl2 ibn2 ibn2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc3 vdd 0 vdd vdd 0 0 ib3 bias
vm3 ibn3 ib3 0
xl3 ibn3 ibn3 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc4 vdd 0 0 0 vdd 0 ib4 bias
vm4 ibn4 ib4 0
xl4 ibn4 ibn4 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc5 vdd 0 vdd 0 vdd 0 ib5 bias
vm5 ibn5 ib5 0
xl5 ibn5 ibn5 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc6 vdd 0 0 vdd vdd 0 ib6 bias
vm6 ibn6 ib6 0
xl6 ibn6 ibn6 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc7 vdd 0 vdd vdd vdd 0 ib7 bias
vm7 ibn7 ib7 0
xl7 ibn7 ibn7 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xdut vdd8 0 0 0 0 vdd ib8 bias
vm8 ibn8 ib8 0
xl8 ibn8 ibn8 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc9 vdd 0 vdd 0 0 vdd ib9 bias
vm9 ibn9 ib9 0
xl9 ibn9 ibn9 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc10 vdd 0 0 vdd 0 vdd ib10 bias
vm10 ibn10 ib10 0
xl10 ibn10 ibn10 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc11 vdd 0 vdd vdd 0 vdd ib11 bias
vm11 ibn11 ib11 0
xl11 ibn11 ibn11 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc12 vdd 0 0 0 vdd vdd ib12 bias
vm12 ibn12 ib12 0
xl12 ibn12 ibn12 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc13 vdd 0 vdd 0 vdd vdd ib13 bias
vm13 ibn13 ib13 0
xl13 ibn13 ibn13 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc14 vdd 0 0 vdd vdd vdd ib14 bias
vm14 ibn14 ib14 0
xl14 ibn14 ibn14 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xc15 vdd 0 vdd vdd vdd vdd ib15 bias
vm15 ibn15 ib15 0
xl15 ibn15 ibn15 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
vs8 vdd vdd8 0
.control
op
let ut = v(ut)
let r = 0.05/i(vrr)
* unit = IB_pred at factor 1: M n UT ln(K)/R with M = 55.4/28, n = 1.551, K = 4
let unit = (55.4/28)*1.551*ut*ln(4)/r
let ib0 = i(vm0)
let ib1 = i(vm1)
let ib2 = i(vm2)
let ib3 = i(vm3)
let ib4 = i(vm4)
let ib5 = i(vm5)
let ib6 = i(vm6)
let ib7 = i(vm7)
let ib8 = i(vm8)
let ib9 = i(vm9)
let ib10 = i(vm10)
let ib11 = i(vm11)
let ib12 = i(vm12)
let ib13 = i(vm13)
let ib14 = i(vm14)
let ib15 = i(vm15)
let ibnom = ib8/((20.5+8)/27.7)
let ib_ratio = ib8/(unit*(20.5+8)/27.7)
* relative steps (percent of the lower code's IB) and absolute steps (uA) over all 16 codes
let ibv = vector(16)
let ibv[0] = ib0
let ibv[1] = ib1
let ibv[2] = ib2
let ibv[3] = ib3
let ibv[4] = ib4
let ibv[5] = ib5
let ibv[6] = ib6
let ibv[7] = ib7
let ibv[8] = ib8
let ibv[9] = ib9
let ibv[10] = ib10
let ibv[11] = ib11
let ibv[12] = ib12
let ibv[13] = ib13
let ibv[14] = ib14
let ibv[15] = ib15
let smax = 0
let smin = 100
let amax = 0
let amin = 1
let k = 0
while k < 15
  let a = ibv[k+1] - ibv[k]
  let s = 100*a/ibv[k]
  if s > smax
    let smax = s
  end
  if s < smin
    let smin = s
  end
  if a > amax
    let amax = a
  end
  if a < amin
    let amin = a
  end
  let k = k + 1
end
* spread of the absolute steps: (largest - smallest) over the mean step (IB15 - IB0)/15
let step_spread_pct = 100*(amax-amin)/((ib15-ib0)/15)
let step_min_ua = 1e6*amin
let step_max_ua = 1e6*amax
let ib_ua = 1e6*ib8
let ib_code0_ua = 1e6*ib0
let ib_code15_ua = 1e6*ib15
let ib_code0_rel = ib0/ibnom
let ib_code15_rel = ib15/ibnom
let ib_ratio_code0 = ib0/(unit*20.5/27.7)
let ib_ratio_code15 = ib15/(unit*35.5/27.7)
let inject_pct = 100*@n.xdut.xminj.nsg13_hv_nmos[ids]/ib8
let idd_ua = 1e6*(i(vs8)+ib8)
let r_kohm = r/1e3
let v_ib = v(ibn8)
let v_pg = v(xdut.pg)
let v_ng = v(xdut.ng)
let v_su = v(xdut.su)
let icore_ua = 1e6*@n.xdut.xmn2.nsg13_hv_nmos[ids]
let ipu_na = -1e9*@n.xdut.xmpu.nsg13_hv_pmos[ids]
let n_fit = 1.551*ib_ratio
echo "ib_ua = $&ib_ua"
echo "ib_code0_ua = $&ib_code0_ua"
echo "ib_code15_ua = $&ib_code15_ua"
echo "ib_ratio = $&ib_ratio"
echo "ib_ratio_code0 = $&ib_ratio_code0"
echo "ib_ratio_code15 = $&ib_ratio_code15"
echo "ib_code0_rel = $&ib_code0_rel"
echo "ib_code15_rel = $&ib_code15_rel"
echo "max_step_pct = $&smax"
echo "min_step_pct = $&smin"
echo "step_min_ua = $&step_min_ua"
echo "step_max_ua = $&step_max_ua"
echo "step_spread_pct = $&step_spread_pct"
echo "inject_pct = $&inject_pct"
echo "idd_ua = $&idd_ua"
echo "r_kohm = $&r_kohm"
echo "icore_ua = $&icore_ua"
echo "ipu_na = $&ipu_na"
echo "v_ib = $&v_ib"
echo "v_pg = $&v_pg"
echo "v_ng = $&v_ng"
echo "v_su = $&v_su"
echo "n_fit = $&n_fit"
.endc
.end
