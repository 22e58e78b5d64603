* psrr: supply rejection at 1 kHz (specification, stretch row): the differential gain over the gain
* from VDD to OUT, both at 1 kHz, mid codes, control pin at mid range.
* Prints ib_ratio, psrr_db.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
VSP sp 0 dc {vref} ac 0.5
VSN sn 0 dc {vref} ac 0.5 180
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
.include benches/include/op_check.ctl
.control
ac lin 1 1e3 1e3
let ad = mag(v(out))
set ad_v = "$&ad"
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac lin 1 1e3 1e3
let avdd = mag(v(out))
let psrr_db = 20*log10($ad_v/avdd)
echo "psrr_db = $&psrr_db"
source $root/benches/include/op_final.ngs
.endc
.end
