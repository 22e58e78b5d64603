* ac: the channel's small-signal gain at mid codes, the gain word's ends and middle, the open-loop
* gain and the bias word's range (specification, gain and gain sigma rows; design review R5, R9, R17).
* Prints gain_1k_db (the locked gain_sigma row runs it with 30 fixed-seed mismatch samples),
* gain_code0_db, gain_code7_db, gain_code8_db, gain_code15_db, a0_db, ib_ratio, ib_code0_ua,
* ib_code8_ua, ib_code15_ua, ib_code0_rel, ib_code15_rel and ib_step_max_pct.
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
* Differential 1 V AC at the electrode (INP +0.5, INN -0.5) around VREF.
VSP sp 0 dc {vref} ac 0.5
VSN sn 0 dc {vref} ac 0.5 180
x1 vdd 0 inp inn vref vctrl gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
.control
set ibdev = "@n.x1.xc.xota.xmib.nsg13_lv_pmos[ids]"
.endc
.include benches/include/op_check.ctl
.control
* Gain at mid codes (gcode = bcode = 8, ctrl 0.5) at 1 kHz; open-loop gain from the OTA's own
* input and output nodes at 0.05 Hz, far below its dominant pole: A0 = v(out) / (v(xp) - v(xn)).
ac dec 10 0.05 10k
meas ac gain_1k_db find vdb(out) at=1e3
let aol = mag(v(out)/(v(x1.xc.xp) - v(x1.xn)))
let a0_db = db(aol[0])
echo "a0_db = $&a0_db"
* The gain word: codes 0, 7, 8 and 15 at 1 kHz.
foreach g 0 7 8 15
  alterparam gcode = $g
  source $root/benches/include/op_again.ngs
  ac lin 1 1e3 1e3
  let gdb = db(v(out))
  echo "gain_code{$g}_db = $&gdb"
end
alterparam gcode = 8
* The bias word: IB at all 16 codes; nominal IB = IB(8)/factor(8), factor(code) = (20.5 + code)/27.7.
* The codes' currents collect in the const plot, which every later analysis still sees.
setplot const
let ibc = vector(16)
let k = 0
while k lt 16
  set kk = "$&k"
  alterparam bcode = $kk
  source $root/benches/include/op_again.ngs
  let ibc[k] = abs($ibdev)
  let k = k + 1
end
let ibnom = ibc[8]/(28.5/27.7)
let ib_code0_ua = ibc[0]*1e6
let ib_code8_ua = ibc[8]*1e6
let ib_code15_ua = ibc[15]*1e6
let ib_code0_rel = ibc[0]/ibnom
let ib_code15_rel = ibc[15]/ibnom
* Largest step between neighbouring codes, over the lower code's IB.
let steps = abs(ibc[1,15] - ibc[0,14])/ibc[0,14]*100
let ib_step_max_pct = vecmax(steps)
echo "ib_code0_ua = $&ib_code0_ua"
echo "ib_code8_ua = $&ib_code8_ua"
echo "ib_code15_ua = $&ib_code15_ua"
echo "ib_code0_rel = $&ib_code0_rel"
echo "ib_code15_rel = $&ib_code15_rel"
echo "ib_step_max_pct = $&ib_step_max_pct"
source $root/benches/include/op_final.ngs
.endc
.end
