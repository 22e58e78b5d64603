* Operating point and bias state, shared by every bench that starts from the operating point
* (architecture, "Benches"; design review R8, R16, R18).
* The recipe for the channel's operating point (notes on the kit, "operating points with many MIM
* units"): every MIM unit's series resistor at 1 kOhm from build/mim_r1.ngs, which `make netlists`
* generates from the netlists simulated (benches/include/mim_r1.awk), sourced again after every reset
* (op_find.ngs, op_again.ngs); node sets on the high-impedance nodes at the channel's common mode
* vcm (fixture.sp), which moves with the OUT and VREF followers' VGS over the corners: tried over
* 0.20..0.40 V until one gives a true operating point (op_guard.ngs). If none does, the run stops
* with an error and prints no figure. After any alterparam a bench sources op_again.ngs in place of
* `reset`, and each bench ends with op_final.ngs.
* Prints ib_ratio, IB over its prediction at this corner; IB is the bias cell's output current
* (ib_sum.ctl). Leaves out_rest (OUT at rest, V) and idd_rest (supply current, A) as variables.
.include benches/include/ib_sum.ctl
.control
setcs root = "$ROOT"
setcs oplog = "run.log"
setcs mimscript = "$ROOT/build/mim_r1.ngs"
set vcm_found = 0.30
set ds_found = 1
source $root/benches/include/op_find.ngs
if $opdone = 0
  echo "Error: no true operating point at any node-set level (op_guard above): no figure from this run"
  quit 1
end
echo "op: a true operating point, node sets at vcm $vcm_found V"
let ib_meas = abs($ibsum)
let ib_ratio = ib_meas/v(ibpred)
echo "ib_ratio = $&ib_ratio"
let out_op = v(out)
set out_rest = "$&out_op"
let idd_op = -i(vdd)
set idd_rest = "$&idd_op"
.endc
