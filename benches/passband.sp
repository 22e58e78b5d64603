* passband: the passband's flatness and the OTA's open-loop gain at fL 10 Hz, at the bias word for fH nearest 7.5 kHz
* Design review R21, R25, R29 (the ac bench's second half until the mismatch runs made it too long:
* the ac bench runs 30 samples, and these rows need none). Prints peak_minus_1k_db (with bcode_flat
* and fh_flat_hz, the bias word it is read at), a0_db, ib_ratio, ctrl_found.
* The channel sits in a wrapper that keeps the OTA's inverting input (XNO) apart from the feedback
* network's node (XN), as in the stability bench, with a zero-valued probe between them: VPRB (0 V,
* AC 0) closes the loop exactly as the one net of neuramp does, and carries the injection for A0 only.
.include benches/include/one_thread.ctl
.include cells/neuramp.spice
.include benches/include/fixture.sp
* Differential 1 V AC at the electrode (INP +0.5, INN -0.5) around VREF.
VSP sp 0 dc {vref} ac 0.5
VSN sn 0 dc {vref} ac 0.5 180
* The core one level down, as in neuramp, so that inner nodes keep the other benches' names.
.subckt loopdut vdd vss inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out xno xn
xc vdd vss inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out xno xn neuramp_core
.ends loopdut
x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out xno xn loopdut
VPRB xn xno dc 0 ac 0
.nodeset v(xn)={vcm} v(xno)={vcm}
.option method=gear reltol=1e-4
.include benches/include/op_check.ctl
* The passband's flatness (R21, R29): the response's peak minus the gain at 1 kHz at fL = 10 Hz, gain
* code 8, at the bias word for fH nearest 7.5 kHz. VCTRL for 10 Hz from the short AC search at this
* corner.
.control
set fl_target = 10
.endc
.include benches/include/find_ctrl.ctl
.control
* Read at the bias word that puts fH nearest 7.5 kHz at this corner, as every die is trimmed at probe
* (the budget of R29 takes fH = 7.5 kHz; at bcode 8, fH is 6.2..6.7 kHz at ss_cold before trim):
* benches/include/find_bcode.ctl. Printed: bcode_flat, fh_flat_hz.
.endc
.include benches/include/find_bcode.ctl
.control
echo "bcode_flat = $&bsel"
echo "fh_flat_hz = $&fsel"
* A sweep at 20 points a decade finds the peak's neighbourhood, a second sweep of 21 points between
* the neighbours of the highest point reads it (steps under 0.6%, where the top is flat).
ac dec 20 1 10k
meas ac g1k_db find vdb(out) at=1e3
set g1k_v = "$&g1k_db"
let gsw = vdb(out)
let fsw = frequency
let imax = 0
let i = 0
while i lt length(gsw)
  if gsw[i] gt gsw[imax]
    let imax = i
  end
  let i = i + 1
end
let fa = real(fsw[imax])/10^(1/20)
let fb = real(fsw[imax])*10^(1/20)
set fa_v = "$&fa"
set fb_v = "$&fb"
ac lin 21 $fa_v $fb_v
meas ac gpk_db max vdb(out)
let peak_minus_1k_db = gpk_db - $g1k_v
echo "ac: at ctrl $ctrl_found (fL $fl_found Hz), peak $&gpk_db dB, 1 kHz $g1k_v dB"
echo "peak_minus_1k_db = $&peak_minus_1k_db"
* Open-loop gain A0 at low frequency (R25, R29): the electrode's sources off, 1 V injected by VPRB
* between XN and XNO, and A0 read at the OTA's own pins in that run, v(out) over v(xp) - v(xno): the
* OTA's differential gain with its real loads. Loop gain over beta, -v(xn)/v(xno) over v(xn)/v(out)
* (R25's first fix), is printed too, as text: it also reads the drawn array's XP-XN coupling (about
* 75 fF) as a path from the probe's network side into XP, which the closed channel does not have
* (there XN and XNO are one net), and reads far low (doc/notes/caparray-layout-a0-probe.md). The
* common mode at the pins in this run is a few mV, under the OTA's CMRR. Read at 0.05 Hz, far below
* the OTA's dominant pole (about 17 Hz), with VCTRL set for fL = 10 Hz, as every gain row is read
* (R12), at the bias word found above.
alter vsp acmag=0
alter vsn acmag=0
alter vprb acmag=1
ac lin 1 0.05 0.05
let tv = -v(xn)/v(xno)
let beta = v(xn)/v(out)
let xpr = v(x1.xc.xp)/v(xno)
let a0_db = db(v(out)/(v(x1.xc.xp) - v(xno)))
let tvb_db = db(tv/beta)
let xp_rel = mag(xpr)
echo "ac: at 0.05 Hz, loop gain over beta $&tvb_db dB, XP over XNO $&xp_rel"
echo "a0_db = $&a0_db"
source $root/benches/include/op_final.ngs
.endc
.end
