* channel: the whole channel in transient from its operating point (specification, THD, power and
* main-function rows; design review R1, R11, R13). Lower cutoff set to 10 Hz by the AC search, mid
* trim codes, a 1 kHz differential tone sized for 0.1, 0.3 and 0.5 Vpp at OUT from the AC gain.
* Each record runs 50 ms (three time constants of the 10 Hz high-pass) and is read over its last
* 10 ms (10 whole periods) by a discrete Fourier sum at 1..7 kHz.
* Prints ib_ratio, ctrl_found, and for 0.5 Vpp gain_db, thd_db, power_uw and out_dc_mv (the size of
* the shift of OUT's mean from rest); out_dc_0p1_mv, out_dc_0p3_mv, thd_0p1_db, thd_0p3_db for the smaller tones.
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
.param amp=1m
VSP sp 0 dc {vref} ac 0.5 sin({vref} {amp/2} 1k)
VSN sn 0 dc {vref} ac 0.5 180 sin({vref} {-amp/2} 1k)
x1 vdd 0 inp inn vref vctrl gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
.control
set ibdev = "@n.x1.xc.xota.xmib.nsg13_lv_pmos[ids]"
set fl_target = 10
.endc
.include benches/include/op_check.ctl
.include benches/include/find_ctrl.ctl
.control
* The AC gain at 1 kHz at the found control point sizes the tone; OUT at rest is the reference.
ac lin 1 1e3 1e3
let g1k = mag(v(out))
set g1k_v = "$&g1k"
op
let orest = v(out)
set orest_v = "$&orest"
foreach vpp 0.1 0.3 0.5
  let a = $vpp/2/$g1k_v
  set amp_v = "$&a"
  alterparam amp = $amp_v
  source $root/benches/include/op_again.ngs
  tran 2u 50m 40m 5u
  linearize v(out) i(vdd) v(vdd)
  let w = time lt (50m - 1u)
  let nw = mean(w)
  let vm = mean(v(out)*w)/nw
  let h1c = 2*mean(v(out)*w*cos(2*pi*1e3*time))/nw
  let h1s = 2*mean(v(out)*w*sin(2*pi*1e3*time))/nw
  let a1 = sqrt(h1c^2 + h1s^2)
  let hsum = 0
  foreach h 2 3 4 5 6 7
    let hc = 2*mean(v(out)*w*cos(2*pi*$h*1e3*time))/nw
    let hs = 2*mean(v(out)*w*sin(2*pi*$h*1e3*time))/nw
    let hsum = hsum + hc^2 + hs^2
  end
  let thd = 20*log10(sqrt(hsum)/a1)
  let gdb = 20*log10(a1/$amp_v)
  let dcmv = abs(vm - $orest_v)*1e3
  let pw = mean(-i(vdd)*v(vdd)*w)/nw*1e6
  echo "channel record $vpp Vpp: fundamental $&a1 V, gain $&gdb dB, THD $&thd dB, OUT mean shift $&dcmv mV, power $&pw uW"
  if $vpp = 0.5
    echo "gain_db = $&gdb"
    echo "thd_db = $&thd"
    echo "out_dc_mv = $&dcmv"
    echo "power_uw = $&pw"
  end
  if $vpp = 0.1
    echo "out_dc_0p1_mv = $&dcmv"
    echo "thd_0p1_db = $&thd"
  end
  if $vpp = 0.3
    echo "out_dc_0p3_mv = $&dcmv"
    echo "thd_0p3_db = $&thd"
  end
end
source $root/benches/include/op_final.ngs
.endc
.end
