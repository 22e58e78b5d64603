# Failure: the low-conductance end of pseudores moved by 10^4 over the corners
(First cut: MRS, MRD, MFL and the three stacked diodes no longer exist; the second cut takes its floor
from PFL, doc/notes/pseudores-floor-servo.md.)

Seen (pseudores_dc, schematic, first floor): g_min_ns (VCTRL = VDD, Vc = 0.3 V) = 0.00066 nS at tt,
7.8e-6 nS at ss_cold (fL 0.4 mHz: effectively off, R4's "no DC loop") and 0.068 nS at ff_hot (fL
36 Hz); g_cm_ratio 2.88 at ff_hot. The high end held (1.29 / 1.37 / 1.25 nS).
Cause: the floor current of the follower came from three stacked diode-connected PMOS (VDD to G) in
deep subthreshold: it goes as exp((VDD - V(G) - 3 VT)/(3 n UT)), so supply, VT and temperature move it
by decades, and G follows it about linearly (one follower: G ~ I^(np/nn)).
Fix: the floor is now 1/1000 of a strong-inversion reference (MRS 0.3/100 um NMOS, gate at VDD, about
40 nA, into the diode MRD 20/0.45 um; MFL 0.3/10 um mirrors it into G), i.e. defined like the top end
(MC + ML). g_min_ns is now 0.00061 (tt), 0.00073 (ss_cold), 0.00056 (ff_hot); g_cm_ratio 1.05 at all
three. Cost: 40 nA more supply (60 nA at tt, 105 nA at ff_hot).
