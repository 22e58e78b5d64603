* hpf: the lower cutoff's range over the control pin (specification, lower cutoff rows; design review
* R2, R4, R24). AC from each operating point, VCTRL = ctrl x VDD.
* A point counts only with OUT within 20 mV of VREF and its midband gain within 0.5 dB of the channel's
* own midband. A point's midband is its response's peak corrected for the band-pass loss at its own
* cutoffs: a first-order high-pass at fL and low-pass at fH peak at sqrt(fL fH) with
* 1/(1 + fL/fH), so midband = peak + 20 log10(1 + fL/fH) (0.45 dB at fL 400 Hz, fH 7.5 kHz). The
* channel's own midband is that of the grid point whose fL is nearest 10 Hz (the trim's operating
* point, where the band is flat).
* A coarse grid (ctrl 0 to 1 in 0.1) only brackets each end of the working range: an end of the range
* that is not an end of the pin is found by 6 bisection steps (ctrl to 1/640) between the grid's last
* counted point and the next one, which did not count. A point whose fL or fH falls outside the sweep
* (0.01 Hz to 100 kHz) is not measured and does not count.
* Prints ib_ratio, hpf_points (grid points counted), fl_lowest_hz, fl_highest_hz, out_dc_mv (|OUT - VREF|
* at rest, the worst over all eleven grid points of the pin, counted or not: a point that did not count
* because OUT sat over 20 mV off must still show in the out_dc_rest row; R2), and says at which ctrl
* each end lies. |OUT - VREF| at the lowest fL is printed too, as text.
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
* The grid's results collect in the const plot, which every later analysis still sees: ctrl, fL, fH,
* corrected midband (dB), |OUT - VREF| (mV), measured (0/1), counted (0/1).
setplot const
let gc = vector(11)/10
let gfl = vector(11)*0
let gfh = vector(11)*0
let gmid = vector(11)*0
let gdc = vector(11)*0
let gok = vector(11)*0
let gcnt = vector(11)*0
let k = 0
while k lt 11
  let c = gc[k]
  set c_v = "$&c"
  alterparam ctrl = $c_v
  source $root/benches/include/op_again.ngs
  let dcmv = abs(v(out) - v(vref))*1e3
  set dc_v = "$&dcmv"
  ac dec 20 0.01 100k
  let flm = 0
  let fhm = 0
  meas ac gpk max vdb(out)
  let lvl = gpk - 3
  meas ac flm when vdb(out)=$&lvl rise=1
  meas ac fhm when vdb(out)=$&lvl fall=last
  let gfl[k] = flm
  let gfh[k] = fhm
  let gdc[k] = $dc_v
  let gok[k] = (flm gt 0) & (fhm gt 0)
  if (flm gt 0) & (fhm gt 0)
    let gmid[k] = gpk + 20*log10(1 + flm/fhm)
  end
  let k = k + 1
end
* The channel's own midband: the measured grid point with fL nearest 10 Hz (in log). What follows
* lives in the const plot too, so that the bisections' analyses still see it.
setplot const
let kref = -1
let dbest = 1e99
let k = 0
while k lt 11
  if gok[k] = 1
    let dl = abs(log10(gfl[k]/10))
    if dl lt dbest
      let dbest = dl
      let kref = k
    end
  end
  let k = k + 1
end
if kref lt 0
  echo "hpf: no grid point gave a measured fL and fH; no lower cutoff is reported"
  source $root/benches/include/op_final.ngs
  quit 1
end
let amid = gmid[kref]
set amid_v = "$&amid"
let flref = gfl[kref]
echo "hpf: the channel's own midband $&amid dB, from the grid point with fL $&flref Hz"
let npts = 0
let k = 0
while k lt 11
  let gcnt[k] = gok[k] & (gdc[k] le 20) & (abs(gmid[k] - amid) le 0.5)
  let npts = npts + gcnt[k]
  let c = gc[k]
  let f1 = gfl[k]
  let f2 = gfh[k]
  let m1 = gmid[k]
  let d1 = gdc[k]
  let n1 = gcnt[k]
  echo "hpf grid ctrl $&c: fL $&f1 Hz, fH $&f2 Hz, midband $&m1 dB, OUT - VREF $&d1 mV, counted $&n1"
  let k = k + 1
end
echo "hpf_points = $&npts"
if npts = 0
  echo "hpf: no control point gave a working channel; no lower cutoff is reported"
  source $root/benches/include/op_final.ngs
  quit 1
end
* The counted points with the lowest and the highest fL, and which way fL moves with ctrl (from the
* counted points at the smallest and the largest ctrl).
let klo = -1
let khi = -1
let kfirst = -1
let klast = -1
let k = 0
while k lt 11
  if gcnt[k] = 1
    if klo lt 0
      let klo = k
      let khi = k
      let kfirst = k
    end
    if gfl[k] lt gfl[klo]
      let klo = k
    end
    if gfl[k] gt gfl[khi]
      let khi = k
    end
    let klast = k
  end
  let k = k + 1
end
let up = gfl[klast] gt gfl[kfirst]
* Each end (0: lowest fL, 1: highest): bisect towards the next grid point beyond it if that point
* lies on the pin and did not count (beyond the lowest, fL falls; beyond the highest, it rises).
let ke = 0
let kn = 0
let fbest = 0
let dcbest = 0
let cbest = 0
let cgood = 0
let cbad = 0
foreach e 0 1
  if $e = 0
    set ename = lower
    let ke = klo
    let kn = klo + 1 - 2*up
  else
    set ename = upper
    let ke = khi
    let kn = khi - 1 + 2*up
  end
  let fbest = gfl[ke]
  let dcbest = gdc[ke]
  let cbest = gc[ke]
  if (kn ge 0) & (kn le 10)
    if gcnt[kn] = 0
      let cgood = gc[ke]
      let cbad = gc[kn]
      repeat 6
        let c = (cgood + cbad)/2
        set c_v = "$&c"
        alterparam ctrl = $c_v
        source $root/benches/include/op_again.ngs
        let dcmv = abs(v(out) - v(vref))*1e3
        set dc_v = "$&dcmv"
        ac dec 20 0.01 100k
        let flm = 0
        let fhm = 0
        meas ac gpk max vdb(out)
        let lvl = gpk - 3
        meas ac flm when vdb(out)=$&lvl rise=1
        meas ac fhm when vdb(out)=$&lvl fall=last
        let cnt = 0
        let bmid = 0
        if (flm gt 0) & (fhm gt 0)
          let bmid = gpk + 20*log10(1 + flm/fhm)
          let cnt = ($dc_v le 20) & (abs(bmid - $amid_v) le 0.5)
        end
        echo "hpf $ename end, bisection ctrl $c_v: fL $&flm Hz, fH $&fhm Hz, midband $&bmid dB, OUT - VREF $dc_v mV, counted $&cnt"
        if cnt = 1
          let cgood = c
          let better = ((flm lt fbest) & ($e eq 0)) | ((flm gt fbest) & ($e eq 1))
          if better = 1
            let fbest = flm
            let dcbest = $dc_v
            let cbest = c
          end
        else
          let cbad = c
        end
      end
    end
  end
  if $e = 0
    set fl_lo = "$&fbest"
    set dc_lo = "$&dcbest"
    echo "hpf: lowest fL $&fbest Hz at ctrl $&cbest"
  else
    set fl_hi = "$&fbest"
    echo "hpf: highest fL $&fbest Hz at ctrl $&cbest"
  end
end
echo "fl_lowest_hz = $fl_lo"
echo "fl_highest_hz = $fl_hi"
* OUT at rest, the worst over the pin's whole range (grid points, counted or not).
setplot const
let kw = 0
let k = 0
while k lt 11
  if gdc[k] gt gdc[kw]
    let kw = k
  end
  let k = k + 1
end
let dcw = gdc[kw]
let cw = gc[kw]
echo "hpf: OUT - VREF at the lowest fL $dc_lo mV, the worst over the pin $&dcw mV at ctrl $&cw"
echo "out_dc_mv = $&dcw"
source $root/benches/include/op_final.ngs
.endc
.end
