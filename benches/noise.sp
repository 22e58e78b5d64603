* noise: input-referred noise, 1 Hz to 7.5 kHz, lower cutoff set to 1 Hz (specification, noise row;
* design review R9, R15). The 25 kOhm source resistors are noiseless (noisy=0); the output noise is
* referred to the input by the response's peak (midband) gain.
* NEF = vni sqrt(2 Itot / (pi UT 4kT BW)), Itot the channel's whole supply current at rest, BW the
* integration band (7.5 kHz - 1 Hz). Prints ib_ratio, ctrl_found, vni_uvrms, gmid_db and nef.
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
echo "gmid_db = $&gmid_db"
op
let itot = -i(vdd)
set itot_a = "$&itot"
let tk = v(tempk)
set tk_k = "$&tk"
noise v(out) vsp dec 20 1 7.5k

let vno = onoise_total/$gmid_v
let vno_uvrms = vno*1e6
echo "noise: output noise over the peak gain $&vno_uvrms uVrms (information)"
let vni = inoise_total
let vni_uvrms = vni*1e6
echo "vni_uvrms = $&vni_uvrms"
let ut = 1.380649e-23*$tk_k/1.602176634e-19
let nef = vni*sqrt(2*$itot_a/(pi*ut*4*1.380649e-23*$tk_k*(7.5e3 - 1)))
echo "nef = $&nef"
source $root/benches/include/op_final.ngs
.endc
.end
