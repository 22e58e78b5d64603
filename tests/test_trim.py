"""Tests of the trim procedure (trim/neuramp_trim): the two-tone fit, the refusals, the cutoff and
A_inf formulas, and the word search, on synthetic records (tests/cases/, written by
tests/cases/make_cases.py) and a synthetic channel with known words."""
import math
from pathlib import Path

import numpy as np
import pytest

from trim.neuramp_trim import (RecordError, a_inf_db, fh_from_ratio, fit_two_tones,
                               read_record, trim)
from trim.neuramp_trim.fit import ToneFit
from trim.neuramp_trim.record import parse_record
from trim.neuramp_trim.search import BIAS_FIXED_UNITS, C4_UNITS

CASES = Path(__file__).resolve().parent / "cases"
VREF = 0.5


def test_fit_known_amplitudes():
    f = fit_two_tones(read_record(CASES / "good.dat"), VREF)
    assert f.amp1 == pytest.approx(0.070, rel=1e-3)
    assert f.amp2 == pytest.approx(0.0495, rel=1e-3)
    assert f.offset == pytest.approx(VREF + 3e-3, abs=1e-4)
    assert f.drift == pytest.approx(0.5, rel=1e-2)
    assert f.residual < 1e-3


def test_fit_swapped_tones_are_told_apart():
    f = fit_two_tones(read_record(CASES / "swapped.dat"), VREF)
    assert f.amp1 == pytest.approx(0.0495, rel=1e-3)
    assert f.amp2 == pytest.approx(0.070, rel=1e-3)


@pytest.mark.parametrize("name, words", [
    ("clipped.dat", "clipped"),
    ("short.dat", "short"),
    ("missing_tone.dat", "missing tone"),
])
def test_refused_records(name, words):
    with pytest.raises(RecordError, match=words):
        fit_two_tones(read_record(CASES / name), VREF)


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="not a number"):
        read_record(CASES / "garbled.dat")


@pytest.mark.parametrize("text", ["", "# only a comment\n", "1e-3 0.5 0.7\n", "2e-3 0.5\n1e-3 0.5\n"])
def test_malformed_text_fails(text):
    with pytest.raises(RecordError):
        parse_record(text)


def test_residual_over_one_percent_is_refused():
    t = np.arange(0, 4e-3, 2e-6)
    v = VREF + 0.07 * np.sin(2 * np.pi * 1e3 * t) + 0.05 * np.sin(2 * np.pi * 7.5e3 * t)
    v = v + 0.002 * np.sin(2 * np.pi * 3e3 * t)  # an unmodelled 3 kHz line: 2.8% of the smaller tone
    with pytest.raises(RecordError, match="residual"):
        fit_two_tones(parse_record("\n".join(f"{a} {b}" for a, b in zip(t, v))), VREF)


def test_fh_from_ratio_known_answer():
    r = math.sqrt((1 + (1 / 7.5) ** 2) / (1 + 1.0))
    assert fh_from_ratio(r) == pytest.approx(7500.0, rel=1e-9)
    r2 = math.sqrt((1 + (1 / 15.0) ** 2) / (1 + 0.25))
    assert fh_from_ratio(r2) == pytest.approx(15000.0, rel=1e-9)
    with pytest.raises(ValueError):
        fh_from_ratio(1.2)


def test_a_inf_known_answer_and_tone_order():
    a_inf, fh = 200.0, 7500.0
    g = lambda f: a_inf / math.sqrt(1 + (f / fh) ** 2)
    vin = 0.35e-3
    fit = ToneFit(amp1=g(1e3) * vin, amp2=g(7.5e3) * vin, offset=VREF, drift=0, residual=0)
    adb, fh_got = a_inf_db(fit, vin, vin)
    assert adb == pytest.approx(20 * math.log10(200.0), abs=1e-9)
    assert fh_got == pytest.approx(7500.0, rel=1e-9)
    swapped = ToneFit(amp1=fit.amp2, amp2=fit.amp1, offset=VREF, drift=0, residual=0)
    with pytest.raises(ValueError):
        a_inf_db(swapped, vin, vin)


class Channel:
    """A synthetic channel: A_inf(gcode) = (C1/C2) / k, k = (C4 + g Cu)/Ctot; fH proportional to the
    bias factor and to k (design review R10)."""

    def __init__(self, ratio_error_db=0.0, fh_mid=9000.0):
        self.scale = 10 ** (ratio_error_db / 20)
        self.fh_mid = fh_mid
        self.calls = []

    def a_inf(self, g):
        return 40.0 / ((C4_UNITS + g) / (6000.0 / 7.0)) * self.scale

    def fh(self, g, b):
        return self.fh_mid * (BIAS_FIXED_UNITS + b) / (BIAS_FIXED_UNITS + 8) * (C4_UNITS + g) / (C4_UNITS + 8)

    def measure(self, g, b):
        self.calls.append((g, b))
        vin = 0.35e-3
        a, fh = self.a_inf(g), self.fh(g, b)
        h = lambda f: a / math.sqrt(1 + (f / fh) ** 2)
        return ToneFit(amp1=h(1e3) * vin, amp2=h(7.5e3) * vin, offset=VREF, drift=0, residual=0)


def best_codes(ch):
    g = min(range(16), key=lambda c: abs(20 * math.log10(ch.a_inf(c)) - 46.045))
    b = min(range(16), key=lambda c: abs(ch.fh(g, c) - 7500.0))
    return g, b


@pytest.mark.parametrize("err_db, fh_mid", [(0.0, 9000.0), (0.2, 6000.0), (-0.25, 9300.0), (0.1, 7500.0)])
def test_trim_finds_the_nearest_words(err_db, fh_mid):
    ch = Channel(err_db, fh_mid)
    res = trim(ch.measure, 0.35e-3, 0.35e-3)
    assert (res.gcode, res.bcode) == best_codes(ch)
    assert res.records <= 7


def test_trim_between_two_gain_codes_takes_the_nearer():
    # Scale the channel so that the target falls 30% of a step from code 6 toward code 7, then 70%.
    for frac, want in ((0.3, 6), (0.7, 7)):
        base = Channel()
        a6, a7 = (20 * math.log10(base.a_inf(c)) for c in (6, 7))
        shift = 46.045 - (a6 + frac * (a7 - a6))
        ch = Channel(ratio_error_db=shift)
        assert trim(ch.measure, 0.35e-3, 0.35e-3).gcode == want


def test_trim_nearest_bias_word_in_both_orders():
    # fH just above and just below 7.5 kHz between two bias codes: the nearer one wins either way.
    for fh_mid in (7400.0, 7620.0):
        ch = Channel(0.0, fh_mid)
        res = trim(ch.measure, 0.35e-3, 0.35e-3)
        assert res.bcode == best_codes(ch)[1]
