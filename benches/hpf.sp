* hpf: the lower cutoff's range over the control pin (specification, lower cutoff rows; design review
* R2, R4). VCTRL = ctrl x VDD from 0 to VDD in 11 points, AC at each. A point counts only with OUT
* within 20 mV of VREF and the response's peak within 0.5 dB of the 46.0 dB design centre.
* Prints ib_ratio, fl_lowest_hz, fl_highest_hz, out_dc_mv (|OUT - VREF| at the lowest fL) and
* hpf_points (points counted).
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
VSP sp 0 dc {vref} ac 0.5
VSN sn 0 dc {vref} ac 0.5 180
x1 vdd 0 inp inn vref vctrl gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
.control
set ibdev = "@n.x1.xc.xota.xmib.nsg13_lv_pmos[ids]"
.endc
.include benches/include/op_check.ctl
.control
set npts = 0
set fl_lo = 1e99
set fl_hi = 0
set dc_at_lo = 0
foreach c 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam ctrl = $c
  source $root/benches/include/op_again.ngs
  let dcmv = abs(v(out) - v(vref))*1e3
  set dcmv_now = "$&dcmv"
  ac dec 10 0.01 10k
  let flm = 0.005
  meas ac gpk max vdb(out)
  let lvl = gpk - 3
  meas ac flm when vdb(out)=$&lvl rise=1
  let ok = ($dcmv_now le 20) & (abs(gpk - 46.0) le 0.5) & (flm gt 0.005)
  echo "hpf point ctrl $c: fL $&flm Hz, peak $&gpk dB, OUT - VREF $dcmv_now mV, counted $&ok"
  if ok
    let n1 = $npts + 1
    set npts = "$&n1"
    if flm lt $fl_lo
      set fl_lo = "$&flm"
      set dc_at_lo = $dcmv_now
    end
    if flm gt $fl_hi
      set fl_hi = "$&flm"
    end
  end
end
echo "hpf_points = $npts"
if $npts gt 0
  echo "fl_lowest_hz = $fl_lo"
  echo "fl_highest_hz = $fl_hi"
  echo "out_dc_mv = $dc_at_lo"
else
  echo "hpf: no control point gave a working channel; no lower cutoff is reported"
end
source $root/benches/include/op_final.ngs
.endc
.end
