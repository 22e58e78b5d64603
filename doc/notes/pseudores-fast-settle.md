# pseudores: fast settle (FS), design review R37, R44, R48

`.subckt pseudores A B VCTRL FS VDD VSS` (cells/pseudores.sch). FS is a static digital pin (0 or VDD,
like the trim pins). FS high puts the cell in a state of its own, beyond VCTRL's bound and whatever
VCTRL is, so that XP, XN and TAP recover from an electrode offset step or a stimulation artefact:
R44 asks at least about 3.2 nS a cell at ss_cold (0.6 pC of C1's charge in 4 ms at 2 G UT); the
channel's phase margin with FS high must stay at 60 deg or more (row stability_fs), which wants fL in
FS near 2 kHz (G / 2 pi 0.3 pF, about 3.8 nS).

## How it works (second cut, cell at 4457239)
FS high takes the cell to its own top end and boosts that state three times:
- PB (HV PMOS 2/1 um, gate FSB, source and well on T) bypasses PO, so ICTL goes to PLIM's cap, the
  cell's top end (g_max, about 1 nS), whatever VCTRL. That cap sits at VSG = U, near T = VL + VSG(MFV),
  not at VDD, so it tracks the thresholds (g_max 0.94 / 1.18 / 0.98 nS at ss_cold / tt / ff_hot).
- PSM (HV PMOS 1/1 um, gate FSB) switches MS2 (HV PMOS 0.6/45 um, gate X) beside MS, the flipped
  follower's shunt, so that T can supply the cap; with FS low MS2 carries nothing and X keeps MS's
  own range.
- PFX (five HV PMOS 0.3/5 um, gate E, each two PF units in W/L) and its switch PSG (HV PMOS 0.3/2 um,
  gate FSB) add 2.5 IF into G: MF then carries 3 IF (MW 0.75 IF) against the replica MFR's IF, so
  G - M = GR + n UT ln 3 and M1, M2 conduct about three times what the servo's replica asks. MW's
  current stays a quarter of MF's (NDF, MXW), so RING still sits at M.
- The servo itself stays where it is at the top end: same ICTL, same IF, same D. Nothing new on A, B,
  M or D; the new devices are thick-oxide (PB, PSM, MS2, PFX, PSG); LV only in the inverter PI, NI on
  FS and FSB. With FS low, PB, PSM and PSG are off at VSG <= 0 and the floor, the top end and the
  supply current do not move (table below).
- g_fs is smallest at VCTRL = VDD: at VCTRL = 0 PO conducts beside PB and the cell conducts 1 to 2%
  more.
- Release: PSG turns off, G falls by n UT ln 3 at once through MF; PB turns off and the servo brings
  ICTL from the cap to the 10 Hz point. The gate step is n UT ln(g_fs / 19 pS), 0.18 to 0.22 V.

## Sizes and why
| device | size | reason |
|---|---|---|
| PB | HV PMOS 2/1 um, well on T | ICTL to PLIM's cap whatever VCTRL; U within 16 mV of T at ss_cold (8/1 um: +3% g_fs); off at VSG = T - VDD |
| PSM | HV PMOS 1/1 um | MS2 in with FS only |
| MS2 | HV PMOS 0.6/45 um | MS alone ran out at the cap at 1.08 V (X 0.02 V, T 45 mV low at ss_cold); weak on purpose: 0.6/10 um gave 5.04 nS at ss_cold, where the channel's loop is slowest (58.2 deg at gcode 0, bcode 0) |
| PFX | HV PMOS 0.3/5 um, m = 5 | 2.5 IF into G, k = 3; L 5 um: a quarter of the gate area of ten 0.3/10 units on E (the servo's inner pole: 70.6 deg at ss_cold with those, 75.2 with these) |
| PSG | HV PMOS 0.3/2 um, well at VDD | PFX into G in FS; 2 um long for a small leak into G when off |
| PI, NI | LV 0.3/1 um | as the first cut: the inverter on static, low-impedance nodes |
| PFS (first cut) | removed | see failure 6 |

## Figures
Bench pseudores, `signoff sim signoff/neuramp.toml pseudores --corner C --samples 0 [--at vdd=V]`,
schematic, cell at 4457239 (FS rows; every other row at FS low):

| figure | ss_cold | tt | ff_hot | ff_hot 1.08 V | ss_cold 1.32 V |
|---|---|---|---|---|---|
| g_fs_ns (row >= 3.2), smallest over VCTRL | 3.993 | 4.771 | 3.962 | 3.539 | 5.556 |
| g_fs at VCTRL = VDD / 0 / 10 Hz point, nS | 3.993 / 4.080 / 3.994 | 4.771 / 4.831 / 4.772 | 3.962 / 3.992 / 3.962 | 3.539 / 3.565 / 3.539 | 5.556 / 5.684 / 5.559 |
| fL in FS, G / (2 pi 0.3 pF), kHz | 2.12 | 2.53 | 2.10 | 1.88 | 2.95 |
| G - M in FS, V | 0.612 | 0.543 | 0.432 | 0.426 | 0.627 |
| i_fs_50mv_pa (50 mV across, FS) | 165 | 204 | 173 | 153 | 236 |
| idd_fs_na (supply in FS, a cell) | 125 | 211 | 284 | 253 | 191 |
| q_release_a_fc = q_release_b_fc | -5.49 | -6.59 | -7.27 | -7.10 | -6.18 |
| g_min_ns (row <= 0.00095) | 0.000198 | 0.000409 | 0.000792 | 0.000671 | 0.000210 |
| g_max_ns (row >= 0.57) | 0.937 | 1.181 | 0.978 | 0.823 | 1.486 |
| g_cm_ratio (row <= 1.2) | 1.023 | 1.034 | 1.098 | 1.098 | 1.022 |
| offset_rf2_mv / offset_rf1_mv (rows <= 10 / 5) | 3.58 / 0.43 | 3.69 / 0.36 | 6.45 / 0.35 | 6.45 / 0.35 | 3.56 / 0.42 |
| g_held_ratio (row <= 3) | 1.31 | 1.43 | 1.64 | 1.64 | 1.31 |
| idd_na at the 10 Hz point | 10.25 | 19.84 | 76.55 | 70.94 | 10.74 |

The first cut (c78b00c, same bench): g_fs 6.45 / 12.67 / 17.59 nS, 10.07 at ff_hot 1.08 V; q_release
-6.48 / -9.22 / -12.10 fC; idd_fs 525 / 1534 / 3000 nA; idd at the 10 Hz point 10.2 / 19.8 / 76.5 nA
(unchanged now). g_min at ff_hot 0.000791 against 0.000791 then.

Over the grid of ss, tt, ff x 1.08, 1.2, 1.32 V x 0, 27, 70 C (a scratch deck of the cell alone,
plain ngspice, the bench's FS operating point at VCTRL = VDD, the netlist of 4457239): 3.54 nS (ff
1.08 V 70 C) to 5.56 nS (ss 1.32 V 0 C), 1.57x; ss 1.08 V 70 C and tt 1.08 V 0 C 4.08 nS. The first
cut spread 2.7x over the three corners alone.

q_release: as the first cut's bench; the measure moves by 2 to 4% with the time step (a scratch copy
of the release run at ss_cold, same netlist: -5.49 fC with the bench's 20 us step cap, -5.61 with 2
us; the first cut -6.48 and -6.72), so compare cuts only with the same bench.
In the release M leads the ring by at most 10.3 / 12.9 / 14.4 mV (forward across the p-well
junction; the same scratch release runs at ss_cold / tt / ff_hot: MW follows MF's step through NDF and
MXW); the first cut 7.2 mV at ss_cold.

Servo (bench servo, `--corner C`, the generated copy of 4457239's netlist), phase margin deg at ctrl
0 / 1, FS low, then ctrl 0 / 1, FS high:
ss_cold 74.7 / 81.3, 74.9 / 74.1; tt 89.7 / 84.6, 87.6 / 87.2; ff_hot no crossing (T0 -1.4 dB) /
87.5, 116.9 / 133.7 (|T| peaks at 0.18 and 0.02 dB: PLIM in triode at D holds the loop gain near 1,
as at the top end). The first cut: 76.9 / 81.8 / 79.7 / 77.0 at ss_cold.

Channel, stability bench with FS high, `signoff sim signoff/neuramp.toml stability --corner C
--samples 0 --at fs=1 --at gcode=G --at bcode=B --at ctrl=0.5` (each --at names one parameter; a
comma lists values of that one; extracted ota and caparray, bias and pseudores as schematics, cell at
4457239), pm_deg at gcode/bcode 0/0, 0/15, 15/0, 15/15:
| corner | 0/0 | 0/15 | 15/0 | 15/15 |
|---|---|---|---|---|
| ss_cold | 63.0 | 72.2 | 65.0 | 73.5 |
| tt | 61.8 | 71.1 | 63.7 | 72.4 |
| ff_hot | 67.2 | 74.8 | 68.7 | 75.7 |
bcode 0 is the worst end (fc 4.6 / 5.7 / 6.9 kHz at 0/0), not 15. Every run found its operating
point at the first try (fixture's node-set family 1, vcm 0.3 V): FS high needs no node set of its own.
With FS low at ss_cold, gcode 0, bcode 0, ctrl 0 the same bench reads 81.5 deg (fc 4.2 kHz).

Channel, offset bench (`signoff sim signoff/neuramp.toml offset --corner C --samples 0`, same
netlists), per polarity: t_recover ms / OUT's largest excursion after the release mV / OUT - VREF at
the record's end mV:
| cell | corner | +50 mV | -50 mV |
|---|---|---|---|
| first cut (c78b00c) | ff_hot | 16.07 / 20.91 / 10.98 | 16.23 / 20.94 / 11.01 |
| MS2 0.6/10 (9b8fff6) | ff_hot | 2.95 / 8.03 / 1.90 | 5.38 / 19.81 / 12.12 |
| MS2 0.6/10 (9b8fff6) | ss_cold | 2.81 / 5.51 / 0.12 | 4.10 / 14.05 / 10.09 |
| MS2 0.6/10 (9b8fff6) | tt | 2.89 / 6.51 / 3.25 | 4.55 / 15.88 / 12.32 |
| MS2 0.6/45 (4457239) | ff_hot | 3.12 / 6.99 / 1.05 | **33.81** / **25.09** / 15.21 |
| MS2 0.6/45 (4457239) | ss_cold | no time (leaves the band at 3.38; 8.09; -2.68, 2.23 10 ms before) | 5.02 / 16.75 / 12.54 |
| MS2 0.6/45 (4457239) | tt | 2.95 / 6.18 / 2.95 | 4.65 / 16.09 / 12.53 |

The release's own step is now the smaller part: with the two polarities' excursions about d + r and
d - r, d (the release charge through C4) is 14 mV at ff_hot (21 mV in the first cut), 9 at ss_cold,
11 at tt; r is what FS left unrecovered in its 5 ms (scratch traces of the -50 mV record, plain
ngspice on the bench's deck at its trimmed words, ss_cold with 9b8fff6's cell, ff_hot with
4457239's): XP still 4.1 mV (ss_cold) and 4.4 mV (ff_hot) under
REFS at the release (RP's time constant in FS, 12.3 pF / g_fs, 2.5 to 3 ms), which then decays with
RP's 19 pS (0.65 s), and at ff_hot OUT itself still 15 mV off at the release: leaving saturation
(OUT at 0 V until 4 ms) it overshot to +482 mV and slewed back through RF2, whose ends sat 0.4 V apart.
Both shrink with g_fs, so this bench wants g_fs at ff_hot above about 4.3 nS, while the stability row
wants it under about 4.3 nS at ss_cold. See "Open".

## Failures met, with cause and fix (second cut)
6. **The first cut's FS state spread 2.7x and sat on the channel's crossover.** PFS (HV PMOS 0.3/3
   um at VSG = VDD, into D) gave 6.45 / 12.67 / 17.59 nS: fL in FS 6.7 kHz at tt, 40 to 43 deg
   with FS high (stability bench), and the release charge (-12.1 fC at ff_hot) put OUT 20.9 mV off
   after the release (offset bench). Cause: a strong-inversion current from VDD; at ff_hot the servo
   also left its range (D at 1.03 V). Fix: the cell's own top end, VCTRL-free and boosted (above).
7. **A wider limiter fed from T gave 1 nS.** PLIM's kind, 0.3/8 um x 4, from T through an HV switch
   into D (scratch deck): 0.97 / 1.62 / 1.44 nS; X fell to 0.02 V at ss_cold: MS, the follower's weak
   shunt, cannot supply four caps. Widening MX (4 x 1/10 um, lower D) raised FS low's g_max to 1.11 /
   1.82 / 1.78 nS, so it was not kept.
8. **Shrinking the replica in FS starved PLIM.** MR split into four 2.25/4 um units, three switched off
   at their sources in FS, PO bypassed (scratch): 2.72 / 2.54 / 1.71 nS, largest at ss_cold. Cause:
   a smaller MR needs a larger GR, so IF and with it D (MX's gate) rose to within 10 to 18 mV of T and
   PLIM, in triode, passed less. Fix: boost on the drive side (MF's current against MFR's), where IF
   and D stay as at the top end.
9. **An NMOS switch in MF's drain did not conduct at ss_cold.** Three of MF's four units switched off
   by an HV NMOS 1/1 um (gate FSB) between their drains and F: FS low read g_max 3.62 nS at ss_cold
   (VGS = VDD - F, about 0.78 V, does not turn a thick-oxide NMOS on for MF's current; 10/1 um the
   same). An HV PMOS 4/1 um (gate FS, well G) worked (g_fs 3.82 / 5.45 / 4.95 nS, k = 4), but at each
   edge the three units' drains swing between F and G, under MF's gate (M): the release charge read
   1.1 to 1.3 fC an end more than with the same boost made by current into G (-6.45 / -7.87 / -9.04
   against -5.33 / -6.80 / -7.78 fC, scratch release runs). Fix: the current boost (PFX, PSG).
10. **Fifteen PF units on E cost the servo 10 deg.** k = 4 by fifteen 0.3/10 um units: 66.8 deg at
   ss_cold (bench servo, 76.9 before); ten units (k = 3): 70.6 deg. Cause: their gates double E's
   capacitance, the servo's inner pole. Fix: five 0.3/5 um units, the same W/L in a quarter of the
   area: 75.2 deg (74.1 with FS high).
11. **MS ran out at the cap: g_fs rose 1.7x with the supply.** With PB alone (k = 4 by MF's units):
   3.82 nS at ss 1.08 V 0 C, 6.39 at ss 1.32 V (X at 0.02 V at 1.08 V; NY in triode, T 45 mV low).
   Fix: MS2 switched in with FS. 0.6/10 um lifted ss_cold to 5.04 nS; 1.2/10 um took X above T at
   ff 1.32 V 70 C (MFV in triode, T no longer VL + VSG) and g_fs up 16% there.
12. **5.04 nS at ss_cold failed the channel at bcode 0.** With MS2 0.6/10 um (9b8fff6) the stability
   bench with FS high read 58.2 deg at ss_cold, gcode 0, bcode 0 (56.9 at 1.32 V), 61.3 at tt;
   gcode 15, bcode 15, the ends first checked, read 70.1 / 72.1 / 74.8. Cause: bcode 0 is the slowest
   loop (fc 4.8 kHz at ss_cold); fL 2.7 kHz there costs 23 deg (81.5 with FS low). Fix: MS2 weaker,
   0.6/45 um (ss_cold 3.99 nS, 63.0 deg); 0.6/30 um gave 4.29 nS and 61.6 deg, 0.6/60 um 3.80 nS and
   64.0 deg. Cost: ff_hot's g_fs fell 4.28 -> 3.96 nS too (MS2 had lifted T there), and the offset
   bench's -50 mV record at ff_hot went from 5.38 to 33.81 ms (table above; also with 0.6/60 um:
   34.32 ms, 25.23 mV).

Failures 1 to 5 were met on the first cut (c78b00c) and hold for this one:
1. **A pwl on FS moved the offset rows.** The first bench gave VFS a pwl for the release run; with it
   offset_rf2 read 6.70 mV at ss_cold against 6.30 mV without (same netlist). Cause: the pwl's
   breakpoints enter every transient's time steps, and the offset runs' mean currents (fA out of a
   16 nA sine's displacement-free mean) move with the time steps. Fix: VFS is plain DC; the release
   run gives it its edge by `alter @vfs[pwl]`.
2. **A series element on the ends moved the offsets too.** Ends held through 1 Ohm (to switch in
   12 pF for the release): offset_rf2 6.3 -> 6.8 mV. Cause: the current read through the source then
   comes from a difference of two node voltages near 0.3 V, and a fA is below their last digits.
   Fix: the ends stay on the sources; the release charge is the integral of the source's current.
3. **g_min at ff_hot read 0.80 to 0.93 pS with the same node voltages.** Cause: each of the four end
   MIM units hangs R1 = 55 mOhm (18 S) on A or B towards a plate node that is open at DC; 18 S times a
   rounding error of 0.3 V's last digit is about 1 fA. Fix: every MIM unit's R1 at 1 kOhm after each
   reset (build/mim_r1_pseudores.ngs, benches/include/mim_r1_cell.awk).
4. **The release charge: 14.7 fC an end at tt** with MF, MFR, MW at 5/2 um: MF's gate (M) to well (G)
   capacitance (61 fF) carries G's fall. Fix: MF, MFR, MW at 2.5/1 um, a quarter of the area at the
   same W/L (costs and gains in doc/notes/pseudores.md and the first cut's figures in git history).
5. **g_fs at ss_cold 4.9 nS with PFS 0.3/4 um**: PFS at 0.3/3 um (superseded by failure 6).

## Open
- **The channel's FS window is narrow.** The stability row wants g_fs under about 4.3 nS at ss_cold
  (63.0 deg at 3.99) and under about 4.9 at tt (61.8 at 4.77); the offset bench's -50 mV record wants
  about 4.3 nS or more at ff_hot (19.81 mV at 4.28, 25.09 mV and 33.8 ms at 3.96) and, at ss_cold,
  the +50 mV record crossed VREF at its end (-2.68 mV, 2.23 mV 10 ms before), which the bench reads
  as moving away. This cut keeps the row and misses the bench at ff_hot; the cell's FS state falls
  from tt to ff_hot (4.77 -> 3.96) where the channel wants it to rise. Levers: an FS current that
  rises with temperature (a PTAT reference in the cell, so g_fs ~ I/UT is flat), or channel-level:
  RP, outside the loop, in a stronger FS (XP's residual is RP's), a longer hold, or releasing RF2
  after RF1 and RP.
- ss_cold at 1.32 V: 5.56 nS, where the stability bench read 56.9 deg at gcode 0, bcode 0 with 5.59
  nS (MS2 0.6/10 um); not a row corner, but FS's spread over supply (1.57x over the grid) is left.
- Mismatch runs (offset bench at tt over the samples), the settle bench with FS in the power-up
  sequence, the ring's forward bias at power-up with FS high (startup bench): not run on this cut.
- The model's fl_fs (model/neuramp.va, 6700 Hz from the first cut's 12.7 nS) is now about 2530 Hz at
  tt (4.77 nS).
