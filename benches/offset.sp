* offset: recovery from a +50 mV and a -50 mV electrode offset step, fast settle (FS) held 5 ms
* Design review R37, R44, R47, R48; architecture, "Budgets: fast settle". The channel at this
* corner's trimmed words (the gain word on A-infinity nearest 46.045 dB at bias word 8, then the bias
* word for fH nearest 7.5 kHz, by AC: find_gcode.ctl, find_bcode.ctl), fL = 10 Hz (find_ctrl.ctl),
* starting at its operating point (a settled channel). At tstep a differential step of +-50 mV (each
* electrode +-25 mV, a 10 us edge) reaches INP and INN through their 25 kOhm sources; 1 ms later FS
* goes high for 5 ms (1 us edges) and is released; the record runs to 60 ms after the step.
* t_recover_fs_pos_ms, t_recover_fs_neg_ms: from the step to the last time OUT leaves 20 mV of VREF,
* each printed only if OUT is within the band from then to the record's end (40 ms past the row's
* 20 ms) and, over the record's last 10 ms, either moves towards its own rest (the operating point at
* these words, itself within the band) or moves so little that five times that move (the next 50 ms
* at the same pace) keeps it in the band: "and staying there". The row asks 20 ms at most. Without FS the recovery takes seconds (make offset-nofs,
* outside CI: the same deck with nofs = 1 and a 2.5 s record, printing t_recover_nofs_pos_ms and
* t_recover_nofs_neg_ms).
* Also printed, judged by no row: gcode_trim, bcode_trim, fh_trim_hz, and for each polarity OUT's
* largest excursion after the release and OUT - VREF at the record's end.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
.nodeset v(x1.xn)={vcm}
* step: the differential step (V), its time and edge; nofs = 1 leaves FS low (the make target).
.param step=0.05 tstep=2m tedge=10u nofs=0 trec=60m
VSP sp 0 dc {vref} ac 0.5 pwl(0 {vref} {tstep} {vref} {tstep+tedge} {vref+step/2})
VSN sn 0 dc {vref} ac 0.5 180 pwl(0 {vref} {tstep} {vref} {tstep+tedge} {vref-step/2})
* The params as node voltages, for the control part: the step's time, nofs, the record's length.
VTST tst 0 {tstep}
VNOFS nofs 0 {nofs}
VTREC trec 0 {trec}
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp
* Gear at order 2 at most and a tight truncation-error tolerance, as the settle bench: at FS's edge
* the record stopped with "Timestep too small" in a pseudo-resistor's isolbox diode (ff_hot, a cut of
* the cell with MS2 at 0.6/20 um; doc/notes/settle-ss-cold-timestep.md).
.option method=gear maxord=2 reltol=1e-4 trtol=1
.control
set fl_target = 10
.endc
.include benches/include/op_check.ctl
.include benches/include/find_ctrl.ctl
.control
alterparam bcode = 8
.endc
.include benches/include/find_gcode.ctl
.include benches/include/find_bcode.ctl
.control
echo "gcode_trim = $&gsel"
echo "bcode_trim = $&bsel"
echo "fh_trim_hz = $&fsel"
let tst = v(tst)
set tst_v = "$&tst"
let tfs = tst + 1m
set tfs_v = "$&tfs"
let nofs = v(nofs)
set nofs_v = "$&nofs"
let tend = tst + v(trec)
set tend_v = "$&tend"
let trecms = v(trec)*1e3
set trecms_v = "$&trecms"
foreach pol 1 -1
  let sv = $pol*0.05
  set sv_v = "$&sv"
  alterparam step = $sv_v
  if $nofs_v < 0.5
    alterparam tfs = $tfs_v
  end
  source $root/benches/include/op_again.ngs
  * OUT at rest at these words and this VCTRL (the operating point just found), where OUT returns to.
  let orest = v(out)
  set orest_v = "$&orest"
  save v(out) v(vref)
  tran 10u $tend_v 0 50u
  let n = length(time)
  if time[n-1] lt $tend_v
    echo "offset: the record at step $pol x 50 mV stopped short (see the solver's message above): no figure"
    source $root/benches/include/op_final.ngs
    quit 1
  end
  let dev = v(out) - v(vref)
  let adev = abs(dev)
  let after = time gt $tst_v
  let outside = (adev gt 20m)*after
  let tlast = vecmax(time*outside)
  let trms = (tlast - $tst_v)*1e3
  let devend = dev[n-1]*1e3
  * Staying there: OUT moves on towards its own rest (|OUT - rest| at the end no larger than 10 ms
  * before; the rest itself within the band), or its last 10 ms' move, five times over, keeps it in.
  let drest = abs(v(out) - $orest_v)
  let w10 = (time gt (time[n-1] - 10.5m)) & (time lt (time[n-1] - 9.5m))
  let dr10 = vecmax(drest*w10)*1e3
  let drend = drest[n-1]*1e3
  let restmv = ($orest_v - v(vref)[n-1])*1e3
  let trel = $tfs_v + 5m
  let rel = time gt trel
  let pk = vecmax(adev*rel)*1e3
  echo "offset: step $pol x 50 mV: OUT leaves 20 mV of VREF last at $&trms ms after the step, at most $&pk mV after the release, $&devend mV at the record's end (from its rest, which is $&restmv mV from VREF: $&drend mV at the end, $&dr10 mV 10 ms before)"
  if tlast lt $tst_v
    let trms = 0
  end
  let mv10 = abs(drend - dr10)
  let proj = abs(devend) + 5*mv10
  let stays = (drend le dr10) | (proj lt 20)
  if (abs(devend) lt 20) & stays & (abs(restmv) lt 20)
    if $nofs_v < 0.5
      if $pol = 1
        echo "t_recover_fs_pos_ms = $&trms"
      else
        echo "t_recover_fs_neg_ms = $&trms"
      end
    else
      if $pol = 1
        echo "t_recover_nofs_pos_ms = $&trms"
      else
        echo "t_recover_nofs_neg_ms = $&trms"
      end
    end
  else
    echo "offset: step $pol x 50 mV: OUT is outside the band at the record's end, or moving away from its rest fast enough to leave it within 50 ms: no time is printed"
  end
  delete all
end
source $root/benches/include/op_final.ngs
.endc
.end
