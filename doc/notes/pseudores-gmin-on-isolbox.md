# Failure: pseudo-resistor middle node 0.13 V off, conductance negative (gmin on the isolbox)

Seen: first trial of pseudores at tt, VCTRL = VDD: the middle node M sat at 0.43 V with A and B at
0.305/0.295 V, and the current into A had the wrong sign (G = -0.19 nS).
Cause: a simulator artefact, not the circuit. ngspice puts gmin (default 1e-12 S) across every diode
junction; the isolbox subcircuit is several diodes (dpwdnw inner parts, ddnwpsub), so with the n-ring
at VDD each one passes about 0.77 pA (1e-12 S x 0.77 V) into M: 1000x the real reverse leak (fA), and
comparable with what a pS pseudo-resistor carries.
Fix: `.option gmin=1e-18` in benches/blocks/pseudores_dc.sp; M then sits within 0.5 mV of the middle
of A and B (printed as m_offset / the table's m_off_mv). For the integrator: every deck that
contains pseudores (the channel benches) needs a small gmin too, or XP/XN/TAP move by pA x Tohm.
