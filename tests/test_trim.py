"""Tests of the trim procedure (trim/neuramp_trim and python3 -m trim): the record reader, the two-tone
fit and each of its refusals, the cutoff and A-infinity formulas, and the word search, on records
written by tests/cases/make_cases.py and on its test channel, which is built from the specification's
and the architecture's numbers (never from the constants of the code under test); and the trim bench's
own parts that need no simulator: the tester's header and the corner's VREF. Design review R6, R17,
R27, R32, R41; issue 4, case 2."""
import math
import os
from pathlib import Path
import re
import subprocess
import sys

import trim  # noqa: F401  (first: it holds BLAS to one thread before numpy loads)
import numpy as np
import pytest

from trim.neuramp_trim import (Record, RecordError, a_inf_db, fh_from_ratio, fit_two_tones,
                               parse_record, predict_bcode, predict_gcode, read_record, trim)
from trim.neuramp_trim.fit import ToneFit

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
sys.path.insert(0, str(CASES))
import make_cases as mc  # noqa: E402  (the test channel and the cases' generator)

VREF = 0.5
A_TARGET_DB = 46.045     # architecture, "Trim procedure" (R17)
FH_TARGET = 7.5e3        # specification


def fit_of(t, v):
    return fit_two_tones(Record(t=np.asarray(t), v=np.asarray(v)), VREF)


# ---- the record reader ----

def test_fit_known_amplitudes():
    f = fit_two_tones(read_record(CASES / "good.csv"), VREF)
    assert f.amp1 == pytest.approx(0.070, rel=1e-4)
    assert f.amp2 == pytest.approx(0.0495, rel=1e-4)
    assert f.f1 == pytest.approx(1e3, rel=1e-6)
    assert f.f2 == pytest.approx(7.5e3, rel=1e-6)
    assert f.offset == pytest.approx(VREF + 3e-3, abs=1e-5)
    assert f.drift == pytest.approx(0.5, rel=1e-3)
    assert f.noise_rms < 1e-5


def test_fit_swapped_tones_are_told_apart():
    f = fit_two_tones(read_record(CASES / "swapped.csv"), VREF)
    assert f.amp1 == pytest.approx(0.0495, rel=1e-4)
    assert f.amp2 == pytest.approx(0.070, rel=1e-4)


def test_whitespace_header_and_extra_column_read():
    a = read_record(CASES / "good.csv")
    b = read_record(CASES / "whitespace.csv")
    assert np.array_equal(a.t, b.t) and np.array_equal(a.v, b.v)


@pytest.mark.parametrize("name, words", [
    ("garbled.csv", "not a number"),
    ("badbyte.csv", "undecodable byte 0xb5"),
    ("no_header.csv", "no header"),
    ("gap.csv", "gap in the record"),
])
def test_unreadable_records_fail(name, words):
    with pytest.raises(RecordError, match=words):
        read_record(CASES / name)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("# only a comment\n", "empty"),
    ("time_s,out_v\n", "no samples"),
    ("time_s,out_v\n1e-3,0.5,0.7\n", "3 fields"),
    ("time_s,out_v\n2e-3,0.5\n1e-3,0.5\n", "does not increase"),
    ("time_s,out_v\n1e-3,0.5\n2e-3,inf\n", "non-finite"),
    ("time_s,volts\n1e-3,0.5\n", "OUT column"),
    ("t,out,out\n1e-3,0.5,0.5\n", "named twice"),
])
def test_malformed_text_fails(text, words):
    with pytest.raises(RecordError, match=words):
        parse_record(text)


# ---- each refusal by its own case ----

@pytest.mark.parametrize("name, words", [
    ("clipped.csv", "clipped"),
    ("short.csv", "short record"),
    ("missing_tone.csv", "missing tone"),
    ("clock_off.csv", "tester clock off"),
    ("mains.csv", "mains pickup"),
    ("harmonic.csv", r"structured line.*2 x f1"),
    ("intermod.csv", r"structured line.*1 f2 - 1 f1"),
    ("noise.csv", "noise: residual"),
])
def test_refused_records(name, words):
    with pytest.raises(RecordError, match=words):
        fit_two_tones(read_record(CASES / name), VREF)


def test_slow_sampling_refused():
    t = mc.times(fs=25e3)
    with pytest.raises(RecordError, match="sampled too slowly"):
        fit_of(*mc.tones(0.07, 0.05, t=t))


def test_clock_inside_the_limit_is_fitted():
    # 0.05% off: accepted, both frequencies found, amplitudes right (the old fixed-frequency fit
    # read the 7.5 kHz tone 1.5% low at this error over 16 ms).
    t, v = mc.tones(0.070, 0.0495, f1=1000.5, f2=7503.75)
    f = fit_of(t, v)
    assert f.f1 == pytest.approx(1000.5, abs=1e-3)
    assert f.f2 == pytest.approx(7503.75, abs=1e-3)
    assert f.amp2 == pytest.approx(0.0495, rel=1e-4)


@pytest.mark.parametrize("sign", [+1, -1])
def test_clock_off_both_ways(sign):
    t, v = mc.tones(0.070, 0.0495, f1=1e3 * (1 + sign * 0.0015), f2=7.5e3 * (1 + sign * 0.0015))
    with pytest.raises(RecordError, match=r"tester clock off.*[+-]0\.150%"):
        fit_of(t, v)


@pytest.mark.parametrize("f_line, name", [(2e3, "2 x f1"), (6.5e3, "1 f2 - 1 f1"), (250.0, "mains 250 Hz")])
def test_line_in_a_noisy_record_refused(f_line, name):
    # 1.5% of the smaller tone over the channel's 1 mVrms: refused, and named.
    t, v = read_record(CASES / "noisy.csv").t, read_record(CASES / "noisy.csv").v
    with pytest.raises(RecordError, match=f"structured line in the residual: {name} "):
        fit_of(t, v + 0.015 * 0.0495 * np.sin(2 * np.pi * f_line * t + 0.7))


def test_line_under_one_percent_accepted():
    t, v = mc.tones(0.070, 0.0495)
    f = fit_of(t, v + 0.005 * 0.0495 * np.sin(2 * np.pi * 2e3 * t))
    assert f.line_name == "2 x f1"
    assert f.line_v == pytest.approx(0.005 * 0.0495, rel=0.02)


# ---- the limits at their edges (R41) ----

@pytest.mark.parametrize("name, near", [("small_tone_1k.csv", 1000), ("small_tone_7k5.csv", 7500)])
def test_tone_under_the_floor_refused_as_missing(name, near):
    # 0.5 mV, between a tenth of the 1 mV floor and the floor, at either tone.
    with pytest.raises(RecordError, match=rf"missing tone: about .*\b0\.50\d mV near {near} Hz"):
        fit_two_tones(read_record(CASES / name), VREF)


@pytest.mark.parametrize("a1, a2", [(0.9e-3, 0.0495), (0.070, 0.9e-3)])
def test_tone_just_under_the_floor_refused(a1, a2):
    with pytest.raises(RecordError, match="missing tone"):
        fit_of(*mc.tones(a1, a2))


@pytest.mark.parametrize("a1, a2", [(1.1e-3, 0.0495), (0.070, 1.1e-3)])
def test_tone_just_over_the_floor_accepted(a1, a2):
    f = fit_of(*mc.tones(a1, a2))
    assert f.amp1 == pytest.approx(a1, rel=1e-3)
    assert f.amp2 == pytest.approx(a2, rel=1e-3)


@pytest.mark.parametrize("name, line", [("line_small_7k5.csv", r"2 x f1"), ("line_small_1k.csv", r"1 f2 - 1 f1")])
def test_line_over_one_percent_of_the_smaller_tone_refused(name, line):
    # Tones of 70 and 20 mV, each order; the line at 1.2% of the 20 mV tone is 0.34% of the 70 mV one.
    with pytest.raises(RecordError, match=rf"structured line in the residual: {line} at 0\.240 mV, "
                                          r"1\.20% of the smaller tone"):
        fit_two_tones(read_record(CASES / name), VREF)


@pytest.mark.parametrize("a1, a2, f_line, name", [(0.070, 0.020, 2e3, "2 x f1"),
                                                  (0.020, 0.070, 6.5e3, "1 f2 - 1 f1")])
def test_line_under_one_percent_of_the_smaller_tone_accepted(a1, a2, f_line, name):
    t, v = mc.tones(a1, a2)
    f = fit_of(t, v + 0.008 * 0.020 * np.sin(2 * np.pi * f_line * t + 0.4))
    assert f.line_name == name
    assert f.line_v == pytest.approx(0.008 * 0.020, rel=0.02)


def test_clock_at_the_limit_accepted():
    f = fit_two_tones(read_record(CASES / "clock_at_limit.csv"), VREF)
    assert f.f1 == pytest.approx(1001.0, abs=1e-3)
    assert f.f2 == pytest.approx(7507.5, abs=1e-3)
    assert f.amp1 == pytest.approx(0.070, rel=1e-4)
    assert f.amp2 == pytest.approx(0.0495, rel=1e-4)


def test_clock_past_the_limit_refused():
    with pytest.raises(RecordError, match=r"tester clock off: .* \+0\.101% and \+0\.101% .*\(at most 0\.1%\)"):
        fit_two_tones(read_record(CASES / "clock_past_limit.csv"), VREF)


@pytest.mark.parametrize("sign", [+1, -1])
def test_clock_limit_both_ways(sign):
    """0.100% off is accepted and 0.101% refused, the clock fast and slow: the limit is at most 0.1%,
    judged at the message's resolution (three decimals of a percent)."""
    e = sign * 0.00100
    f = fit_of(*mc.tones(0.070, 0.0495, f1=1e3 * (1 + e), f2=7.5e3 * (1 + e)))
    assert f.f1 == pytest.approx(1e3 * (1 + e), abs=1e-3)
    e = sign * 0.00101
    with pytest.raises(RecordError, match=rf"\{'+' if sign > 0 else '-'}0\.101% and "):
        fit_of(*mc.tones(0.070, 0.0495, f1=1e3 * (1 + e), f2=7.5e3 * (1 + e)))


@pytest.mark.parametrize("which", [1, 2])
def test_clock_off_at_one_tone_alone_refused(which):
    # The worst of the two tones decides, whichever it is.
    f1, f2 = (1e3 * 1.0015, 7.5e3) if which == 1 else (1e3, 7.5e3 * 1.0015)
    with pytest.raises(RecordError, match=r"tester clock off.*\+0\.150%"):
        fit_of(*mc.tones(0.070, 0.0495, f1=f1, f2=f2))


def test_clock_verdict_agrees_with_its_message():
    """Around the limit, 0.0990% to 0.1012% off in steps of 0.0001%, fast and slow, both tones or one:
    a refused record's message shows a tone over 0.1%, and an accepted record's fitted tones print
    within it (R41: a record exactly 0.1% off was refused with +0.100% against at most 0.1%)."""
    t = mc.times()
    for k in range(990, 1013):
        for sign in (+1, -1):
            for both in (True, False):
                e = sign * k * 1e-6
                f1, f2 = 1e3 * (1 + e), 7.5e3 * (1 + e if both else 1)
                try:
                    f = fit_of(*mc.tones(0.070, 0.0495, f1=f1, f2=f2, t=t))
                except RecordError as err:
                    shown = [float(x) for x in re.findall(r"([+-]\d+\.\d+)% and ([+-]\d+\.\d+)%",
                                                         str(err))[0]]
                    assert max(map(abs, shown)) > 0.1, (k, sign, both, str(err))
                    assert k >= 1005, (k, sign, both, str(err))
                else:
                    shown = [float(f"{(f.f1 / 1e3 - 1) * 100:+.3f}"), float(f"{(f.f2 / 7.5e3 - 1) * 100:+.3f}")]
                    assert max(map(abs, shown)) <= 0.1, (k, sign, both, shown)
                    assert k <= 1005, (k, sign, both, shown)


# ---- noise (R27; issue 4, case 2) ----

def test_noisy_record_at_the_channels_noise_is_accepted():
    f = fit_two_tones(read_record(CASES / "noisy.csv"), VREF)
    assert f.noise_rms == pytest.approx(1e-3, rel=0.05)
    assert f.amp1 == pytest.approx(0.070, rel=2e-3)
    assert f.amp2 == pytest.approx(0.0495, rel=2e-3)


def test_a_inf_scatter_at_16ms_under_the_budget():
    """3 sigma of A-infinity from 16 ms records with 1 mVrms at OUT stays under 0.0375 dB (R27), and
    no record of a good die is refused (40 seeds)."""
    die = mc.Channel(seed=3)
    reads = []
    for seed in range(40):
        die.seed = seed
        t, v = die.record(8, 8, mc.VIN1, mc.VIN2)
        reads.append(a_inf_db(fit_of(t, v), mc.VIN1, mc.VIN2)[0])
    sigma = float(np.std(reads, ddof=1))
    assert 0.002 < sigma and 3 * sigma < 0.0375
    assert abs(np.mean(reads) - die.a_inf_db(8)) < 0.01


# ---- mains (R32) ----

@pytest.mark.parametrize("f_mains", [50.0, 60.0])
def test_worst_phase_mains_does_not_bias_the_gain(f_mains):
    """10 and 18 mV of mains at OUT with its second harmonic at a third of it, every phase in 15 deg
    steps: accepted, its amplitude read within 10%, and G1k moved under 0.003 dB (R32: 0.031 dB for
    10 mV when only offset and drift were fitted)."""
    t, v = mc.tones(0.070, 0.0495)
    ref = fit_of(t, v).amp1
    for amp in (0.010, 0.018):
        worst = 0.0
        for ph in np.arange(0, 2 * np.pi, np.pi / 12):
            f = fit_of(t, v + amp * np.sin(2 * np.pi * f_mains * t + ph)
                       + amp / 3 * np.sin(4 * np.pi * f_mains * t + 2 * ph))
            assert f.mains_v == pytest.approx(amp, rel=0.1)
            worst = max(worst, abs(20 * math.log10(f.amp1 / ref)))
        assert worst < 0.003


@pytest.mark.parametrize("f_mains", [50.0, 60.0])
def test_mains_over_the_limit_refused_at_every_phase(f_mains):
    t, v = mc.tones(0.070, 0.0495)
    for ph in np.arange(0, 2 * np.pi, np.pi / 6):
        with pytest.raises(RecordError, match="mains pickup"):
            fit_of(t, v + 0.025 * np.sin(2 * np.pi * f_mains * t + ph))


def test_mains_with_noise_worst_phase_accepted_and_unbiased():
    die = mc.Channel(seed=5)
    t, v = die.record(8, 8, mc.VIN1, mc.VIN2)
    base = fit_of(t, v)
    for ph in np.arange(0, 2 * np.pi, np.pi / 6):
        f = fit_of(t, v + 0.010 * np.sin(2 * np.pi * 50 * t + ph) + 0.003 * np.sin(2 * np.pi * 100 * t))
        assert abs(20 * math.log10(f.amp1 / base.amp1)) < 0.003


# ---- formulas ----

def test_fh_from_ratio_known_answer():
    r = math.sqrt((1 + (1 / 7.5) ** 2) / (1 + 1.0))
    assert fh_from_ratio(r) == pytest.approx(7500.0, rel=1e-9)
    r2 = math.sqrt((1 + (1 / 15.0) ** 2) / (1 + 0.25))
    assert fh_from_ratio(r2) == pytest.approx(15000.0, rel=1e-9)
    with pytest.raises(ValueError):
        fh_from_ratio(1.2)


def test_a_inf_known_answer_unequal_drives_and_tone_order():
    a_inf, fh = 200.0, 7500.0
    g = lambda f: a_inf / math.sqrt(1 + (f / fh) ** 2)
    vin1, vin2 = 0.35e-3, 0.20e-3
    fit = ToneFit(amp1=g(1e3) * vin1, amp2=g(7.5e3) * vin2)
    adb, fh_got = a_inf_db(fit, vin1, vin2)
    assert adb == pytest.approx(20 * math.log10(200.0), abs=1e-9)
    assert fh_got == pytest.approx(7500.0, rel=1e-9)
    # The drives given the wrong way round read another die: fH off by far more than a code.
    _, fh_wrong = a_inf_db(fit, vin2, vin1)
    assert abs(fh_wrong / fh - 1) > 0.3
    swapped = ToneFit(amp1=fit.amp2 * vin1 / vin2, amp2=fit.amp1 * vin2 / vin1)
    with pytest.raises(ValueError):
        a_inf_db(swapped, vin1, vin2)


# ---- the search, on noisy records of the test channel ----

def run_trim(die, vin1=mc.VIN1, vin2=mc.VIN2):
    def measure(g, b):
        die.asked.append((g, b))
        return fit_of(*die.record(g, b, vin1, vin2))
    return trim(measure, vin1, vin2)


DIES = [
    dict(ratio_err_db=0.0, process=1.0, seed=1),
    dict(ratio_err_db=0.2, process=1.1, seed=2),
    dict(ratio_err_db=-0.3, process=0.82, seed=3),     # ss-like: slow, gain high
    dict(ratio_err_db=0.3, process=1.24, seed=4),      # ff-like
    dict(ratio_err_db=0.1, process=0.9, seed=5),
]


@pytest.mark.parametrize("die", DIES)
def test_trim_finds_the_nearest_words(die):
    ch = mc.Channel(**die)
    res = run_trim(ch)
    assert (res.gcode, res.bcode) == ch.best()
    assert res.records <= 7
    assert len(res.log) == res.records and all("residual" in line for line in res.log)


@pytest.mark.parametrize("vin1, vin2", [(0.35e-3, 0.20e-3), (0.20e-3, 0.35e-3)])
def test_trim_with_unequal_drives_both_orders(vin1, vin2):
    ch = mc.Channel(ratio_err_db=-0.15, process=1.05, seed=9)
    res = run_trim(ch, vin1, vin2)
    assert (res.gcode, res.bcode) == ch.best()


def test_trim_between_two_gain_codes_takes_the_nearer():
    # The target 30% of a step from code 6 toward code 7, then 70% (R17), on exact readings.
    base = mc.Channel(noise=0.0)
    for frac, want in ((0.3, 6), (0.7, 7)):
        a6, a7 = base.a_inf_db(6), base.a_inf_db(7)
        ch = mc.Channel(ratio_err_db=A_TARGET_DB - (a6 + frac * (a7 - a6)), noise=0.0)
        assert run_trim(ch).gcode == want


def test_trim_nearest_bias_word_in_both_orders():
    # fH just above and just below 7.5 kHz between two bias codes: the nearer one wins either way.
    for process in (0.985, 1.015, 1.03):
        ch = mc.Channel(process=process, noise=0.0)
        assert run_trim(ch).bcode == ch.best()[1]


def _one_off_cases(which):
    """Dies of the test channel on which the search's own prediction lands one code off the best,
    each way: the bank's unit or the bias step differs from the design by a die's error. Noiseless
    records: the case is the search's logic (with noise, near-ties between two codes go either way,
    inside the budget's 3 sigma)."""
    found = {}
    for scale in (0.6, 0.7, 0.8, 1.25, 1.4, 1.6):
        for err in np.arange(-0.4, 0.41, 0.05):
            kw = dict(ratio_err_db=float(err), noise=0.0)
            kw["unit_scale" if which == "g" else "ib_step_scale"] = scale
            if which == "b":
                kw["process"] = 1.0 + float(err) / 2
            ch = mc.Channel(**kw)
            g, b = ch.best()
            if which == "g":
                a_mid = 20 * math.log10(ch.h(1e3, 8, 8)[0] * math.sqrt(1 + (1e3 / ch.fh(8, 8)) ** 2))
                off = predict_gcode(a_mid) - g
            else:
                off = predict_bcode(ch.fh(g, 8)) - b
            if off in (-2, -1, 1, 2) and off not in found:
                found[off] = kw
    return found


@pytest.mark.parametrize("which", ["g", "b"])
@pytest.mark.parametrize("off", [-2, -1, 1, 2])
def test_prediction_one_code_off(which, off):
    """One code off each way (the search's neighbour step), and two off (its walk)."""
    cases = _one_off_cases(which)
    assert off in cases, f"no die found whose {which} prediction is {off:+d} code off"
    ch = mc.Channel(**cases[off])
    res = run_trim(ch)
    assert (res.gcode, res.bcode) == ch.best()


def test_tones_fitting_no_roll_off_stop_the_search():
    # The upper tone reads larger than the lower (drives given the wrong way round, or swapped
    # tones): no first-order cutoff fits, and the search stops with a ValueError.
    ch = mc.Channel(noise=0.0)
    with pytest.raises(ValueError, match="no first-order cutoff"):
        trim(lambda g, b: fit_of(*ch.record(g, b, 0.35e-3, 0.35e-3)), 0.35e-3, 0.10e-3)


def test_refused_record_stops_the_search():
    ch = mc.Channel(seed=1)

    def measure(g, b):
        t, v = ch.record(g, b)
        if (g, b) != (8, 8):
            v = np.clip(VREF + 3 * (v - VREF), VREF - 0.25, VREF + 0.25)
        return fit_of(t, v)
    with pytest.raises(RecordError, match="clipped"):
        trim(measure, mc.VIN1, mc.VIN2)


# ---- the command line ----

def cli(*args, cwd=ROOT):
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "trim", *map(str, args)], cwd=cwd, env=env,
                          capture_output=True, text=True)


def test_cli_from_recorded_files(tmp_path):
    out = tmp_path / "die_a"
    p = cli("--records", CASES / "die_a", "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", out)
    assert p.returncode == 0, p.stderr
    g, b = mc.Channel(**mc.DIE_A).best()
    codes = (out / "trim_codes.txt").read_text()
    assert f"gcode = {g}\n" in codes and f"bcode = {b}\n" in codes
    log = (out / "trim_fit.log").read_text().splitlines()
    assert sum(line.startswith("record ") for line in log) == len(list((CASES / "die_a").glob("*.csv")))


def test_cli_refused_record_writes_nothing(tmp_path):
    out = tmp_path / "refused"
    p = cli("--records", CASES / "die_refused", "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", out)
    assert p.returncode == 2
    assert "g8_b8.csv" in p.stderr and "clipped" in p.stderr and "nothing written" in p.stderr
    assert not out.exists()


def test_cli_does_not_overwrite_codes(tmp_path):
    out = tmp_path / "o"
    out.mkdir()
    (out / "trim_codes.txt").write_text("gcode = 3\nbcode = 4\n")
    p = cli("--records", CASES / "die_a", "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", out)
    assert p.returncode == 2 and "already holds" in p.stderr
    assert (out / "trim_codes.txt").read_text() == "gcode = 3\nbcode = 4\n"
    assert not (out / "trim_fit.log").exists()


def test_cli_missing_record_fails(tmp_path):
    (tmp_path / "recs").mkdir()
    p = cli("--records", tmp_path / "recs", "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", tmp_path / "o")
    assert p.returncode == 2 and "no record" in p.stderr
    assert not (tmp_path / "o").exists()


def test_cli_with_a_tester_driver(tmp_path):
    driver = tmp_path / "tester.py"
    driver.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(CASES)!r})\n"
        "import make_cases as mc\n"
        "g, b, out = int(sys.argv[1]), int(sys.argv[2]), sys.argv[3]\n"
        "mc.write(out, *mc.Channel(**mc.DIE_A).record(g, b, mc.VIN1, mc.VIN2))\n")
    out = tmp_path / "o"
    p = cli("--driver", f"{sys.executable} {driver} {{gcode}} {{bcode}} {{out}}",
            "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", out)
    assert p.returncode == 0, p.stderr
    g, b = mc.Channel(**mc.DIE_A).best()
    assert (out / "trim_codes.txt").read_text().startswith(f"gcode = {g}\nbcode = {b}\n")


def test_cli_with_the_stand_in_tester(tmp_path):
    # The datasheet's --driver example: make_cases.py standing in for the tester (test die A).
    out = tmp_path / "o"
    p = cli("--vin1", "0.35e-3", "--vin2", "0.25e-3",
            "--driver", f"{sys.executable} tests/cases/make_cases.py die_a {{gcode}} {{bcode}} {{out}}",
            "--out", out)
    assert p.returncode == 0, p.stderr
    g, b = mc.Channel(**mc.DIE_A).best()
    assert (out / "trim_codes.txt").read_text().startswith(f"gcode = {g}\nbcode = {b}\n")


def test_cli_fit_and_bad_arguments():
    p = cli("--fit", CASES / "good.csv", CASES / "noisy.csv")
    assert p.returncode == 0 and p.stdout.count("tones ") == 2
    p = cli("--fit", CASES / "good.csv", CASES / "gap.csv")
    assert p.returncode == 2 and "gap" in p.stderr
    p = cli("--records", CASES / "die_a", "--vin1", "0", "--vin2", "1e-3", "--out", "/nonexistent/x")
    assert p.returncode != 0 and "positive" in p.stderr


def _logging_driver(tmp_path):
    """A tester command that notes each call in calls.txt, then writes the record of test die A."""
    driver = tmp_path / "tester.py"
    driver.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(CASES)!r})\n"
        "import make_cases as mc\n"
        "g, b, out = int(sys.argv[1]), int(sys.argv[2]), sys.argv[3]\n"
        f"open({str(tmp_path / 'calls.txt')!r}, 'a').write(f'{{g}} {{b}}\\n')\n"
        "mc.write(out, *mc.Channel(**mc.DIE_A).record(g, b, mc.VIN1, mc.VIN2))\n")
    return f"{sys.executable} {driver} {{gcode}} {{bcode}} {{out}}"


def test_cli_logging_driver_is_called(tmp_path):
    # The driver of the tests below, once with a good --out: it is called, and the trim ends.
    p = cli("--driver", _logging_driver(tmp_path), "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", tmp_path / "o")
    assert p.returncode == 0, p.stderr
    assert len((tmp_path / "calls.txt").read_text().splitlines()) == 5


@pytest.mark.parametrize("source", ["driver", "records"])
def test_cli_out_naming_a_file_exits_2_before_any_record(tmp_path, source):
    # R41: --out naming an existing file ended in a traceback after the search.
    out = tmp_path / "codes.txt"
    out.write_text("not a folder\n")
    src = (["--driver", _logging_driver(tmp_path)] if source == "driver"
           else ["--records", CASES / "die_a"])
    for o in (out, out / "die_7"):
        p = cli(*src, "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", o)
        assert p.returncode == 2, p.stderr
        assert "is a file, not a folder" in p.stderr and "no record taken" in p.stderr
        assert "Traceback" not in p.stderr and p.stdout == ""
    assert not (tmp_path / "calls.txt").exists()
    assert out.read_text() == "not a folder\n"


@pytest.mark.parametrize("how", ["on PATH", "as a path"])
def test_cli_driver_program_missing_exits_2(tmp_path, how):
    # R41: a driver whose program does not exist ended in a traceback at the first record.
    prog = "nokit_tester" if how == "on PATH" else str(tmp_path / "nokit_tester")
    p = cli("--driver", f"{prog} --gcode {{gcode}} --bcode {{bcode}} --out {{out}}",
            "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", tmp_path / "o")
    assert p.returncode == 2, p.stderr
    assert prog in p.stderr and "no record taken" in p.stderr
    assert "Traceback" not in p.stderr and p.stdout == ""
    assert not (tmp_path / "o").exists()


@pytest.mark.parametrize("driver, words", [
    ("{x} {gcode} {bcode} {out}", "lacks|a field other"),
    ("PROG {gcode} {bcode}", "lacks {out}"),
    ("PROG {gcode} {out}", "lacks {bcode}"),
    ("PROG {gcode} {bcode} {out} {x}", "a field other"),
    ("PROG '{gcode} {bcode} {out}", "does not parse"),
])
def test_cli_driver_that_cannot_run_exits_2(tmp_path, driver, words):
    driver = driver.replace("PROG", f"{sys.executable} {tmp_path / 'tester.py'}")
    _logging_driver(tmp_path)
    p = cli("--driver", driver, "--vin1", mc.VIN1, "--vin2", mc.VIN2, "--out", tmp_path / "o")
    assert p.returncode == 2 and re.search(words, p.stderr), p.stderr
    assert "Traceback" not in p.stderr
    assert not (tmp_path / "calls.txt").exists() and not (tmp_path / "o").exists()


# ---- the trim bench's parts that need no simulator (trim/bench.py; R41) ----

# A made-up corner's header, as signoff writes it: the kit's model lines for process sf and passives
# res bcs, cap wcs, at 55 C and 1.14 V, VREF 0.62 V.
MADE_UP_HEADER = """* x_made_up
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4
.temp 55
.param vdd=1.14
.param vref=0.62
"""
# The same at the tester's 27 C and 1.2 V, written out (not made by the code under test).
MADE_UP_AT_TESTER = MADE_UP_HEADER.replace(".temp 55\n", ".temp 27\n").replace(".param vdd=1.14\n", ".param vdd=1.2\n")
MADE_UP_VREF = 0.62


@pytest.fixture
def made_up_corner(tmp_path, monkeypatch):
    import trim.bench as bench
    hdr = tmp_path / "header.spice"
    hdr.write_text(MADE_UP_HEADER)
    for k, v in dict(HEADER=hdr, DIR=tmp_path, CORNER="x_made_up", PROCESS="sf", TEMP="55",
                     VDD="1.14", VREF=str(MADE_UP_VREF), NETLIST=tmp_path / "cells.spice").items():
        monkeypatch.setenv(f"SIGNOFF_{k}", str(v))
    return bench


def test_tester_header_of_a_made_up_corner(made_up_corner):
    """27 C and 1.2 V in place of the corner's own 55 C and 1.14 V; every other line (the model lines
    of process and passives, options, VREF) kept as it was, in its order."""
    text = made_up_corner.tester_header()
    assert text == MADE_UP_AT_TESTER
    lines = text.splitlines()
    assert lines.count(".temp 27") == 1 and lines.count(".param vdd=1.2") == 1
    assert ".temp 55" not in lines and ".param vdd=1.14" not in lines


def test_corner_header_at_its_own_conditions_unchanged(made_up_corner):
    assert made_up_corner.header(55, 1.14) == MADE_UP_HEADER


@pytest.mark.parametrize("edit, words", [
    (lambda h: h.replace(".temp 55\n", ""), "one .temp line"),
    (lambda h: h + ".temp 27\n", "one .temp line"),
    (lambda h: h.replace(".param vdd=1.14\n", ""), "one vdd parameter"),
    (lambda h: h.replace(".param vdd=1.14\n", ".param vdd=1.14\n.param vdd=1.2\n"), "one vdd parameter"),
])
def test_tester_header_of_a_garbled_header_fails(made_up_corner, edit, words):
    Path(os.environ["SIGNOFF_HEADER"]).write_text(edit(MADE_UP_HEADER))
    with pytest.raises(made_up_corner.SimError, match=words):
        made_up_corner.tester_header()


def test_tester_header_without_a_header_fails(made_up_corner, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(made_up_corner.SimError, match="none.spice"):
        made_up_corner.tester_header()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(made_up_corner.SimError, match="SIGNOFF_HEADER is not set"):
        made_up_corner.tester_header()


def test_corner_vref(made_up_corner, monkeypatch):
    assert made_up_corner.corner_vref() == MADE_UP_VREF
    for bad, words in (("0.5V", "not a number"), ("nan", "not finite"), ("0", "must be positive"),
                       ("-0.5", "must be positive"), ("", "SIGNOFF_VREF is not set")):
        monkeypatch.setenv("SIGNOFF_VREF", bad)
        with pytest.raises(made_up_corner.SimError, match=words):
            made_up_corner.corner_vref()
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(made_up_corner.SimError, match="SIGNOFF_VREF is not set"):
        made_up_corner.corner_vref()


def test_op_check_keeps_the_paths_case(made_up_corner, monkeypatch, tmp_path):
    # ngspice's set lowercases its value: a project or run folder named with capitals (mktemp -d
    # gives /tmp/tmp.Lf7kq8ad30) would name no folder. setcs keeps it.
    bench = made_up_corner
    monkeypatch.setattr(bench, "ROOT", tmp_path / "Clone" / "N")
    (bench.ROOT / "benches/include").mkdir(parents=True)
    (bench.ROOT / "benches/include/op_check.ctl").write_text(
        (ROOT / "benches/include/op_check.ctl").read_text())
    run = tmp_path / "Run_X"
    lines = bench.op_check(run, "fl_Tester").splitlines()
    assert f'setcs root = "{bench.ROOT}"' in lines
    assert f'setcs oplog = "{run / "fl_Tester.log"}"' in lines
    assert f'setcs mimscript = "{run / "mim_r1.ngs"}"' in lines
    assert not [line for line in lines if re.match(r"set (root|oplog|mimscript) ", line)]


def _bench_without_simulator(bench, monkeypatch, tmp_path):
    """The trim bench's main() with its simulations replaced: the VCTRL search returns 0.35 x VDD, a
    record is test die A's (the bench's own drive, 0.35 mV each tone) around the made-up corner's VREF,
    the final AC returns fixed figures. Returns the headers each was given."""
    seen = {"ctrl": [], "record": [], "final": []}
    die = mc.Channel(**mc.DIE_A)
    vin = bench.TONE_OUT_V / bench.A_NOM
    monkeypatch.setattr(bench, "spiceinit", lambda folder: None)
    monkeypatch.setattr(bench, "mim_script", lambda folder: None)

    def find_ctrl(folder, hdr, g, b, tag):
        seen["ctrl"].append(hdr)
        return 0.35

    def record(folder, hdr, ctrl, g, b, tag):
        seen["record"].append(hdr)
        t, v = die.record(g, b, vin, vin)
        path = tmp_path / f"rec_g{g}_b{b}.csv"
        mc.write(path, t, v - mc.VREF + MADE_UP_VREF)
        return path, 1e-3, 1.2e-3

    def final_ac(folder, hdr, g, b):
        seen["final"].append(hdr)
        return dict(gain_1k_db=45.95, gain_peak_db=46.0, fh_hz=7450.0, fh_first_order_hz=7440.0,
                    fl_hz=10.0, ib_ratio=1.0, ctrl=0.35)

    for name, f in (("find_ctrl", find_ctrl), ("record", record), ("final_ac", final_ac)):
        monkeypatch.setattr(bench, name, f)
    return seen, die


def test_bench_records_at_the_tester_conditions(made_up_corner, monkeypatch, tmp_path, capsys):
    """R41: every record and the tester's VCTRL search at 27 C and 1.2 V with the made-up corner's
    model lines; the final check at the corner's own 55 C and 1.14 V; the records read around the
    corner's VREF (0.62 V: read around 0.5 V they would be clipped); the words of die A."""
    seen, die = _bench_without_simulator(made_up_corner, monkeypatch, tmp_path)
    assert made_up_corner.main() == 0, capsys.readouterr().err
    out = capsys.readouterr().out
    assert seen["ctrl"] == [MADE_UP_AT_TESTER]
    assert len(seen["record"]) >= 3 and all(h == MADE_UP_AT_TESTER for h in seen["record"])
    assert seen["final"] == [MADE_UP_HEADER]
    g, b = die.best()
    assert f"\ngcode = {g}\n" in out and f"\nbcode = {b}\n" in out


def test_bench_without_vref_fails_before_any_record(made_up_corner, monkeypatch, tmp_path, capsys):
    seen, _ = _bench_without_simulator(made_up_corner, monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_VREF")
    assert made_up_corner.main() == 1
    assert "SIGNOFF_VREF is not set" in capsys.readouterr().err
    assert seen == {"ctrl": [], "record": [], "final": []}
