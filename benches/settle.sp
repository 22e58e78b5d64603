* settle: the channel's power-up sequence from discharged nodes (design review R26; architecture,
* "Power-up"). The datasheet's power-up sequence follows this bench.
* First part, from the operating point: VCTRL for fL = 10 Hz by the short AC search at this corner,
* and the pin's fast end (find_ctrl.ctl).
* Second part, a transient that does not start from an operating point: `uic` with every source at
* 0 V at t = 0, so every node starts discharged. The supply ramps from vdd0 = 0 to VDD over tramp;
* VREF and the electrode's DC (both the bench's, from the same rail) ramp with it; the trim pins
* (logic pins of the SoC) follow the supply; the control pin rises with the supply to its fast end
* and is held there (the SoC's rule) until OUT has stayed within 20 mV of VREF for a whole 10 ms, read
* at 1 ms steps. A shorter window is fooled: from discharged nodes XP and XN start near 0.5 V (C1
* couples the electrodes' rise) and OUT swings through VREF on its way to a rail (about 25 mV/ms at tt)
* before the pseudo-resistors, saturated at a few tens of pA, bring the inputs down (about 80 ms at tt).
* The DC loop's own time constant at the fast end is under 1 ms, so 10 ms in the band is a settled channel. The pin then ramps to the 10 Hz point over tcr, and the record runs on for 400 ms
* (twice the row's limit).
* Two transients, each in one piece (a transient stopped and resumed while OUT sits at a rail lost
* its time step at tt): the first holds the fast end for 250 ms and gives the moment t1 at which the
* SoC's rule lets go; the second, the same start, moves the pin at t1 and runs on.
* t_settle_ms: the tester's wait, from the start of the supply ramp until OUT is for good within 20 mV
* of VREF at the 10 Hz point: the later of the pin's arrival there (hold plus its ramp) and the last
* time OUT enters the band after the hold. With OUT outside the band at the record's end no time is
* printed.
* t_fast_ms: from the start of the supply ramp to the end of the fast-end hold.
* Prints ib_ratio, ctrl_found, t_fast_ms, t_settle_ms.
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
* The supply ramp (fixture.sp): from 0 V over 100 us, a regulator's start.
.param vdd0=0 tramp=100u
* cfast: the pin's fast end (0 or 1 of VDD), set from find_ctrl.ctl; t1: the end of the hold (10 s,
* past the first record, until found); tcr: the pin's ramp to the 10 Hz point (1 ms).
.param cfast=0 t1=10 tcr=1m
VSP sp 0 dc {vref} ac 0.5 pwl(0 {vref*vdd0/vdd} {tramp} {vref})
VSN sn 0 dc {vref} ac 0.5 180 pwl(0 {vref*vdd0/vdd} {tramp} {vref})
* The trim pins at mid codes, following the supply (logic high is VDD), from params gcode and bcode.
EGT0 g0 0 vdd 0 {gcode-2*floor(gcode/2)}
EGT1 g1 0 vdd 0 {floor(gcode/2)-2*floor(gcode/4)}
EGT2 g2 0 vdd 0 {floor(gcode/4)-2*floor(gcode/8)}
EGT3 g3 0 vdd 0 {floor(gcode/8)-2*floor(gcode/16)}
EBT0 b0 0 vdd 0 {bcode-2*floor(bcode/2)}
EBT1 b1 0 vdd 0 {floor(bcode/2)-2*floor(bcode/4)}
EBT2 b2 0 vdd 0 {floor(bcode/4)-2*floor(bcode/8)}
EBT3 b3 0 vdd 0 {floor(bcode/8)-2*floor(bcode/16)}
* The control pin: its dc value (ctrl x VDD) sets the operating point and the AC runs; in transient it
* rises with the supply to the fast end, is held there to t1 and then ramps to the 10 Hz point.
VCT ctl 0 dc {ctrl*vdd} pwl(0 0 {tramp} {cfast*vdd} {t1} {cfast*vdd} {t1+tcr} {ctrl*vdd})
x1 vdd 0 inp inn vref ctl fs g0 g1 g2 g3 b0 b1 b2 b3 out neuramp
* Gear at order 2 at most: at ss_cold the power-up record from discharged nodes stopped with
* "Timestep too small" in a pseudo-resistor's isolbox diode; with the extracted core it stopped at 1.1 ms
* until the truncation-error tolerance was tightened too (trtol 1 against 7; doc/notes/settle-ss-cold-timestep.md).
.option method=gear maxord=2 reltol=1e-4 trtol=1
.control
set fl_target = 10
.endc
.include benches/include/op_check.ctl
.include benches/include/find_ctrl.ctl
.control
* First transient: the hold alone, 250 ms.
alterparam cfast = $ctrl_fast
source $root/benches/include/op_again.ngs
save v(out) v(vref)
tran 10u 250m 0 50u uic
let n = length(time)
let tendr = time[n-1]
if tendr lt 250m
  echo "settle: the first transient stopped short of 250 ms (see the solver's message above): no time is printed"
  quit 1
end
* The SoC's rule, read at 1 ms steps: the first tc at which OUT has stayed within 20 mV of VREF over
* the whole 10 ms before it.
let dev = abs(v(out) - v(vref))
let tc = 10m
let held = 0
while (tc lt 250m) & (held eq 0)
  let win = (time gt (tc - 10m)) & (time le tc)
  if vecmax(dev*win) lt 20m
    let held = 1
  else
    let tc = tc + 1m
  end
end
if held eq 0
  echo "settle: OUT did not stay within 20 mV of VREF for 10 ms within 250 ms at the fast end: no time is printed"
  quit 1
end
let t_fast_ms = tc*1e3
echo "t_fast_ms = $&t_fast_ms"
set t1_v = "$&tc"
let tend = tc + 1m + 400m
set tend_v = "$&tend"
delete all
* Second transient: the same start, the pin moved at t1, then 400 ms after its ramp.
alterparam t1 = $t1_v
source $root/benches/include/op_again.ngs
save v(out) v(vref)
tran 10u $tend_v 0 50u uic
let n = length(time)
let tendr = time[n-1]
if tendr lt $tend_v
  echo "settle: the second transient stopped short of $tend_v s (see the solver's message above): no time is printed"
  quit 1
end
let dev = abs(v(out) - v(vref))
* The hold's last millisecond again (the same start gives the same record).
let win = (time gt ($t1_v - 10m)) & (time le $t1_v)
let devh = vecmax(dev*win)*1e3
let after = time gt $t1_v
let outside = (dev gt 20m)*after
let tlast = vecmax(time*outside)
let devend = dev[n-1]*1e3
* Information only: the largest excursion after t1, and over the record's last 50 ms.
let w1 = time gt (tendr - 50m)
let devw = vecmax(dev*w1)*1e3
let devpk = vecmax(dev*after)*1e3
echo "settle: hold ends at $t1_v s (OUT within $&devh mV of VREF over its last 10 ms), OUT at most $&devpk mV from VREF after it, $&devend mV at the end, at most $&devw mV over the last 50 ms"
if devend lt 20
  let tarr = $t1_v + 1m
  let t_settle_ms = tarr*1e3
  if tlast gt tarr
    let t_settle_ms = tlast*1e3
  end
  echo "t_settle_ms = $&t_settle_ms"
else
  echo "settle: OUT is still more than 20 mV from VREF 400 ms after the pin's ramp: no time is printed"
end
delete all
source $root/benches/include/op_final.ngs
.endc
.end
