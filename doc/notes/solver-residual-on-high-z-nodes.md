# Failure: bench operating point 0.17 V off on XP/XN (solver residual)

Seen: caparray_ac with 10 Tohm bench resistors on XP, XN, TAP gave XP = 0.469 V (held at 0.3 V), OUT
at 2.65 V and every gain code wrong (45.82 dB at code 0, gain rising with code). `.option abstol=1e-17`
changed nothing.
Cause: numerical, not a leak in the circuit. Each cap_cmim is a 55 mOhm series resistor and a capacitor;
160 of them on XP put 18 S conductances in the matrix next to a 1e-13 S path, and the solution's residual
current on the node is some 20 fA (a lone 7 x 7 um MIM with 1e11 Ohm shows 0.3 fA of it). 20 fA into
10 Tohm is 0.2 V.
Fix: bench resistors of 0.1 Tohm (2 mV of offset, fL 5 Hz, 0.0001 dB at 1 kHz). For the integrator: in the
channel the pseudo-resistors are 0.5 to 1.8 Tohm at low fL, so this residual alone can shift XP/XN by
10 to 40 mV in simulation; check out_dc at the lowest fL against a run with fewer, larger MIM instances
before believing it.
