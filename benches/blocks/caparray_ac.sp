caparray_ac: closed-loop gain of the capacitor array around an ideal amplifier at gain codes 0..15
* The array alone, with the attenuator it has in the channel: an ideal amplifier (gain 1e5) from XN to
* OUT, 25 kOhm sources, 2 pF on OUT. The three pseudores cells are stood in for by what the array sees
* of them: their series MIM units (as in cells/pseudores.sch, two big units from each end to the middle
* node M: 74 fF end to end) and 0.1 Tohm paths (two halves through M) for DC. RP lies from XP to REFS,
* RF1 from TAP to XN, RF2 from OUTS to TAP; REFS = VREF - 0.2 V and OUTS = REFS + 0.86 (OUT - VREF),
* the OTA's two followers with the OUT follower's gain (about 0.86, architecture R30). So C2 is four
* units on each input and C4eff = C4 + 0.86 x 74 fF, as in the channel.
* Not larger than 0.1 Tohm: the solver's residual current on XP/XN (about 20 fA, from the 55 mOhm series R
* in each MIM unit next to 1e-11 S) puts 1e13 Ohm nodes 0.17 V off (doc/notes/caparray.md).
* OUT - VREF = A (INP - INN): differential drive of 1 V, so vdb(out) at 1 kHz is the gain.
* Prints gain_code0_db, gain_code7_db, gain_code8_db, gain_code15_db and max_step_db (largest step
* between neighbouring codes); a step that is not monotonic is echoed as text.
.include benches/include/one_thread.ctl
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
* the OTA's followers: REFS = VREF - 0.2 V, OUTS = REFS + 0.86 (OUT - VREF)
Vrefs refs vref -0.2
Eouts outs refs out vref 0.86
* RP (XP to REFS): series MIM units and its DC path
XCP1 xp mp cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCP2 xp mp cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCP3 refs mp cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCP4 refs mp cap_cmim w=7.02e-6 l=7.015e-6 m=1
Rp1 xp mp 5e10
Rp2 mp refs 5e10
* RF1 (TAP to XN)
XCF1 tap m1 cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCF2 tap m1 cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCF3 xn m1 cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCF4 xn m1 cap_cmim w=7.02e-6 l=7.015e-6 m=1
Rf11 tap m1 5e10
Rf12 m1 xn 5e10
* RF2 (OUTS to TAP)
XCG1 outs m2 cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCG2 outs m2 cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCG3 tap m2 cap_cmim w=7.02e-6 l=7.015e-6 m=1
XCG4 tap m2 cap_cmim w=7.02e-6 l=7.015e-6 m=1
Rf21 outs m2 5e10
Rf22 m2 tap 5e10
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
    echo "gain_code0_db = $&gdb"
  end
  if code = 7
    echo "gain_code7_db = $&gdb"
  end
  if code = 8
    echo "gain_code8_db = $&gdb"
  end
  if code = 15
    echo "gain_code15_db = $&gdb"
  end
  if code > 0
    let st = abs(gdb - gprev)
    if st > maxstep
      let maxstep = st
    end
    if gdb >= gprev
      echo "non-monotonic step into code $&code"
    end
  end
  let gprev = gdb
  let code = code + 1
end
echo "max_step_db = $&maxstep"
.endc
.end
