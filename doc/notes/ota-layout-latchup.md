# ota layout: LU.b in the NMOS sink stacks

Rule (the kit's latch-up table, 7.2 LU.b): no part of N+Activ outside NWell more than 20 um from a
substrate tie (pSD Activ outside NWell).

- Failure: NS1 and NS2 each held the ten 4/40 NMOS rows (MSA, MSB, MN2, MBD and two dummies) in one
  guard ring, 49 um tall. The middle of a 40 um gate is 20.55 um from the ring's sides, and in the two
  middle rows also at least 20.2 um from its top and bottom: four patches of N+Activ 1.1 x 4 um, the
  worst point 20.55 um from a tie (KLayout: Activ not pSD outside NWell against pActiv outside NWell
  grown until nothing is left, and the ring's inner edges read off the GDS; markers at (86.44, 22.81), (135.46, 22.81), (86.44, 27.75), (135.46, 27.75)).
- Why the sign-off's DRC passed it: the kit's deck flags an N+Activ polygon only when no part of it is
  within 20 um of a tie (`not_interacting`); each of these rows is one polygon whose ends lie 0.5 um
  from the ring.
- Fix (layout/ota.tcl): each column holds two stacks of six rows in their own rings, a dummy row at
  both ends of each; the MSA/MSB checkerboard runs on across the two stacks, and the two columns stay
  mirror images (common centroid). Every part of N+Activ outside NWell is now within 14.33 um of a
  tie (same measurement; the middle rows of each stack, to the ring above or below). The cell's outline is unchanged (the NS columns grow from 50.6 to 62.6 um, under
  the PL20 column's 85.1 um); the extracted wiring grows from 1603 to 1683 fF, 72 fF of it VBN to VSS
  and 5 fF each on FA, FB and OUT. `signoff run signoff/ota.toml`: DRC and LVS pass, ota_ol A0 103.6 /
  104.7 / 99.3 dB at tt / ss_cold / ff_hot, as before.
