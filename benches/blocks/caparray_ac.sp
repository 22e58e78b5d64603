caparray_ac: gain of the capacitor array around an ideal amplifier, codes 0..15, tt
* The array alone: an ideal inverting amplifier (gain 1e5) from XN to OUT, XP held at 0.3 V
* through 0.1 Tohm, 25 kOhm sources, 2 pF on OUT. Bench resistors of 0.1 Tohm stand in for the
* pseudo-resistors (RP, RF1, RF2) so XP, XN and TAP have a DC path (fL 5 Hz: 0.0001 dB at 1 kHz).
* Not larger: the solver's residual current on XP/XN (about 20 fA, from the 55 mOhm series R in
* each of the 160 MIM units next to 1e-11 S) puts 1e13 Ohm nodes 0.17 V off (doc/notes/).
* OUT - VREF = A (INP - INN): differential drive of 1 V, so vdb(out) at 1 kHz is the gain.
.param gcode=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Vcm vcm 0 0.3
* gain word from gcode, bit 0 the LSB, 0 or VDD
Vg0 gt0 0 {vdd*(floor(gcode/1)-2*floor(gcode/2))}
Vg1 gt1 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Vg2 gt2 0 {vdd*(floor(gcode/4)-2*floor(gcode/8))}
Vg3 gt3 0 {vdd*(floor(gcode/8)-2*floor(gcode/16))}
Vinp sp vcm dc 0 ac 0.5
Vinn sn vcm dc 0 ac 0.5 180
Rsp sp inp 25k noisy=0
Rsn sn inn 25k noisy=0
Xdut inp inn xp xn tap out vref gt0 gt1 gt2 gt3 vdd vss caparray
Eamp out vref xp xn 1e5
Cload out 0 2p
* DC paths (ideal): RP from XP to VCM, RF1 TAP-XN, RF2 from OUTS = OUT - 0.2 V to TAP
Rp xp vcm 1e11
Rf1 tap xn 1e11
Vsh out outs 0.2
Rf2 outs tap 1e11
.control
let maxstep = 0
let gprev = 0
let code = 0
while code < 16
  alterparam gcode = $&code
  reset
  ac lin 1 1k 1k
  let gdb = mean(vdb(out))
  if code = 0
    echo gain_code0_db = $&gdb
  end
  if code = 7
    echo gain_code7_db = $&gdb
  end
  if code = 8
    echo gain_code8_db = $&gdb
  end
  if code = 15
    echo gain_code15_db = $&gdb
  end
  if code > 0
    let st = abs(gdb - gprev)
    if st > maxstep
      let maxstep = st
    end
    if gdb >= gprev
      echo non-monotonic at code $&code
    end
  end
  let gprev = gdb
  let code = code + 1
end
echo max_step_db = $&maxstep
.endc
.end
