# Common-mode rejection: the topology's term nulled by CXN (design review R39, R45)

Bench: benches/cmrr.sp (rows cmrr_50, cmrr_50_mismatch, ib_ratio_cmrr in signoff/neuramp.toml).
Mid codes, VCTRL found at the run's own corner for fL near 1 Hz, then one AC run with the inputs
in antiphase and one with both driven together through their 25 kOhm sources; CMRR is the
differential gain over the common-mode gain, at 50 Hz and at 1 Hz. Figures below are from
`signoff sim signoff/neuramp.toml cmrr` (extracted ota and caparray, bias and pseudores as
schematics) unless a line says schematic.

## Cause
With a common mode vcm on both inputs, XP = vcm C1/C_XP and the loop holds XN = XP. C2p returns to
VREF but C2n to TAP, so charge balance at XN gives C2n TAP = dC XP, dC being XN's capacitance to AC
ground less XP's. With the two alike TAP stays at 0 and OUT = -(C2/C4eff) XP:
CMRR = Ctot C_XP / C2^2 = 900, 59.1 dB, at every code and corner. OUT is zero when TAP = C2 XP/Ctot,
that is when XN carries C2^2/Ctot (15 fF) more to AC ground than XP.

First run of the bench, before the fix (tt, fL 0.914 Hz): cmrr_50_db 59.35, cmrr_1_db 54.24.

The drawn array's "2.2 fF more on XP" (R45) is not a wiring excess: XP-VREF (52.41 fF) holds C2p's
own plate fringe, 3 x 0.795 fF (the kit's TopMetal1-to-Metal5 fringe of a big unit; INP-XP is
160 x 0.795 = 127.2 fF), and C2n's equal fringe sits in XN-TAP (2.45 fF), so both are part of C2.
Without them XP carries 50.02 + 50.24 fF to VREF and VSS, XN 50.37 + 50.04 fF: XN has 0.15 fF more,
and the extracted OTA gives XN 0.82 fF more to VSS than XP (11.32 against 10.51 fF). Nothing was taken
off XP: removing 2.2 fF there would move the channel 2.2 fF away from the null.

Where the null lies (signoff's tt deck of this bench rerun by ngspice with an ideal capacitor added
between XN and VREF in its cells.spice, VCTRL held at 0.4141; extracted core without CXN):

| added XN-VREF, fF | 0 | 5 | 10 | 15 | 20 | 30 |
|---|---|---|---|---|---|---|
| cmrr_50_db | 59.35 | 63.33 | 70.84 | 78.46 | 65.85 | 57.72 |

The common-mode gain is linear in the added capacitance (7.9e-5 a fF) with its zero at 13.6 fF:
C2^2/Ctot = 14.3 fF with the drawn C2 (302 fF with the fringe, plus the pseudores cell's 75 fF unit)
and Ctot (6.37 pF with the 371 fF of TAP wiring), less XN's 1 fF already there. The residue at the
null (about 87 dB, the best reading below) is in quadrature: by the same algebra, the
pseudo-resistors' conductance beside C2 at 50 Hz (fL/50 of C2's admittance).

## Fix: CXN, XN's extra capacitance to VREF
cells/caparray.sch: CXN[1:0], two cap_cmim units from XN (top plate) to VREF. layout/caparray.tcl:
the two units above the XN bus's left end, outside both arrays, top plates joined on TopMetal1 and
taken by TopVia2 onto a TopMetal2 stub into the XN bus, bottom plates on a Metal5 strap into the VREF
spine. The common centroid, the dummies and the XP and XN routing are unchanged; the area stays
74360 um2 (the units sit inside the block's outline).

1. **First cut, two units of the C3/C4 size (2.105 x 2.11 um, 7.0 fF).** Extracted, XN gained
   14.03 fF of MIM and 1.81 fF of the units' fringe and stub (VREF +1.13, VSS +0.68): 15.8 fF against
   a null at 13.6. cmrr_50_db 74.7 / 75.2 / 73.4 at tt / ss_cold / ff_hot; the same ideal-capacitor
   rerun, now on XP: 74.7, 79.4, 86.9, 82.9, 76.9 dB for 0, 1, 2, 3, 4 fF: 2.2 fF past the null.
2. **Kept: two units of 2 x 2 um (6.32 fF, the generator's smallest).** XN gains 12.64 + 1.80 =
   14.4 fF, 0.8 fF past the null at tt. The units scale with the MIM corner as C2^2/Ctot does
   (area term, perimeter 5% alike); the wiring terms do not.

## Figures (CXN of 2 x 2 um, extracted core unless said)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cmrr_50_db (row >= 60) | 82.08 | 82.90 | 79.35 |
| cmrr_1_db (printed) | 54.08 | 53.34 | 53.15 |
| fl_found, Hz; ctrl_found | 0.922; 0.4149 | 0.992; 0.4326 | 1.024; 0.4099 |
| gdiff_50_db / gcm_50_db | 46.108 / -35.98 | 46.099 / -36.80 | 46.115 / -33.24 |
| ib_ratio | 0.9996 | 0.9684 | 1.0363 |

Schematic (`signoff sim --schematic`, netlists made with `make netlists DRAWN=`), tt: cmrr_50_db
75.30, cmrr_1_db 53.98: the schematic's null is at 15 fF (no TAP wiring, no fringe), 2.4 fF over CXN.

Mismatch at tt, `--samples 4` (seeds 1..4; CI runs the 30): cmrr_50_db 75.64, 84.99, 72.61,
82.76; cmrr_1_db 43.77, 56.33, 40.61, 57.36. At 1 Hz, where each pseudo-resistor's conductance is as
large as C2's admittance, their mismatch (RP against RF1) sets the figure; the samples low at 1 Hz
are the ones low at 50 Hz. With the first cut (7.0 fF units) samples 1..3 read 72.87, 76.32,
70.83 dB at 50 Hz.

Gain (the CM term is also in the differential reading): caparray_ac gain_code8_db 46.076 / 46.067 /
46.087 dB (`signoff run signoff/caparray.toml`: DRC 0, LVS match, row 45.81..46.11 met; before:
46.071 / 46.063 / 46.082). Channel ac at tt (`signoff sim signoff/neuramp.toml ac --corner tt
--samples 0`), after against before on the same build: gain_1k_db 46.216 / 46.212, codes 0, 7, 15
46.624 / 46.619, 46.266 / 46.261, 45.874 / 45.870, peak_minus_1k_db 0.0466 / 0.0464, a0_db 103.61
both.

## Cost
One run: 9.5 s CPU at tt, 19.5 s at ss_cold (its operating point needs the ss_cold node sets), 11.7 s
at ff_hot (`/usr/bin/time` on `signoff sim`). The bench's first form, with find_ctrl.ctl (two end
points and seven bisection steps at 10 points a decade), took 28.5 s at tt; the short secant search
(5 points a decade, at most 6 points, 10% on fL) takes 4 to 6 points, and never visits VCTRL's fast
end, whose operating points take about 3 s each.

## Failures met
- **DRC TM1.a (5), second cut.** The 2 x 2 um unit's own TopMetal1 is 1.6 um wide and the strap first
  drawn between the two units 1.56 um, under TopMetal1's 1.64 um. Fix: one 1.64 um strap over both
  units' TopMetal1, end to end. (The first cut, with the 2.11 um unit, passed DRC and LVS.)
- **Bench: "RHS 20*log10(gd50) invalid".** A measure's vector belongs to its AC plot; the
  common-mode run made a new plot, so the differential gains were gone. Fix: carried as variables.
- **ngspice: `ac lin 2 1 50` gives one point (1 Hz).** Found on a test deck; the bench asks
  `ac lin 3 1 50` (1, 25.5 and 50 Hz).
- **First cut 2.2 fF past the null** (above): the units resized.

## Left
The null moves with whatever else loads XP or XN unequally: the drawn pseudores cells and the
macro's routing between the cells (R36) must keep XP and XN alike, and this bench shows it.
