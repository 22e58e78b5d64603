# caparray: design note (first cut)

`.subckt caparray INP INN XP XN TAP OUT VREF GT0 GT1 GT2 GT3 VDD VSS`

## Topology
C1p INP-XP, C1n INN-XN, C2p XP-VREF, C2n XN-TAP, fixed C3 TAP-VREF, fixed C4 TAP-OUT and a binary bank
of 15 units of 7 fF (GT0: 1, GT1: 2, GT2: 4, GT3: 8). Each bit's units share one bottom-plate node Bi,
switched to OUT (bit 1, the unit joins C4) or to VREF (bit 0, the unit joins C3) by two transmission
gates (LV NMOS 0.5/0.13 um + LV PMOS 1/0.13 um); an inverter per bit makes GTBi. Ctot on TAP is the same
at every code, k = (C4 + n u)/Ctot. Only MIM top plates (pin c0, PLUS) touch XP, XN, TAP; the switches sit
on the bottom plates of the bank. C2n has its top plate on XN like C2p on XP (XP and XN alike); its bottom
plate's parasitic then lands on TAP, where it is counted in k.

## Unit sizes and why
cap_cmim at tt: C = 1.5 fF/um2 x A + 40 aF/um x P. Two units, each used where its ratio needs it:
- big unit 7.02 x 7.015 um = 74.99 fF: C1 = 160 units, C2 = 4 units, so C1/C2 = 40 exactly at every cap
  corner (same unit, the perimeter term scales with it).
- small unit 2.105 x 2.11 um = 6.9995 fF (perimeter term included): bank, C3 (636), C4 (164), so k's
  numerator and most of its denominator are one unit. C2n (big unit) is 5% of Ctot; at cap bcs/wcs
  (area term +-10%, perimeter term fixed) k(0) moves from 0.19117 to 0.19121 / 0.19115 (0.001 dB).
- C3 is 636 units, not 635.4: 636 puts k(0) at 0.19117 against 0.19125 and k at code 7.5 at 0.1999;
  635 would put both 0.08% high.
Every unit is its own instance (bus names C1P[159:0] etc.), never m=.

| cap | units | value at tt | target | error |
|---|---|---|---|---|
| C1p, C1n | 160 x 74.99 fF | 11.9985 pF | 12 pF | -0.012% |
| C2p, C2n | 4 x 74.99 fF | 0.29996 pF | 0.3 pF | -0.012% |
| C3 | 636 x 6.9995 fF | 4.4517 pF | 4.4475 pF | +0.094% |
| C4 | 164 x 6.9995 fF | 1.1479 pF | 1.1475 pF | +0.037% |
| bank | 15 x 6.9995 fF | 0.10499 pF | 0.105 pF | -0.007% |
| Ctot on TAP | | 6.0046 pF (6.0076 with the 3 fF wire load) | 6.0 pF | +0.08% |

k (Ctot with the 3 fF TAP wire load): code 0 0.19108 (target 0.19125), code 7 0.19923, code 8 0.20040,
code 15 0.20856 (target 0.20875). Ideal (C1/C2)/k: 46.417 / 46.054 / 46.003 / 45.657 dB.

Wire-load estimates (cparasitic): XP-VREF 3 fF, XN-VREF 3 fF (VREF shield, alike), TAP-VREF 3 fF,
OUT-VSS 5 fF, OUT-XN 0.2 fF (limit 0.3 fF; costs about 0.028 dB).

## Bench benches/blocks/caparray_ac.sp, schematic
Ideal amplifier of gain 1e5 from XN to OUT (XP held at 0.3 V through 0.1 Tohm), 25 kOhm sources,
2 pF on OUT, 0.1 Tohm bench resistors for the DC paths; AC at 1 kHz for all 16 codes (alterparam + reset).

| corner | gain_code0_db | gain_code7_db | gain_code8_db | gain_code15_db | max_step_db |
|---|---|---|---|---|---|
| tt (schematic) | 46.363 | 46.002 | 45.951 | 45.607 | 0.0525 |
| ss_cold (schematic) | 46.364 | 46.003 | 45.953 | 45.608 | 0.0525 |
| ff_hot (schematic) | 46.361 | 46.000 | 45.950 | 45.605 | 0.0525 |

Monotonic over all 16 codes (the bench echoes any non-monotonic step; none). The bench reads 0.054 dB
under the ideal ratio: loop gain 1e5 x beta (about 470: -0.018 dB), the 0.2 fF OUT-XN coupling
(-0.028 dB) and the C2p-to-VREF / C2n-to-TAP asymmetry under a differential drive (-0.005 dB). The trim
absorbs all three; the real OTA's A0 (>= 90 dB) costs more than the ideal 1e5.

## Not done
Dummies (a ring of unit MIMs with both plates on VREF) belong in the layout; no mismatch run yet
(sigma per unit: 1%/sqrt(49.2) = 0.14% big, 0.47% small). No layout.

## Second cut: the pseudores cells' series capacitors counted (design review R19, R30)
The pseudores cell's second cut ties its middle node M to each end by two MIM units of the big size
(cells/pseudores.sch): 74 fF between its ends, one big unit in series terms, on each instance. RP's
lies from XP to REFS (the VREF follower's output) and RF1's from TAP to XN, so each makes the fourth
unit of C2p and C2n: C2P[2:0] and C2N[2:0], 3 units each, C1/C2 still 40 units over 4 of one kind.
RF2's lies from OUTS to TAP: it adds 74 fF to Ctot and alpha x 74 fF = 64 fF (the OUT follower's gain
0.86) to C4eff, so C4 loses 9 small units (155, 1.085 pF) and C3 two (634, 4.438 pF): C4eff 1.149 pF,
Ctot about 6.00 pF, k(0) within 0.2% of the first cut's. The follower's gain then enters k as 5.6% of
C4eff (R30's bound is 8% of k Ctot). The caparray_ac block bench keeps its ideal amplifier and has no
pseudores cell, so its figures above are of the first cut's counts; the channel's ac bench reads
the second cut: gain_1k_db 46.074 at code 8, peak_minus_1k_db 0.051 (ac, tt, schematic).

## Third cut: CXN, XN's extra capacitance to VREF (design review R45)
C2p returns to VREF and C2n to TAP, so with XP and XN loaded alike the topology leaves a common-mode
gain: CMRR = Ctot C_XP / C2^2, 59.1 dB. CXN[1:0], two 2 x 2 um units (6.32 fF each) from XN to VREF,
gives XN the C2^2/Ctot that nulls it; with their fringe and stub (1.8 fF, extracted) XN carries
14.4 fF more, against a null at 13.6 fF on the drawn channel. cmrr_50_db 82.1 / 82.9 / 79.4 dB at
tt / ss_cold / ff_hot (cmrr bench, extracted core; 59.35 at tt before). Cause, the search for the
null, the first cut with two 7.0 fF units and the figures: doc/notes/cmrr.md.
