# Trim yield on model dies

Written by model/trim_yield.py, run: `make trim-yield N_DIES=100 SEED=1 NOISE_VRMS=0.001,0`. Generated; the model dies are the Verilog-A model
(model/neuramp.va) with the parameters that the model bench fitted to the transistors (extracted
ota and caparray, bias and pseudores as schematics) in these runs, each `signoff sim
signoff/neuramp.toml model --samples 0` at the corner named (tester: --at temp=27 --at vdd=1.2):

| run | a_mid | fh_mid (Hz) | fl_ref (Hz) |
|---|---|---|---|
| tt | 202.45 | 7895 | 10.13 |
| ss_tester | 202.32 | 6494 | 9.64 |
| ss_own | 202.46 | 6326 | 9.93 |
| ff_tester | 202.64 | 9797 | 10.41 |
| ff_own | 202.47 | 9832 | 9.85 |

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
| fh_hz | 7233 | 7674 |

Failures:

- none

## Noise 0 mVrms at OUT

**100 of 100 dies (100.0%) trimmed within gain_1k and gain_peak
(45.85..46.15 dB) and f_upper (6750..8250 Hz); 0 refused or failed.**

| figure after trim | min | max |
|---|---|---|
| gain_1k_db | 45.94 | 46 |
| gain_peak_db | 46 | 46.06 |
| fh_hz | 7253 | 7680 |

Failures:

- none
