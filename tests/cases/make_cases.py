"""Generator of the trim procedure's test inputs in tests/cases/ (every .csv here and under die_*/ is its
output; rerun `python3 tests/cases/make_cases.py` to write them again), and the synthetic test channel
that tests/test_trim.py uses. `python3 tests/cases/make_cases.py die_a GCODE BCODE OUT` stands in for
a tester: it writes test die A's record at those words to OUT (the datasheet's --driver example).

The test channel is built from the specification's and the architecture's numbers, never from the
constants of the code under test (trim/neuramp_trim):
- A-infinity over the gain word: 46.41 dB at code 0 to 45.65 dB at code 15, the gain falling as
  1/(1 + n u) with the bank's unit u set by those two ends (architecture, R17); a die's capacitor ratio
  error moves the whole word.
- fH: 7.5 kHz at the middle of both words for a nominal die (specification), proportional to the bias
  current, which runs from 0.74x at code 0 to 1.30x at code 15 in equal steps (architecture, Budgets,
  bias trim), and to the attenuator k (R10: fH follows the gain word too); a die's process moves it.
- Response: first-order low-pass at fH times a first-order high-pass at fL = 10 Hz (VCTRL set for it).
- Noise at OUT: 1 mVrms (design review R27; issue 4, case 2), white noise shaped by the low-pass at fH,
  from a seeded generator.
- Records: 16 ms from 2 ms after the tones start, 100 kS/s, OUT around VREF = 0.5 V with an offset and a
  drift, as the tester's CSV (header time_s,out_v).

Files written:
  good.csv              70 mV at 1 kHz, 49.5 mV at 7.5 kHz, offset +3 mV, drift +0.5 V/s, no noise
  swapped.csv           the same amplitudes with the tones' frequencies exchanged
  noisy.csv             good.csv with 1 mVrms of noise (seed 11)
  whitespace.csv        good.csv with a whitespace-separated header and rows, and a third column
  clipped.csv           tones of 150 mV and 130 mV, OUT cut at VREF +- 0.25 V
  short.csv             good.csv cut to its first 4 ms (the old bench's length)
  missing_tone.csv      the 1 kHz tone alone
  clock_off.csv         good.csv with both tones 0.2% high (a tester clock 0.2% off)
  mains.csv             good.csv with 30 mV of 50 Hz and 10 mV of 100 Hz
  harmonic.csv          good.csv with its 2 kHz harmonic at 1.5% of the smaller tone
  intermod.csv          good.csv with an intermodulation line at 6.5 kHz, 1.5% of the smaller tone
  noise.csv             good.csv with 4 mVrms of noise
  small_tone_1k.csv     0.5 mV at 1 kHz (under the 1 mV floor, over a tenth of it), 49.5 mV at 7.5 kHz
  small_tone_7k5.csv    70 mV at 1 kHz, 0.5 mV at 7.5 kHz
  line_small_7k5.csv    70 mV at 1 kHz, 20 mV at 7.5 kHz, the 2 kHz harmonic at 1.2% of the smaller
                        tone (0.24 mV, 0.34% of the larger)
  line_small_1k.csv     20 mV at 1 kHz, 70 mV at 7.5 kHz, the 6.5 kHz intermodulation line at 1.2% of
                        the smaller tone
  clock_at_limit.csv    good.csv with both tones 0.100% high (1001 Hz, 7507.5 Hz): accepted
  clock_past_limit.csv  good.csv with both tones 0.101% high (1001.01 Hz, 7507.575 Hz): refused
  gap.csv               good.csv with 0.1 ms of samples missing at 10 ms
  garbled.csv           good.csv with one field not a number
  badbyte.csv           good.csv with one byte that is not ASCII
  no_header.csv         good.csv without its header
  die_a/                the records the search asks of test die A (ratio error +0.2 dB, process 1.1x
                        fast, vin1 0.35 mV, vin2 0.25 mV, 1 mVrms of noise), g{gcode}_b{bcode}.csv
  die_refused/          the record at the middle words of die A, clipped (drive 3x too large): the
                        search's first record, so the only one there
"""
import math
from pathlib import Path
import sys
import zlib

import numpy as np

HERE = Path(__file__).resolve().parent
FS = 100e3
VREF = 0.5
T0, SPAN = 2e-3, 16e-3
A_CODE0_DB, A_CODE15_DB = 46.41, 45.65     # architecture, R17: the gain word's range
IB_CODE0, IB_CODE15 = 0.74, 1.30           # architecture, Budgets: the bias word's range
FH_NOM = 7.5e3                             # specification
FL = 10.0                                  # VCTRL set for fL = 10 Hz
NOISE_OUT = 1e-3                           # V rms at OUT, a good die (R27)
A_TARGET_DB = 46.045                       # architecture: A-infinity centred (R17)


def times(span=SPAN, fs=FS, t0=T0):
    return t0 + np.arange(int(round(span * fs)) + 1) / fs


def shaped_noise(n, rms, fc, fs, seed):
    """Seeded white noise through a first-order low-pass at fc, scaled to rms."""
    w = np.random.default_rng(seed).standard_normal(n)
    f = np.fft.rfftfreq(n, 1 / fs)
    x = np.fft.irfft(np.fft.rfft(w) / np.sqrt(1 + (f / fc) ** 2), n)
    return x * rms / x.std()


def tones(a1, a2, f1=1e3, f2=7.5e3, t=None, offset=3e-3, drift=0.5, p1=0.3, p2=1.1):
    t = times() if t is None else t
    v = (VREF + offset + drift * (t - t.mean())
         + a1 * np.sin(2 * np.pi * f1 * t + p1) + a2 * np.sin(2 * np.pi * f2 * t + p2))
    return t, v


class Channel:
    """A die of the test channel: gain ratio error (dB), process factor on fH, bank unit error."""

    def __init__(self, ratio_err_db=0.0, process=1.0, unit_scale=1.0, ib_step_scale=1.0,
                 noise=NOISE_OUT, seed=1):
        u = (10 ** ((A_CODE0_DB - A_CODE15_DB) / 20) - 1) / 15       # bank unit over the fixed part
        self.u = u * unit_scale
        self.a0 = 10 ** ((A_CODE0_DB + ratio_err_db) / 20)
        self.ib_step = (IB_CODE15 - IB_CODE0) / 15 * ib_step_scale
        self.process = process
        self.noise = noise
        self.seed = seed
        self.asked = []

    def a_inf(self, g):
        return self.a0 / (1 + g * self.u)

    def a_inf_db(self, g):
        return 20 * math.log10(self.a_inf(g))

    def ib(self, b):
        return IB_CODE0 + b * self.ib_step

    def fh(self, g, b):
        return FH_NOM * self.process * self.ib(b) / self.ib(8) * (1 + g * self.u) / (1 + 8 * self.u)

    def h(self, f, g, b):
        """|H| and phase (rad) at f."""
        s = 1j * f
        hc = self.a_inf(g) * (s / FL) / (1 + s / FL) / (1 + s / self.fh(g, b))
        return abs(hc), float(np.angle(hc))

    def best(self):
        """The words nearest the targets, from the die's own truth."""
        g = min(range(16), key=lambda c: abs(self.a_inf_db(c) - A_TARGET_DB))
        b = min(range(16), key=lambda c: abs(self.fh(g, c) - FH_NOM))
        return g, b

    def record(self, g, b, vin1=0.35e-3, vin2=0.25e-3, t=None):
        """(t, v) of a record at words g, b, with its seeded noise (seed from the die's and the words)."""
        t = times() if t is None else t
        h1, p1 = self.h(1e3, g, b)
        h2, p2 = self.h(7.5e3, g, b)
        _, v = tones(h1 * vin1, h2 * vin2, t=t, p1=0.3 + p1, p2=1.1 + p2)
        if self.noise > 0:
            fs = 1 / float(np.median(np.diff(t)))
            v = v + shaped_noise(len(t), self.noise, self.fh(g, b), fs,
                                 zlib.crc32(f"{self.seed} {g} {b}".encode()))
        return t, v


DIE_A = dict(ratio_err_db=0.2, process=1.1, seed=7)
VIN1, VIN2 = 0.35e-3, 0.25e-3


def write(path, t, v, digits=6, sep=",", extra=False):
    head = "time_s out_v temp_c" if sep == " " else "time_s,out_v"
    rows = [(f"{a:.{digits}e}{sep}{b:.{digits}e}" + (f"{sep}27" if extra else "")) for a, b in zip(t, v)]
    text = f"# written by tests/cases/make_cases.py\n{head}\n" + "\n".join(rows) + "\n"
    Path(path).write_text(text)
    return text


def main():
    good = tones(0.070, 0.0495)
    write(HERE / "good.csv", *good)
    write(HERE / "swapped.csv", *tones(0.070, 0.0495, f1=7.5e3, f2=1e3))
    t, v = good
    write(HERE / "noisy.csv", t, v + shaped_noise(len(t), 1e-3, 7.5e3, FS, 11))
    write(HERE / "whitespace.csv", t, v, sep=" ", extra=True)
    t, v = tones(0.150, 0.130)
    write(HERE / "clipped.csv", t, np.clip(v, VREF - 0.25, VREF + 0.25))
    t, v = tones(0.070, 0.0495, t=times(span=4e-3))
    write(HERE / "short.csv", t, v)
    write(HERE / "missing_tone.csv", *tones(0.070, 0.0))
    write(HERE / "clock_off.csv", *tones(0.070, 0.0495, f1=1002.0, f2=7515.0))
    t, v = good
    write(HERE / "mains.csv", t, v + 0.03 * np.sin(2 * np.pi * 50 * t + 0.4) + 0.01 * np.sin(2 * np.pi * 100 * t))
    write(HERE / "harmonic.csv", t, v + 0.015 * 0.0495 * np.sin(2 * np.pi * 2e3 * t + 0.2))
    write(HERE / "intermod.csv", t, v + 0.015 * 0.0495 * np.sin(2 * np.pi * 6.5e3 * t + 0.9))
    write(HERE / "noise.csv", t, v + shaped_noise(len(t), 4e-3, 7.5e3, FS, 12))
    write(HERE / "small_tone_1k.csv", *tones(0.5e-3, 0.0495))
    write(HERE / "small_tone_7k5.csv", *tones(0.070, 0.5e-3))
    t2, v2 = tones(0.070, 0.020)
    write(HERE / "line_small_7k5.csv", t2, v2 + 0.012 * 0.020 * np.sin(2 * np.pi * 2e3 * t2 + 0.2))
    t2, v2 = tones(0.020, 0.070)
    write(HERE / "line_small_1k.csv", t2, v2 + 0.012 * 0.020 * np.sin(2 * np.pi * 6.5e3 * t2 + 0.9))
    write(HERE / "clock_at_limit.csv", *tones(0.070, 0.0495, f1=1e3 * 1.001, f2=7.5e3 * 1.001))
    write(HERE / "clock_past_limit.csv", *tones(0.070, 0.0495, f1=1e3 * 1.00101, f2=7.5e3 * 1.00101))
    keep = (t < 10e-3) | (t >= 10.1e-3)
    write(HERE / "gap.csv", t[keep], v[keep])
    text = write(HERE / "garbled.csv", t, v)
    lines = text.splitlines()
    lines[60] = lines[60].split(",")[0] + ",0.5O3"
    (HERE / "garbled.csv").write_text("\n".join(lines) + "\n")
    text = write(HERE / "badbyte.csv", t, v).encode("ascii")
    k = text.index(b"\n", 2000) + 3
    (HERE / "badbyte.csv").write_bytes(text[:k] + b"\xb5" + text[k + 1:])
    text = write(HERE / "no_header.csv", t, v)
    (HERE / "no_header.csv").write_text("\n".join(l for l in text.splitlines() if l != "time_s,out_v") + "\n")

    # Die A: the records its search asks for, found by running the procedure on the test channel.
    sys.path.insert(0, str(HERE.parent.parent))
    from trim.neuramp_trim import parse_record, fit_two_tones, trim
    die = Channel(**DIE_A)
    for sub in ("die_a", "die_refused"):
        (HERE / sub).mkdir(exist_ok=True)
        for old in (HERE / sub).glob("*.csv"):
            old.unlink()

    def measure(g, b):
        t, v = die.record(g, b, VIN1, VIN2)
        text = write(HERE / "die_a" / f"g{g}_b{b}.csv", t, v)
        if (g, b) == (8, 8):
            # the tester's drive three times too large: OUT clips at VREF +- 0.25 V
            write(HERE / "die_refused" / f"g{g}_b{b}.csv", t, np.clip(VREF + 3 * (v - VREF), VREF - 0.25, VREF + 0.25))
        return fit_two_tones(parse_record(text), VREF)

    res = trim(measure, VIN1, VIN2)
    print(f"die A: gcode {res.gcode} bcode {res.bcode} in {res.records} records; best {die.best()}")


def stand_in_tester(argv):
    """die_a GCODE BCODE OUT: test die A's record at those words (its drives VIN1, VIN2) to OUT."""
    if len(argv) != 4 or argv[0] != "die_a":
        sys.exit("usage: make_cases.py [die_a GCODE BCODE OUT]")
    g, b = int(argv[1]), int(argv[2])
    if not (0 <= g <= 15 and 0 <= b <= 15):
        sys.exit(f"words out of range: gcode {g}, bcode {b}")
    write(argv[3], *Channel(**DIE_A).record(g, b, VIN1, VIN2))


if __name__ == "__main__":
    if len(sys.argv) > 1:
        stand_in_tester(sys.argv[1:])
    else:
        main()
