"""Gain word, then bias word (architecture, "Trim procedure"; design review R12, R17).

From one two-tone record: G1k = A(1 kHz)/vin1 and the ratio r = G(7.5 kHz)/G1k. With the channel's
first-order roll-off |H(f)| = A_inf / sqrt(1 + (f/fH)^2):

    fH    = sqrt((f2^2 r^2 - f1^2) / (1 - r^2))
    A_inf = G1k sqrt(1 + (f1/fH)^2)

The gain word is chosen on A_inf, which the bias word does not move, at 46.045 dB (the centre of the
1 kHz and peak readings); then the bias word for fH nearest 7.5 kHz. Each word is first predicted from
the record at the middle code with the words' known weights (A_inf proportional to 1/(C4 + n Cu),
C4/Cu = 1147.5/7; fH proportional to the bias factor 20.5 + code), then the predicted code and its
neighbour on the far side of the target are measured, and the search walks on while each next code
reads nearer the target (so a prediction some codes off still ends on the nearest code); the nearest
reading is kept.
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
    """(A_inf in dB, fH in Hz) from a fit (at its fitted tone frequencies) and the two tones' input
    amplitudes (V, differential)."""
    if vin1 <= 0 or vin2 <= 0:
        raise ValueError("input tone amplitudes must be positive")
    g1 = fit.amp1 / vin1
    g2 = fit.amp2 / vin2
    fh = fh_from_ratio(g2 / g1, fit.f1, fit.f2)
    return 20.0 * math.log10(g1 * math.sqrt(1.0 + (fit.f1 / fh) ** 2)), fh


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


def predict_gcode(a_mid_db: float, a_target_db: float = A_INF_TARGET_DB) -> int:
    """Gain word predicted from A_inf read at the middle code (A_inf proportional to 1/(C4 + n Cu))."""
    return _clip((C4_UNITS + MID) * 10 ** ((a_mid_db - a_target_db) / 20.0) - C4_UNITS)


def predict_bcode(fh_mid: float, fh_target: float = FH_TARGET_HZ) -> int:
    """Bias word predicted from fH read at the middle bias code (fH proportional to 20.5 + code)."""
    return _clip((BIAS_FIXED_UNITS + MID) * fh_target / fh_mid - BIAS_FIXED_UNITS)


MAX_WALK = 4   # codes walked past the predicted one's neighbour, at most


def _nearest(read: Callable[[int], float], start: int, target: float, falls: bool) -> int:
    """The code whose reading is nearest the target, from a predicted start: the start, then its
    neighbour on the far side of the target, then on while each next code comes nearer (at most
    MAX_WALK more). falls: the reading falls as the code rises."""
    best, r_best = start, read(start)
    step = 1 if (r_best > target) == falls else -1
    for _ in range(MAX_WALK + 1):
        c = best + step
        if not 0 <= c <= 15:
            break
        r = read(c)
        if abs(r - target) < abs(r_best - target):
            best, r_best = c, r
        else:
            break
    return best


def trim(measure: Callable[[int, int], ToneFit], vin1: float, vin2: float,
         a_target_db: float = A_INF_TARGET_DB, fh_target: float = FH_TARGET_HZ) -> TrimResult:
    """measure(gcode, bcode) returns the fit of one record taken at those words; vin1 and vin2 are the
    two tones' differential input amplitudes (V), which need not be equal."""
    seen: dict[tuple[int, int], tuple[float, float]] = {}
    log: list[str] = []

    def look(g: int, b: int) -> tuple[float, float]:
        if (g, b) not in seen:
            fit = measure(g, b)
            seen[(g, b)] = a_inf_db(fit, vin1, vin2)
            a, fh = seen[(g, b)]
            log.append(f"record {len(seen)}: gcode {g} bcode {b}: A_inf {a:.4f} dB, fH {fh:.1f} Hz; "
                       + fit.summary())
        return seen[(g, b)]

    # Gain word on A_inf (the bias word does not move it): higher code, larger k, lower gain.
    a_mid, _ = look(MID, MID)
    g = _nearest(lambda c: look(c, MID)[0], predict_gcode(a_mid, a_target_db), a_target_db, falls=True)
    # Bias word: fH rises with the code.
    _, fh_mid = look(g, MID)
    b = _nearest(lambda c: look(g, c)[1], predict_bcode(fh_mid, fh_target), fh_target, falls=False)
    a_final, fh_final = look(g, b)
    return TrimResult(gcode=g, bcode=b, a_inf_db=a_final, fh_hz=fh_final, records=len(seen), log=log)
