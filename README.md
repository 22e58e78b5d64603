# neuramp

A hard macro for an implant SoC: one neural recording channel on IHP SG13G2, 46 dB midband gain by
indirect capacitive feedback through an attenuator, 7.5 kHz upper cutoff, trimmed at probe by a 4-bit
gain word and a 4-bit bias word. Requirements: the specification; limits: signoff/neuramp.limits.toml.

```
 INP -25k- C1p -+- XP ---------------(+)\
                RP to REFS, C2p to VREF    ota --+-- OUT (2 pF)
 INN -25k- C1n -+- XN ---------------(-)/        |
               C2n, RF1                          |
                |                                |
               TAP -- C4 + gain bank to OUT; RF2 to OUTS; C3 to VREF
 bias: beta multiplier (rppd) + start-up + 4-bit mirror -> IB -> ota
```

Cells: cells/ota.sch, caparray.sch, pseudores.sch, bias.sch (xschem), cells/neuramp.spice (top).
Benches: benches/ (plain ngspice decks); the trim procedure: trim/ (Python); tests: tests/.

## Status: the channel works at three corners on the schematic; open rows are listed
The whole channel (four xschem leaf cells under cells/neuramp.spice) runs from a true operating point
in every bench (benches/include/op_*.ngs: every MIM unit's series resistor at 1 kOhm from a script
generated from the simulated netlists, node sets, and a guard that refuses a transient fallback or a
false state). Figures below: schematic (transistors with estimated wire loads), each from
`signoff sim signoff/neuramp.toml BENCH --corner C --samples 0` on this state; trimmed figures at the
words that the trim bench picked at that corner. Not met, or not built yet: signoff/pending (CI
prints it); not yet drawn: no figure here is extracted.

| figure (row) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| gain at 1 kHz after trim, dB (45.85..46.15) | 45.946 | 45.945 | 45.985 | trim |
| gain at the peak after trim, dB (45.85..46.15) | 46.008 | 46.007 | 46.050 | trim |
| fH after trim, Hz (6750..8250) | 7425 | 7264 | 7345 | trim |
| trim words gcode / bcode | 7 / 6 | 7 / 12 | 6 / 1 | trim |
| gain at mid codes, 1 kHz, dB | 46.074 | 46.019 | 46.096 | ac |
| peak minus 1 kHz at fL 10 Hz, dB (<= 0.075) | 0.051 | 0.083 (pending) | | ac |
| A0, loop gain over beta, dB (>= 96) | 96.96 | 97.31 | 93.91 (pending) | ac |
| lowest / highest fL, Hz (<= 1 / >= 200) | 0.177 / 502.9 | 0.079 / 369.0 | 0.490 / 452.4 | hpf |
| OUT at rest minus VREF at the lowest fL, mV (<= 20) | 0.24 | 0.39 | 19.83 | hpf |
| input noise 1 Hz..7.5 kHz, uVrms (<= 7) | 6.22 | 6.36 | 6.96 | noise |
| whole channel, transient gain, dB (45.5..46.5 tt; 45..47) | 45.906 | 45.872 | 45.917 | channel |
| THD at 0.5 Vpp, dB (<= -46) | -66.7 | -66.4 | -64.9 | channel |
| OUT mean shift at 0.1 / 0.3 / 0.5 Vpp, mV (<= 20) | 10.1 / 10.8 / 12.7 | 2.9 / 8.4 / 9.3 | 2.3 / 9.8 / 12.1 | channel |
| supply power, uW (<= 24, tt) | 13.35 | 9.53 | 19.5 | channel |
| phase margin, worst of 8 word and pin ends, deg (>= 60) | 82.1 | 82.5 | 83.8 | stability |
| bias start-up, us (<= 200) | 1.40 | 2.00 | 1.19 | startup |
| power-up to settled at 10 Hz, ms (<= 200) | 79 | transient stops (pending) | 64 | settle |
| PSRR at 1 kHz, dB (stretch, >= 60) | 63.8 | 62.1 | 65.6 | psrr |
| pseudores offsets RF2 / RF1, mV (<= 10 / 5) | 3.97 / 0.43 | 4.69 / 0.56 | 3.93 / 0.52 | pseudores |
| pseudores held conductance ratio (<= 3) | 1.42 | 1.30 | 1.63 | pseudores |
| bias word ends, IB over nominal; largest step | 0.740 / 1.282; 4.88 % | same | same | biasword |

Mismatch: gain_sigma 0.0089 dB (row 0.3 dB), ac at tt with 30 fixed-seed samples, every sample from a
true operating point (schematic). Design review status: doc/design_review.rst; design notes and each failure met,
with its cause and fix: doc/notes/.

## Setting up and running
Tools it needs: ngspice, xschem, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS is signed off.

    make         # netlists, then every bench at the typical corner with its rows
    make check   # what CI runs: netlists, pytest, signoff run signoff/neuramp.toml, the pending list

`make` and the trim bench need python3 with numpy and scipy (.ci/run makes a venv with them).
