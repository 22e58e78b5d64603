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
procedure as it stands on this branch (trim.neuramp_trim: trim, fit_two_tones, Record).

## Noise 1 mVrms at OUT

**0 of 100 dies (0.0%) trimmed within gain_1k and gain_peak
(45.85..46.15 dB) and f_upper (6750..8250 Hz); 100 refused or failed.**

Failures:

- die 0 (p +0.02): refused or failed: fit residual 1.94% of a tone, over 1%
- die 1 (p -0.71): refused or failed: fit residual 2.10% of a tone, over 1%
- die 2 (p -0.38): refused or failed: fit residual 2.01% of a tone, over 1%
- die 3 (p +0.66): refused or failed: fit residual 1.83% of a tone, over 1%
- die 4 (p +0.10): refused or failed: fit residual 1.91% of a tone, over 1%
- die 5 (p +0.51): refused or failed: fit residual 1.84% of a tone, over 1%
- die 6 (p -0.34): refused or failed: fit residual 2.01% of a tone, over 1%
- die 7 (p -0.39): refused or failed: fit residual 2.01% of a tone, over 1%
- die 8 (p -0.73): refused or failed: fit residual 2.10% of a tone, over 1%
- die 9 (p -0.59): refused or failed: fit residual 2.06% of a tone, over 1%
- die 10 (p +0.50): refused or failed: fit residual 1.85% of a tone, over 1%
- die 11 (p -0.03): refused or failed: fit residual 1.95% of a tone, over 1%
- die 12 (p +0.92): refused or failed: fit residual 1.79% of a tone, over 1%
- die 13 (p +0.08): refused or failed: fit residual 1.93% of a tone, over 1%
- die 14 (p -0.68): refused or failed: fit residual 2.05% of a tone, over 1%
- die 15 (p -0.77): refused or failed: fit residual 2.09% of a tone, over 1%
- die 16 (p +0.55): refused or failed: fit residual 1.83% of a tone, over 1%
- die 17 (p +0.83): refused or failed: fit residual 1.80% of a tone, over 1%
- die 18 (p +0.06): refused or failed: fit residual 1.93% of a tone, over 1%
- die 19 (p -0.88): refused or failed: fit residual 2.12% of a tone, over 1%
- die 20 (p +0.71): refused or failed: fit residual 1.82% of a tone, over 1%
- die 21 (p -0.48): refused or failed: fit residual 2.04% of a tone, over 1%
- die 22 (p +0.02): refused or failed: fit residual 1.95% of a tone, over 1%
- die 23 (p +0.51): refused or failed: fit residual 1.86% of a tone, over 1%
- die 24 (p +0.64): refused or failed: fit residual 1.83% of a tone, over 1%
- die 25 (p +0.57): refused or failed: fit residual 1.83% of a tone, over 1%
- die 26 (p +0.60): refused or failed: fit residual 1.84% of a tone, over 1%
- die 27 (p -0.84): refused or failed: fit residual 2.12% of a tone, over 1%
- die 28 (p +0.72): refused or failed: fit residual 1.81% of a tone, over 1%
- die 29 (p -0.06): refused or failed: fit residual 1.96% of a tone, over 1%
- die 30 (p -0.99): refused or failed: fit residual 2.13% of a tone, over 1%
- die 31 (p +0.44): refused or failed: fit residual 1.86% of a tone, over 1%
- die 32 (p -0.44): refused or failed: fit residual 2.03% of a tone, over 1%
- die 33 (p +0.28): refused or failed: fit residual 1.88% of a tone, over 1%
- die 34 (p +0.93): refused or failed: fit residual 1.78% of a tone, over 1%
- die 35 (p -0.04): refused or failed: fit residual 1.96% of a tone, over 1%
- die 36 (p -0.15): refused or failed: fit residual 1.97% of a tone, over 1%
- die 37 (p -0.95): refused or failed: fit residual 2.12% of a tone, over 1%
- die 38 (p +0.84): refused or failed: fit residual 1.79% of a tone, over 1%
- die 39 (p +0.77): refused or failed: fit residual 1.80% of a tone, over 1%
- die 40 (p -0.51): refused or failed: fit residual 2.05% of a tone, over 1%
- die 41 (p -0.58): refused or failed: fit residual 2.07% of a tone, over 1%
- die 42 (p -0.87): refused or failed: fit residual 2.10% of a tone, over 1%
- die 43 (p -0.67): refused or failed: fit residual 2.07% of a tone, over 1%
- die 44 (p -0.37): refused or failed: fit residual 2.02% of a tone, over 1%
- die 45 (p -0.64): refused or failed: fit residual 2.08% of a tone, over 1%
- die 46 (p -0.99): refused or failed: fit residual 2.15% of a tone, over 1%
- die 47 (p -0.16): refused or failed: fit residual 1.98% of a tone, over 1%
- die 48 (p +0.27): refused or failed: fit residual 1.89% of a tone, over 1%
- die 49 (p +0.45): refused or failed: fit residual 1.86% of a tone, over 1%
- die 50 (p -0.14): refused or failed: fit residual 1.96% of a tone, over 1%
- die 51 (p +0.26): refused or failed: fit residual 1.87% of a tone, over 1%
- die 52 (p -0.32): refused or failed: fit residual 2.00% of a tone, over 1%
- die 53 (p -0.61): refused or failed: fit residual 2.06% of a tone, over 1%
- die 54 (p -0.51): refused or failed: fit residual 2.04% of a tone, over 1%
- die 55 (p -0.85): refused or failed: fit residual 2.13% of a tone, over 1%
- die 56 (p +0.53): refused or failed: fit residual 1.84% of a tone, over 1%
- die 57 (p -0.74): refused or failed: fit residual 2.09% of a tone, over 1%
- die 58 (p -0.16): refused or failed: fit residual 1.97% of a tone, over 1%
- die 59 (p -0.09): refused or failed: fit residual 1.94% of a tone, over 1%
- die 60 (p +0.68): refused or failed: fit residual 1.81% of a tone, over 1%
- die 61 (p -0.27): refused or failed: fit residual 1.99% of a tone, over 1%
- die 62 (p -0.26): refused or failed: fit residual 2.00% of a tone, over 1%
- die 63 (p -0.59): refused or failed: fit residual 2.06% of a tone, over 1%
- die 64 (p -0.37): refused or failed: fit residual 2.00% of a tone, over 1%
- die 65 (p +0.15): refused or failed: fit residual 1.89% of a tone, over 1%
- die 66 (p +0.55): refused or failed: fit residual 1.84% of a tone, over 1%
- die 67 (p +0.52): refused or failed: fit residual 1.85% of a tone, over 1%
- die 68 (p +0.84): refused or failed: fit residual 1.80% of a tone, over 1%
- die 69 (p +0.00): refused or failed: fit residual 1.95% of a tone, over 1%
- die 70 (p -0.02): refused or failed: fit residual 1.95% of a tone, over 1%
- die 71 (p -0.73): refused or failed: fit residual 2.10% of a tone, over 1%
- die 72 (p +0.57): refused or failed: fit residual 1.84% of a tone, over 1%
- die 73 (p +0.54): refused or failed: fit residual 1.85% of a tone, over 1%
- die 74 (p -0.70): refused or failed: fit residual 2.07% of a tone, over 1%
- die 75 (p -0.20): refused or failed: fit residual 1.98% of a tone, over 1%
- die 76 (p +0.69): refused or failed: fit residual 1.82% of a tone, over 1%
- die 77 (p -0.22): refused or failed: fit residual 1.98% of a tone, over 1%
- die 78 (p +0.68): refused or failed: fit residual 1.81% of a tone, over 1%
- die 79 (p +0.95): refused or failed: fit residual 1.78% of a tone, over 1%
- die 80 (p +0.39): refused or failed: fit residual 1.87% of a tone, over 1%
- die 81 (p -0.38): refused or failed: fit residual 2.01% of a tone, over 1%
- die 82 (p +0.88): refused or failed: fit residual 1.79% of a tone, over 1%
- die 83 (p +0.98): refused or failed: fit residual 1.78% of a tone, over 1%
- die 84 (p -0.28): refused or failed: fit residual 2.00% of a tone, over 1%
- die 85 (p -0.24): refused or failed: fit residual 1.99% of a tone, over 1%
- die 86 (p +0.01): refused or failed: fit residual 1.95% of a tone, over 1%
- die 87 (p -0.01): refused or failed: fit residual 1.94% of a tone, over 1%
- die 88 (p -0.43): refused or failed: fit residual 2.03% of a tone, over 1%
- die 89 (p -0.11): refused or failed: fit residual 1.97% of a tone, over 1%
- die 90 (p +0.81): refused or failed: fit residual 1.80% of a tone, over 1%
- die 91 (p -0.39): refused or failed: fit residual 2.00% of a tone, over 1%
- die 92 (p +0.70): refused or failed: fit residual 1.82% of a tone, over 1%
- die 93 (p +0.61): refused or failed: fit residual 1.84% of a tone, over 1%
- die 94 (p -0.27): refused or failed: fit residual 2.00% of a tone, over 1%
- die 95 (p -0.95): refused or failed: fit residual 2.14% of a tone, over 1%
- die 96 (p -0.26): refused or failed: fit residual 2.00% of a tone, over 1%
- die 97 (p -0.74): refused or failed: fit residual 2.11% of a tone, over 1%
- die 98 (p +0.12): refused or failed: fit residual 1.92% of a tone, over 1%
- die 99 (p +0.58): refused or failed: fit residual 1.83% of a tone, over 1%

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
