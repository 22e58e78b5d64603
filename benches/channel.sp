* channel: the whole channel in transient, read in periodic steady state (specification, THD, power
* and main-function rows; design review R1, R11, R13, R23). Mid trim codes, lower cutoff 10 Hz (VCTRL
* from the AC search at this corner), a 1 kHz differential tone sized for 0.1, 0.3 and 0.5 Vpp at OUT
* from the AC gain there.
* The DC loop's time constant at fL = 10 Hz is C4eff/G, about 67 ms, so each record first settles
* with the control pin at its fast end (fL some hundreds of Hz, found by the AC search) for tsw, then
* ramps the pin to the 10 Hz point over tcr and runs on. From tsw + tcr + 70 ms on, every 20 ms (at
* most 30 times, so a record lasts at most 672 ms), OUT's mean over the last 10 ms (10 whole periods) is set against its mean over
* the 10 ms window 50 ms earlier: the record is read once the two agree within 2 mV. A record that
* never agrees prints no figure for its amplitude and says why.
* Each reading is over that last window: mean, and a Fourier sum at 1..7 kHz, by the trapezoid rule on
* the solver's own time points (each segment weighted by its overlap with the window), supply power
* from the mean supply current.
* Prints ib_ratio, ctrl_found, and for 0.5 Vpp gain_db, thd_db, power_uw and out_dc_mv (the size of
* the shift of OUT's mean from OUT at rest at the 10 Hz point); out_dc_0p1_mv, out_dc_0p3_mv,
* thd_0p1_db, thd_0p3_db for the smaller tones.
* The transient starts from the operating point at the fast end of the pin (VCT's value at t = 0),
* which the last line (op_final.ngs) checks was no transient fallback.
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
* amp: differential tone amplitude at the electrode, set per record from the AC gain.
.param amp=1m
* cfast: the pin's fast end (0 or 1 of VDD, from find_ctrl.ctl); tsw: time held there, 20 tau of the
* DC loop at fL 600 Hz (1 ms) and 2 tau of XP's own pole there (RP into 13.5 pF, 10 ms); tcr: the
* pin's ramp to the 10 Hz point, slow against the loop's bandwidth at fast fL (1 ms).
.param cfast=0 tsw=20m tcr=1m
VSP sp 0 dc {vref} ac 0.5 sin({vref} {amp/2} 1k)
VSN sn 0 dc {vref} ac 0.5 180 sin({vref} {-amp/2} 1k)
* The channel's control pin comes from this bench's own source: its dc value (ctrl x VDD) sets the
* operating point and the AC runs, its PWL the transient (fast end, then the 10 Hz point).
VCT ctl 0 dc {ctrl*vdd} pwl(0 {cfast*vdd} {tsw} {cfast*vdd} {tsw+tcr} {ctrl*vdd})
x1 vdd 0 inp inn vref ctl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
.option method=gear reltol=1e-4
.control
set fl_target = 10
.endc
.include benches/include/op_check.ctl
.include benches/include/find_ctrl.ctl
.control
* The AC gain at 1 kHz at the found control point sizes the tone; OUT at rest there is the reference.
ac lin 1 1e3 1e3
let g1k = mag(v(out))
set g1k_v = "$&g1k"
op
let orest = v(out)
set orest_v = "$&orest"
let vddop = v(vdd)
set vdd_v = "$&vddop"
* Check schedule (s): first check (tsw + tcr + 70 ms), spacing, most checks; the record's length runs
* to the last check. Set variables, since each analysis opens a new plot.
set tchk0_v = 91m
set tchkd_v = 20m
set nchk_v = 30
let tstop = $tchk0_v + ($nchk_v - 1)*$tchkd_v + 1m
set tstop_v = "$&tstop"
foreach vpp 0.1 0.3 0.5
  let a = $vpp/2/$g1k_v
  set amp_v = "$&a"
  alterparam amp = $amp_v
  alterparam cfast = $ctrl_fast
  source $root/benches/include/op_again.ngs
  save v(out) i(vdd)
  set tc_v = $tchk0_v
  stop when time > $tc_v
  tran 2u $tstop_v 0 5u
  let tc = $tc_v
  let k = 0
  let done = 0
  let dmvp = 0
  let short = 0
  let nchk = $nchk_v
  while (k lt nchk) & (done eq 0) & (short eq 0)
    let n = length(time)
    * A transient that stopped short of the check (the solver gave up) gives no figure.
    if time[n-1] lt tc
      let short = 1
      let tcms = tc*1e3
      echo "channel record $vpp Vpp: the transient stopped short of $&tcms ms (see the solver's message above): no figure for this amplitude"
      break
    end
    let ts0 = time[0,n-2]
    let ts1 = time[1,n-1]
    let vo = v(out)
    let vseg = (vo[0,n-2] + vo[1,n-1])/2
    * Mean over the window ending at tc and over the one 50 ms before it.
    let ta = tc - 10m
    let tb = tc
    let lo = ts0*(ts0 gt ta) + ta*(ts0 le ta)
    let hi = ts1*(ts1 lt tb) + tb*(ts1 ge tb)
    let ovn = (hi - lo)*(hi gt lo)
    let ta = tc - 60m
    let tb = tc - 50m
    let lo = ts0*(ts0 gt ta) + ta*(ts0 le ta)
    let hi = ts1*(ts1 lt tb) + tb*(ts1 ge tb)
    let ovp = (hi - lo)*(hi gt lo)
    let mnow = mean(vseg*ovn)/mean(ovn)
    let mprev = mean(vseg*ovp)/mean(ovp)
    let dmv = (mnow - mprev)*1e3
    let tcms = tc*1e3
    echo "channel record $vpp Vpp: at $&tcms ms OUT's mean moved $&dmv mV over 50 ms"
    if abs(dmv) lt 2
      let done = 1
      * What is left of the approach, if it is one exponential: the ratio q of the last two moves
      * (20 ms apart) gives the remainder, dmv/(q^-2.5 - 1). Information only, never a figure.
      if (k gt 0) & (abs(dmvp) gt abs(dmv)) & (dmv*dmvp gt 0)
        let q = dmv/dmvp
        let rest = dmv/(q^(-2.5) - 1)
        let tau = -20/ln(q)
        echo "channel record $vpp Vpp: the approach's time constant about $&tau ms, about $&rest mV still to come"
      end
    else
      let dmvp = dmv
      let k = k + 1
      if k lt nchk
        let tc = tc + $tchkd_v
        set tc_v = "$&tc"
        delete all
        stop when time > $tc_v
        resume
      end
    end
  end
  if done eq 1
    * The reading, over the window that ended at tc (ovn).
    let nw = mean(ovn)
    let vm = mnow
    let fc = vo*cos(2*pi*1e3*time)
    let fs = vo*sin(2*pi*1e3*time)
    let h1c = 2*mean((fc[0,n-2] + fc[1,n-1])/2*ovn)/nw
    let h1s = 2*mean((fs[0,n-2] + fs[1,n-1])/2*ovn)/nw
    let a1 = sqrt(h1c^2 + h1s^2)
    let hsum = 0
    foreach h 2 3 4 5 6 7
      let fc = vo*cos(2*pi*$h*1e3*time)
      let fs = vo*sin(2*pi*$h*1e3*time)
      let hc = 2*mean((fc[0,n-2] + fc[1,n-1])/2*ovn)/nw
      let hs = 2*mean((fs[0,n-2] + fs[1,n-1])/2*ovn)/nw
      let hsum = hsum + hc^2 + hs^2
    end
    let thd = 20*log10(sqrt(hsum)/a1)
    let gdb = 20*log10(a1/$amp_v)
    let dcs = (vm - $orest_v)*1e3
    let dcmv = abs(dcs)
    let iv = -i(vdd)
    let pw = $vdd_v*mean((iv[0,n-2] + iv[1,n-1])/2*ovn)/nw*1e6
    echo "channel record $vpp Vpp, read at $&tcms ms: fundamental $&a1 V, gain $&gdb dB, THD $&thd dB, OUT mean minus rest $&dcs mV, power $&pw uW"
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
  if (done eq 0) & (short eq 0)
    echo "channel record $vpp Vpp: OUT's mean still moved $&dmv mV over 50 ms at $&tcms ms (limit 2 mV): not in steady state, no figure for this amplitude"
  end
  delete all
end
source $root/benches/include/op_final.ngs
.endc
.end
