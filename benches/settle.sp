* settle: the channel's power-up sequence from discharged nodes, with fast settle (FS)
* Design review R26, R48; architecture, "Power-up". The datasheet's power-up sequence follows this bench.
* First part, from the operating point: VCTRL for fL = 10 Hz by the short AC search at this corner
* (find_ctrl.ctl).
* Second part, a transient that does not start from an operating point: `uic` with every source at
* 0 V at t = 0, so every node starts discharged. The supply ramps from vdd0 = 0 to VDD over tramp;
* VREF and the electrode's DC (both the bench's, from the same rail) ramp with it; the trim pins and
* FS (logic pins of the SoC) follow the supply, VCTRL (the SoC's) is ctrl x VDD throughout, at the
* 10 Hz point. FS is held high (every pseudo-resistor in its fast state) until OUT has stayed within
* 20 mV of VREF for a whole 10 ms, read at 1 ms steps (R48: a hold released as soon as OUT enters
* the band fails, doc/notes/settle-hold-window.md), then falls with a 1 us edge; the record runs on
* for 200 ms (the row's limit) after the release.
* Two transients, each in one piece (a transient stopped and resumed while OUT sits at a rail lost
* its time step at tt): the first holds FS for 100 ms and gives the moment t1 at which the SoC's rule
* lets go; the second, the same start, releases FS at t1 and runs on.
* t_settle_ms: the tester's wait, from the start of the supply ramp until OUT is for good within
* 20 mV of VREF with FS low: the later of the release and the last time OUT enters the band after it.
* With OUT outside the band at the record's end no time is printed.
* t_fast_ms: from the start of the supply ramp to the release of FS.
* Prints ib_ratio, ctrl_found, t_fast_ms, t_settle_ms.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
* The supply ramp (fixture.sp): from 0 V over 100 us, a regulator's start.
.param vdd0=0 tramp=100u
* t1: the release of FS (10 s, past the first record, until found).
.param t1=10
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
* The control pin at ctrl x VDD, following the supply (the operating point and AC runs: the same).
ECT ctl 0 vdd 0 {ctrl}
* FS rises to VDD over 10 us once the supply has ramped (the SoC's logic pin after its power-on
* reset), is held until t1, then falls within 1 us; it is low at time 0, so the operating point and
* the AC search have FS low. (FS following the supply from t = 0 stopped every corner's record at
* 10 ns, a time step too small in an isolbox diode: doc/notes/settle-ss-cold-timestep.md. VFSW's PWL
* gives the solver its breakpoints at the edges.)
VFSW fsw 0 dc 0 pwl(0 0 {tramp} 0 {tramp+10u} 1 {t1} 1 {t1+1u} 0)
BFS fsx 0 v = v(vdd)*v(fsw)
x1 vdd 0 inp inn vref ctl fsx g0 g1 g2 g3 b0 b1 b2 b3 out neuramp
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
* First transient: the hold alone, 100 ms.
source $root/benches/include/op_again.ngs
save v(out) v(vref)
tran 10u 100m 0 50u uic
let n = length(time)
if n lt 2
  echo "settle: the first transient gave no record (see the solver's message above): no time is printed"
  quit 1
end
let tendr = time[n-1]
if tendr lt 100m
  echo "settle: the first transient stopped short of 100 ms (see the solver's message above): no time is printed"
  quit 1
end
* The SoC's rule, read at 1 ms steps: the first tc at which OUT has stayed within 20 mV of VREF over
* the whole 10 ms before it.
let dev = abs(v(out) - v(vref))
let tc = 10m
let held = 0
while (tc lt 100m) & (held eq 0)
  let win = (time gt (tc - 10m)) & (time le tc)
  if vecmax(dev*win) lt 20m
    let held = 1
  else
    let tc = tc + 1m
  end
end
if held eq 0
  echo "settle: OUT did not stay within 20 mV of VREF for 10 ms within 100 ms with FS high: no time is printed"
  quit 1
end
let t_fast_ms = tc*1e3
echo "t_fast_ms = $&t_fast_ms"
set t1_v = "$&tc"
let tend = tc + 200m
set tend_v = "$&tend"
delete all
* Second transient: the same start, FS released at t1, then 200 ms on.
alterparam t1 = $t1_v
source $root/benches/include/op_again.ngs
save v(out) v(vref)
tran 10u $tend_v 0 50u uic
let n = length(time)
if n lt 2
  echo "settle: the second transient gave no record (see the solver's message above): no time is printed"
  quit 1
end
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
echo "settle: FS released at $t1_v s (OUT within $&devh mV of VREF over its last 10 ms), OUT at most $&devpk mV from VREF after it, $&devend mV at the end, at most $&devw mV over the last 50 ms"
if devend lt 20
  let tarr = $t1_v
  let t_settle_ms = tarr*1e3
  if tlast gt tarr
    let t_settle_ms = tlast*1e3
  end
  echo "t_settle_ms = $&t_settle_ms"
else
  echo "settle: OUT is still more than 20 mV from VREF 200 ms after the release of FS: no time is printed"
end
delete all
source $root/benches/include/op_final.ngs
.endc
.end
