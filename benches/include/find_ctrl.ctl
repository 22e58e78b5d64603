* VCTRL for a wanted lower cutoff, by a short AC search at the run's own corner (architecture,
* "Trim procedure"): fL is the -3 dB point below the response's peak. The bench sets fl_target (Hz)
* before this part; it leaves the param ctrl at the point found (a true operating point found there
* by op_again.ngs), and the
* variables ctrl_found and fl_found. 2 + 7 AC runs: the ends tell which way fL moves, then bisection.
* A bisection point where no true operating point is found (op_find.ngs) is moved by +0.004 and then
* -0.004 (about 5 mV of VCTRL, within the search's last step); if neither gives one, the run stops
* with an error.
* A crossing below the sweep's lowest frequency counts as fL = 0.005 Hz (flm's preset).
* Also leaves ctrl_fast, the end of the pin (0 or 1, as ctrl) with the higher fL, and fl_fast, its fL:
* the power-up and settling end (architecture, "Power-up"), found here so that a bench follows the
* cell whichever way its control acts.
.control
set c_lo = 0
set c_hi = 1
alterparam ctrl = 0
source $root/benches/include/op_again.ngs
ac dec 10 0.01 10k
let flm = 0.005
meas ac gpk max vdb(out)
let lvl = gpk - 3
meas ac flm when vdb(out)=$&lvl rise=1
set fl_at0 = "$&flm"
alterparam ctrl = 1
source $root/benches/include/op_again.ngs
ac dec 10 0.01 10k
let flm = 0.005
meas ac gpk max vdb(out)
let lvl = gpk - 3
meas ac flm when vdb(out)=$&lvl rise=1
* up = 1 when fL rises with VCTRL
let up = flm gt $fl_at0
set fl_up = "$&up"
set fl_at1 = "$&flm"
if $fl_up = 1
  set ctrl_fast = 1
  set fl_fast = $fl_at1
else
  set ctrl_fast = 0
  set fl_fast = $fl_at0
end

repeat 7
  let c = ($c_lo + $c_hi)/2
  set c_mid = "$&c"
  alterparam ctrl = $c_mid
  source $root/benches/include/op_find.ngs
  if $opdone = 0
    let c = c + 0.004
    set c_mid = "$&c"
    echo "find_ctrl: no true operating point at this point; trying ctrl $c_mid instead"
    alterparam ctrl = $c_mid
    source $root/benches/include/op_find.ngs
  end
  if $opdone = 0
    let c = c - 0.008
    set c_mid = "$&c"
    echo "find_ctrl: no true operating point there either; trying ctrl $c_mid instead"
    alterparam ctrl = $c_mid
    source $root/benches/include/op_again.ngs
  end
  ac dec 10 0.01 10k
  let flm = 0.005
  meas ac gpk max vdb(out)
  let lvl = gpk - 3
  meas ac flm when vdb(out)=$&lvl rise=1
  set fl_found = "$&flm"
  let above = flm gt $fl_target
  if above = $fl_up
    set c_hi = $c_mid
  else
    set c_lo = $c_mid
  end
end
set ctrl_found = $c_mid
echo "ctrl_found = $ctrl_found"
.endc
