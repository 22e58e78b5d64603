# ota: fold sinks mirrored 20% high

Cause: the sink-bias diode MBD was 1.3/20 um against sinks of 2 fingers of 4/20 um; narrow-width
effects made the sinks carry 3.7 uA instead of 3.1 uA, the cascodes 1.6 uA, the second stage
1.86 uA, and the cascode kept only 0.12 V across it at tt.
Fix: MBD is one 4/20 um finger, the sinks 6 and the second-stage sink 3 of the same finger.
Cascode VDS is now 0.27 V, branches 1.16 uA.
