# Some channel points found no true operating point (fixed by node sets on the inner nodes)

Seen (signoff sim, schematic): with the recipe of channel-operating-point.md and the pseudores
cell's second cut, most points converge, but not all:
- mismatch, ac at tt, 30 fixed-seed samples: 12 found no true operating point at some point of the
  deck (samples 1, 9, 11 and 15 already at the first one: every try of the ladder fell back to a
  transient operating point or ended with a pseudo-resistor's G below its M);
- ss_cold: points of find_ctrl's VCTRL search near ctrl 0.35 (fL about 10 Hz), in the channel and
  settle benches; the ac bench at ss_cold needed 27 rejected tries over its run.
The guard refuses every such state, so no figure comes from one; the rows are on signoff/pending.

Tried on mismatch sample 1 (plain ngspice on the run's own deck, tt), each alone, none enough:
- node sets near the solution found by a DC sweep of VCTRL from 0 (where dynamic gmin stepping
  converges) to 0.6 V: XP 0.3104 V, G - M 0.2234 V, the old cell's N1 and R: Newton still fails;
- every MIM's series resistor at 1 MOhm instead of 1 kOhm (Cc's kept at 1 kOhm): converges at ctrl
  0.5 with two of three node-set levels, still not at ctrl 1;
- gmin 1e-15 or 1e-14, gminsteps 100, abstol 1e-15, reltol 1e-3, vntol 1e-4, KLU, rshunt 1e17 to
  1e19: no change; rshunt 1e15 converges but moves XP by 6 mV and OUT by 57 mV (0.3 fA on each of the
  1130 MIM inner nodes), a wrong state;
- an `op` after `alter` of VCTRL without a reset starts afresh, not from the last solution.
Cause: not found. The DC loop through the pseudo-resistors (tens of pS) is stiff, and a point that
converges by dynamic gmin stepping at high conductance (VCTRL at its fast end) does not at 10 pS.
What helps now: the ladder (op_find.ngs) tries the level found last first, then 14 more; find_ctrl
moves a failing bisection point by 0.004 once.
Next: a homotopy the analyses can use (each AC or noise analysis solves its own operating point
afresh, so a DC sweep's end state is not kept), or node sets on every inner node of the pseudores
cells taken from a converged neighbour; then the mismatch and ss_cold rows.

## Fix for the mismatch samples
A DC sweep of VCTRL from 0 on mismatch sample 1 gave the OTA's inner nodes at 10 Hz: O1 and CZ
0.609 V, X1 0.625 V, tail 0.819 V, folding nodes 0.256 V. With node sets on those nodes alone (the
rest as before), the plain operating point converged at once with O1 set anywhere in 0.60..0.62 V: the
OTA's first-stage output, whose gain is about 1e5, was the node that Newton could not find from the
defaults. fixture.sp now sets them (O1 and CZ at VDD - 0.59 V, X1 at VDD - 0.57 V, the tail at vcm +
0.48 V, FA and FB at 0.256 V). ac at tt with 30 fixed-seed mismatch samples then found a true
operating point in every sample: gain_sigma 0.0089 dB (row 0.3), 1 min 50 s for the 30 runs (signoff
sim, schematic), against 12 samples lost and 10 min before.

## Fix for ss_cold
The same sweeps at ss_cold (VCTRL to 0.45 V and to 0.372 V) and ff_hot (to 0.6 V) showed how far the
inner nodes move over the corners: G above M 0.07 V at ff_hot, 0.20 at tt, 0.38 to 0.46 V at ss_cold;
O1 at VDD - 0.62 V at ss_cold; the pseudores servo's D and U 0.28 to 0.58 V. op_try.ngs now holds five
families of node sets (tt, the servo's top end, ss_cold, ss_cold where the servo's limiter takes over
near VCTRL 0.37 V, ff_hot), and op_find.ngs tries the corner families right after the pair found last.
ac at ss_cold then needed 3 rejected tries over its whole run (56 and no result before). settle at
ss_cold found its operating points too, but its power-up transient from discharged nodes stops
during the supply ramp ('Timestep too small' at 62 us in RF1's isolbox diode): open, on the pending
list (one run with the scripts changed halfway got through and read 120 ms).
