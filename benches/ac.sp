* ac: the channel's small-signal gain at mid codes and at the gain word's ends and middle, and OUT at rest
* Specification, gain and gain sigma rows; design review R5, R17. The bias word's range is the
* biasword bench's; the passband's flatness and A0 the passband bench's.
* Prints gain_1k_db (the locked gain_sigma row runs it with 30 fixed-seed mismatch samples),
* gain_code0_db, gain_code7_db, gain_code8_db, gain_code15_db, ib_ratio and out_dc_mv (OUT at rest;
* also over the 30 samples).
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
* Differential 1 V AC at the electrode (INP +0.5, INN -0.5) around VREF.
VSP sp 0 dc {vref} ac 0.5
VSN sn 0 dc {vref} ac 0.5 180
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.nodeset v(x1.xn)={vcm}
.option method=gear reltol=1e-4
.include benches/include/op_check.ctl
.control
* OUT at rest minus VREF at mid codes (ctrl 0.5), in mV: over the mismatch samples it reads the
* input pair's and the followers' offsets (issue on corners and mismatch, part 2).
let out_dc_mv = 1000*abs(v(out)-v(vref))
echo "out_dc_mv = $&out_dc_mv"
* Gain at mid codes (gcode = bcode = 8, ctrl 0.5) at 1 kHz.
ac lin 1 1e3 1e3
let gain_1k_db = db(v(out))
echo "gain_1k_db = $&gain_1k_db"
* The gain word: codes 0, 7, 8 and 15 at 1 kHz.
foreach g 0 7 8 15
  alterparam gcode = $g
  source $root/benches/include/op_again.ngs
  ac lin 1 1e3 1e3
  let gdb = db(v(out))
  echo "gain_code{$g}_db = $&gdb"
end
alterparam gcode = 8
.endc
.control
source $root/benches/include/op_final.ngs
.endc
.end
