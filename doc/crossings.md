# Crossings of the specification's ranges (outside CI)

The specification's acceptance check asks for one run of each block's shortest bench, outside CI,
at the crossings that the ranges allow: slow and cold, fast and hot at low supply, and passives
against transistors. A block that stops working or misses a row at a crossing is mended, and the
case is then kept as a row, or it is listed. `make crossings` makes these runs. Its corners are in
benches/crossings.toml, which includes signoff/neuramp.toml: it has the same cells, benches and rows
as CI, and adds only corners. Every figure below is schematic, from `signoff sim benches/crossings.toml
BENCH --corner X --samples 0 -j 1` (no mismatch, one run per crossing and bench).

## The third run (extracted core, the pseudores cell's ring held at M)

`make crossings CROSS_JOBS=4` at commit f73fe96 on main (circuits as at b48ad4c, the commit of the
last `.ci/run`), 2026-12-23, 08:39 to 08:54 UTC: 46 runs, all met. Alongside it, the startup and
settle benches at each crossing, which the target does not run (`signoff sim -j 1 --out
/tmp/xsu/C/BENCH benches/crossings.toml BENCH --corner C --samples 0`, three crossings at a time): 18
runs, all met. ota and caparray as their C-only extracted layouts, bias and pseudores as schematics.
Since the second run the pseudores cell changed: its isolbox's n-ring on RING, held at M's potential
by a unit of MF and a quarter-current mirror of MF's drain (NDF, MXW), its servo's compensation CD
30 x 30 um and MX four units (doc/notes/out-dc-rest-ff-hot.md, doc/notes/nef-stretch.md).

| crossing | a0 dB (>= 96) | peak - 1k dB (<= 0.075) | fL lowest / highest Hz (<= 1 / >= 200) | OUT at rest, worst, mV (<= 20) | PM worst deg (>= 60) | g_min pS (<= 0.95) | g_held | RF2 offset mV | IB code 0 / 15 rel | start-up us (<= 200); ring forward mV | t_settle ms (<= 200) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_0c_108 | 104.76 | 0.044 | 0.106 / 370.7 | 0.15 | 80.6 | 0.29 | 1.31 | 6.33 | 0.740 / 1.282 | 1.98; 179 | 82 |
| x_ff_70c_108 | 98.59 | 0.054 | 0.430 / 544.2 | 3.64 | 80.5 | 0.83 | 1.64 | 6.89 | 0.740 / 1.282 | 1.37; 198 | 33 |
| x_ff_0c_132 | 102.64 | 0.043 | 0.465 / 593.5 | 0.05 | 78.2 | 0.66 | 1.64 | 5.75 | 0.740 / 1.282 | 1.26; 216 | 37 |
| x_ss_70c_132 | 104.21 | 0.059 | 0.139 / 382.0 | 12.79 | 76.8 | 0.28 | 1.31 | 6.03 | 0.740 / 1.282 | 1.66; 214 | 41 |
| x_ff_passives_wcs | 99.60 | 0.062 | 0.405 / 403.6 | 3.63 | 77.9 | 0.85 | 1.64 | 6.20 | 0.740 / 1.282 | 1.50; 221 | 31 |
| x_ss_passives_bcs | 104.47 | 0.038 | 0.130 / 605.2 | 0.18 | 81.2 | 0.29 | 1.31 | 7.09 | 0.740 / 1.282 | 1.77; 175 | 71 |
| x_ss_70c_108 | 102.73 | 0.060 | 0.131 / 364.9 | 12.79 | 79.7 | 0.22 | 1.31 | 6.03 | 0.740 / 1.282 | 1.85; 191 | 54 |
| x_ss_0c_132 | 106.20 | 0.046 | 0.112 / 387.3 | 0.17 | 75.3 | 0.22 | 1.31 | 6.31 | 0.740 / 1.282 | 1.62; 205 | 49 |
| x_ff_0c_108 | 101.93 | 0.045 | 0.434 / 560.7 | 0.05 | 80.4 | 0.69 | 1.64 | 5.75 | 0.740 / 1.282 | 1.44; 186 | 47 |

The crossing that the second run missed, OUT at rest at ff, 70 C and 1.08 V, reads 3.64 mV (20.96
before). At ss and 70 C OUT at rest still reads 12.79 mV (14.74 and 15.67 before): met, and the leak
that is left there was not traced. The ring's forward bias at power-up stays under 222 mV at every
crossing. An earlier cut of the cell (MX one unit) stopped the settle bench at x_ss_passives_bcs on a
time step too small at an isolbox diode; that case is why MX has four units. Not rerun in this run:
the R12 table below (from the second run's hpf grids), noise, channel, psrr and trim at the
crossings.

## The second run (extracted core, after the mends)

`make crossings CROSS_JOBS=4` at commit 5b5407d on main, 2026-12-23, 02:58 to 03:16 UTC: 46 runs plus
the hpf bench's new `at = {vdd = 1.08}` cases. ota and caparray are simulated as their C-only
extracted layouts (signoff/neuramp.toml names both), the bias and pseudores cells as schematics. The
circuits carry the mends listed at the end of this section; the benches read a0 at the OTA's pins
at fL = 10 Hz and peak_minus_1k at the bias word for fH nearest 7.5 kHz, hpf prints the worst
|OUT - VREF| over the whole pin. The stability runs of x_ss_0c_108 and x_ff_70c_108 started before the
stability bench's phase-wrap fix (doc/notes/bench-stability-phase-wrap.md) and were made again after
it (`signoff sim -j 4 --out build/crossings/C/stability benches/crossings.toml stability --corner C`);
the figures below are those. Every run found a true operating point; x_ss_0c_132's hpf took 11
minutes (72 ladder tries fell back to a transient and were rejected before true points were found).

| crossing | a0 dB (>= 96) | peak - 1k dB (<= 0.075) | fL lowest / highest Hz (<= 1 / >= 200) | OUT at rest, worst, mV (<= 20) | PM worst deg (>= 60) | g_min pS (<= 0.95) | g_held | RF2 offset mV | IB code 0 / 15 rel |
|---|---|---|---|---|---|---|---|---|---|
| x_ss_0c_108 | 104.76 | 0.056 | 0.102 / 363.7 | 0.25 | 82.1 | 0.22 | 1.32 | 4.71 | 0.740 / 1.282 |
| x_ff_70c_108 | 98.58 | 0.062 | 0.481 / 386.8 | **20.96 (missed)** | 83.9 | 0.80 | 1.63 | 3.95 | 0.740 / 1.282 |
| x_ff_0c_132 | 102.64 | 0.055 | 0.438 / 592.5 | 0.07 | 81.9 | 0.75 | 1.63 | 4.61 | 0.740 / 1.282 |
| x_ss_70c_132 | 104.21 | 0.064 | 0.151 / 383.4 | 14.74 | 81.9 | 0.33 | 1.32 | 3.46 | 0.740 / 1.282 |
| x_ff_passives_wcs | 99.60 | 0.066 | 0.421 / 367.6 | 18.80 | 83.1 | 0.87 | 1.63 | 3.43 | 0.740 / 1.282 |
| x_ss_passives_bcs | 104.47 | 0.052 | 0.125 / 497.9 | 0.31 | 82.5 | 0.22 | 1.32 | 5.25 | 0.740 / 1.282 |
| x_ss_70c_108 | 102.73 | 0.065 | 0.142 / 357.2 | 15.67 | 82.9 | 0.37 | 1.32 | 3.46 | 0.740 / 1.282 |
| x_ss_0c_132 | 106.21 | 0.058 | 0.108 / 386.1 | 0.32 | 79.4 | 0.32 | 1.32 | 4.67 | 0.740 / 1.282 |
| x_ff_0c_108 | 101.93 | 0.056 | 0.408 / 472.6 | 0.08 | 83.0 | 0.72 | 1.63 | 4.62 | 0.740 / 1.282 |

Every other row of those benches (ib_ratio, g_cm_ratio, g_max, offset_rf1, the bias word's step) is
met at every crossing. Misses and what became of them:
- a0 and peak_minus_1k (the first run's misses at four crossings each): mended. MCD 24/4 and MP2 36/20
  in the OTA (doc/notes/ota-a0-ff-hot.md, doc/notes/crossings-a0-hot-low-supply.md), and the ac bench
  reads both where the channel is used (fL = 10 Hz, the trimmed bias word): every crossing meets both.
- OUT at rest at ff, 70 C and 1.08 V: 20.96 mV against 20. The first run could not show it (hpf read
  the edge of its counted range, doc/notes/crossings-out-dc-at-70c.md); hpf now reads the worst over
  the pin. Kept as a row of signoff/neuramp.toml, out_dc_rest_1v08 (hpf at 1.08 V at each corner),
  and listed in signoff/pending with its figure; cause and the attempts so far:
  doc/notes/out-dc-rest-ff-hot.md (PFL 0.3/300, /330, /340 um against the g_min row).

## The first run (schematic, before the mends)

- `make crossings` at commit fb4dd10 (branch dev-crossings; circuits and benches as at 4f8fec1),
  2026-12-23, 01:04:43 to 01:15:38 UTC. It made 46 runs, at most two at once, each on one core. Logs
  are in build/crossings/CORNER/BENCH.log and the run folders in build/crossings/CORNER/BENCH/; they
  are not committed.
- The tt rows come from the timing runs made before it, one at a time and on the same circuits and
  benches: `signoff sim -j 1 benches/crossings.toml BENCH --corner tt --samples 0`.
- signoff sim exits 1 when a row is missed, so "exit 1, missed" means that every figure was printed
  and at least one row was missed. No run failed: every run of ac, hpf and stability found a true
  operating point (op_check.ctl) and printed all its figures. Some op_find ladder tries fell back to
  a transient operating point and were rejected before a true one was found: 2 to 30 per run in
  x_ss_0c_108, x_ss_0c_132 and x_ss_passives_bcs (ac, hpf, stability). No figure comes from such a
  try.

## Benches and which is shortest (tt, -j 1)

| block | bench | seconds at tt | run at the crossings |
|---|---|---|---|
| bias | biasword | 4.6 | yes: the shortest of bias's benches |
| bias | startup (two ramps) | 18.7 | no |
| ota | stability (eight ends of the words and VCTRL) | 39.0 | yes |
| pseudores | pseudores | 26.0 | yes |
| channel with caparray | ac | 22.1 | yes |
| channel with caparray | hpf (range of the lower cutoff) | 48.5 | yes |

Only these benches were timed. The channel's other benches (noise, channel, psrr, settle, trim) were
not timed and not run.

## Corners (benches/crossings.toml)

| corner | process | VDD (V) | temp (C) | res, cap, hbt | why |
|---|---|---|---|---|---|
| x_ss_0c_108 | ss | 1.08 | 0 | wcs | slow and cold; the same as the locked ss_cold |
| x_ff_70c_108 | ff | 1.08 | 70 | bcs | fast and hot at low supply |
| x_ff_0c_132 | ff | 1.32 | 0 | bcs | fast and cold at high supply |
| x_ss_70c_132 | ss | 1.32 | 70 | wcs | slow and hot at high supply |
| x_ff_passives_wcs | ff | 1.32 | 70 | wcs | passives against transistors |
| x_ss_passives_bcs | ss | 1.08 | 0 | bcs | passives against transistors |
| x_ss_70c_108 | ss | 1.08 | 70 | wcs | completes ss's supply and temperature square (R12 pairs) |
| x_ss_0c_132 | ss | 1.32 | 0 | wcs | the same |
| x_ff_0c_108 | ff | 1.08 | 0 | bcs | completes ff's square with ff_hot (R12 pairs) |
| ff_hot (locked) | ff | 1.32 | 70 | bcs | hpf only: the 70 C side of x_ff_0c_132's pair |

## Results

Each row gives a figure that a row of signoff/neuramp.toml or signoff/neuramp.limits.toml judges,
under the row's name: value (limit), met or missed. Where a row has `at`, the table gives the
worst of its runs and the range of all of them. Schematic, signoff sim, config
benches/crossings.toml, at the corner named.

| Crossing | Bench | Figures judged by a row: value (limit), met or missed | Run |
|---|---|---|---|
| tt | biasword | ib_ratio_biasword 0.9995 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 4.6 s |
| tt | startup | startup 1.592 us (<= 200), worst of 2 at tramp=1e-06 (all 0 .. 1.5921) met; ib_ratio_startup 0.9995 (>= 0.9, <= 1.1), worst of 2 at tramp=1e-06 (all 0.99946 .. 0.99946) met; inject_pct 1.045e-06 % (<= 1), worst of 2 at tramp=1e-06 (all 1.0451e-06 .. 1.0451e-06) met | exit 0, met, 18.7 s |
| tt | stability | stability 82.07 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 82.067 .. 88.496) met; ib_ratio_stability 0.9995 (>= 0.9, <= 1.1), worst of 8 at bcode=15, ctrl=0, gcode=0 (all 0.99946 .. 0.99947) met | exit 0, met, 39.0 s |
| tt | pseudores | g_cm_ratio 1.024 (<= 1.2) met; g_min 0.0003916 nS (<= 0.00095) met; g_max 1.001 nS (>= 0.57) met; offset_rf2 3.967 mV (<= 10) met; offset_rf1 0.4279 mV (<= 5) met; g_held_ratio 1.42 (<= 3) met | exit 0, met, 26.0 s |
| tt | ac | ib_ratio_ac 0.9995 (>= 0.9, <= 1.1) met; a0 96.96 dB (>= 96) met; peak_minus_1k 0.05059 dB (<= 0.075) met | exit 0, met, 22.1 s |
| tt | hpf | f_lower_lowest 0.1769 Hz (<= 1) met; f_lower_highest 502.9 Hz (>= 200) met; ib_ratio_hpf 0.9995 (>= 0.9, <= 1.1) met; out_dc_rest 0.2509 mV (<= 20) met | exit 0, met, 48.5 s |
| x_ss_0c_108 | biasword | ib_ratio_biasword 0.9683 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 10 s |
| x_ss_0c_108 | stability | stability 82.46 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 82.456 .. 88.707) met; ib_ratio_stability 0.9683 (>= 0.9, <= 1.1), worst of 8 at bcode=15, ctrl=0, gcode=0 (all 0.9683 .. 0.96832) met | exit 0, met, 30 s |
| x_ss_0c_108 | pseudores | g_cm_ratio 1.023 (<= 1.2) met; g_min 0.0001267 nS (<= 0.00095) met; g_max 0.8554 nS (>= 0.57) met; offset_rf2 4.687 mV (<= 10) met; offset_rf1 0.5634 mV (<= 5) met; g_held_ratio 1.302 (<= 3) met | exit 0, met, 25 s |
| x_ss_0c_108 | ac | ib_ratio_ac 0.9683 (>= 0.9, <= 1.1) met; a0 97.31 dB (>= 96) met; peak_minus_1k 0.08312 dB (<= 0.075) **missed** | exit 1, missed, 45 s |
| x_ss_0c_108 | hpf | f_lower_lowest 0.07932 Hz (<= 1) met; f_lower_highest 369 Hz (>= 200) met; ib_ratio_hpf 0.9683 (>= 0.9, <= 1.1) met; out_dc_rest 0.3867 mV (<= 20) met | exit 0, met, 65 s |
| x_ff_70c_108 | biasword | ib_ratio_biasword 1.016 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 4 s |
| x_ff_70c_108 | stability | stability 84.43 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 84.427 .. 88.481) met; ib_ratio_stability 1.016 (>= 0.9, <= 1.1), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 1.0162 .. 1.0162) met | exit 0, met, 10 s |
| x_ff_70c_108 | pseudores | g_cm_ratio 1.018 (<= 1.2) met; g_min 0.0005775 nS (<= 0.00095) met; g_max 0.6604 nS (>= 0.57) met; offset_rf2 3.948 mV (<= 10) met; offset_rf1 0.5258 mV (<= 5) met; g_held_ratio 1.63 (<= 3) met | exit 0, met, 23 s |
| x_ff_70c_108 | ac | ib_ratio_ac 1.016 (>= 0.9, <= 1.1) met; a0 91.78 dB (>= 96) **missed**; peak_minus_1k 0.03558 dB (<= 0.075) met | exit 1, missed, 13 s |
| x_ff_70c_108 | hpf | f_lower_lowest 0.4899 Hz (<= 1) met; f_lower_highest 388.8 Hz (>= 200) met; ib_ratio_hpf 1.016 (>= 0.9, <= 1.1) met; out_dc_rest 19.92 mV (<= 20) met | exit 0, met, 18 s |
| x_ff_0c_132 | biasword | ib_ratio_biasword 0.9977 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 4 s |
| x_ff_0c_132 | stability | stability 82.42 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 82.423 .. 88.215) met; ib_ratio_stability 0.9977 (>= 0.9, <= 1.1), worst of 8 at bcode=15, ctrl=0, gcode=0 (all 0.99765 .. 0.99765) met | exit 0, met, 45 s |
| x_ff_0c_132 | pseudores | g_cm_ratio 1.033 (<= 1.2) met; g_min 0.0005883 nS (<= 0.00095) met; g_max 1.02 nS (>= 0.57) met; offset_rf2 4.612 mV (<= 10) met; offset_rf1 0.5257 mV (<= 5) met; g_held_ratio 1.63 (<= 3) met | exit 0, met, 24 s |
| x_ff_0c_132 | ac | ib_ratio_ac 0.9977 (>= 0.9, <= 1.1) met; a0 97.73 dB (>= 96) met; peak_minus_1k 0.02487 dB (<= 0.075) met | exit 0, met, 18 s |
| x_ff_0c_132 | hpf | f_lower_lowest 0.3345 Hz (<= 1) met; f_lower_highest 597.4 Hz (>= 200) met; ib_ratio_hpf 0.9977 (>= 0.9, <= 1.1) met; out_dc_rest 0.1091 mV (<= 20) met | exit 0, met, 18 s |
| x_ss_70c_132 | biasword | ib_ratio_biasword 1.038 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 3 s |
| x_ss_70c_132 | stability | stability 82.24 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 82.24 .. 88.681) met; ib_ratio_stability 1.038 (>= 0.9, <= 1.1), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 1.0376 .. 1.0377) met | exit 0, met, 18 s |
| x_ss_70c_132 | pseudores | g_cm_ratio 1.019 (<= 1.2) met; g_min 0.0002794 nS (<= 0.00095) met; g_max 0.9224 nS (>= 0.57) met; offset_rf2 3.454 mV (<= 10) met; offset_rf1 0.4558 mV (<= 5) met; g_held_ratio 1.302 (<= 3) met | exit 0, met, 24 s |
| x_ss_70c_132 | ac | ib_ratio_ac 1.038 (>= 0.9, <= 1.1) met; a0 96.91 dB (>= 96) met; peak_minus_1k 0.08216 dB (<= 0.075) **missed** | exit 1, missed, 13 s |
| x_ss_70c_132 | hpf | f_lower_lowest 0.1199 Hz (<= 1) met; f_lower_highest 389.3 Hz (>= 200) met; ib_ratio_hpf 1.038 (>= 0.9, <= 1.1) met; out_dc_rest 18.71 mV (<= 20) met | exit 0, met, 39 s |
| x_ff_passives_wcs | biasword | ib_ratio_biasword 1.036 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 4 s |
| x_ff_passives_wcs | stability | stability 83.39 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 83.388 .. 88.717) met; ib_ratio_stability 1.036 (>= 0.9, <= 1.1), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 1.0355 .. 1.0356) met | exit 0, met, 15 s |
| x_ff_passives_wcs | pseudores | g_cm_ratio 1.024 (<= 1.2) met; g_min 0.0006676 nS (<= 0.00095) met; g_max 0.7714 nS (>= 0.57) met; offset_rf2 3.433 mV (<= 10) met; offset_rf1 0.4488 mV (<= 5) met; g_held_ratio 1.63 (<= 3) met | exit 0, met, 21 s |
| x_ff_passives_wcs | ac | ib_ratio_ac 1.036 (>= 0.9, <= 1.1) met; a0 94.18 dB (>= 96) **missed**; peak_minus_1k 0.08178 dB (<= 0.075) **missed** | exit 1, missed, 14 s |
| x_ff_passives_wcs | hpf | f_lower_lowest 0.3916 Hz (<= 1) met; f_lower_highest 369.5 Hz (>= 200) met; ib_ratio_hpf 1.036 (>= 0.9, <= 1.1) met; out_dc_rest 19.98 mV (<= 20) met | exit 0, met, 20 s |
| x_ss_passives_bcs | biasword | ib_ratio_biasword 0.9672 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 7 s |
| x_ss_passives_bcs | stability | stability 83.01 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 83.011 .. 88.353) met; ib_ratio_stability 0.9672 (>= 0.9, <= 1.1), worst of 8 at bcode=15, ctrl=0, gcode=0 (all 0.96722 .. 0.96725) met | exit 0, met, 73 s |
| x_ss_passives_bcs | pseudores | g_cm_ratio 1.023 (<= 1.2) met; g_min 0.0001267 nS (<= 0.00095) met; g_max 0.8554 nS (>= 0.57) met; offset_rf2 5.233 mV (<= 10) met; offset_rf1 0.5877 mV (<= 5) met; g_held_ratio 1.302 (<= 3) met | exit 0, met, 22 s |
| x_ss_passives_bcs | ac | ib_ratio_ac 0.9672 (>= 0.9, <= 1.1) met; a0 96.54 dB (>= 96) met; peak_minus_1k 0.02875 dB (<= 0.075) met | exit 0, met, 48 s |
| x_ss_passives_bcs | hpf | f_lower_lowest 0.09773 Hz (<= 1) met; f_lower_highest 501.4 Hz (>= 200) met; ib_ratio_hpf 0.9672 (>= 0.9, <= 1.1) met; out_dc_rest 0.3034 mV (<= 20) met | exit 0, met, 35 s |
| x_ss_70c_108 | biasword | ib_ratio_biasword 1.017 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 5 s |
| x_ss_70c_108 | stability | stability 83.3 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 83.297 .. 88.928) met; ib_ratio_stability 1.017 (>= 0.9, <= 1.1), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 1.0172 .. 1.0172) met | exit 0, met, 27 s |
| x_ss_70c_108 | pseudores | g_cm_ratio 1.018 (<= 1.2) met; g_min 0.0001877 nS (<= 0.00095) met; g_max 0.7526 nS (>= 0.57) met; offset_rf2 3.466 mV (<= 10) met; offset_rf1 0.4564 mV (<= 5) met; g_held_ratio 1.302 (<= 3) met | exit 0, met, 27 s |
| x_ss_70c_108 | ac | ib_ratio_ac 1.017 (>= 0.9, <= 1.1) met; a0 94.78 dB (>= 96) **missed**; peak_minus_1k 0.0885 dB (<= 0.075) **missed** | exit 1, missed, 22 s |
| x_ss_70c_108 | hpf | f_lower_lowest 0.1131 Hz (<= 1) met; f_lower_highest 359.3 Hz (>= 200) met; ib_ratio_hpf 1.017 (>= 0.9, <= 1.1) met; out_dc_rest 19.61 mV (<= 20) met | exit 0, met, 20 s |
| x_ss_0c_132 | biasword | ib_ratio_biasword 0.9951 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 3 s |
| x_ss_0c_132 | stability | stability 79.76 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 79.758 .. 88.648) met; ib_ratio_stability 0.9951 (>= 0.9, <= 1.1), worst of 8 at bcode=15, ctrl=0, gcode=0 (all 0.99506 .. 0.99507) met | exit 0, met, 87 s |
| x_ss_0c_132 | pseudores | g_cm_ratio 1.018 (<= 1.2) met; g_min 7.524e-05 nS (<= 0.00095) met; g_max 1.288 nS (>= 0.57) met; offset_rf2 4.693 mV (<= 10) met; offset_rf1 0.5576 mV (<= 5) met; g_held_ratio 1.302 (<= 3) met | exit 0, met, 31 s |
| x_ss_0c_132 | ac | ib_ratio_ac 0.9951 (>= 0.9, <= 1.1) met; a0 99.13 dB (>= 96) met; peak_minus_1k 0.07499 dB (<= 0.075) met | exit 0, met, 39 s |
| x_ss_0c_132 | hpf | f_lower_lowest 0.08451 Hz (<= 1) met; f_lower_highest 395.7 Hz (>= 200) met; ib_ratio_hpf 0.9951 (>= 0.9, <= 1.1) met; out_dc_rest 0.3907 mV (<= 20) met | exit 0, met, 172 s |
| x_ff_0c_108 | biasword | ib_ratio_biasword 0.972 (>= 0.9, <= 1.1) met; ib_code0_rel 0.7401 (<= 0.75) met; ib_code15_rel 1.282 (>= 1.28) met; ib_step_max 4.878 % (<= 5) met | exit 0, met, 4 s |
| x_ff_0c_108 | stability | stability 83.49 deg (>= 60), worst of 8 at bcode=0, ctrl=0, gcode=0 (all 83.492 .. 88.289) met; ib_ratio_stability 0.972 (>= 0.9, <= 1.1), worst of 8 at bcode=15, ctrl=0, gcode=0 (all 0.97196 .. 0.97196) met | exit 0, met, 36 s |
| x_ff_0c_108 | pseudores | g_cm_ratio 1.023 (<= 1.2) met; g_min 0.0004543 nS (<= 0.00095) met; g_max 0.8069 nS (>= 0.57) met; offset_rf2 4.636 mV (<= 10) met; offset_rf1 0.5242 mV (<= 5) met; g_held_ratio 1.63 (<= 3) met | exit 0, met, 25 s |
| x_ff_0c_108 | ac | ib_ratio_ac 0.972 (>= 0.9, <= 1.1) met; a0 95.96 dB (>= 96) **missed**; peak_minus_1k 0.02893 dB (<= 0.075) met | exit 1, missed, 23 s |
| x_ff_0c_108 | hpf | f_lower_lowest 0.3105 Hz (<= 1) met; f_lower_highest 476.3 Hz (>= 200) met; ib_ratio_hpf 0.972 (>= 0.9, <= 1.1) met; out_dc_rest 0.08333 mV (<= 20) met | exit 0, met, 22 s |
| ff_hot | hpf | f_lower_lowest 0.4896 Hz (<= 1) met; f_lower_highest 452.4 Hz (>= 200) met; ib_ratio_hpf 1.036 (>= 0.9, <= 1.1) met; out_dc_rest 19.83 mV (<= 20) met | exit 0, met, 25 s |

## Misses (no circuit is mended here; the mend is for the main line of work)

- **a0** (at least 96 dB) is missed at four crossings: x_ff_70c_108 91.78 dB, x_ff_passives_wcs
  94.18, x_ss_70c_108 94.78 and x_ff_0c_108 95.96. ff_hot's 93.9 dB is already in signoff/pending.
  The cause is the OTA's NMOS sinks (24/40) at the edge of saturation at 70 C, with the cascodes'
  headroom cut at 1.08 V. At x_ff_70c_108 the sinks have VDS 0.243 V against vdss 0.230 V, and the
  folded node sees 23 Mohm from below against 70 Mohm at x_ff_0c_132
  (doc/notes/crossings-a0-hot-low-supply.md). Nothing in CI runs these cases.
- **peak_minus_1k** (at most 0.075 dB) is missed at four crossings: x_ss_70c_108 0.0885 dB,
  x_ss_0c_108 0.0831 (the same as ss_cold's pending 0.083), x_ss_70c_132 0.0822 and
  x_ff_passives_wcs 0.0818. x_ss_0c_132 reads 0.07499. Each miss is read at bias code 8, where fH at
  wcs passives is 6.4 to 6.7 kHz before trim. This is the cause already pending for ss_cold
  (doc/notes/crossings-peak-minus-1k.md).
- Every other row printed by these benches is met at every crossing. The lowest phase margin is
  79.76 deg (x_ss_0c_132, bcode 0, ctrl 0, gcode 0). ib_ratio lies between 0.967 (x_ss_passives_bcs)
  and 1.038 (x_ss_70c_132). The bias word's ends and step hold everywhere (ib_code0_rel 0.7401,
  ib_code15_rel 1.2815 to 1.2816, ib_step_max 4.878%). The pseudo-resistor's rows hold with margin
  (g_min at most 0.00067 nS, g_max at least 0.66 nS). The range of fL runs from 0.08..0.49 Hz up to
  359..597 Hz.

## Design review R12: fL at a held VCTRL over 0..70 C (at most 3x)

- Cell level, bench pseudores, row g_held_ratio (R12, R20): 1.302 on ss and 1.630 on ff (tt 1.420),
  met. The bench chooses VCTRL for 19 pS at 27 C and 1.2 V on the corner's process, then reads G at
  1.08 and 1.32 V and at 0 and 70 C. Every crossing of a process therefore prints that process's
  figure; the corner's own supply, temperature and passives do not enter it.
- Channel level, from the hpf grids (VCTRL = ctrl x VDD, mid codes). At one process, one supply and
  one set of passives, the same ctrl is the same VCTRL, so each pair below reads fL at a held VCTRL
  at 0 C and at 70 C. The largest over the smallest:

| pair (0 C / 70 C) | ctrl 0.2 | ctrl 0.3 | ctrl 0.4 | ctrl 0.5 | ctrl 0.6 | ctrl 1 |
|---|---|---|---|---|---|---|
| ss 1.08 V: x_ss_0c_108 / x_ss_70c_108 | 1.20 (283 / 237 Hz) | 1.22 (73.5 / 60.5) | 1.35 (2.97 / 4.00) | 2.14 (0.139 / 0.297) | 1.52 | 1.43 |
| ss 1.32 V: x_ss_0c_132 / x_ss_70c_132 | 1.30 (241 / 185) | 1.05 (11.9 / 12.5) | 2.18 (0.194 / 0.424) | 1.49 | 1.42 | 1.42 |
| ff 1.08 V: x_ff_0c_108 / x_ff_70c_108 | 1.20 (338 / 281) | 1.12 (113 / 101) | 1.41 (5.55 / 7.85) | 1.61 (0.421 / 0.678) | 1.12 | 1.09 |
| ff 1.32 V: x_ff_0c_132 / ff_hot | 1.22 (301 / 247) | 1.17 (21.4 / 25.1) | 1.89 (0.541 / 1.02) | 1.20 | 1.16 | 1.18 |

  At the grid points with fL between 3 and 120 Hz, fL moves 1.05 to 1.41x. The largest move on
  the grid is 2.18x, at fL of 0.2 to 0.4 Hz near the floor. All are within 3x. These are grid
  points and not the exact VCTRL chosen at 27 C and 1.2 V. Supply is not held here, because the
  grid's VCTRL scales with VDD.

## Seen, not a miss

- At 70 C on ff, OUT sits 23 to 26 mV from VREF for VCTRL above about half of VDD (fL 0.3 to
  0.4 Hz).
  hpf counts only points within 20 mV, so out_dc_rest reads the bisection's edge, 19.83 to 19.98 mV
  (x_ff_70c_108, x_ff_passives_wcs, ff_hot): by the bench's own rule it cannot read above 20 mV. At
  fL = 1 Hz, the architecture's budget point, every crossing stays under 8 mV
  (doc/notes/crossings-out-dc-at-70c.md).
- x_ss_0c_108 has the same process, supply, temperature and passives as the locked ss_cold, and its
  figures equal ss_cold's in signoff/pending: a0 97.31 dB, peak_minus_1k 0.083 dB.

## Not run

- At the crossings, none of the other benches ran: startup (bias's start-up and injector release at
  the crossings are not shown), noise, channel (THD, the main function's gain, power), psrr, settle
  and trim. So the rows gain_1k, gain_peak, f_upper (after trim), noise, thd, function, startup,
  inject_pct, t_settle, psrr, nef and the ib_ratio rows of those benches are not known at any
  crossing. The trimmed reading of peak_minus_1k (gain_peak_db minus gain_1k_db of the trim bench)
  is not known there either.
- No mismatch (the gain_sigma row; --samples 0), and no extracted netlist (no layout is drawn). The
  model is not built.
- ff_hot ran hpf only; CI runs its other benches. tt ran only in the timing runs listed above.
- Channel-level fL at a held VCTRL was read on the hpf grid only. No bench holds the VCTRL chosen at
  27 C and 1.2 V on the whole channel.
