# ota: design note (schematic)

Topology: thick-oxide sg13_hv_pmos pair 800/1 um ng=16 a side (well at the common source TAIL),
LV PMOS tail 4.2 uA, folded cascode (NMOS sinks 24/40 ng=6, NMOS cascodes 8/4 ng=2, PMOS mirror
load 8/20 ng=2), PMOS common-source second stage 12/20 ng=3 with NMOS sink 12/40 ng=3, Miller CC
56.2x56.2 um cap_cmim (4.74 pF, trim-fh-centre.md) with RZ rppd 0.5/58 um (about 30 kohm), two LV NMOS followers 2/2 um at
50 nA (OUT->OUTS, VREF->REFS) with 4/2 um sinks. XN drives the mirror-diode side, XP the output side
(non-inverting). Every current mirrors the LV PMOS diode XMIB (sg13_lv_pmos 2/4 um) at IB. Bias:
0.5 uA into a stacked diode pair (MBD 4/40, MCD 64/4 ng=16) gives VBN and VCN; 0.2 uA into MFD 16/2
ng=4 sets the follower sinks. Each size's reason is written beside its device in cells/ota.sch.

Figures, bench benches/blocks/ota_ol.sp, schematic, IB = 1.0 uA ideal sink, 3.2 pF load
(second revision: sinks 4/40, cascodes 8/4, loads 8/20, IB diode 4/4, tail 16.8/4, CC 4.9 pF):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a0_db | 100.9 | 101.5 | 96.4 |
| f_unity_hz | 8.59e5 | 8.95e5 | 7.75e5 |
| loop crossing, beta 1/225 (Hz) | 7476 | 7322 | 7123 |
| pm_deg (meas) | 87.4 | 87.6 | 87.4 |
| out_dc_v | 0.500 | 0.500 | 0.500 |
| vcm_v | 0.309 | 0.250 | 0.374 |
| idd_ua (IB diode included) | 9.73 | 9.59 | 9.84 |
| gm1_us | 54.5 | 58.5 | 48.2 |
| Cgg one side (pF) | 1.231 | 1.199 | 1.279 |
| vni_uvrms 1 Hz..7.5 kHz (open loop, OTA alone) | 4.09 | 3.91 | 4.48 |

Largest input-referred contributors at tt (uVrms per device, device totals in noise_contrib.txt):
M1, M2 2.22 each (flicker 1.73); MSA, MSB 1.42 each (flicker 0.98); MLA, MLB 1.19 each (flicker
0.96); cascodes 0.08; all others < 0.07. The pair is now the largest, as planned.

ss_cold 1.08 V margins (VDS / vdsat, V): tail 0.226/0.159, cascodes 0.150/0.110, sinks
0.287/0.174, loads 0.628/0.211, MP2 0.580/0.221, MN2 0.500/0.174, follower sinks 0.250/0.099
(at OUT = 0.5 V), MPB1 0.480/0.159.
tt operating point: TAIL 0.818 V, FA/FB 0.258 V, X1/O1 0.624 V, VBN 0.339 V, VCN 0.508 V;
pair 2.19 uA a side, cascode branches 0.94 uA each, second stage 1.62 uA, followers 60 nA.

Not done: THD of the second stage, OUTS at the bottom of the swing (R13), mismatch/offset,
rppd degeneration of the mirrors (not needed for the tt target).

Third revision: CC 56.2 x 56.2 um (4.74 pF) so that the corners' fH spread trims inside bias codes
2..13 (doc/notes/trim-fh-centre.md). ota_ol at tt after it: a0_db 100.86, f_unity_hz 8.62e5, loop
crossing at beta 1/225 7686 Hz, pm_deg 87.4, vni_uvrms 4.09 (schematic). The table above is the
second revision (CC 57 x 57 um).
