* gain_curve: the channel's gain against frequency at the gain word's ends and middle (codes 0, 8, 15),
* bias word 8, VCTRL for fL = 10 Hz at the corner, for the datasheet (doc/datasheet.md; drawn by
* doc/curves.py). Writes gain_code0.dat, gain_code8.dat, gain_code15.dat (frequency, gain dB) in its
* run folder; prints ib_ratio and ctrl_found.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
VSP sp 0 dc {vref} ac 0.5
VSN sn 0 dc {vref} ac 0.5 180
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
.control
set fl_target = 10
.endc
.include benches/include/op_check.ctl
.include benches/include/find_ctrl.ctl
.control
set wr_singlescale
foreach g 0 8 15
  alterparam gcode = $g
  source $root/benches/include/op_again.ngs
  ac dec 40 0.5 100k
  let gdb = vdb(out)
  wrdata gain_code{$g}.dat gdb
end
source $root/benches/include/op_final.ngs
.endc
.end
