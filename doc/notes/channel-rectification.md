# RF2 rectified the output swing: OUT's mean rose under signal (fixed)

Seen: channel at tt (signoff sim, schematic, periodic steady state, fL = 10 Hz), with the pseudores
cell's first cut: OUT's mean under a 1 kHz tone rose 15.3 mV at 0.1 Vpp, 95.5 mV at 0.3 Vpp and
186.9 mV at 0.5 Vpp (row out_dc_mv <= 20 at each). A bench that read a 10 ms transient from the
operating point had shown about half of this (the DC loop's time constant is about 67 ms, R23).
Cause (design review R19; case 1 of "Cases from a second review of the plan"): the cell's middle node
M carried about 0.1 pF (its isolbox well and its follower's gate) against 4G = 75 pS: at 1 kHz M could
not follow the ends and sat at the negative peak of the larger one, so the cell conducted as a peak
detector and its mean current was zero only with OUTS well above TAP (176 mV in the cell alone, theory
UT ln I0(a/UT)). The shifts above follow that law for RF2's swing.
Fix (cells/pseudores.sch, second cut): M is tied to each end by two MIM units (74 fF between the
ends, counted in C2 and k: doc/notes/caparray.md), the isolbox's n-ring and the follower's well sit
on G, which follows M, so M's own capacitance is cut; the gate drive is a mirror output, steady under
signal. The cell alone: offset_rf2_mv 3.97, offset_rf1_mv 0.43 at tt (pseudores bench, ends driven in
phase at the channel's amplitudes, R31).
After (channel at tt, schematic): out_dc_0p1_mv 10.05, out_dc_0p3_mv 10.80, out_dc_mv 12.66 at
0.5 Vpp, thd_db -66.7.
