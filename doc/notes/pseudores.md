# pseudores: balanced tunable pseudo-resistor (second cut, design review R19, R20, R21, R30, R31)

`.subckt pseudores A B VCTRL FS VDD VSS` (cells/pseudores.sch). A, B: the two ends, both near VCM
(0.25..0.37 V); VCTRL: 0..VDD, high conductance at VCTRL = 0; FS: fast settle, static 0 or VDD, high
takes the cell beyond VCTRL's bound (doc/notes/pseudores-fast-settle.md); VDD, VSS: supply. No bias
port: the drive has a reference of its own. Internal nodes M (middle) and G (gate) kept, G above M.

Since FS (R37, R38, R44): FS high takes the cell to its own top end whatever VCTRL (PB across PO,
MS2 beside MS) and drives MF at three times MFR's current (PFX, PSG), about 3x g_max, 3.5 to 5.6 nS
(doc/notes/pseudores-fast-settle.md; the first cut's PFS into D is gone); PD has eight units (the servo's margin, doc/notes/pseudores-servo.md, bench servo); MF, MFR
and MW are 2.5/1 um units (a quarter of the gate area at the same W/L: the release charge of FS).
The pseudores bench sets every MIM unit's R1 to 1 kOhm (a 1 fA rounding error on the ends' currents
before). The sizes and figures below are of earlier cuts where they differ; README.md and the two
notes named give those of the cell as it stands.

## How it works
- Core: M1 (A-M), M2 (M-B), sg13_hv_nmos 0.3/40 um, bodies on M in a 5 x 10 um isolbox. Gates on
  G = M + VSG(MF), MF an HV PMOS follower (four 5/2 um units, gate M, well and source G, drain into
  NDF) fed by PF. The isolbox's n-ring is on RING = G - VSG(MW), MW a fifth unit of MF in the same
  well whose current, a quarter of MF's, NDF and MXW mirror from MF's own drain: RING sits at M's
  potential (no leak across the p-well junction) and follows M with G, so the well's capacitance
  and MF's gate-source capacitance are not on M (R19). Until this change the ring was on G, 79 mV
  above M at the floor at ff_hot, and the junction's leak set OUT at rest there
  (doc/notes/out-dc-rest-ff-hot.md). Several figures in this note are of earlier cuts of the cell;
  the benches' figures of the cell as it stands are in README.md.
- CA1, CA2 (A-M) and CB1, CB2 (B-M): four cap_cmim units of the caparray's own size (7.02 x 7.015 um,
  73.9 fF), each its own instance. M follows the mean of A and B at 1 kHz (99% of the mean swing,
  tt), so the halves see equal and opposite swings and the cell does not rectify. In series they put
  74.3 fF between A and B (schematic AC, tt), one caparray unit: under 8% of k Ctot (about 95 fF)
  for RF2 (R30); in the channel it adds to C2n (RF1, TAP to XN) and C2p (RP, XP to REFS) alike, and
  alpha x one unit to C4's side of k (RF2).
- Replica servo: MFR (as MF, gate at VSS) gives GR = VSG(IF); MR (9/4 um, 300 x M1 in W/L) at VGS =
  GR is compared with ICTL at node D; MX and the mirror PD/PF/PFR set IF until MR passes ICTL. M1 then
  has the VGS at which it passes about ICTL/300, so in weak inversion the cell's G is proportional to
  ICTL/UT, whatever the thresholds, the follower's VSG and the ends' level (0.63 nA in MR for 19 pS at
  tt; M1 is 40 um long against MR's 4 um, so the factor is not exactly 1/(600 UT)). CD (30 x 30 um, 1.35 pF
  on D; 150 fF in the first cuts, where the servo peaked near 1 kHz) is the servo's dominant pole. IF is a mirror output: G does not move with the signal (R21).
- Control (R20): N0 (LV NMOS 10/10 um at VGS = 0, about 2 nA) into the HV diode NL gives VL (about
  0.41 V at tt), a threshold difference that moves under 25 mV over 0..70 C. NY (LV NMOS 0.15/150 um,
  gate at VL, near its zero-temperature-coefficient point) sets IY (about 13 nA at tt); MFV and MS form
  a flipped follower, T = VL + VSG(MFV at IY). PO (gate VCTRL, source T, 1/37 of MFV) then passes
  ICTL = IY/37 exp((VL - VCTRL)/(n UT)) (about): VCTRL is steered against VL, not against VDD. The 19 pS
  (fL 10 Hz) point sits at VCTRL near VL, where the exponent's own temperature term vanishes.
- Bounds: PLIM (LV PMOS 0.3/8 um, gate VSS) caps ICTL at VCTRL = 0; PFL (LV PMOS 0.3/420 um, gate VL,
  source T) adds a floor current whatever VCTRL.
- LV devices sit only on low-impedance nodes (VL, T, X, U, P, VCTRL); M, G carry HV gates only.

## Figures (bench pseudores, signoff sim, schematic)
| corner  | g_min_ns | g_max_ns | fL range (Hz) | VCTRL 10 Hz | g_cm_ratio | offset_rf2_mv | offset_rf1_mv | g_held_ratio | idd_na (19 pS) | idd_max_na (VCTRL 0) |
| tt      | 0.00039  | 1.001    | 0.21 .. 531   | 0.411 V     | 1.024      | 3.97          | 0.43          | 1.42         | 18.9           | 74.5                 |
| ss_cold | 0.00013  | 0.855    | 0.07 .. 454   | 0.397 V     | 1.023      | 4.69          | 0.56          | 1.30         | 9.7            | 47.1                 |
| ff_hot  | 0.00067  | 0.771    | 0.35 .. 409   | 0.426 V     | 1.024      | 3.93          | 0.52          | 1.63         | 71.7           | 126.6                |
fL = G/(2 pi 0.3 pF). g_held_ratio: VCTRL chosen for 19 pS at 27 C and 1.2 V on the corner's process,
then 1.08 / 1.32 V and 0 / 70 C (tt: 15.2 .. 21.5 pS; ss: 15.8 .. 20.6; ff: 14.6 .. 23.7 pS, the
"held" lines of the run log). The first landing had 176 mV (RF2), 19.6 mV (RF1) and 92x.
Admittance from A to B at the 19 pS point (scratch AC of the cell, tt, schematic, A driven, B held):
real part 19.28 pS from 1 to 100 Hz, 19.58 at 250 Hz, 21.2 at 630 Hz, 30.5 at 1.6 kHz, 74 at 4 kHz
(there under 0.3% of C4's susceptance); capacitance 74.3 fF, 72.9 fF at 4 kHz. The cell alone finds
its operating point with no node set at tt, ss_cold and ff_hot, at VCTRL 0, 0.41 V and VDD (M within
3 mV of the ends, G above M by 0.08 .. 0.55 V).
Channel, scratch copy of the ac deck at tt (schematic, node sets below, with an earlier step's
2 x 150 fF capacitors, 75 fF in series): gain_1k_db 43.89, a0_db 100.9, ib_ratio 0.999. The 2.1 dB
loss is the cell's series capacitance inside C2 (0.3 pF: C1/C2 falls 20%) and in k; the caparray
needs one unit less in C2p and in C2n (and k's share of RF2's unit counted) once this cell is in.

## For the channel
- FS (4457239): no new inner node needs a node set; FSB is the inverter's output, SM and GX (MS2's
  and PFX's switched nodes) sit at a rail or follow T and G. With FS high the servo sits as at its top
  end (the cell alone, ends at 0.3 V, bench servo): D at 0.68 / 0.65 / 0.57 V, G - M at 0.61 / 0.54 /
  0.43 V at ss_cold / tt / ff_hot. The stability bench with FS high found its true operating point at
  the first try (family 1 of op_try.ngs, vcm 0.3 V) at all three corners and all four word ends.
- Node sets: the cell alone needs none (above), but the channel does. A scratch copy of the ac
  deck's operating point (op_find.ngs and its guard, schematic) with only M and G set fails at tt at
  ctrl 0.5 and 1 (transient fallback, G below M). With, on each instance, D = U = 0.5 V, T = 0.72 V
  and X = VDD - 0.85 V added, it finds a true operating point at tt, ss_cold and ff_hot at ctrl 0,
  0.35, 0.5 and 1, except ss_cold at ctrl 0.35 (VCTRL 0.378 V, near the top end there); that case
  passed with D = U = 0.54, T = 0.76, X = 0.2 V. D and U run from 0.28 to 0.68 V with VCTRL (high at
  VCTRL = 0), T from 0.60 (ff_hot) to 0.76 V (ss_cold), X from 0.04 to 0.52 V; E, P, L, GR are diode
  or follower nodes and need none.
- Keep `.option gmin=1e-18` (doc/notes/pseudores-gmin-on-isolbox.md).
- The cell's three MIM units are picked up by build/mim_r1.ngs.
- VCTRL's working range is narrow: about 0.30 .. 0.55 V covers 600 Hz .. 0.3 Hz (n UT per e-fold of
  PO); below and above it the bounds hold. VCTRL for 10 Hz is 0.40 .. 0.43 V over the corners.

## Not met / open
- VCTRL map is steep (36 mV per e-fold at tt): an SoC DAC needs about 2 mV steps for 5% in fL.
  Spreading it needs a divided VCTRL compared with a divided VL.
- The floor spreads 5x over corners (0.07 Hz at ss_cold, 0.35 Hz at ff_hot): it follows IY, which
  spreads 3x each way; under 'about 0.3 Hz' at ss_cold and tt.
- Supply current follows IY: 72 nA at ff_hot at the 10 Hz point, 127 nA at VCTRL = 0 (tt: 19 / 75).
- No mismatch run, no noise run of the cell yet; the servo's loop stability: bench servo (phase
  margin 77 deg or more where the loop regulates, doc/notes/pseudores-servo.md).
