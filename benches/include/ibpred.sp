* IB's prediction at the run's own corner (design review R16): a constant-gm core in weak inversion
* gives IB_pred = M factor(bcode) n UT ln(K) / R, with R measured here from an rppd of the bias
* resistor's own size, UT = kT/q at the run's temperature, n the slope factor of the gm-setting
* device (sg13_hv_pmos at the input pair's current density), K the core's device ratio, M the core-to-IB
* mirror ratio and factor(bcode) = (20.5 + bcode)/27.7 the bias word's weight (cells/bias.sch).
* v(ibpred) in volts is IB_pred in amperes. Constants: the bias cell's design note.
.param bias_n=1.551 bias_k=4 bias_m={55.4/28} bias_rw=0.5u bias_rl=216.5u bias_rb=0
XRREF rref 0 0 rppd w={bias_rw} l={bias_rl} b={bias_rb}
VRREF rref 0 dc 1
BPRED ibpred 0 v = {bias_m*(20.5+bcode)/27.7*bias_n*ln(bias_k)}*1.380649e-23*(temper+273.15)/1.602176634e-19*(-i(vrref))
