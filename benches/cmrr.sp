* cmrr: common-mode rejection at 50 Hz and at 1 Hz, lower cutoff near 1 Hz (design review R39, R45).
* Differential gain over common-mode gain, both from the electrode sources through their 25 kOhm.
* Mid codes (gcode = bcode = 8). VCTRL by a short AC search at the run's own corner for fL near 1 Hz
* (fl_target = 1, below); then one AC run with the inputs driven in antiphase (INP +0.5,
* INN -0.5: 1 V differential) and one with both driven together (1 V common mode), each at 1 Hz and
* 50 Hz. CMRR = |OUT/vdiff| / |OUT/vcm|. The topology alone gives Ctot C_XP / C2^2 = 59.1 dB with XP
* and XN loaded alike (R45); the caparray's XN carries C2^2/Ctot more to VREF to null that term.
* Prints ib_ratio, ctrl_found, fl_found (fL at the VCTRL found), gdiff_50_db, gcm_50_db, cmrr_50_db,
* gdiff_1_db, gcm_1_db, cmrr_1_db. Project rows (signoff/neuramp.toml): cmrr_50 at every corner with
* no mismatch, and cmrr_50_mismatch over the 30 fixed-seed mismatch samples at tt (printed).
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
.control
* VCTRL for fL near fl_target, a short AC search at this corner (the method of find_ctrl.ctl, with
* fewer and coarser steps: fL need only be near 1 Hz here, and the bench runs 33 times in CI).
* fL is the -3 dB point below the response's peak, from 5 points a decade; a crossing below the
* sweep counts as 0.025 Hz. Secant steps on log10(fL) over ctrl, from the operating point at ctrl 0.5
* (op_check.ctl) and a second point 0.125 towards the target (fL falls as VCTRL rises in the cell as
* built; the secant corrects a cell that acts the other way); a step never leaves a bracket once
* found (bisection then), and at most 0.2 before one is found. Stops within 10% of fl_target or after
* 6 points; the state is left at the last point, whose fL is printed. A point with no true operating
* point moves by +0.004, then -0.004, as in find_ctrl.ctl.
set c_now = 0.5
set n_pts = 0
set s_done = 0
set has_lo = 0
set has_hi = 0
repeat 6
  if $s_done = 0
    if $n_pts > 0
      alterparam ctrl = $c_now
      source $root/benches/include/op_find.ngs
      if $opdone = 0
        let c = $c_now + 0.004
        set c_now = "$&c"
        echo "cmrr search: no true operating point at this point; trying ctrl $c_now instead"
        alterparam ctrl = $c_now
        source $root/benches/include/op_find.ngs
      end
      if $opdone = 0
        let c = $c_now - 0.008
        set c_now = "$&c"
        echo "cmrr search: no true operating point there either; trying ctrl $c_now instead"
        alterparam ctrl = $c_now
        source $root/benches/include/op_again.ngs
      end
    end
    ac dec 5 0.05 2k
    let flm = 0.025
    meas ac gpk max vdb(out)
    let lvl = gpk - 3
    meas ac flm when vdb(out)=$&lvl rise=1
    set fl_found = "$&flm"
    set ctrl_found = $c_now
    let y = log10(flm/$fl_target)
    set y_now = "$&y"
    echo "cmrr search: ctrl $c_now gives fL $fl_found Hz"
    if abs(y) < 0.0414
      set s_done = 1
    else
* the bracket: lo is a point with fL under the target, hi one with fL over it
      if y < 0
        set c_lo = $c_now
        set has_lo = 1
      else
        set c_hi = $c_now
        set has_hi = 1
      end
      if $n_pts = 0
        let cn = $c_now + 0.125
        if y < 0
          let cn = $c_now - 0.125
        end
      else
        let dy = y - $y_prev
        if abs(dy) < 1e-6
          let cn = $c_now + 0.2
          if y < 0
            let cn = $c_now - 0.2
          end
        else
          let cn = $c_now - y*($c_now - $c_prev)/dy
        end
        if $has_lo = 1 & $has_hi = 1
          let c_min = $c_lo
          let c_max = $c_hi
          if $c_lo > $c_hi
            let c_min = $c_hi
            let c_max = $c_lo
          end
          if cn <= c_min | cn >= c_max
            let cn = ($c_lo + $c_hi)/2
          end
        else
          if cn > $c_now + 0.2
            let cn = $c_now + 0.2
          end
          if cn < $c_now - 0.2
            let cn = $c_now - 0.2
          end
        end
      end
      if cn < 0
        let cn = 0
      end
      if cn > 1
        let cn = 1
      end
      set c_prev = $c_now
      set y_prev = $y_now
      set c_now = "$&cn"
    end
    let np = $n_pts + 1
    set n_pts = "$&np"
  end
end
echo "ctrl_found = $ctrl_found"
echo "fl_found = $fl_found"
* Differential: INP +0.5, INN -0.5 (the sources as set above), 1 V between them.
ac lin 3 1 50
meas ac gd1 find vm(out) at=1
meas ac gd50 find vm(out) at=50
* meas results stay with their plot: carried to the next one as variables
set gd1_v = "$&gd1"
set gd50_v = "$&gd50"
* Common mode: both sources 1 V in phase.
alter vsp acmag=1
alter vsn acmag=1
alter vsn acphase=0
ac lin 3 1 50
meas ac gc1 find vm(out) at=1
meas ac gc50 find vm(out) at=50
let gdiff_50_db = 20*log10($gd50_v)
let gcm_50_db = 20*log10(gc50)
let cmrr_50_db = gdiff_50_db - gcm_50_db
let gdiff_1_db = 20*log10($gd1_v)
let gcm_1_db = 20*log10(gc1)
let cmrr_1_db = gdiff_1_db - gcm_1_db
echo "gdiff_50_db = $&gdiff_50_db"
echo "gcm_50_db = $&gcm_50_db"
echo "cmrr_50_db = $&cmrr_50_db"
echo "gdiff_1_db = $&gdiff_1_db"
echo "gcm_1_db = $&gcm_1_db"
echo "cmrr_1_db = $&cmrr_1_db"
source $root/benches/include/op_final.ngs
.endc
.end
