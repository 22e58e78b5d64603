"""Two-tone fit of a tester's record (architecture, "Trim procedure"; design review R6, R27, R32).

OUT(t) = c0 + c1 (t - tm) + sum over mains lines m (50, 100, 60, 120 Hz) of [p_m cos + q_m sin](2 pi f_m t)
         + sum over tones i of [a_i cos(2 pi f_i t) + b_i sin(2 pi f_i t)]

with the two tone frequencies f1, f2 fitted as well (each found near its nominal by a Hann-windowed
scan, then refined by least squares on the whole model); every other coefficient by linear least
squares. A record is refused, each by its own message:
- short: under 16 ms (with 1 mVrms at OUT, 3 sigma of A-infinity is 0.028 dB at 16 ms against
  0.0375 dB left in the gain budget; 0.057 dB at 4 ms, R27), or sampled slower than four samples a
  period of the upper tone;
- clipped: OUT beyond VREF +- 0.2 V (R6);
- missing a tone: a tone's amplitude under 1 mV;
- tester clock off: a tone fitted more than 0.1% from its nominal frequency (R27: 1% off gives fH
  -24%), judged on the error as the message prints it, in percent to three decimals: +0.100% is
  accepted, +0.101% refused (so the message and the verdict never disagree at the limit);
- mains: over 20 mV of 50 or 60 Hz at OUT (R32; fitted, 10 mV at the worst phase moved G1k by
  0.031 dB when only offset and drift were);
- structured line: a line left in the residual at a harmonic of either tone, an intermodulation
  product of order up to 4, or a mains harmonic from the third up, over 1% of the smaller tone (R6)
  and over what the record's noise alone reaches there (5 sigma);
- noise: the residual's RMS over 3 mV (a good die leaves about 1 mVrms, R27).
Gaps and undecodable records are refused when the record is read (record.py).
"""
from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import welch

from .record import Record, RecordError

F1_HZ = 1e3
F2_HZ = 7.5e3
CLIP_V = 0.2            # largest |OUT - VREF| a usable record may reach (R6)
MIN_SPAN_S = 16e-3      # record length (R27)
MIN_TONE_V = 1e-3       # a tone under this amplitude at OUT is missing
MAX_CLOCK_ERR = 1e-3    # a tone fitted further than this from its nominal: tester clock off (R27)
CLOCK_DECIMALS = 3      # the clock error is printed and judged in percent to this many decimals
CLOCK_SCAN = 0.03       # each tone is looked for within +-3% of its nominal
MAINS_HZ = (50.0, 100.0, 60.0, 120.0)   # fitted (R32)
MAX_MAINS_V = 20e-3     # amplitude of the mains fundamental at OUT (R32)
MAX_NOISE_V = 3e-3      # residual RMS (R27)
MAX_LINE = 0.01         # structured line in the residual over the smaller tone's amplitude (R6)
LINE_SIGMAS = 5.0       # a line counts only this far above its noise-alone scatter


@dataclass(frozen=True)
class ToneFit:
    amp1: float                 # V at OUT, lower tone
    amp2: float                 # V at OUT, upper tone
    f1: float = F1_HZ           # Hz, fitted
    f2: float = F2_HZ           # Hz, fitted
    offset: float = 0.0         # V, level at the record's middle
    drift: float = 0.0          # V/s
    noise_rms: float = 0.0      # V, residual RMS
    mains_v: float = 0.0        # V, amplitude of the mains fundamental (50 or 60 Hz, whichever fits)
    line_v: float = 0.0         # V, largest structured line left in the residual
    line_name: str = ""         # which line that is
    line_floor: float = 0.0     # V, what noise alone reaches at that line (5 sigma)

    @property
    def residual(self) -> float:
        """Residual RMS over the smaller tone's amplitude."""
        return self.noise_rms / min(self.amp1, self.amp2)

    def summary(self) -> str:
        return (f"tones {self.amp1 * 1e3:.4f} mV at {self.f1:.3f} Hz, {self.amp2 * 1e3:.4f} mV at "
                f"{self.f2:.3f} Hz; offset {self.offset * 1e3:+.2f} mV, drift {self.drift:+.4g} V/s; "
                f"residual {self.noise_rms * 1e3:.3f} mVrms; mains {self.mains_v * 1e3:.3f} mV; largest "
                f"line {self.line_v * 1e3:.4f} mV ({self.line_name or 'none'}; noise reaches "
                f"{self.line_floor * 1e3:.4f} mV there)")


def structured_lines(f1: float, f2: float) -> list[tuple[str, float]]:
    """Lines looked for in the residual: harmonics of either tone, intermodulation products of order up
    to 4, and mains harmonics from the third up (the first two of 50 and 60 Hz are fitted)."""
    lines = [(f"{k} x f1", k * f1) for k in range(2, 8)]
    lines += [(f"{k} x f2", k * f2) for k in range(2, 5)]
    for a in range(1, 4):
        for b in range(1, 4):
            if a + b <= 4:
                lines.append((f"{a} f1 + {b} f2", a * f1 + b * f2))
                lines.append((f"{b} f2 - {a} f1" if b * f2 > a * f1 else f"{a} f1 - {b} f2",
                              abs(a * f1 - b * f2)))
    lines += [(f"mains {50 * k:g} Hz", 50.0 * k) for k in range(3, 11)]
    lines += [(f"mains {60 * k:g} Hz", 60.0 * k) for k in range(3, 9)]
    return lines


def _quad(tc: np.ndarray, f: float) -> np.ndarray:
    w = 2 * np.pi * f * tc
    return np.column_stack([np.cos(w), np.sin(w)])


def _orth(a: np.ndarray) -> np.ndarray:
    """Orthonormal basis of a's column space (rank-revealing: near-dependent columns dropped)."""
    u, s, _ = np.linalg.svd(a, full_matrices=False)
    return u[:, s > s[0] * 1e-9]


def _scan(tc: np.ndarray, y: np.ndarray, f0: float, span: float) -> tuple[float, float]:
    """(frequency, amplitude) of the largest Hann-windowed DFT line within CLOCK_SCAN of f0."""
    step = 1.0 / (8.0 * span)
    grid = np.arange(f0 * (1 - CLOCK_SCAN), f0 * (1 + CLOCK_SCAN) + step, step)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * (tc - tc[0]) / (tc[-1] - tc[0]))
    mag = np.abs(np.exp(-2j * np.pi * np.outer(grid, tc)) @ (w * y))
    k = int(np.argmax(mag))
    return float(grid[k]), float(2 * mag[k] / np.sum(w))


def fit_two_tones(rec: Record, vref: float, f1: float = F1_HZ, f2: float = F2_HZ) -> ToneFit:
    t, v = rec.t, rec.v
    span = float(t[-1] - t[0])
    if len(t) < 16 or span < MIN_SPAN_S:
        raise RecordError(f"short record: {len(t)} samples over {span * 1e3:.3f} ms, "
                          f"{MIN_SPAN_S * 1e3:g} ms needed")
    dt_max = float(np.max(np.diff(t)))
    if dt_max > 1.0 / (4.0 * max(f1, f2)):
        raise RecordError(f"record sampled too slowly: largest step {dt_max * 1e6:.1f} us")
    dev = float(np.max(np.abs(v - vref)))
    if dev > CLIP_V:
        raise RecordError(f"clipped record: OUT reaches {dev * 1e3:.1f} mV from VREF "
                          f"(at most {CLIP_V * 1e3:g} mV)")
    tm = 0.5 * (t[0] + t[-1])
    tc = t - tm
    # The slow part: offset, drift and the mains lines, as one orthonormal block.
    slow = np.column_stack([np.ones_like(tc), tc / span] + [_quad(tc, f) for f in MAINS_HZ])
    q0 = _orth(slow)
    y = v - q0 @ (q0.T @ v)

    # Each tone near its nominal, then both frequencies refined on the whole model.
    (g1, a1), (g2, a2) = _scan(tc, y, f1, span), _scan(tc, y, f2, span)
    if min(a1, a2) < MIN_TONE_V:
        raise RecordError(f"missing tone: about {a1 * 1e3:.3f} mV near {f1:g} Hz and {a2 * 1e3:.3f} mV "
                          f"near {f2:g} Hz, each needs {MIN_TONE_V * 1e3:g} mV")

    def tones(fr):
        x = np.column_stack([_quad(tc, fr[0]), _quad(tc, fr[1])])
        return x - q0 @ (q0.T @ x)

    def res(fr):
        x = tones(fr)
        c, *_ = np.linalg.lstsq(x, y, rcond=None)
        return y - x @ c

    sol = least_squares(res, x0=[g1, g2], method="lm", x_scale=[1.0, 1.0], diff_step=1e-10)
    fit1, fit2 = (float(f) for f in sol.x)
    # Each error as the message prints it; the verdict is taken on those printed figures.
    p1, p2 = (f"{e * 100:+.{CLOCK_DECIMALS}f}" for e in (fit1 / f1 - 1, fit2 / f2 - 1))
    if max(abs(float(p1)), abs(float(p2))) > MAX_CLOCK_ERR * 100:
        raise RecordError(f"tester clock off: tones fitted at {fit1:.3f} Hz and {fit2:.3f} Hz, "
                          f"{p1}% and {p2}% from {f1:g} and {f2:g} Hz "
                          f"(at most {MAX_CLOCK_ERR * 100:g}%)")
    x = tones(sol.x)
    c, *_ = np.linalg.lstsq(x, y, rcond=None)
    r = y - x @ c
    amp1, amp2 = float(np.hypot(c[0], c[1])), float(np.hypot(c[2], c[3]))
    if min(amp1, amp2) < MIN_TONE_V:
        raise RecordError(f"missing tone: amplitudes {amp1 * 1e3:.3f} and {amp2 * 1e3:.3f} mV")

    # The slow part as fitted: its straight line gives offset and drift. The mains amplitude is read
    # from it by each region's lines alone (offset, drift, f and 2f for f = 50 Hz, then 60 Hz): the one
    # that explains the slow part better gives the amplitude of its fundamental.
    raw = np.column_stack([_quad(tc, fit1), _quad(tc, fit2)])
    s = q0 @ (q0.T @ (v - raw @ c))
    line = np.column_stack([np.ones_like(tc), tc])
    lc, *_ = np.linalg.lstsq(line, s, rcond=None)
    mains_v, mains_hz, mains_res = 0.0, 0.0, math.inf
    if np.max(np.abs(s - line @ lc)) > 0:
        for fm in (50.0, 60.0):
            m = np.column_stack([line, _quad(tc, fm), _quad(tc, 2 * fm)])
            mc, *_ = np.linalg.lstsq(m, s, rcond=None)
            rr = float(np.sum((s - m @ mc) ** 2))
            if rr < mains_res:
                mains_res, mains_hz, mains_v = rr, fm, float(np.hypot(mc[2], mc[3]))
    if mains_v > MAX_MAINS_V:
        raise RecordError(f"mains pickup: {mains_v * 1e3:.2f} mV of {mains_hz:g} Hz at OUT "
                          f"(at most {MAX_MAINS_V * 1e3:g} mV)")

    noise = float(np.sqrt(np.mean(r ** 2)))
    if noise > MAX_NOISE_V:
        raise RecordError(f"noise: residual {noise * 1e3:.2f} mVrms, over {MAX_NOISE_V * 1e3:g} mVrms")

    # Structured lines left in the residual, each against the whole model's column space. A line's
    # amplitude read from noise alone scatters as a Rayleigh variable of sigma sqrt(S(f)/T), S the
    # residual's one-sided density near f (Welch, median over +-1.5 kHz, robust to the line itself);
    # a line counts only above 5 sigma (a false refusal about once in 10^4 records of a good die).
    qf = _orth(np.column_stack([q0, x]))
    dt = float(np.median(np.diff(t)))
    nyq = 0.5 / dt
    nper = max(64, len(r) // 4)
    fw, pw = welch(r, fs=1.0 / dt, nperseg=nper, window="hann", detrend=False)
    line_v, line_name, line_floor = 0.0, "", 0.0
    small = min(amp1, amp2)
    for name, fl in structured_lines(fit1, fit2):
        if not (2.0 / span < fl < 0.9 * nyq):
            continue
        cl = _quad(tc, fl)
        cp = cl - qf @ (qf.T @ cl)
        kept = np.sum(cp ** 2) / np.sum(cl ** 2)
        if kept < 0.5:
            continue  # not told apart from the fitted lines in this record: the fit takes it
        lcoef, *_ = np.linalg.lstsq(cp, r, rcond=None)
        a = float(np.hypot(lcoef[0], lcoef[1]))
        near = np.abs(fw - fl) <= max(1.5e3, 3.0 / (nper * dt))
        floor = LINE_SIGMAS * math.sqrt(float(np.median(pw[near])) / span / kept)
        if a - max(MAX_LINE * small, floor) > line_v - max(MAX_LINE * small, line_floor) or not line_name:
            line_v, line_name, line_floor = a, name, floor
    if line_v > MAX_LINE * small and line_v > line_floor:
        raise RecordError(f"structured line in the residual: {line_name} at {line_v * 1e3:.3f} mV, "
                          f"{line_v / small * 100:.2f}% of the smaller tone (at most {MAX_LINE * 100:g}%; "
                          f"the noise alone reaches {line_floor * 1e3:.3f} mV there)")
    return ToneFit(amp1=amp1, amp2=amp2, f1=fit1, f2=fit2, offset=float(lc[0]), drift=float(lc[1]),
                   noise_rms=noise, mains_v=mains_v, line_v=line_v, line_name=line_name,
                   line_floor=line_floor)
