"""Two-tone fit at known frequencies (architecture, "Trim procedure"; design review R6).

OUT(t) = c0 + c1 (t - tm) + sum over tones i of [a_i cos(2 pi f_i t) + b_i sin(2 pi f_i t)]

solved by linear least squares: an offset and a drift term beside each tone's two quadratures. A record
is refused when it is clipped (OUT beyond VREF +- 0.2 V), short (under 2 ms, or sampled slower than
four samples a period of the upper tone), missing a tone (amplitude under 1 mV), or when the fit's
RMS residual exceeds 1% of the smaller tone's amplitude.
"""
from dataclasses import dataclass

import numpy as np

from .record import Record, RecordError

F1_HZ = 1e3
F2_HZ = 7.5e3
CLIP_V = 0.2          # largest |OUT - VREF| a usable record may reach
MIN_SPAN_S = 2e-3     # two periods of the lower tone
MIN_TONE_V = 1e-3     # a tone under this amplitude at OUT is missing
MAX_RESIDUAL = 0.01   # fit residual over the smaller tone's amplitude


@dataclass(frozen=True)
class ToneFit:
    amp1: float      # V at OUT, 1 kHz tone
    amp2: float      # V at OUT, 7.5 kHz tone
    offset: float    # V, mean level at the record's middle
    drift: float     # V/s
    residual: float  # RMS residual over the smaller tone's amplitude


def fit_two_tones(rec: Record, vref: float, f1: float = F1_HZ, f2: float = F2_HZ) -> ToneFit:
    t, v = rec.t, rec.v
    span = t[-1] - t[0]
    if len(t) < 16 or span < MIN_SPAN_S:
        raise RecordError(f"short record: {len(t)} samples over {span * 1e3:.3f} ms")
    dt_max = float(np.max(np.diff(t)))
    if dt_max > 1.0 / (4.0 * max(f1, f2)):
        raise RecordError(f"record sampled too slowly: largest step {dt_max * 1e6:.1f} us")
    dev = float(np.max(np.abs(v - vref)))
    if dev > CLIP_V:
        raise RecordError(f"clipped record: OUT reaches {dev * 1e3:.1f} mV from VREF")
    tm = 0.5 * (t[0] + t[-1])
    w1, w2 = 2 * np.pi * f1, 2 * np.pi * f2
    basis = np.column_stack([np.ones_like(t), t - tm,
                             np.cos(w1 * t), np.sin(w1 * t),
                             np.cos(w2 * t), np.sin(w2 * t)])
    coef, *_ = np.linalg.lstsq(basis, v, rcond=None)
    amp1 = float(np.hypot(coef[2], coef[3]))
    amp2 = float(np.hypot(coef[4], coef[5]))
    if min(amp1, amp2) < MIN_TONE_V:
        raise RecordError(f"missing tone: amplitudes {amp1 * 1e3:.3f} and {amp2 * 1e3:.3f} mV")
    res = v - basis @ coef
    rel = float(np.sqrt(np.mean(res ** 2)) / min(amp1, amp2))
    if rel > MAX_RESIDUAL:
        raise RecordError(f"fit residual {rel * 100:.2f}% of a tone, over {MAX_RESIDUAL * 100:.0f}%")
    return ToneFit(amp1=amp1, amp2=amp2, offset=float(coef[0]), drift=float(coef[1]), residual=rel)
