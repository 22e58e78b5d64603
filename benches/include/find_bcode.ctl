* The bias word that puts fH (the -3 dB point above the response's peak) nearest 7.5 kHz at this
* corner, at the gain word as it stands, as every die is trimmed at probe (architecture, "Trim
* procedure"): bisection over 0..15 on fH (fH rises with the bias word), then the nearer of the last
* two words in log frequency. Leaves the param bcode at that word (its operating point found again by
* op_again.ngs) and the vectors bsel (the word) and fsel (its fH, Hz) in the const plot. Needs fhm in
* the bench's may_fail. Used by the ac and offset benches.
.control
* The search's state lives in the const plot, which each AC analysis leaves as it is.
setplot const
let blo = 0
let bhi = 15
let bsel = -1
let dsel = 1e99
let fsel = 0
let bmid = 0
let bb = 0
while bhi - blo gt 1
  setplot const
  let bmid = floor((blo + bhi)/2)
  set b_v = "$&bmid"
  alterparam bcode = $b_v
  source $root/benches/include/op_again.ngs
  ac dec 20 100 100k
  let fhm = 0
  meas ac gpk max vdb(out)
  let lvl = gpk - 3
  meas ac fhm when vdb(out)=$&lvl fall=last
  set fh_v = "$&fhm"
  setplot const
  if $fh_v lt 7500
    let blo = bmid
  else
    let bhi = bmid
  end
end
set blo_v = "$&blo"
set bhi_v = "$&bhi"
foreach bb_v $blo_v $bhi_v
  alterparam bcode = $bb_v
  source $root/benches/include/op_again.ngs
  ac dec 20 100 100k
  let fhm = 0
  meas ac gpk max vdb(out)
  let lvl = gpk - 3
  meas ac fhm when vdb(out)=$&lvl fall=last
  set fh_v = "$&fhm"
  setplot const
  if $fh_v le 0
    echo "find_bcode: no upper cutoff measured at bcode $bb_v: no figure from this run"
    source $root/benches/include/op_final.ngs
    quit 1
  end
  let dd = abs(log($fh_v/7500))
  if dd lt dsel
    let dsel = dd
    let bsel = $bb_v
    let fsel = $fh_v
  end
end
set bsel_v = "$&bsel"
alterparam bcode = $bsel_v
source $root/benches/include/op_again.ngs
.endc
