* biasword: the bias word's range and step on the bias cell feeding the OTA, as in the channel
* (architecture, "Budgets", bias trim; design review R9, R16): IB at all 16 codes of BT3..BT0.
* The OTA is closed as a unity-gain buffer with XP held at 0.3 V (its input common mode in the
* channel), so that every node has a DC path of its own and each code's operating point is plain;
* IB is the bias cell's output current (benches/include/ib_sum.ctl), as in the channel benches. The channel's own pS nodes play no
* part in IB. Prints ib_ratio (code 8, IB over its prediction at this corner), ib_code0_ua,
* ib_code8_ua, ib_code15_ua, ib_code0_rel, ib_code15_rel (IB over nominal, nominal = IB(8)/factor(8),
* factor(code) = (20.5 + code)/27.7) and ib_step_max_pct (largest step over the lower code's IB).
.include benches/include/one_thread.ctl
.param bcode=8
VDD vdd 0 dc {vdd}
VREF vref 0 dc {vref}
VXP xp 0 dc 0.3
VBT0 bt0 0 dc {vdd*(bcode-2*floor(bcode/2))}
VBT1 bt1 0 dc {vdd*(floor(bcode/2)-2*floor(bcode/4))}
VBT2 bt2 0 dc {vdd*(floor(bcode/4)-2*floor(bcode/8))}
VBT3 bt3 0 dc {vdd*(floor(bcode/8)-2*floor(bcode/16))}
.include benches/include/ibpred.sp
xbias vdd 0 bt0 bt1 bt2 bt3 ib bias
xota vdd 0 xp out out ib vref outs refs ota
CL out 0 2p
.option method=gear reltol=1e-4
.control
* IB: the bias cell's output mirror, its five branches (as benches/include/ib_sum.ctl, bias cell xbias).
set ibsum = "@n.xbias.xms0.nsg13_hv_nmos[ids] + @n.xbias.xms1.nsg13_hv_nmos[ids] + @n.xbias.xms2.nsg13_hv_nmos[ids] + @n.xbias.xms3.nsg13_hv_nmos[ids] + @n.xbias.xms4.nsg13_hv_nmos[ids]"
op
let ib_ratio = abs($ibsum)/v(ibpred)
echo "ib_ratio = $&ib_ratio"
* The codes' currents collect in the const plot, which every later analysis still sees.
setplot const
let ibc = vector(16)
let k = 0
while k lt 16
  set kk = "$&k"
  alterparam bcode = $kk
  reset
  op
  let ibc[k] = abs($ibsum)
  let k = k + 1
end
let ibnom = ibc[8]/(28.5/27.7)
let ib_code0_ua = ibc[0]*1e6
let ib_code8_ua = ibc[8]*1e6
let ib_code15_ua = ibc[15]*1e6
let ib_code0_rel = ibc[0]/ibnom
let ib_code15_rel = ibc[15]/ibnom
let steps = abs(ibc[1,15] - ibc[0,14])/ibc[0,14]*100
let ib_step_max_pct = vecmax(steps)
echo "ib_code0_ua = $&ib_code0_ua"
echo "ib_code8_ua = $&ib_code8_ua"
echo "ib_code15_ua = $&ib_code15_ua"
echo "ib_code0_rel = $&ib_code0_rel"
echo "ib_code15_rel = $&ib_code15_rel"
echo "ib_step_max_pct = $&ib_step_max_pct"
.endc
.end
