# neuramp: trimmed neural recording channel, IHP SG13G2 (datasheet)

## What it does
One differential recording channel for an implant SoC. The electrode signal enters through the
electrode's own source resistance (25 kOhm per side) into two input capacitors; an OTA with a
capacitive attenuator in its feedback loop (indirect feedback) gives 46 dB of midband gain with a
small feedback capacitor. The lower cutoff is set on a pin (VCTRL) from below 1 Hz to above 200 Hz by
three MOS pseudo-resistors; the upper cutoff, 7.5 kHz, follows the OTA's bias current. At wafer
probe a 4-bit gain word (GT3..GT0) and a 4-bit bias word (BT3..BT0) trim every channel to the same
gain and cutoff; the words are chosen at 27 C and 1.2 V and hold over 1.08..1.32 V and 0..70 C.
The output sits at VREF and drives a 2 pF sampling load.

```
 INP -25k- C1p -+- XP ---------------(+)\
                RP to REFS, C2p to VREF    ota --+-- OUT (2 pF)
 INN -25k- C1n -+- XN ---------------(-)/        |
               C2n, RF1                          |
                |                                |
               TAP -- C4 + gain bank to OUT; RF2 to OUTS; C3 to VREF
 bias: beta multiplier (rppd) + start-up + 4-bit mirror -> IB -> ota
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.2 V (1.08..1.32 V) | supply; about 13.4 uW at 1.2 V, 27 C |
| VSS | supply | 0 V | ground and substrate |
| INP, INN | analog in | VREF +- the signal; DC-free (capacitive inputs) | electrode, through its 25 kOhm |
| VREF | analog in | 0.5 V from the SoC | output's DC level and the array's reference |
| VCTRL | analog in | 0 V .. VDD | lower cutoff: 0 V is the fast end, VDD the slow end (fL 0.1..0.5 Hz); fL = 10 Hz near 0.32..0.37 VDD (corner); the fast end's figures are below the table |
| FS | digital in | 0 / VDD | fast settle: high, every pseudo-resistor goes to a state of its own whatever VCTRL (4.0 to 4.8 nS a cell, fL about 2 kHz); low for recording |
| GT3..GT0 | digital in | 0 / VDD | gain word (GT0 the LSB): each code moves the gain by about -0.05 dB |
| BT3..BT0 | digital in | 0 / VDD | bias word (BT0 the LSB): IB = IB(8) (20.5 + code)/28.5, so fH moves about 3.6 % a code |
| OUT | analog out | VREF +- 0.25 V | output into a 2 pF load |

VCTRL's fast end (hpf bench, extracted core, .ci/run on 0f36d86): the highest fL at which the
channel's midband, corrected for the band-pass loss, stays within 0.5 dB of its own (read at the
bench's grid point whose fL is nearest 10 Hz) is 494.6 / 362.1 / 560.7 Hz at tt / ss_cold / ff_hot,
reached at VCTRL 0.123 and 0.158 VDD at tt and ss_cold (by bisection) and at 0 V itself at ff_hot.
At 0 V fL is 607 / 443 / 561 Hz, with the corrected midband 0.61 / 0.60 / 0.48 dB above the
channel's own (the bench's grid point at 0 V), so at tt and ss_cold the bench does not count 0 V.

## Power-up sequence (design review R26, R48)
The pseudo-resistors pass at most a few tens of pA at a low fL, so the input nodes of a channel
powered from discharged nodes take seconds to reach their operating point without help.
1. Ramp VDD (the settle bench ramps it in 100 us) with VCTRL at its working value (for example the
   10 Hz point) and the words set.
2. Raise FS once the supply is up (the settle bench: 10 us after the ramp) and hold it until OUT has
   stayed within 20 mV of VREF for 10 ms (read at 1 ms steps); release it then, not as soon as OUT
   enters the band (R48).
3. The channel is settled at fL = 10 Hz 20 / 28 / 17 ms after the start of the supply ramp at tt /
   ss_cold / ff_hot (settle bench, the CI run below; row 200 ms).
Without FS, VCTRL held at 0 V (its fast end) in place of FS in step 2 and then moved to the working
value in 1 ms does the same more slowly: 42 / 82 / 28 ms in the CI run on b48ad4c, before FS existed.

## Electrode offsets and stimulation artefacts (FS; design review R37, R44, R47)
An electrode offset step or a stimulation artefact charges the input capacitors; the pseudo-resistors
then pass the charge back at a few pA, and the channel stays at a rail for seconds. Hold FS high for
5 ms, starting about 1 ms after the artefact, then release it. Offset bench (trimmed words, fL =
10 Hz, a +-50 mV differential step with a 10 us edge through the 25 kOhm sources, FS held 5 ms from
1 ms after it; OUT within 20 mV of VREF and staying there, row 20 ms; the CI run below):

| step | tt | ss_cold | ff_hot | 10 mismatch samples at tt |
|---|---|---|---|---|
| +50 mV, ms | 2.93 | 3.39 | 3.12 | 2.7 .. 3.8 |
| -50 mV, ms | 4.62 | 5.01 | **33.8** (not met) | 4.4 .. 5.1 in eight, **27.9** in one, **none** in one: OUT still 22.1 mV from VREF at the 60 ms record's end (not met) |

Releasing FS moves OUT by about +10 to +14 mV (the cells' gate charge on TAP), which the -50 mV step's
own slow tail adds to; where that passes 20 mV, OUT comes back within 20 mV 22 to 28 ms after the
release in this run, and in one mismatch sample, whose rest is itself 9.6 mV from VREF, it is still
22.1 mV from VREF (12.5 mV from its rest) at the 60 ms record's end (signoff/pending;
doc/notes/offset-recovery-fs.md). Without FS the same steps take 684 / 1932 ms at
tt, 562 / 1162 ms at ss_cold and 366 / 1282 ms at ff_hot (+50 / -50 mV; `make offset-nofs`, outside
CI, doc/offset-recovery.md). With FS high the channel's phase margin is at least 61.8 deg at the ends
of both words (row 60 deg) and the pseudo-resistors' servo's at least 74.1 deg.

## Trim at wafer probe (the trim procedure, trim/; design review R6, R12, R17, R27, R32, R41)
The words are chosen at 27 C and VDD 1.2 V, VREF 0.5 V. The trim bench does the same on each corner's
process and passives, with ngspice as the tester (VREF the corner's, 0.5 V at every corner).
1. Power up as above; set VCTRL for fL near 10 Hz (below).
2. Set the gain word and the bias word to 8. Drive INP - INN with two tones at once, 1 kHz and
   7.5 kHz, each 0.35 mV in amplitude (peak of the differential input; 70 mV at OUT before the
   roll-off, the summed output peak about 0.12 V, at most 0.15 V). The drives may differ: the
   procedure is given both. The tester's clock must hold both tones within 0.1 % of 1 kHz and 7.5 kHz.
3. Record OUT, the tones having run at least 2 ms (the trim bench's settling), for at least 16 ms
   (the trim bench records 20 ms), evenly sampled at 100 kS/s or faster (the trim bench: 500 kS/s;
   the test records: 100 kS/s). The procedure refuses a record sampled slower than 4 samples a
   period of 7.5 kHz (a step over 33.3 us), or with a step over 1.5 times its median step (a gap).
4. The procedure fits both tones with their frequencies, an offset and a drift, 50 and 60 Hz mains and
   their second harmonics. It refuses, each with its own message, a record that is clipped (OUT
   beyond VREF +- 0.2 V), short, missing a tone (a tone under 1 mV at OUT), broken by a gap,
   undecodable, from a tester clock over 0.1 % off (judged as printed, in percent to three decimals:
   0.100 % is accepted, 0.101 % refused), with over 20 mV of mains, a harmonic or intermodulation
   line over 1 % of the smaller tone, or noise over 3 mVrms. It computes A-infinity =
   G1k sqrt(1 + (1 kHz/fH)^2) and steps the gain word until A-infinity is nearest 46.045 dB; then,
   with that gain word, the bias word whose fH (from G7.5k/G1k and the first-order roll-off) is
   nearest 7.5 kHz. Each step asks the tester for one more record (the trim bench took 5 at tt).
5. It writes the two codes; the probe floor stores them.

**The record** is an ASCII CSV file. Lines that start with # are comments. The first other line is a
header naming the columns: time in seconds (t, time or time_s) and OUT in volts (out, vout, out_v or
v(out)), in any case; other columns are allowed and not read. Fields are separated by commas, or by
whitespace (the header's separator holds for the whole file); one row a sample, time increasing. A
field that is not a number, a row of another width, a non-finite value or a byte that is not ASCII
is refused. The first lines of tests/cases/good.csv:

    # written by tests/cases/make_cases.py
    time_s,out_v
    2.000000e-03,5.638012e-01
    2.010000e-03,5.733496e-01

**Setting VCTRL for fL near 10 Hz** (step 1). A tester has no AC analysis; the trim bench finds this
VCTRL by an AC bisection in ngspice (the -3 dB point below the response's peak, kept within 20 % of
10 Hz). On the floor, with tones instead (a procedure; no bench has run it on the channel):
- Words at 8 and 8. Drive a 10 Hz tone and the 1 kHz tone together, each 0.35 mV.
- Set VCTRL to 0.25 VDD. Wait until OUT's mean has settled (the DC loop's time constant is about
  67 ms at fL = 10 Hz; the channel bench waits for two means 50 ms apart to agree within 2 mV), then
  record OUT for at least 0.2 s (two periods of 10 Hz) and fit both tones' amplitudes, with an
  offset, a drift and the mains lines.
- With r = A(10 Hz)/A(1 kHz), a first-order high-pass gives fL = 10 Hz x sqrt(1/r^2 - 1): r is 0.707
  at fL = 10 Hz, under it when fL is higher. The 1 kHz gain stands for the passband: the response's
  peak lies 0.044 to 0.058 dB above it at the three corners (ac bench, peak minus 1 kHz), which
  moves fL by under 2 % near 10 Hz. Far from 10 Hz r nears 0 or 1 and that fL is rough; only its
  side of 10 Hz counts there.
- Read again at 0.50 VDD (the trim bench's first two points; fL falls as VCTRL rises, and every
  crossing's 10 Hz point lies between 0.30 and 0.40 VDD, below). Bisect between the two on the side
  of 10 Hz, as the trim bench bisects on its AC reading, until fL is within 20 % of 10 Hz. Near
  10 Hz fL changes by a factor e for about 0.03 VDD (trim bench at tt, tester's search: 30.1 Hz at
  0.3125 VDD, 10.2 Hz at 0.3438 VDD, 3.26 Hz at 0.375 VDD), so 20 % of fL is about 6 mV of VCTRL at
  1.2 V: the tester's VCTRL source needs steps of 5 mV or finer, and six bisections of 0.25 VDD.
- The trim itself hardly depends on fL: a first-order high-pass at 10 Hz lowers the 1 kHz gain by
  0.0004 dB, and fL 20 % off moves that by under 0.0002 dB.

VCTRL for fL = 10 Hz over supply and temperature: at each of the eight crossings of ss and ff with
0 and 70 C and 1.08 and 1.32 V, fL reads 11.9 Hz or more at 0.3 VDD and 7.85 Hz or less at 0.4 VDD
(hpf grids at mid codes, doc/crossings.md, design review R12's table: the second crossings run,
extracted core, before the pseudores cell's last change), so the point lies between 0.30 and
0.40 VDD; interpolated in ln fL between those two grid points, from 0.30 VDD (ss, 1.32 V) to
0.39 VDD (ff, 70 C, 1.08 V), that is 0.39 to 0.43 V. The trim bench at tt (27 C, 1.2 V) kept
0.344 VDD, fL 10.2 Hz (`signoff sim signoff/neuramp.toml trim --corner tt --samples 0` with trim/
as in commit 6da6cc8, extracted core).

**Commands.** The floor runs the procedure as `python3 -m trim` from the project's root, with a Python 3
that has numpy and scipy (`make venv` makes build/venv/bin/python3; put build/venv/bin first on PATH):

    python3 -m trim --vin1 0.35e-3 --vin2 0.35e-3 --driver "TESTER --gcode {gcode} --bcode {bcode} --out {out}" --out DIE_FOLDER
    python3 -m trim --vin1 0.35e-3 --vin2 0.25e-3 --records tests/cases/die_a --out build/trim/die_a
    python3 -m trim --vin1 0.35e-3 --vin2 0.25e-3 --driver "python3 tests/cases/make_cases.py die_a {gcode} {bcode} {out}" --out build/trim/die_a_driver
    python3 -m trim --fit tests/cases/good.csv tests/cases/noisy.csv tests/cases/clock_off.csv

--vin1 and --vin2 are the 1 kHz and 7.5 kHz tones' input amplitudes in volts (peak of INP - INN), as
the tester drives them. --driver is the tester's command: the procedure fills in the words and the
path of the record to write, runs it, and reads that record. --records reads recorded files instead,
DIR/g{gcode}_b{bcode}.csv (--name changes the pattern). --fit fits records alone, without a search.
--vref gives VREF if it is not 0.5 V. The procedure writes DIE_FOLDER/trim_codes.txt (gcode and
bcode) and trim_fit.log (every record's fit) and exits 0. A refused or missing record, or a failed
tester command: a message on stderr naming the record, exit status 2, nothing written. Checked
before any record is taken, each with a message and exit status 2: an OUT that already holds codes
or is a file, and a --driver that lacks {gcode}, {bcode} or {out} or whose program is not found.

The second to fourth commands use the project's own records and a stand-in for the tester (test die
A of tests/cases/make_cases.py, drives 0.35 and 0.25 mV). Each was run as written in a fresh clone
of commit 934ea87 with an empty HOME, after `make venv` (Python 3.13.5, numpy 2.5.5, scipy 1.18.1),
2026-12-23: --records and --driver each ended in gcode 11, bcode 5 (A-infinity 46.0454 dB, fH
7456.1 Hz, 5 records), exit status 0, die A's nearest words; --fit printed the fits of good.csv and
noisy.csv and refused clock_off.csv (tones +0.200 % off), exit status 2. The first command, with no
program TESTER on that machine, exited 2 before any record ("--driver's program TESTER is not found
on PATH"). tests/test_trim.py runs the --records and --driver forms on every `make check`.

## Figures
Every figure below comes from one run: `.ci/run` on commit 0f36d86 in a fresh clone with an empty
HOME, 2026-12-24, whose `make check` is `signoff run signoff/neuramp.toml` (SIGNOFF OPEN: every row
met but the two -50 mV recovery rows on signoff/pending; run folders
build/signoff/neuramp/spec/BENCH/CORNER), with the core (ota and caparray) simulated as its C-only
extracted layout and the bias and pseudores cells as schematics ("extracted core"). Corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs), ff_hot (ff, 1.32 V, 70 C, passives bcs).

**The MIM units' series resistor, in these runs and in a simulation of the macro on transistors.**
In every analysis of every channel bench but startup, the operating point and the transients alike,
each cap_cmim unit's series resistor is 1 kOhm in place of the kit's 55 mOhm (with a 7 x 7 um unit's
74 fF, a pole at about 2 GHz, by hand: 1/(2 pi 1 kOhm 74 fF)). The benches source a script of
`alter` lines, one per unit (for example `alter r.x1.xc.xcap.xc1p[159].r1 resistance = 1k`), after
every reset, since `reset` restores 55 mOhm; benches/include/mim_r1.awk writes it from the netlists
simulated (build/mim_r1.ngs from `make netlists`; the trim and model benches write their own copy in
their run folders). The startup bench keeps 55 mOhm: it reads only the bias current in the 400 us
after a supply ramp from discharged nodes. Over a thousand of the array's units sit on XP, XN and
TAP, whose DC only the pseudo-resistors hold, at pA; with 55 mOhm the solver's rounding through
those units is of the order of those currents: the operating point is not found, and in a transient
OUT drifts after FS is released, at a rate that follows the time step, and can reach a rail.
Simulate the macro on transistors with 1 kOhm, as the benches do.

Margin: to the nearer limit, at the worst corner.

| row (specification) | limit | tt | ss_cold | ff_hot | margin | source, run |
|---|---|---|---|---|---|---|
| gain at 1 kHz after trim, dB | 45.85..46.15 | 45.982 | 45.973 | 45.981 | 0.123 dB | extracted core, trim |
| gain at the peak after trim, dB | 45.85..46.15 | 46.042 | 46.034 | 46.045 | 0.105 dB | extracted core, trim |
| upper cutoff after trim, Hz | 6750..8250 | 7630 | 7411 | 7464 | 620 Hz | extracted core, trim |
| lowest lower cutoff, Hz | <= 1 | 0.231 | 0.103 | 0.477 | 0.52 Hz | extracted core, hpf |
| highest lower cutoff, Hz | >= 200 | 494.6 | 362.1 | 560.7 | 162 Hz | extracted core, hpf |
| input-referred noise 1 Hz..7.5 kHz, fL 1 Hz, uVrms | <= 7 | 5.65 | 5.59 | 6.29 | 0.71 uVrms | extracted core, noise (.noise, inoise) |
| THD, 1 kHz, 0.5 Vpp into 2 pF, fL 10 Hz, dB | <= -46 | -68.4 | -66.1 | -66.3 | 20.1 dB | extracted core, channel (transient) |
| gain sigma before trim, dB | <= 0.3 | 0.0076 | | | 0.29 dB | extracted core, ac, 30 fixed-seed samples at tt |
| supply power, uW | <= 24 (tt) | 13.38 | 9.55 | 19.58 | 10.6 uW | extracted core, channel |
| whole channel at mid codes, dB | 45.5..46.5 (tt); 45..47 | 46.036 | 45.995 | 46.061 | 0.46 dB | extracted core, channel (transient) |
| phase margin, worst of 8 word and pin ends, deg | >= 60 | 80.6 | 81.5 | 82.2 | 20.6 deg | extracted core, stability |
| bias start-up, us | <= 200 | 1.51 | 1.98 | 1.29 | 198 us | extracted core, startup (1 us ramp) |
| model's fH against the transistors', % | <= 5 | 0.83 | 0.87 | 0.91 | 4.1 % | model bench (model against extracted core) |
| noise efficiency factor (stretch) | < 5 | 8.39 | 8.13 | 9.42 | missed (out of reach, doc/notes/nef-stretch.md) | extracted core, noise |
| supply rejection at 1 kHz, dB (stretch) | > 60 | 63.9 | 62.1 | 65.8 | 2.1 dB | extracted core, psrr |

Project rows (design review), same run: A0 103.6 / 104.8 / 99.3 dB (>= 96); peak minus 1 kHz at fL
10 Hz 0.060 / 0.058 / 0.063 dB (<= 0.075; passband bench); OUT at rest, worst over VCTRL, 0.14 / 0.24
/ 2.61 mV, and at 1.08 V 0.17 / 0.24 / 3.70 mV (<= 20); OUT's mean shift under a 0.5 Vpp signal,
against a record with no tone on the same schedule, 3.49 / 3.33 / 2.18 mV (<= 20; the earlier
14.5 / 11.5 / 6.2 mV held a leftover of the bench's own pin step, doc/notes/channel-record-leftover.md);
OUT at rest over the 30 mismatch samples, worst 9.69 mV (<= 20); power-up to settled at the 10 Hz
point with FS 20 / 28 / 17 ms (<= 200); CMRR at 50 Hz with fL near 1 Hz 82.6 / 83.5 / 79.8 dB (>= 60),
74.6 to 89.2 dB over 30 samples, and at 1 Hz about 54 dB at tt (cmrr_1_db, printed); the
pseudo-resistor with FS high 4.77 / 3.99 / 3.96 nS (>= 3.2); phase margin with FS high, worst of the
word ends, 61.8 / 63.0 / 67.2 deg (>= 60); the pseudo-resistors' servo 84.6 / 74.1 / 87.5 deg (>= 60,
worst of VCTRL 0 and VDD with FS low and high; at ff_hot three of the four have no gain crossing);
recovery from an offset step, above. Crossings of the ranges (ss/ff at 0 and 70 C, 1.08 and 1.32 V,
passives against transistors): doc/crossings.md, run before FS and the CMRR balance, not rerun.

## Behavioural model (model/neuramp.va)
For the SoC's own simulations (a simulation of the macro on transistors instead sets every MIM
unit's series resistor to 1 kOhm, as under Figures): Verilog-A, continuous time, compiled by OpenVAF
(`make model` writes build/model/neuramp.osdi; load it in ngspice with
`osdi build/model/neuramp.osdi` and instance `N1 VDD VSS INP INN VREF VCTRL FS GT0 GT1 GT2 GT3 BT0 BT1 BT2 BT3 OUT neuramp_va`). Its equations,
with each parameter's source beside it, open the file: H(s) = A(GT) (s/wL)/(1 + s/wL)/(1 + s/wH),
fH following the attenuator and the bias current (R10), fL exponential in VCTRL, input-referred
white, 1/f and 1/f^2 noise, soft output limits at 0.25 and 0.75 V, supply current following the
bias word. Defaults are the tt figures; the model bench (model/bench.py, in CI) sets them from the
transistors at each corner and compares: fH within 0.83 / 0.87 / 0.91 % of the transistors' at
tt / ss_cold / ff_hot over the trimmed codes and both ends of both words (row 5 %) (the CI run
above). FS high sets fL to fl_fs (2.53 kHz, the cell's 4.77 nS at tt over C2; not fitted per corner). The model is silent in transient (ngspice): add noise to a record by hand.
Trim yield on model dies (`make trim-yield`): doc/trim-yield.md.

## Curves
Drawn by doc/curves.py from the runs of `make curves` (signoff sim on benches/curves.toml, extracted
core, 2026-12-23, on commit 5ab10ba: the pseudores cell before FS and before its follower units were
cut to 2.5/1 um; not redrawn since, so they show the cell as it was then, not the figures
above); each title names its bench.

![gain against frequency at the gain word's ends](img/curve_gain.png)

![lower cutoff against VCTRL](img/curve_fl_vctrl.png)

![input-referred noise density](img/curve_noise.png)

The input-referred density falls from 143 nV/sqrt(Hz) at 100 Hz to 91 at 500 Hz, 68 at 1 kHz and 47 at
2 kHz (noise_curve at tt). An earlier cut showed a bump near 1 kHz (130 against 100 nV/sqrt(Hz) on
either side): the pseudo-resistors' control servo peaked there, and its compensation capacitor CD
went from 10 x 10 to 30 x 30 um (doc/notes/nef-stretch.md).

![THD against output amplitude](img/curve_thd.png)

## Layout
The core is drawn (Magic scripts layout/ota.tcl and layout/caparray.tcl, the kit's device
generators): ota 32960 um2, caparray 74360 um2; each passes the kit's DRC and netgen LVS
(signoff/ota.toml, signoff/caparray.toml); the array carries two 2 x 2 um units from XN to VREF,
the extra capacitance on XN that nulls the topology's common-mode term (design review R45,
doc/notes/cmrr.md). The bias and pseudores cells are not drawn yet: the
pseudores cell's isolbox p-well, once drawn around two 0.3/40 um devices, is larger than the 10 x 5
um instanced in the schematic, and its junction then larger; its ring sits at M's own potential, so
this shows in OUT at rest far less than it did with the ring on G.

![ota layout](img/ota_layout.png)

![caparray layout](img/caparray_layout.png)
