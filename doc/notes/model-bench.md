# Model and model bench: what is built, figures

model/neuramp.va is the channel's behavioural model (architecture, "Model"), compiled by OpenVAF into
build/model/neuramp.osdi by `make model` (and by `make netlists`, which the sign-off runs use). The
model bench (model/bench.py, bench "model" in signoff/neuramp.toml) fits the model's parameters to
the transistors at mid codes at each corner and compares the model's fH and 1 kHz gain with the
transistors' at the trimmed codes (as the model predicts them) and at the four ends of both words.

Figures (extracted ota and caparray, bias and pseudores as schematics), each a run of
`signoff sim signoff/neuramp.toml model --corner C --samples 0`, the tester's conditions with
`--at temp=27 --at vdd=1.2` (these runs were made by `make trim-yield`):

| run | fh_error_pct | worst pair | gain_error_db | vno_error_pct | codes the model predicts |
|---|---|---|---|---|---|
| tt | 0.81 | gcode 0, bcode 15 | 0.0042 | -1.1 | 9, 7 |
| ss_cold | 0.86 | gcode 0, bcode 15 | 0.0053 | -5.4 | 9, 13 |
| ff_hot | 0.91 | gcode 0, bcode 15 | 0.0024 | -0.75 | 10, 1 |
| ss_cold at 27 C, 1.2 V | 0.72 | gcode 0, bcode 15 | 0.0045 | -1.6 | 9, 12 |
| ff_hot at 27 C, 1.2 V | 1.01 | gcode 0, bcode 15 | 0.0034 | -1.6 | 10, 1 |

The model's fH with the current exponent 1 (gm1 in weak inversion) reads high at bcode 15 and low
at bcode 0 by under 1%: the pair leaves weak inversion a little at the top of the word (R10's
"current exponent fitted where the pair is not in deep weak inversion"). ib_exp stays 1 (not fitted)
since the error is a fifth of the row's.

The lower cutoff's slope against VCTRL is fitted from two points, 10 Hz and 0.1 x VDD lower; the
model's fL at the second point reads 3 to 5% under the transistors' (e.g. tt: 170.3 against 177.4
Hz), the transistors' point read on a 10-point-a-decade sweep.

vno_error_pct is the model's output noise over 1 Hz..10 kHz at mid codes against the transistors';
at ss_cold it reads -5.4%, the other runs within 2% (judged by no row).

The model fault (tests/faults/bias_word_reversed.patch, the bias word's bits reversed in
cells/bias.sch) reads fh_error_pct 24.58 at tt on a patched copy (signoff sim as above).
