# Failure: false operating point of pseudores (M at -6 V)
(First cut. The second cut finds its operating point with no node set at tt, ss_cold and ff_hot;
N1 and R no longer exist, doc/notes/pseudores.md.)

Seen: the cell's first DC sweep gave G = 58 mS, mA from VDD and V(M) near -6 V at every VCTRL.
Cause: M is held only by the two subthreshold channels and junctions (Tohm); the gate node G by a
follower whose gate is M. The Newton solution from all-zero start converged to a non-physical
state (M far below VSS, G near 0), with the solver not reporting a failure.
Fix: `.nodeset v(xdut.m)=0.3 v(xdut.g)=0.6 v(xdut.n1)=1.0 v(xdut.r)=0.7` in the bench.
For the integrator: the channel decks need the same nodesets for each of RF1, RF2, RP (M near
VCM, G about 0.3 V above it); check V(M) in every operating point.
