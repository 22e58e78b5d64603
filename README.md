# neuramp

A hard macro for an implant SoC: one neural recording channel on IHP SG13G2, 46 dB midband gain by
indirect capacitive feedback through an attenuator, 7.5 kHz upper cutoff, trimmed at probe by a 4-bit
gain word and a 4-bit bias word. Requirements: the specification; limits: signoff/neuramp.limits.toml.
Datasheet (pins, power-up, the trim steps, every figure with its run, curves, layouts): doc/datasheet.md.

```
 INP -25k- C1p -+- XP ---------------(+)\
                RP to REFS, C2p to VREF    ota --+-- OUT (2 pF)
 INN -25k- C1n -+- XN ---------------(-)/        |
               C2n, RF1                          |
                |                                |
               TAP -- C4 + gain bank to OUT; RF2 to OUTS; C3 to VREF
 bias: beta multiplier (rppd) + start-up + 4-bit mirror -> IB -> ota
```

Cells: cells/ota.sch, caparray.sch, pseudores.sch, bias.sch (xschem), cells/neuramp.spice (top);
layouts of the core: layout/ota.tcl, layout/caparray.tcl (Magic).
Benches: benches/ (plain ngspice decks); the trim procedure: trim/ (Python, `python3 -m trim`);
the behavioural model: model/neuramp.va (Verilog-A, OpenVAF) and its bench model/bench.py; tests: tests/.

## Status: every row met at three corners but the -50 mV offset recovery at ff_hot and over mismatch
`signoff run signoff/neuramp.toml` ends in SIGNOFF OPEN: every row is met at three corners except
two, which stand in signoff/pending (CI prints it) after four recorded attempts: the recovery from a
-50 mV electrode offset step with FS held 5 ms reads 33.8 ms at ff_hot, and over ten mismatch samples
at tt 27.9 ms in one and no time in another (OUT still 22.1 mV from VREF at the 60 ms record's end),
against 20 ms (doc/notes/offset-recovery-fs.md); 3 of 3 planted
faults are caught. signoff/ota.toml and signoff/caparray.toml end in SIGNOFF PASS. The core is drawn:
layout/ota.tcl and layout/caparray.tcl are Magic scripts that place the kit's device generators and
route them by hand; each passes signoff's DRC and LVS and its block row in its own configuration.
Every channel bench simulates their C-only extractions with the bias and pseudores cells as
schematics (transistors), from a true operating point (benches/include/op_*.ngs: node sets; a guard
that refuses a transient fallback or a false state). In every analysis of a channel bench but
startup (the bias current alone, from discharged nodes), the operating point and the transients
alike, each cap_cmim unit's series resistor is 1 kOhm in place of the kit's 55 mOhm (with a 7 x 7 um
unit, a pole at about 2 GHz): a script of `alter` lines that benches/include/mim_r1.awk writes from
the simulated netlists, extracted ones included, is sourced after every reset. With 55 mOhm the
solver's rounding on XP, XN and TAP, whose DC only the pseudo-resistors hold, is of the order of
their pA currents: the operating point is not found, and in a transient OUT drifts after FS is
released, at a rate that follows the time step, and can reach a rail. Figures below: extracted core,
from `.ci/run` on commit 0f36d86 in a fresh clone with an empty HOME (`signoff run
signoff/neuramp.toml`, run folders build/signoff/neuramp/spec/BENCH/CORNER), trimmed figures at the
words that the trim bench picked at that corner (20 ms noisy records, the complete trim procedure).
Also pending: the stretch row NEF and design review R22's fH centring, both shown out of reach by
three recorded attempts. Crossings of the ranges (ss and ff at 0 and 70 C and 1.08 and 1.32 V,
passives against transistors): doc/crossings.md, run before the FS and CMRR changes.

| figure (row) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| gain at 1 kHz after trim, dB (45.85..46.15) | 45.982 | 45.973 | 45.981 | trim |
| gain at the peak after trim, dB (45.85..46.15) | 46.042 | 46.034 | 46.045 | trim |
| fH after trim, Hz (6750..8250) | 7630 | 7411 | 7464 | trim |
| trim words gcode / bcode | 9 / 7 | 9 / 13 | 9 / 1 | trim |
| gain at mid codes, 1 kHz, dB | 46.173 | 46.108 | 46.196 | ac |
| gain at codes 0 / 15, 1 kHz, dB | 46.580 / 45.831 | 46.511 / 45.770 | 46.606 / 45.852 | ac |
| peak minus 1 kHz at fL 10 Hz, fH nearest 7.5 kHz, dB (<= 0.075) | 0.060 | 0.058 | 0.063 | passband |
| A0, OTA's pins in the probe run, fL 10 Hz, dB (>= 96) | 103.6 | 104.8 | 99.3 | passband |
| lowest / highest fL, Hz (<= 1 / >= 200) | 0.231 / 494.6 | 0.103 / 362.1 | 0.477 / 560.7 | hpf |
| OUT at rest minus VREF, worst over the pin, mV (<= 20) | 0.14 | 0.24 | 2.61 | hpf |
| the same at 1.08 V, mV (<= 20) | 0.17 | 0.24 | 3.70 | hpf |
| input-referred noise 1 Hz..7.5 kHz, uVrms (<= 7) | 5.65 | 5.59 | 6.29 | noise |
| whole channel, transient gain, dB (45.5..46.5 tt; 45..47) | 46.036 | 45.995 | 46.061 | channel |
| THD at 0.5 Vpp, dB (<= -46) | -68.4 | -66.1 | -66.3 | channel |
| OUT mean shift at 0.1 / 0.3 / 0.5 Vpp against a no-tone record, mV (<= 20) | 0.84 / 1.57 / 3.49 | 0.34 / 1.32 / 3.33 | 0.26 / 0.98 / 2.18 | channel |
| supply power, uW (<= 24, tt) | 13.38 | 9.55 | 19.58 | channel |
| phase margin, worst of 8 word and pin ends, deg (>= 60) | 80.6 | 81.5 | 82.2 | stability |
| the same with FS high, worst of 4 word ends, deg (>= 60) | 61.8 | 63.0 | 67.2 | stability |
| pseudores servo's phase margin, worst of VCTRL 0 / VDD, FS low / high, deg (>= 60) | 84.6 | 74.1 | 87.5 (three ends with no crossing) | servo |
| power-up to settled at 10 Hz with FS, ms (<= 200) | 20 | 28 | 17 | settle |
| recovery from +50 / -50 mV with FS held 5 ms, ms (<= 20) | 2.93 / 4.62 | 3.39 / 5.01 | 3.12 / 33.8 (pending) | offset |
| CMRR at 50 Hz, fL 1 Hz, dB (>= 60) | 82.6 | 83.5 | 79.8 | cmrr |
| PSRR at 1 kHz, dB (stretch, >= 60) | 63.9 | 62.1 | 65.8 | psrr |
| NEF (stretch, < 5; out of reach, doc/notes/nef-stretch.md) | 8.39 | 8.13 | 9.42 | noise |
| pseudores offsets RF2 / RF1, mV (<= 10 / 5) | 3.69 / 0.36 | 3.58 / 0.43 | 6.45 / 0.35 | pseudores |
| pseudores floor g_min, pS (<= 0.95); held ratio (<= 3) | 0.41; 1.43 | 0.20; 1.31 | 0.79; 1.64 | pseudores |
| pseudores with FS high, nS (>= 3.2) | 4.77 | 3.99 | 3.96 | pseudores |
| bias word ends, IB over nominal; largest step | 0.740 / 1.282; 4.88 % | same | same | biasword |
| Verilog-A model's fH against the transistors', % (<= 5) | 0.83 | 0.87 | 0.91 | model |

Mismatch (at tt, fixed-seed samples, 30 for ac and cmrr and 10 for offset, extracted core, every
sample from a true operating point):
gain_sigma 0.0076 dB (row 0.3 dB); OUT at rest minus VREF, worst sample 9.69 mV (row 20 mV); CMRR at
50 Hz 74.6 .. 89.2 dB (printed); recovery with FS held 5 ms +50 mV 2.7 .. 3.8 ms, -50 mV 4.4 .. 5.1 ms in
eight samples, 27.9 ms in one, and none in sample 4, where OUT is still 22.1 mV from VREF at the 60 ms
record's end (10 samples, row 20 ms; pending). Planted faults, each caught: no_startup_release (inject_pct 229..380 %),
bias_bit2_half (model fH error 6.7..7.6 %), bias_word_reversed (24.5..24.7 %). The drawn core (signoff run on each
configuration): ota 32960 um2, its open-loop gain alone (ota_ol) 103.6 / 104.7 / 99.3 dB at tt /
ss_cold / ff_hot (row 90 dB, doc/notes/ota-layout.md); caparray 74360 um2, gain at code 8 around an
ideal amplifier 46.076 / 46.067 / 46.087 dB (row 45.81..46.11, doc/notes/caparray-layout.md). Layout
pictures: doc/img/ota_layout.png, doc/img/caparray_layout.png (`make layout-png`). Design review
status: doc/design_review.rst; design notes and each failure met, with its cause and fix: doc/notes/.

## Setting up and running
Tools it needs: ngspice, xschem, Magic, KLayout, Netgen, OpenVAF, the IHP SG13G2 kit under $PDK_ROOT
(default /opt/pdk), `signoff`, the project's sign-off command, make, and python3 with its venv module
(Debian: python3-venv). Only a last line of SIGNOFF PASS is signed off. Nothing else to set up: the
first target that needs Python makes build/venv (numpy, scipy and pytest from PyPI, so the first run
needs the network) and every target runs with its bin first on PATH. A clone may sit in any path: the
benches keep the case of their paths (doc/notes/bench-setcs-path-case.md).

    make         # netlists, layouts, extractions, then every bench at the typical corner with its rows
    make check   # what CI runs: the same builds, pytest, signoff run on signoff/ota.toml,
                 # signoff/caparray.toml and signoff/neuramp.toml, the pending list
    make crossings   # outside CI: the shortest benches at the crossings (doc/crossings.md)
    make offset-nofs # outside CI: recovery from an offset step without FS (doc/offset-recovery.md)
    make layout-png  # the layouts' pictures in doc/img
    make curves      # outside CI: the datasheet's curves (doc/img/curve_*.png; needs matplotlib)
    make trim-yield  # outside CI: the trim procedure on model dies (doc/trim-yield.md)

`make venv` makes build/venv alone; `make clean` removes it with the rest of build/. The trim procedure
on its own (`python3 -m trim`, doc/datasheet.md) needs a Python with numpy and scipy, such as
build/venv/bin/python3. `make curves` draws with the python3 found on PATH without the venv
(CURVES_PYTHON), which needs matplotlib.
