* channel: the whole channel in transient at fL 10 Hz, read in periodic steady state against a record with no tone
* Specification: THD, power and main-function rows; design review R1, R11, R13, R23, R34. Mid trim
* codes, lower cutoff 10 Hz (VCTRL from the AC search at this corner), a 1 kHz differential tone sized
* for 0.1, 0.3 and 0.5 Vpp at OUT from the AC gain there.
* Every record starts from the true operating point at the 10 Hz point (the pin is not moved during
* a record). An earlier schedule held the pin at its fast end for 20 ms and then moved it: the cells'
* gates fell about 0.19 V, their charge moved OUT by about 15 mV and the DC loop and XP's own pole (RP
* into 13.5 pF) took it away over 100 to 150 ms, which every record read as part of its shift
* (doc/notes/channel-record-leftover.md).
* From 51 ms on, every 20 ms (at most 15 times, so a record lasts at most 332 ms), OUT's mean over
* the last 10 ms (10 whole periods) is set against its mean over the 10 ms window 50 ms earlier: the
* record is read once the two agree within 0.5 mV, at the second check at the earliest (so that two
* moves give the remainder below). A record that never agrees prints no figure for its
* amplitude and says why. Its mean is then set against the mean of a record with no tone over the same
* window (the same schedule at the same corner, run after the tone records to the latest reading):
* the shift under signal is their difference, plus what is left of the approach if it is one
* exponential (from the ratio of the last two moves, 20 ms apart; printed apart too), so that a slow
* approach is not read short.
* Each reading is over its last window: mean, and a Fourier sum at 1..7 kHz, by the trapezoid rule on
* the solver's own time points (each segment weighted by its overlap with the window), supply power
* from the mean supply current.
* Prints ib_ratio, ctrl_found, and for 0.5 Vpp gain_db, thd_db, power_uw and out_dc_mv (the size of
* the shift of OUT's mean under the tone, against the no-tone record); out_dc_0p1_mv, out_dc_0p3_mv,
* thd_0p1_db, thd_0p3_db for the smaller tones; out_notone_mv, the no-tone record's mean minus OUT at
* rest at the last reading (no row).
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
* amp: differential tone amplitude at the electrode, set per record from the AC gain.
.param amp=1m
VSP sp 0 dc {vref} ac 0.5 sin({vref} {amp/2} 1k)
VSN sn 0 dc {vref} ac 0.5 180 sin({vref} {-amp/2} 1k)
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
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
* Check schedule (s): first check, spacing, most checks; a record runs at most to the last check.
* Set variables, since each analysis opens a new plot. tlast_v: the latest reading of any record,
* which the no-tone record runs to.
set tchk0_v = 51m
set tchkd_v = 20m
set nchk_v = 15
set tlast_v = 0
* Each record's reading (window's end tread_r, mean mean_r, remainder rest_r; r = 1, 2, 3 for 0.1,
* 0.3 and 0.5 Vpp), for the no-tone record's windows; tread_r stays 0 for a record with no reading.
foreach rr 1 2 3
  set tread_$rr = 0
  set mean_$rr = 0
  set rest_$rr = 0
end
let tstop = $tchk0_v + ($nchk_v - 1)*$tchkd_v + 1m
set tstop_v = "$&tstop"
foreach vpp 0.1 0.3 0.5
  if $vpp = 0.1
    set rr = 1
  end
  if $vpp = 0.3
    set rr = 2
  end
  if $vpp = 0.5
    set rr = 3
  end
  let a = $vpp/2/$g1k_v
  set amp_v = "$&a"
  alterparam amp = $amp_v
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
    if (abs(dmv) lt 0.5) & (k gt 0)
      let done = 1
      * What is left of the approach, if it is one exponential: the ratio q of the last two moves
      * (20 ms apart) gives the remainder, dmv/(q^-2.5 - 1); none if the moves did not shrink with
      * one sign.
      let rest = 0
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
    let iv = -i(vdd)
    let pw = $vdd_v*mean((iv[0,n-2] + iv[1,n-1])/2*ovn)/nw*1e6
    echo "channel record $vpp Vpp, read at $&tcms ms: fundamental $&a1 V, gain $&gdb dB, THD $&thd dB, OUT mean minus rest $&dcs mV, power $&pw uW"
    if $rr = 1
      set tread_1 = "$&tc"
      set mean_1 = "$&vm"
      set rest_1 = "$&rest"
    end
    if $rr = 2
      set tread_2 = "$&tc"
      set mean_2 = "$&vm"
      set rest_2 = "$&rest"
    end
    if $rr = 3
      set tread_3 = "$&tc"
      set mean_3 = "$&vm"
      set rest_3 = "$&rest"
    end
    if tc gt $tlast_v
      set tlast_v = "$&tc"
    end
    if $vpp = 0.5
      echo "gain_db = $&gdb"
      echo "thd_db = $&thd"
      echo "power_uw = $&pw"
    end
    if $vpp = 0.1
      echo "thd_0p1_db = $&thd"
    end
    if $vpp = 0.3
      echo "thd_0p3_db = $&thd"
    end
  end
  if (done eq 0) & (short eq 0)
    echo "channel record $vpp Vpp: OUT's mean still moved $&dmv mV over 50 ms at $&tcms ms (limit 0.5 mV): not in steady state, no figure for this amplitude"
  end
  delete all
end
* The record with no tone, from the same operating point, to the latest reading: its mean over each
* tone record's reading window. Nothing moves in it, so the solver's largest step is 50 us here (the
* windows' means are exact for any step on a flat record); a drift of OUT's rest would show in it.
if $tlast_v > 0
  alterparam amp = 0
  source $root/benches/include/op_again.ngs
  save v(out)
  let tnt = $tlast_v + 1m
  set tnt_v = "$&tnt"
  tran 10u $tnt_v 0 50u
  let n = length(time)
  if time[n-1] lt $tlast_v
    echo "channel: the record with no tone stopped short of $tlast_v s (see the solver's message above): no shift is printed"
    source $root/benches/include/op_final.ngs
    quit 1
  end
  let ts0 = time[0,n-2]
  let ts1 = time[1,n-1]
  let vo = v(out)
  let vseg = (vo[0,n-2] + vo[1,n-1])/2
  foreach rr 1 2 3
    if $rr = 1
      set vpp = 0.1
      set tb_v = $tread_1
      set mean_v = $mean_1
      set rest_v = $rest_1
    end
    if $rr = 2
      set vpp = 0.3
      set tb_v = $tread_2
      set mean_v = $mean_2
      set rest_v = $rest_2
    end
    if $rr = 3
      set vpp = 0.5
      set tb_v = $tread_3
      set mean_v = $mean_3
      set rest_v = $rest_3
    end
    if $tb_v > 0
      let tb = $tb_v
      let ta = tb - 10m
      let lo = ts0*(ts0 gt ta) + ta*(ts0 le ta)
      let hi = ts1*(ts1 lt tb) + tb*(ts1 ge tb)
      let ovn = (hi - lo)*(hi gt lo)
      let mnt = mean(vseg*ovn)/mean(ovn)
      let ntmv = (mnt - $orest_v)*1e3
      let dsig = ($mean_v - mnt)*1e3
      let shift = dsig + $rest_v
      let dcmv = abs(shift)
      let tbms = tb*1e3
      echo "channel record $vpp Vpp: over the window ending at $&tbms ms, the tone record's mean minus the no-tone record's $&dsig mV (no-tone minus rest $&ntmv mV), with the approach's remainder $&shift mV"
      if $vpp = 0.5
        echo "out_dc_mv = $&dcmv"
        echo "out_notone_mv = $&ntmv"
      end
      if $vpp = 0.1
        echo "out_dc_0p1_mv = $&dcmv"
      end
      if $vpp = 0.3
        echo "out_dc_0p3_mv = $&dcmv"
      end
    end
  end
  delete all
end
source $root/benches/include/op_final.ngs
.endc
.end
