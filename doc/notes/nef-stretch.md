# Noise efficiency factor: the stretch row (NEF below 5) out of reach in this architecture

The specification's stretch row asks for a noise efficiency factor below 5 (specification,
"Requirements"; printed, gates nothing). The noise bench prints it as
NEF = Vni sqrt(2 Itot / (pi UT 4kT BW)), with Vni the input-referred noise over 1 Hz to 7.5 kHz at
fL = 1 Hz (the noise row's conditions) and Itot the channel's supply current at rest. Since design
review R35 Vni is ngspice's input-referred density integrated over the band (inoise_total); the
table's first four rows were read as output noise over the peak gain, which read about 7% lower.

## Figures before and after (noise bench, signoff sim, bias and pseudores as schematics)

| run | vni_uvrms | nef |
|---|---|---|
| before (servo compensation CD 10 x 10 um), tt / ss_cold / ff_hot | 6.22 / 6.35 / 6.83 | 9.24 / 9.23 / 10.23 |
| CD 30 x 30 um (kept; signoff sim noise at each corner), tt / ss_cold / ff_hot | 5.61 / 5.40 / 6.11 | 8.33 / 7.85 / 9.16 |
| the design as landed (MX at four units as well; .ci/run on b48ad4c), tt / ss_cold / ff_hot | 5.61 / 5.40 / 6.13 | 8.33 / 7.85 / 9.19 |
| attempt 3 on top (bias core at half current, not kept), tt | 5.61 | 8.14 |
| input-referred density (R35), all cells schematic, before attempt 4, tt | 5.65 | 8.39 |
| attempt 4 (the OTA's split, tail 5.25x IB, not kept), all cells schematic, tt | 5.18 | 7.70 |

## Attempts

1. The pseudores servo's compensation CD from 10 x 10 to 30 x 30 um (kept; cells/pseudores.sch). The
   servo peaked near 1 kHz, the bump in the input noise density the datasheet showed. The cell alone,
   its end A held by 4 pF, read 9.80 uVrms at A at tt with 10 x 10 and 8.08 with 30 x 30 (ring on G),
   13.63 and 10.32 at ss_cold (scratch deck, .noise 1 Hz to 7.5 kHz); the channel's NEF at tt went
   from 9.24 to 8.33 (the ring change of doc/notes/out-dc-rest-ff-hot.md is in the same figures).
2. CD 40 x 40 um (not kept): the cell alone 8.10 against 8.24 uVrms at tt (-1.7%) for 1.8 times
   the area; a fraction of a percent of the channel's noise.
3. The bias cell's core at half its current (0.25 uA a branch, R1 doubled, the core devices halved
   so that IB and the gm-setting density stay; a patched netlist, not kept): NEF 8.14 against 8.33
   at tt (Vni 5.61 uVrms both, 0.5 uA less supply current), ib_ratio 1.0002. Not kept: 2% of NEF
   against a change to the bias core that the bias word's, the start-up and the trim rows would all
   have to be run again for, on a row that gates nothing.

4. The OTA's current split (design review R40; not kept): the tail MT from 4.2x to 5.25x IB (16.8/4
   ng 8 to 21/4 ng 10 um), the fold sinks MSA/MSB unchanged at 3.2 uA, so the pair takes 2.6 uA a
   side where it took 2.1 and the cascode branches keep about 0.6 uA in place of 1.1: the supply
   current unchanged. All four cells as schematics (signoff sim --schematic on a scratch branch, tt,
   the noise bench measuring the input-referred density as R35 asks): Vni 5.65 -> 5.18 uVrms, NEF
   8.39 -> 7.70; A0 107.2 dB. Not kept: gm1 rises with the pair's current, so fH at bias code 8 rose
   to about 9.2 kHz and the bias word that puts fH at 7.5 kHz fell to code 2 at tt (ac bench,
   bcode_flat), where ff_hot, which trims to code 1 today, would need a code under 0 (R22, R43); Cc
   would have to grow with it, and the cascode branches at 0.6 uA give the folding nodes less room.

## The floor at this split (R40)

The OTA's white noise alone, 1.714e-15 V2/Hz fitted at tt (design review R40), is 3.59 uVrms over
1 Hz..7.5 kHz and gives NEF 5.3 at the channel's 11.15 uA: with the input pair at 4.2 uA of the
channel's 11.2, NEF cannot reach 5 whatever is done to the pseudo-resistors, the capacitors or the
bias. A larger share of the current in the pair (attempt 4) lowers that floor only as far as fH and
the bias word's range allow.

## Analysis

A scratch deck with linear resistors in place of the three pseudo-resistors (same 526 Gohm each, the
conductance that sets fL near 1 Hz; not a bench of the product) gives the input-referred noise
(per-frequency gain, ngspice's inoise) at tt: 4.52 uVrms with noiseless resistors, 5.52 uVrms with
their thermal noise, against 5.99 uVrms for the channel as built. So the OTA, the capacitors' switches
and the bias alone give about 4.5 uVrms, and the pseudo-resistors about 3.9 uVrms (their 1/f^2 tail
over C1 and C2 at fL = 1 Hz: RP about 2.3 and RF1 with RF2 about 2.1 uVrms in the architecture's
budget, kT/C in kind, set by C1 = 12 pF and C2 = 0.3 pF and not by any current).

NEF scales with Vni sqrt(Itot). With the pseudo-resistors' share alone (about 3.7 uVrms in the bench's
measure) and the channel's 11.2 uA, NEF would be about 5.5 with a noiseless OTA: below 5 only with
larger capacitors (C1 and C2 together; the pseudo-resistors' noise falls as 1/sqrt(C)) or with less
current, where the OTA's own noise then grows. The OTA's part at this current alone gives about 6.3.
A reference design that reaches NEF 2.16 (specification, "References", Ruiz-Amaya et al.) spends 1.92
uW with a different balance of area and bandwidth. Within this architecture (the capacitor sizes of
the architecture's budget, the folded cascode with its second stage and followers, 2.5 uA of bias and
mirrors), the stretch row stays out of reach; its best figure stays printed in signoff/pending.
