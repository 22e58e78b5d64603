* noise_curve: the channel's input-referred noise density against frequency, VCTRL for fL = 1 Hz,
* mid codes, as the noise bench reads it (output noise over the response's peak gain; the 25 kOhm
* source resistors noiseless), for the datasheet (doc/curves.py). Writes noise_density.dat
* (frequency, V/sqrt(Hz) at the input) in its run folder; prints ib_ratio and ctrl_found.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
VSP sp 0 dc {vref} ac 0.5
VSN sn 0 dc {vref} ac 0.5 180
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
.control
set fl_target = 1
.endc
.include benches/include/op_check.ctl
.include benches/include/find_ctrl.ctl
.control
ac dec 20 1 100k
meas ac gmid_db max vdb(out)
let gmid = 10^(gmid_db/20)
set gmid_v = "$&gmid"
op
noise v(out) vsp dec 20 0.5 20k
* The spectrum is the plot before the totals that the analysis leaves current.
setplot previous
let vn_in = onoise_spectrum/$gmid_v
set wr_singlescale
wrdata noise_density.dat vn_in
source $root/benches/include/op_final.ngs
.endc
.end
