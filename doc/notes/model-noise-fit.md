# Model: input-referred noise as white + 1/f misses the channel by 24%

Run: model bench (`signoff sim signoff/neuramp.toml model --corner tt --samples 0`), extracted ota and
caparray, bias and pseudores as schematics, fL = 10 Hz, mid codes.

Seen: with the model's noise as the issue first wrote it (white and 1/f, input-referred), fitted to
the transistors' input-referred density over 30 Hz..3 kHz, the fit's worst point was 30% off and the
model's output noise over 1 Hz..10 kHz read 24% under the transistors' (vno_error_pct -24.0).

Cause: below about 250 Hz the transistors' input-referred density rises as 1/f^2, not 1/f: the
pseudo-resistors' current noise (RP's tail in band, architecture, Budgets, noise) seen through the
attenuator, 9.8 uV/rtHz at 1 Hz against 56 nV/rtHz at 1 kHz.

Fix: a third term, sn_k2/f^2 (flicker_noise with exponent 2 in model/neuramp.va), and the fit over
2 Hz..5 kHz with non-negative coefficients, each point weighted by its own density. Same run: worst
density point 1.6% off, vno_error_pct -1.1; white 41.5 nV/rtHz, 1/f corner 762 Hz, 1/f^2 corner
246 Hz.
