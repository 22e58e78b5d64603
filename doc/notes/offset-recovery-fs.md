# Offset step recovery with FS: the -50 mV step at ff_hot and over mismatch (R37, R44, R48)

The offset bench (benches/offset.sp) steps INP - INN by +-50 mV through the 25 kOhm sources at the
corner's trimmed words and fL 10 Hz, holds FS for 5 ms from 1 ms after the step, and asks OUT within
20 mV of VREF within 20 ms of the step and staying there (rows t_recover_fs_pos, t_recover_fs_neg, at
every corner and over 10 mismatch samples at tt). Figures below: signoff sim on the offset bench,
extracted ota and caparray, bias and pseudores as schematics, same commits as named.

## What is met and what is not (pseudores second cut, MS2 0.6/45 um)
| run | +50 mV: t_recover ms / largest excursion after the release mV | -50 mV: the same |
|---|---|---|
| tt | 2.96 / 6.2 | 4.64 / 16.1 |
| ss_cold | met (OUT crosses its rest near the end, -2.7 mV) / 8.1 | 5.03 / 16.8 |
| ff_hot | 3.13 / 7.0 | **33.8** / 25.1 |
| tt, 10 mismatch samples | 2.6 .. 3.8; worst excursion 19.4 | 4.5 .. 8.1 in seven; **22.7, 36.5, 47.6** in three (excursions 21.8 .. 32.6) |

On 0f36d86 (.ci/run; the ota's NMOS sink stacks two a column, doc/notes/ota-layout-latchup.md) the
corners read the same; over the 10 samples at tt, +50 mV 2.7 .. 3.8 ms, -50 mV 4.4 .. 5.1 ms in eight,
**27.9** in sample 7 (excursion 22.0 mV), and no time in sample 4: its rest is 9.6 mV from VREF, and
OUT is still 22.1 mV from VREF (12.5 mV from its rest) at the 60 ms record's end. The samples' OUT at
rest reads up to 9.69 mV there (7.26 mV on d8d59a9). The -50 mV rows stand in signoff/pending with the
figures of 0f36d86.

## Why: two parts that add for -50 mV and cancel for +50 mV
The excursion after the release is about d + r for -50 mV and d - r for +50 mV:
- d, the release charge. When FS falls the cells' gates G drop by n UT ln(g_fs / 19 pS), about 0.2 V,
  and each end of each cell takes q = -5.5 / -6.6 / -7.3 fC (ss_cold / tt / ff_hot, pseudores bench).
  TAP takes it from two cells (RF1's A end, RF2's B end), and with XN held by the loop it lands on
  C4eff: OUT moves by about -2q / C4eff, +10 to +13 mV. XN (RF1's B end) and XP (RP's A end) take
  equal charges, which cancel through the loop only as far as the two cells match: each fC of
  difference moves OUT by about 1/(C2 k), 17 mV a fC, so the mismatch samples spread d by several mV.
- r, what 5 ms of FS leaves. XP recovers through RP into 13.5 pF; in FS that is about 13.5 pF / g_fs
  = 2.8 ms (tt), so 5 ms leaves about 17% of the 22 mV step on XP (4 mV), which then recovers with
  RP at 19 pS (0.65 s) and reaches OUT through the channel's high-pass as a slow tail of the same
  sign as the step. At ff_hot with the -50 mV step OUT also leaves its low rail late (OUTS at 5 mV,
  RF2 dragging TAP down to 185 mV), overshoots to the top rail and slews back through RF2 at its
  large-signal current (about 0.2 nA into C4eff, 0.17 V/ms), still 14 mV off at the release.

## Attempts (pseudores, doc/notes/pseudores-fast-settle.md)
1. First cut, FS as PFS's current into D: g_fs 6.45 / 12.67 / 17.59 nS. ff_hot recovered in 16.1 /
   16.2 ms but the release left 20.9 mV, and the channel's phase margin with FS high was 40 to 43 deg
   at tt (row stability_fs, 60 deg): fL in FS sat on the loop's crossover.
2. The cell's top end boosted 3x, MS2 0.6/10 um: g_fs 5.04 / 4.90 / 4.28 nS. Offset met at all three
   corners (ff_hot -50 mV: 5.4 ms, 19.8 mV excursion, 0.2 mV inside the band), stability_fs 58.2 deg
   at ss_cold, gcode 0, bcode 0.
3. MS2 0.6/45 um (kept): 3.99 / 4.77 / 3.96 nS. stability_fs met (63.0 / 61.8 / 67.2 deg at gcode 0,
   bcode 0), offset -50 mV at ff_hot 33.8 ms (above).
4. MS2 0.6/20 um (not kept): 4.60 / 4.88 / 4.00 nS. stability_fs 60.2 / 61.4 deg at ss_cold / tt
   (0/0), offset -50 mV at ff_hot 29.5 ms (23.96 mV after the release).

## Analysis
The stability row bounds the FS conductance of RF1 and RF2 (they are in the loop: fL in FS must stay
near 2 kHz, under about 4.3 nS at ss_cold and 4.9 nS at tt at bcode 0), while the -50 mV recovery
wants more large-signal current at ff_hot (about 4.3 nS or more there) and XP recovered to a fraction
of a millivolt, about three times RP's present FS conductance. RP is outside the loop, but its release
charge must equal RF1's on XN within a few percent, and a stronger FS state in RP alone moves its gate
further: 20% more charge on XP, about 20 mV at OUT. Within this cell the window is empty at ff_hot
and over mismatch. Ways that remain, none tried: an FS conductance that rises with temperature (it
falls from tt to ff_hot now, with PLIM's cap), smaller gates on M1 and M2 (the release charge follows
their area; a redesign of the cell's core, its offsets and noise), or an SoC rule with a longer hold
(the bench's 5 ms is the architecture's).
