# ota: design note (first cut, schematic)

Topology: thick-oxide sg13_hv_pmos pair 800/1 um ng=16 a side (well at the common source TAIL),
LV PMOS tail 4.2 uA, folded cascode (NMOS sinks 24/20 ng=6, NMOS cascodes 4/1, PMOS mirror load
4/10), PMOS common-source second stage 6/10 with NMOS sink 12/20 ng=3, Miller CC 56x56 um cap_cmim
(4.7 pF) with RZ rppd 0.5/58 um (about 30 kohm), two LV NMOS followers 2/2 um at 50 nA (OUT->OUTS,
VREF->REFS) with 4/2 um sinks. XN drives the mirror-diode side, XP the output side (non-inverting).
Every current mirrors the LV PMOS diode XMIB (2/4 um) at IB. Bias: 0.5 uA into a stacked diode
pair (MBD 4/20, MCD 1/1) gives VBN and VCN; 0.2 uA into MFD 16/2 ng=4 sets the follower sinks.
Each size's reason is written beside its device in cells/ota.sch.

Figures, bench benches/blocks/ota_ol.sp, schematic, IB = 1.0 uA ideal sink, 3.2 pF load:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| a0_db | 91.4 | 85.9 | 90.8 |
| f_unity_hz | 1.32e6 | 1.32e6 | 1.24e6 |
| loop crossing, beta 1/225 (Hz) | 7296 | 7091 | 7079 |
| pm_deg | 88.7 | 89.1 | 88.7 |
| out_dc_v | 0.500 | 0.500 | 0.500 |
| vcm_v | 0.309 | 0.250 | 0.375 |
| idd_ua (IB diode included) | 10.0 | 9.79 | 10.2 |
| gm1_us | 51.8 | 55.8 | 45.4 |
| Cgg one side (pF) | 1.229 | 1.197 | 1.277 |
| vni_uvrms 1 Hz..7.5 kHz (open loop) | 5.69 | 5.34 | 6.38 |

tt operating point: TAIL 0.816 V, FA/FB 0.328 V, X1/O1 0.596/0.599 V, VBN 0.292 V, VCN 0.605 V;
pair 2.08 uA a side, cascode branches 1.16 uA each, second stage 1.68 uA, followers 60 nA.

Not met: A0 >= 90 dB at ss_cold (85.9 dB) and the 95 dB aim at tt; OTA noise 5.7 uVrms against
about 4.0 for its three lines together. Not done: per-device noise contributors (the bench writes
them to noise_contrib.txt, not yet read), THD of the second stage, OUTS at the bottom of the swing.
