"""Gain word, then bias word (architecture, "Trim procedure"; design review R12, R17).

From one two-tone record: G1k = A(1 kHz)/vin1 and the ratio r = G(7.5 kHz)/G1k. With the channel's
first-order roll-off |H(f)| = A_inf / sqrt(1 + (f/fH)^2):

    fH    = sqrt((f2^2 r^2 - f1^2) / (1 - r^2))
    A_inf = G1k sqrt(1 + (f1/fH)^2)

The gain word is chosen on A_inf, which the bias word does not move, at 46.045 dB (the centre of the
1 kHz and peak readings); then the bias word for fH nearest 7.5 kHz. Each word is first predicted from
the record at the middle code with the words' known weights (A_inf proportional to 1/(C4 + n Cu),
C4/Cu = 1147.5/7; fH proportional to the bias factor 20.5 + code), then the predicted code and its
neighbour on the far side of the target are measured and the nearer one is kept.
"""
from dataclasses import dataclass, field
import math
from typing import Callable

from .fit import F1_HZ, F2_HZ, ToneFit

A_INF_TARGET_DB = 46.045
FH_TARGET_HZ = 7.5e3
C4_UNITS = 1147.5 / 7.0   # fixed C4 over the bank's unit capacitor (cells/caparray.sch)
BIAS_FIXED_UNITS = 20.5   # bias factor (20.5 + code)/27.7 (cells/bias.sch)
MID = 8


def fh_from_ratio(r: float, f1: float = F1_HZ, f2: float = F2_HZ) -> float:
    """Upper cutoff (Hz) from r = G(f2)/G(f1) of a first-order roll-off."""
    if not (f1 / f2 < r < 1.0):
        raise ValueError(f"tone ratio {r:.4f} outside ({f1 / f2:.4f}, 1): no first-order cutoff fits")
    return math.sqrt((f2 ** 2 * r ** 2 - f1 ** 2) / (1.0 - r ** 2))


def a_inf_db(fit: ToneFit, vin1: float, vin2: float) -> tuple[float, float]:
    """(A_inf in dB, fH in Hz) from a fit and the two tones' input amplitudes (V, differential)."""
    if vin1 <= 0 or vin2 <= 0:
        raise ValueError("input tone amplitudes must be positive")
    g1 = fit.amp1 / vin1
    g2 = fit.amp2 / vin2
    fh = fh_from_ratio(g2 / g1)
    return 20.0 * math.log10(g1 * math.sqrt(1.0 + (F1_HZ / fh) ** 2)), fh


@dataclass
class TrimResult:
    gcode: int
    bcode: int
    a_inf_db: float
    fh_hz: float
    records: int
    log: list = field(default_factory=list)


def _clip(c: float) -> int:
    return int(min(15, max(0, round(c))))


def trim(measure: Callable[[int, int], ToneFit], vin1: float, vin2: float,
         a_target_db: float = A_INF_TARGET_DB, fh_target: float = FH_TARGET_HZ) -> TrimResult:
    """measure(gcode, bcode) returns the fit of one record taken at those words."""
    seen: dict[tuple[int, int], tuple[float, float]] = {}
    log: list[str] = []

    def look(g: int, b: int) -> tuple[float, float]:
        if (g, b) not in seen:
            seen[(g, b)] = a_inf_db(measure(g, b), vin1, vin2)
            a, fh = seen[(g, b)]
            log.append(f"gcode {g} bcode {b}: A_inf {a:.4f} dB, fH {fh:.1f} Hz")
        return seen[(g, b)]

    # Gain word: higher code, larger k, lower gain.
    a_mid, _ = look(MID, MID)
    ratio = 10 ** ((a_mid - a_target_db) / 20.0)
    g = _clip((C4_UNITS + MID) * ratio - C4_UNITS)
    a_g, _ = look(g, MID)
    g2 = g + 1 if a_g > a_target_db else g - 1
    if 0 <= g2 <= 15:
        a_g2, _ = look(g2, MID)
        if abs(a_g2 - a_target_db) < abs(a_g - a_target_db):
            g, a_g = g2, a_g2
    # Bias word: fH proportional to the bias factor.
    _, fh_mid = look(g, MID)
    b = _clip((BIAS_FIXED_UNITS + MID) * fh_target / fh_mid - BIAS_FIXED_UNITS)
    _, fh_b = look(g, b)
    b2 = b + 1 if fh_b < fh_target else b - 1
    if 0 <= b2 <= 15:
        _, fh_b2 = look(g, b2)
        if abs(fh_b2 - fh_target) < abs(fh_b - fh_target):
            b, fh_b = b2, fh_b2
    a_final, fh_final = look(g, b)
    return TrimResult(gcode=g, bcode=b, a_inf_db=a_final, fh_hz=fh_final, records=len(seen), log=log)
