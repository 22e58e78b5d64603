* Operating point and bias state, shared by every bench that starts from the operating point
* (architecture, "Benches"; design review R8, R16): prints ib_ratio, IB over its prediction at this
* corner. IB is the current of the OTA's IB diode; the bench sets ibdev to that device's probe.
* Leaves out_rest (OUT at rest, V) and idd_rest (supply current, A) as variables.
.control
op
let ib_meas = abs($ibdev)
let ib_ratio = ib_meas/v(ibpred)
echo "ib_ratio = $&ib_ratio"
let out_op = v(out)
set out_rest = "$&out_op"
let idd_op = -i(vdd)
set idd_rest = "$&idd_op"
.endc
