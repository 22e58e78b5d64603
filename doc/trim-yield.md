# Trim yield on model dies

Written by model/trim_yield.py, run: `make trim-yield N_DIES=100 SEED=1 NOISE_VRMS=0.001,0`. Generated; the model dies are the Verilog-A model
(model/neuramp.va) with the parameters that the model bench fitted to the transistors (extracted
ota and caparray, bias and pseudores as schematics) in these runs, each `signoff sim
signoff/neuramp.toml model --samples 0` at the corner named (tester: --at temp=27 --at vdd=1.2):

| run | a_mid | fh_mid (Hz) | fl_ref (Hz) |
|---|---|---|---|
| tt | 202.25 | 7870 | 10.02 |
| ss_tester | 202.09 | 6468 | 9.55 |
| ss_own | 202.15 | 6308 | 9.83 |
| ff_tester | 202.44 | 9785 | 10.29 |
| ff_own | 202.32 | 9808 | 9.74 |

Dies: process uniform between ss and ff through tt (the corners' parameters interpolated),
1 kHz gain mismatch sigma 0.0082 dB (ac bench gain_sigma row), no fH mismatch (not
measured), seeded noise at OUT at each level below, low-passed at the die's fH; records
16 ms after 2 ms. Trim at 27 C and 1.2 V, figures after trim at the
corner's own supply and temperature (the drift interpolated with the process). The trim
procedure as it stands in this tree (trim.neuramp_trim: trim, fit_two_tones, Record).

## Noise 1 mVrms at OUT

**100 of 100 dies (100.0%) trimmed within gain_1k and gain_peak
(45.85..46.15 dB) and f_upper (6750..8250 Hz); 0 refused or failed.**

| figure after trim | min | max |
|---|---|---|
| gain_1k_db | 45.93 | 46 |
| gain_peak_db | 46 | 46.07 |
| fh_hz | 7212 | 7667 |

Failures:

- none

## Noise 0 mVrms at OUT

**100 of 100 dies (100.0%) trimmed within gain_1k and gain_peak
(45.85..46.15 dB) and f_upper (6750..8250 Hz); 0 refused or failed.**

| figure after trim | min | max |
|---|---|---|
| gain_1k_db | 45.94 | 45.99 |
| gain_peak_db | 46.01 | 46.06 |
| fh_hz | 7245 | 7660 |

Failures:

- none
