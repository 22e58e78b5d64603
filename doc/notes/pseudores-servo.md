# pseudores: the replica servo's loop gain and phase margin (design review R38)

The servo (cells/pseudores.sch): ICTL flows into D; MX (gate D) sinks PD's current and sets E; PD's
mirror feeds PFR into the replica follower MFR (GR = VSG(IF)) and PF into the main follower MF (G =
M + VSG(IF)); MR (gate GR, drain D) takes ICTL back out of D. One loop, D -> E -> GR -> D, with CD
(30 x 30 um, 1.35 pF) its dominant pole at D and two inner poles at E (PD's gm, the gates of PD, PF,
PFR) and at GR (MFR's gm, the gates of MR and MFR). G hangs off the loop (PF's output) and carries
none of it.

## The bench (bench servo, benches/blocks/pseudores_servo.sp)
Tian's method in Middlebrook's double-injection form, as benches/stability.sp does at the channel
level: a zero-valued probe at D, VPRB (0 V) between D (the return: MR's drain, CD, PLIM, PFL)
and DX (MX's gate, the forward side), IPRB (0 A) into DX; two AC runs from 1 mHz to 1 GHz; T = (Tv Ti
- 1)/(Tv + Ti + 2). The cell alone, both ends at 0.3 V, the corner's supply, VCTRL at ctrl x VDD and
FS at fs x VDD; row servo_pm at ctrl 0 and 1 and fs 0 and 1 (signoff/neuramp.toml).

The probe has to sit in the very netlist simulated, and a leaf cell has no hierarchy to break. The
Makefile writes build/netlists/pseudores_loop.spice from the netlist that the benches simulate
(benches/include/servo_loop.awk over xschem's netlist now, signoff's extraction once the cell is
drawn): the subckt renamed pseudores_loop, every MOS gate on net D (MX's) moved to a new net DX,
and D, DX added as ports. It keys on the net's name, which a drawn cell keeps as a label, not on
device names, which extraction changes; it stops with an error if no gate sits on D. signoff keeps a
subckt of another name (the servo runs' decks carry it), and the bench includes no listed cell, so
signoff prints its rows as "configured netlists": the figures are the schematic's through this copy.
The other way, a probe drawn into the schematic, would put an ideal source into the IP.

Where |T| stays under 1 at every frequency the loop cannot ring (Nyquist; the open loop is stable),
and the bench prints servo_fc_hz = 0 and servo_pm_deg = 180 with a line that says so; servo_t0_db
and servo_tmax_db are printed in every run. That happens at ff_hot at VCTRL = 0 (PLIM, the limiter,
in triode holds D: |T| at most -1.4 dB); there the servo is at a bound, not regulating. With FS high
(the cell's own top end since 4457239, doc/notes/pseudores-fast-settle.md) at ff_hot |T| is under 1 at
DC (-6 dB) and peaks just over 1 (0.02 to 0.18 dB) near 100 kHz, so a crossing is found with a wide
margin. (The first cut's FS, PFS into D, had D at 1.03 V and MX in triode there: -4.1 dB.)

## Figures (`signoff sim signoff/neuramp.toml servo --corner C --samples 0`, each row's four ends, schematic through the generated copy, cell at 4457239)
| corner | ctrl 0, FS low | ctrl 1, FS low | ctrl 0, FS high | ctrl 1, FS high |
|---|---|---|---|---|
| ss_cold, pm deg / fc Hz / T0 dB | 74.7 / 67.2k / 13.3 | 81.3 / 29.0 / 32.8 | 74.9 / 91.2k / 9.8 | 74.1 / 91.1k / 10.3 |
| tt | 89.7 / 74.7k / 3.9 | 84.6 / 53.4 / 31.4 | 87.6 / 98.9k / -0.7 | 87.2 / 98.9k / -0.4 |
| ff_hot | no crossing (T0 -1.4) | 87.5 / 85.8 / 29.0 | 116.9 / 101k / -6.1 | 133.7 / 90.8k / -5.9 |

The first cut (c78b00c, PFS into D): 76.9 / 81.8 / 79.7 / 77.0 deg at ss_cold, 92.4 / 85.0 / 106.1 /
102.6 at tt, ff_hot 87.7 at ctrl 1 FS low and no crossing otherwise. PFX's five gates on E cost
about 2 deg at ss_cold (ten 0.3/10 um units cost 6, fifteen 10).
fc spans four decades with VCTRL (gm of MR goes with ICTL); the inner poles go with IF, so the
margin moves little. T0 is low at the top end and in FS (PLIM in triode at D).

## Failure: 50 deg at ss_cold
Seen (bench servo, ss_cold, the cell with FS as first drawn: PD four units, MF and MFR 5/2 um, CD
30 x 30 um): 50.2 deg at ctrl 0 FS low, 55.2 and 50.0 deg with FS high; tt 64.5 deg; ff_hot 79 deg
and more. At fc (81 kHz) E's stage lagged 23 deg and GR's 27 deg (the stage transfers printed from
the same runs): both inner poles near 200 kHz, because IF, their current, is a fraction of ICTL at
ss_cold (about a fifth from the supply current in a scratch sweep: MR 9/4 um NMOS against MFR's PMOS
at the same gate voltage).
Cause: the inner poles too close to fc; CD alone set the ratio.
Attempts (scratch copies of the bench's deck with the sizes edited, ss_cold, worst of the four):
CD 40 x 40 um 64.4 deg, 45 x 45 um 69.2; PD at eight units (E at twice PFR's current, same density,
so E's voltage is unchanged) 61.8 with CD 30 x 30, 68.5 with 35 x 35.
Fix: PD at eight units; then MF, MFR and MW at 2.5/1 um (for the release charge, doc/notes/
pseudores-fast-settle.md) cut GR's capacitance, and CD went back to 30 x 30 um: 74.1 deg with PFS
0.3/4 um, 77.0 deg as kept (table). PD's eight units cost 2% more supply at the 10 Hz point (9.96
against 9.79 nA at ss_cold, before the 2.5/1 um units) and lower g_max at ss_cold from 1.06 to 0.99 nS (D 20 mV higher, less
room for PLIM).

## Not done
- The servo's margin at the crossings and over mismatch; the loop with the extracted cell.
