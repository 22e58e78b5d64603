# caparray layout: first cut (layout/caparray.tcl, signoff/caparray.toml)

`make layout` runs the Magic script; `signoff run signoff/caparray.toml` judges it (kind analog, the
channel's three corners, one row on the block alone).

## What is drawn
- **Units.** The schematic holds two unit sizes, so two units are drawn, each once, by the kit's
  generator (`sg13g2::cap_cmim`) and placed by hand-written grids: big 7.02 x 7.015 um (C1p, C1n 160
  each; C2p, C2n 3 each) and small 2.105 x 2.11 um (C3 634, C4 155, bank 1 + 2 + 4 + 8). Magic draws on a
  5 nm grid about the unit's centre, so they come out 7.02 x 7.02 and 2.11 x 2.11 um (+0.07% and
  +0.24%, every unit of one size alike; LVS compares sizes within 1%).
- **Top plate.** The kit's cap_cmim lists PLUS (the top plate, c0 in the symbol) first; Magic's
  extraction (`device csubcircuit cap_cmim *mimcap m5`) makes the MIM node, reached through Vmim from
  TopMetal1, the first terminal and Metal5 the second. The schematic puts XP, XN and TAP first, so every
  top plate is on TopMetal1 and every bottom plate on Metal5; LVS matches with that order.
- **Big array**, 34 columns x 10 rows, pitch 8.9 x 9.0 um, a column-wise interleave (each column one
  capacitor): `P N N P P N N P P N N P P N N P | C2p | C2n | N P P N N P P N N P P N N P P N`. The right
  half is the left half with P and N exchanged: both C1 centroids sit at the array's centre and each
  input has one edge column beside the ring (with a palindrome both edge columns were XP and XP had
  19 fF more to VREF than XN). C2p: rows 3..5 of column 16, C2n: rows 4..6 of column 17, a
  point-symmetric pair about the centre, each centroid half a pitch off it in x and y (4.5 um); the
  other units of those two columns are dummies. Rows 2|3 and 6|7 stand 1.5 um further apart (10.5 um,
  symmetric about the centre row) to give C2p and C2n their TopVia2 exits past those dummies. A linear
  gradient moves C1/C2 of the two inputs in opposite directions by about 0.5 pitch of gradient: the
  differential gain keeps it to first order, the common-mode rejection does not.
- **Routing, big array.** TopMetal1 straps join each column's top plates, Metal5 tabs its bottom
  plates. XN columns leave upward and XP columns downward, each through TopVia2 onto a TopMetal2 line
  over the ring to a TopMetal2 bus that runs over a TopMetal1 VREF shield; INP leaves upward and INN
  downward on Metal4 under the ring, to Metal3 buses. The two inputs are mirror images of each other.
- **Small array**, 67 columns x 12 rows, pitch 3.9 x 4.3 um, above the big array. Every top plate is
  TAP: TopMetal1 column straps joined by a bar in the lower gap, TopVia2 and TopMetal2 down to a via
  stack that meets C2n's TAP line (Metal4). Bottom plates: C3 on Metal5 straps into the top ring
  (VREF); C4 in 13 columns (the centre column and pairs at 2, 7, 12, 17, 22, 27 columns from it), each
  on a Metal4 track to the OUT bus; the bank spread in symmetric column pairs at the centre rows
  (bit 3 at 4 and 14 columns from the centre, bit 2 at 9, bit 1 at 19, two units or one each), bit 0
  at the foot of the centre column, each on a Metal4 track to its bit's Metal3 bus.
- **Dummies.** Both arrays sit in a ring of dummy units (106 big, 162 small) whose two plates are tied
  to VREF (Metal5 and TopMetal1 rings joined by TopVia1 at the corners); LVS drops them as shorted
  dummies. The small array's ring stands 3 um further out than its pitch (see
  caparray-layout-gain-shift.md).
- **OUT and XN.** OUT exists only in the small array's bottom plates, its tracks and bus and the switch
  block above it; the nearest XN conductor (the TopMetal2 bus) is 17 um below the lowest C4 plate.
- **Switches.** Four bit slices of six LV MOS (inverter, transmission gate to OUT, transmission gate to
  VREF) from the kit's generator, each with its own guard ring; NMOS rings chained on Metal1 to VSS,
  PMOS rings in one n-well to VDD; Metal2 from each pin to Metal3 tracks.

## Figures (signoff run signoff/caparray.toml; extraction C only)
| item | value |
|---|---|
| DRC (KLayout deck), LVS | 0 errors; match (47 devices after parallel merge, 21 nets) |
| caparray.area_um2 | 74360 (331 x 225 um; architecture's estimate 35000) |
| caparray.wiring_fF | 2009.7 |
| time | Magic 1.0 s, DRC 6.1 s, LVS 1.5 s, extraction 1.5 s; whole run 6.4 s |

Row gain_code8 (caparray_ac, gain at code 8 around the bench's ideal amplifier), limit 45.81..46.11 dB:

| corner | schematic (--schematic) | extracted |
|---|---|---|
| tt | 45.962 | 46.071 |
| ss_cold | 45.962 | 46.063 |
| ff_hot | 45.962 | 46.082 |

Codes 0 / 15 at tt, extracted: 46.485 / 45.725 dB (schematic 46.374 / 45.617), largest step 0.053 dB,
monotonic over all 16 codes.

Extracted wiring capacitance (build/extracted/caparray.spice), fF:
- TAP 371.0 in all: VREF 267.0, VSS 35.5, OUT 58.2, XN 2.5, INN 2.1, bank lines 5.7. The schematic's
  estimate was 3. It counts in k; what it does to the gain is in caparray-layout-gain-shift.md.
- XP 314.1: INP 127.2, XN 74.8, VREF 52.4, VSS 50.2, INN 9.4. XN 314.2: INN 127.2, XP 74.8,
  VREF 50.4, VSS 50.0, INP 9.4, TAP 2.5. The input-to-plate terms (127 fF, 1.06% of C1) come from the
  kit's fringe of each unit's TopMetal1 over its own Metal5 plate (`defaultsideoverlap allm6,mimcc/m6
  ... allm5`), alike on C2's units (TAP-XN 2.5 fF on 3 units). To ground XP and XN carry 102.6 and
  100.4 fF (before the pair's gate): about 0.75% on beta, so fH drops by about as much.
- OUT 234.6: VREF 117.1, TAP 58.2 (C4's own plate fringe), VSS 40.3, bank lines 16.3, the rest
  under 1.1 each (schematic estimate 5 fF to VSS): about 0.18 pF more on the OTA's output than the
  architecture's 2 pF plus 0.6 pF.
- OUT-XN: no capacitor between OUT and XN in the extraction (ext2spice cthresh 0); the schematic's
  estimate was 0.2 fF (limit 0.3 fF).

Extracted instance names (Magic numbers every device; mim_r1.awk takes this file):
```
X0 TAP OUT cap_cmim l=2.11u w=2.11u
X2 XN INN cap_cmim l=7.02u w=7.02u
X299 b0 GT0 OUT VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
```
`awk -f benches/include/mim_r1.awk cells/neuramp.spice build/netlists/ota.spice
build/extracted/caparray.spice build/netlists/pseudores.spice build/netlists/bias.spice` writes 1414
alter lines (1398 of them for the extracted caparray, dummies included), e.g.
`alter r.x1.xc.xcap.x0.r1 resistance = 1k`; the name form was checked in ngspice on signoff's tt deck of
caparray_ac (`@r.xdut.x0.r1[resistance]` reads 1000 after the alter).

## The channel on this extraction (one run)
ac at tt (signoff sim of a scratch copy of signoff/neuramp.toml that names this layout, with
build/mim_r1.ngs written from the extracted netlist; neither committed): a true operating point,
gain_1k_db 46.200 (schematic 46.099), codes 0 / 15 46.606 / 45.858 dB, peak_minus_1k_db 0.055
(schematic 0.051). Its a0_db reads 78.1 dB, an artifact of the bench's probe with the drawn XP-XN
coupling: caparray-layout-a0-probe.md.

## Left to do
- C2p and C2n unit by unit about the centre; a full 2-D common centroid for C1.
- Area: 0.073 mm2 against the 0.035 mm2 estimate. The small units fill 26% of their pitch (Metal5
  surround, Via4 clearance and TopMetal1 spacing around a 2.1 um MIM), the big ones 62%; the bus rows
  and the TAP junction between and below the arrays take about 10% of the block, and the strip above
  the small array, where the switches use 60 of its 331 um, another 12%.
- The channel on this extraction in CI: neuramp.toml's layout key, build/mim_r1.ngs from the
  extracted netlist (the Makefile's rule), and the ac bench's A0 read from the OTA's pins (none of these
  files is part of this work).
- Pins: GT0..GT3, VDD, VSS are labelled on inner Metal3 tracks, not at the block's edge.

## CXN (design review R45)
Two 2 x 2 um units from XN to VREF above the XN bus's left end, outside both arrays (layout/caparray.tcl,
"CXN"): TopMetal1 strap and TopVia2 onto a TopMetal2 stub into the XN bus, Metal5 strap into the
VREF spine. Area unchanged (74360 um2). Extracted, XN to VREF 51.49 fF and to VSS 50.72 fF (were 50.37
and 50.04), XP unchanged. The "2.2 fF more on XP" read from the table above is C2p's own plate fringe
(3 x 0.795 fF in XP-VREF), matched by C2n's in TAP-XN (2.45 fF); without it XN had 0.15 fF more than
XP. gain_code8 46.076 / 46.067 / 46.087 dB at tt / ss_cold / ff_hot (`signoff run
signoff/caparray.toml`, DRC 0 and LVS match). Common-mode figures: doc/notes/cmrr.md.
