# ota: layout note (first cut)

Script: layout/ota.tcl (Magic, the kit's generators sg13g2::sg13_{hv_pmos,lv_pmos,lv_nmos},
cap_cmim, rppd placed by `magic::gencell`), plus layout/ota_fix.py (KLayout, adds EXTBlock over the
rppd). `make layout` writes build/layout/ota.gds. Configuration: signoff/ota.toml (analog), one row,
a0 on benches/blocks/ota_ol.sp, at least 90 dB at tt, ss_cold and ff_hot (architecture budget, R12).

## Floor plan

One row of device columns over a routing channel, 332 x 80 um (ota.area_um2 = 26308 in the signoff
run of signoff/ota.toml). Each column has one to three generator cells, each in its own guard ring; every
pin leaves on a Metal3 stub to the Metal4 bus of its net in the gap left of its column; the buses
drop to one Metal3 track per net in the channel below the row. Metal5 and TopMetal1 carry only Cc.

| column | content | matching |
|---|---|---|
| PAIR | M1/M2 sg13_hv_pmos, two halves of 34 fingers 25/1 (32 + 2 dummies), own n-well tied to TAIL | fingers in drain-sharing pairs, ABBA x4 in the lower half, BAAB x4 in the upper one (common centroid in x and y); dummy gates, drains, sources at TAIL |
| NS1, NS2 | 4/40 NMOS units: MSA (6), MSB (6), MN2 (3), MBD (1), one unit a row, in two stacks of six rows a column (LU.b, doc/notes/ota-layout-latchup.md) | MSA/MSB checkerboard over the four lower rows and the first two upper ones of the two columns; a dummy row at both ends of each stack |
| NL4 | MCA, MCB (8/4 as two 4/4 fingers), MCD (eight rows of 8/4) | MCA, MCB in adjacent rows between dummy rows |
| PL20 | 4/20 PMOS units: MLA, MLB (2 each), MP2 (3), MPB2 | MLA MLB MLB MLA between dummy rows |
| RZ, CC | rppd 0.5/58 (b=0, bar 0); cap_cmim 2 x 2 units of 28.07 um | beside the second stage (MP2 in PL20) |
| SM | stacked: MT (8 fingers 2.1/4), MIB, MPB1; the 4/2 NMOS units MFSO, MFSR, MFD (4); MFO, MFR 2/2 | MT between dummy fingers (at VDD); MFSO, MFSR in adjacent rows over a dummy row; MFO, MFR side by side sharing the drain (VDD), between dummy fingers tied to OUTS and REFS |

XN and XP: each half's gates are joined by a Metal3 strap over the contacts (XN over the top
contacts of the A fingers, XP under the bottom contacts of the B fingers), the two straps of equal
length (XP's runs on over the dummy finger by the 1.6 um its bus is further right); the two Metal4
buses are 28.7 um each and sit between VSS shields. XN and XP have no
channel track and no other column, so OUT and O1 never run beside them: the extraction gives no
OUT-XN, OUT-XP, O1-XN or O1-XP capacitance. Extracted wiring (build/extracted/ota.spice, C only):
XN 177.8 fF, XP 177.4 fF in total; XN-TAIL 124.5 fF and XP-TAIL 124.6 fF, XN-FA and XP-FB 34.4 fF
(poly-to-contact fringe of 64 fingers, beside the model's own overlap capacitance), XN-VSS 11.3 fF,
XP-VSS 10.5 fF, XN-XP 6.0 fF. Whole cell: 1683 fF of wiring (figure ota.wiring_fF of `signoff run
signoff/ota.toml` on the layout with two NS stacks a column).

Cc: the kit's Magic generator draws at most 30 x 30 um, so the 56.2 um plate of
trim-fh-centre.md is four units of 28.07 um (CC[3:0] in cells/ota.sch; the arithmetic on the kit
model's area and perimeter terms is beside the device: 4745.5 fF against 4746.7 fF, -0.024%). The
top plate (TopMetal1) is CZ, the bottom plate (Metal5) OUT, whose substrate capacitance a
low-impedance node takes. The generator joins the units of a column only; TopMetal1 and Metal5
bridges join the two columns off the MIM area.

## Figures (ota_ol, IB 1.0 uA, 3.2 pF; signoff sim / signoff run of signoff/ota.toml)

| figure | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|
| a0_db | 100.86 | 100.87 | 101.48 | 101.48 | 96.41 | 96.49 |
| f_unity_hz | 8.659e5 | 8.310e5 | 9.035e5 | 8.673e5 | 7.808e5 | 7.506e5 |
| f_loop_hz (beta 1/225) | 7688 | 7651 | 7536 | 7502 | 7333 | 7292 |
| pm_deg | 87.36 | 87.31 | 87.56 | 87.51 | 87.34 | 87.29 |
| vni_uvrms (1 Hz..7.5 kHz) | 4.093 | 4.092 | 3.905 | 3.904 | 4.479 | 4.478 |
| idd_ua | 9.727 | 9.727 | 9.588 | 9.588 | 9.837 | 9.837 |

The schematic column is cells/ota.sch without its estimated wire loads (XCW0..XCW4 removed with this
layout) and with Cc as four units. The extraction moves the loop crossing by -0.5% and the unity-gain
frequency by -4% (the second stage's pole under OUT's 118 fF of wiring); A0, phase margin and noise do
not move. In the channel the pair's 124 fF of gate-to-TAIL fringe adds about 10% to the pair's Cgg
(1.2 pF) in beta = k C2/(C1 + C2 + Cin): about -0.9% on fH, inside the bias word's reach.

Tool times on this machine: `make layout` (Magic and ota_fix.py) 2.8 s; signoff run of
signoff/ota.toml, all checks: DRC 8 s, LVS 2 s, extraction 2 s, the three ota_ol runs 5 s, about 8 s
wall (the checks run side by side).

## Left to do

- MPB2 (the follower-sink bias) sits in the 4/20 stack, away from MIB; MIB, MT and MPB1 are three
  cells of one column, not one interdigitated array.
- XN-VSS and XP-VSS differ by 0.8 fF (the XN strap crosses the XP bus and one more shield).
- Area: the gaps (1.5 + 0.8 per bus + 2 um) and the channel (16 tracks) take about a fifth; MT is
  one row of ten fingers, 46 um wide.
- The extracted netlist holds one floating node, net_211_56_1_45, at the rppd's body edge, with
  9.6 fF to its neighbours (Magic's extraction of the resistor head); LVS matches and the runs
  converge.
- The MOS dummies stay in the extracted netlist (all terminals on one net) and add their junctions.
