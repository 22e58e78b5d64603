# Crossings: a0 short at 70 C and at 1.08 V (the OTA's NMOS sinks at the edge of saturation)

Seen (bench ac, schematic, `signoff sim benches/crossings.toml ac --corner X --samples 0`, make
crossings at fb4dd10): a0_db against the row's 96 dB (R25, R29):

| process | 0 C, 1.08 V | 0 C, 1.32 V | 70 C, 1.08 V | 70 C, 1.32 V |
|---|---|---|---|---|
| ss, passives wcs | 97.31 (x_ss_0c_108) | 99.13 (x_ss_0c_132) | **94.78** (x_ss_70c_108) | 96.91 (x_ss_70c_132) |
| ff, passives bcs | **95.96** (x_ff_0c_108) | 97.73 (x_ff_0c_132) | **91.78** (x_ff_70c_108) | 93.9 (ff_hot, signoff/pending) |
| ff, passives wcs | | | | **94.18** (x_ff_passives_wcs) |

tt reads 96.96. About 2 dB go from 1.32 V to 1.08 V, 3.5 to 4.5 dB from 0 C to 70 C, 1.5 to 2 dB from
ss to ff. The worst crossing, ff at 70 C and 1.08 V, is 4.2 dB short. It is still above R12's
earlier floor of 90 dB, but R29 raised the row to 96 dB.

Cause (operating points at mid codes, taken from signoff's own ac deck of each run and cut after its
operating point (op_find.ngs), with the OTA's devices printed; plain ngspice, schematic; not a figure
of any row):

| device (cells/ota.sch) | x_ff_70c_108: VDS / vdss (V), gds, gm/gds | x_ff_0c_132: VDS / vdss (V), gds, gm/gds |
|---|---|---|
| MSA, MSB sinks 24/40 (4.1 / 3.3 uA) | 0.243 / 0.230, 1.29 uS, 26 | 0.253 / 0.174, 0.62 uS, 60 |
| MCA, MCB cascodes 8/4 | 0.286, 0.262 / 0.138, 0.71 uS, 32 | 0.532, 0.514 / 0.108, 0.50 uS, 48 |
| MLA, MLB loads 8/20 | 0.551, 0.576 / 0.262, 12 nS, 640 | 0.535, 0.553 / 0.212, 11.5 nS, 710 |
| MP2 12/20 | 0.584 / 0.278, 21 nS, 620 | 0.820 / 0.224, 11 nS, 1170 |
| M1, M2 pair 800/1 | 0.518 / 0.116, gm 62.4 uS | 0.574 / 0.093, gm 64.6 uS |

The sinks' saturation voltage grows with temperature and with their current. The constant-gm IB is
1.32 uA at code 8 at 70 C and 1.08 V, against 1.04 uA at 0 C and 1.32 V (biasword bench). FA, set by
VCN less the cascode's VGS, stays at 0.243 V. At 70 C the sinks therefore keep only 13 mV over vdss,
and their gds doubles. At 1.08 V, O1 (VDD less MP2's VSG) falls to 0.50 V, and the cascodes' gm/gds
falls from 48 to 32. The folded node's resistance from below, gm_c/(gds_c (gds_s + gds_pair)), falls
from 70 to 23 Mohm. With the loads' 84 to 89 Mohm it leaves 18 against 39 Mohm: about 7 dB of first-stage
gain, against the 5.9 dB measured between the two runs.

Not done here (no circuit is mended in this work): the sinks' headroom (FA) at 70 C, or the sinks'
saturation voltage (W/L or current), would be the place to mend. ss at 70 C and 1.08 V (94.78) was
not taken apart; its pattern is the same.

## Mends (main session, after this run)
1. MCD 64/4 -> 24/4 (doc/notes/ota-a0-ff-hot.md): FA/FB up about 38 mV, the sinks keep about 57 mV
   over vdss at ff_hot. With the ac bench reading a0 at fL = 10 Hz (same note), x_ff_70c_108 read
   96.01 dB (met, no margin), but x_ss_70c_108 fell to 90.84 dB: there the cascode MCB sat at VDS
   0.140 V against vdss 0.137 V, O1 at 0.434 V (ac and a probe of its deck, schematic).
2. MP2 12/20 -> 36/20 (cells/ota.sch, layout/ota.tcl: nine 4/20 rows): MP2's VSG falls, O1 rises to
   0.566 V at x_ss_70c_108 and the cascode keeps 0.267 V against 0.136 V; a0 at ctrl 0.5 93.5 -> 99.1
   dB there. Phase margin unchanged (stability, tt / ss_cold / ff_hot 82.1 / 82.5 / 83.9 deg).
   The crossings were run again after this (doc/crossings.md).
