# ota: design note (first cut, schematic)

Topology: thick-oxide sg13_hv_pmos pair 800/1 um ng=16 a side (well at the common source TAIL),
LV PMOS tail 4.2 uA, folded cascode (NMOS sinks 24/40 ng=6, NMOS cascodes 8/4 ng=2, PMOS mirror
load 8/20 ng=2), PMOS common-source second stage 12/20 ng=3 with NMOS sink 12/40 ng=3, Miller CC
56x56 um cap_cmim (4.7 pF) with RZ rppd 0.5/58 um (about 30 kohm), two LV NMOS followers 2/2 um at
50 nA (OUT->OUTS, VREF->REFS) with 4/2 um sinks. XN drives the mirror-diode side, XP the output side
(non-inverting). Every current mirrors the LV PMOS diode XMIB (sg13_lv_pmos 2/4 um) at IB. Bias:
0.5 uA into a stacked diode pair (MBD 4/40, MCD 64/4 ng=16) gives VBN and VCN; 0.2 uA into MFD 16/2
ng=4 sets the follower sinks. Each size's reason is written beside its device in cells/ota.sch.

Figures, bench benches/blocks/ota_ol.sp, schematic, IB = 1.0 uA ideal sink, 3.2 pF load
(second revision: sinks 4/40, cascodes 8/4, loads 8/20):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a0_db | 99.9 | 100.7 | 94.5 |
| f_unity_hz | 8.53e5 | 8.89e5 | 7.65e5 |
| loop crossing, beta 1/225 (Hz) | 7366 | 7237 | 6911 |
| pm_deg (meas) | 87.5 | 87.7 | 87.6 |
| out_dc_v | 0.500 | 0.500 | 0.500 |
| vcm_v | 0.309 | 0.250 | 0.375 |
| idd_ua (IB diode included) | 9.84 | 9.67 | 9.98 |
| gm1_us | 51.8 | 55.8 | 45.4 |
| Cgg one side (pF) | 1.229 | 1.197 | 1.277 |
| vni_uvrms 1 Hz..7.5 kHz (open loop, OTA alone) | 4.28 | 4.06 | 4.75 |

Largest input-referred contributors at tt (uVrms, per device, from noise_contrib.txt device
totals): M1, M2 2.24 each (flicker 1.73); MSA, MSB 1.51 each (flicker 1.03); MLA, MLB 1.37 each
(flicker 1.12); cascodes 0.09; all others < 0.07. ss_cold: pair 2.15, sinks 1.42, loads 1.26.

ss_cold 1.08 V margins (VDS against vdsat): tail 0.227/0.195, cascodes 0.153/0.105, sinks
0.283/0.174, loads 0.646/0.223, MN2 0.50/0.17, follower sinks 0.250/0.099 (at OUT = 0.5 V).
tt operating point: TAIL 0.816 V, FA/FB 0.254 V, X1/O1 0.604 V, VBN 0.340 V, VCN 0.510 V;
cascode branches 1.09 uA each, second stage 1.64 uA, followers 60 nA.

Not met: OTA noise at ff_hot 4.75 uVrms (4.5 aimed at tt only); the tail keeps only 32 mV over
vdsat at ss_cold 1.08 V. Not done: THD of the second stage, OUTS at the bottom of the swing (R13),
rppd degeneration of the mirrors (not needed at tt).
