# Crossings: peak_minus_1k missed where fH at bias code 8 is below about 6.7 kHz

Seen (bench ac, schematic, `signoff sim benches/crossings.toml ac --corner X --samples 0`, make
crossings at fb4dd10): peak_minus_1k_db against the row's 0.075 dB (R21, R29). fH is the hpf bench's
at its grid point nearest fL = 10 Hz, mid codes (same run set):

| crossing | fH at code 8 (kHz) | peak_minus_1k_db |
|---|---|---|
| x_ss_70c_108 | 6.46 | **0.0885** |
| x_ss_0c_108 (= ss_cold) | 6.43 | **0.0831** |
| x_ss_70c_132 | 6.63 | **0.0822** |
| x_ff_passives_wcs | 6.66 | **0.0818** |
| x_ss_0c_132 | 6.71 | 0.07499 (met by 0.00001 dB) |
| x_ff_70c_108 | 9.49 | 0.0356 |
| x_ss_passives_bcs | 9.33 | 0.0288 |
| x_ff_0c_108 | 9.77 | 0.0289 |
| x_ff_0c_132 | 10.16 | 0.0249 |

Cause: the ac bench reads the row at the mid bias code 8, before trim. There the upper cutoff is
6.4 to 6.7 kHz wherever the passives are at wcs: the rppd that sets the constant-gm bias, and the
MIM of the Miller capacitor. That is every ss crossing, whose passives follow at wcs, and
x_ff_passives_wcs. With its passives at bcs, the ss crossing x_ss_passives_bcs reads 9.3 kHz.
Where fH is that low, 1 kHz lies on the low-pass's shoulder, and the gain at 1 kHz falls below the
peak by more than 0.075 dB. This is the cause that signoff/pending already gives for
ss_cold (0.083 dB, with 0.062 to 0.065 dB at the bias words that the trim bench picks). The crossings
add three more cases with the same cause, the largest 0.0885 dB (ss, 70 C, 1.08 V). The trim bench
was not run at the crossings, so the trimmed readings there are not known.
