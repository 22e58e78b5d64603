* The gain word that puts A-infinity = G1k sqrt(1 + (1 kHz/fH)^2) nearest 46.045 dB at this corner,
* at the bias word as it stands, as the trim procedure searches it (architecture, "Trim procedure";
* R12, R17): bisection over 0..15 (the gain falls as the word rises), then the nearer of the last two
* words. G1k and fH (the -3 dB point above the peak) from one AC sweep at each word. Leaves the param
* gcode at that word (its operating point found again by op_again.ngs) and the vectors gsel (the word)
* and asel (its A-infinity, dB) in the const plot. Needs fhm in the bench's may_fail.
.control
setplot const
let glo = 0
let ghi = 15
let gsel = -1
let dgsel = 1e99
let asel = 0
let gmid = 0
while ghi - glo gt 1
  setplot const
  let gmid = floor((glo + ghi)/2)
  set g_v = "$&gmid"
  alterparam gcode = $g_v
  source $root/benches/include/op_again.ngs
  ac dec 20 100 100k
  let fhm = 0
  meas ac gpk max vdb(out)
  let lvl = gpk - 3
  meas ac fhm when vdb(out)=$&lvl fall=last
  meas ac g1k find vdb(out) at=1e3
  let ainf = g1k + 10*log10(1 + (1e3/fhm)^2)
  set ainf_v = "$&ainf"
  setplot const
  if $ainf_v gt 46.045
    let glo = gmid
  else
    let ghi = gmid
  end
end
set glo_v = "$&glo"
set ghi_v = "$&ghi"
foreach gg_v $glo_v $ghi_v
  alterparam gcode = $gg_v
  source $root/benches/include/op_again.ngs
  ac dec 20 100 100k
  let fhm = 0
  meas ac gpk max vdb(out)
  let lvl = gpk - 3
  meas ac fhm when vdb(out)=$&lvl fall=last
  meas ac g1k find vdb(out) at=1e3
  set fh_v = "$&fhm"
  if $fh_v le 0
    echo "find_gcode: no upper cutoff measured at gcode $gg_v: no figure from this run"
    source $root/benches/include/op_final.ngs
    quit 1
  end
  let ainf = g1k + 10*log10(1 + (1e3/fhm)^2)
  set ainf_v = "$&ainf"
  setplot const
  let dd = abs($ainf_v - 46.045)
  if dd lt dgsel
    let dgsel = dd
    let gsel = $gg_v
    let asel = $ainf_v
  end
end
set gsel_v = "$&gsel"
alterparam gcode = $gsel_v
source $root/benches/include/op_again.ngs
.endc
