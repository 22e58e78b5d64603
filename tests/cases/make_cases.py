"""Generator of the trim procedure's record cases in tests/cases/ (the .dat files here are its output;
rerun `python3 tests/cases/make_cases.py` to write them again). Synthetic two-tone records of OUT as
ngspice's wrdata writes them: time (s) and OUT (V), 500 kS/s.

  good.dat          70 mV at 1 kHz, 49.5 mV at 7.5 kHz, offset +3 mV, drift +0.5 V/s, VREF 0.5 V
  swapped.dat       the same amplitudes with the tones' frequencies exchanged
  clipped.dat       good.dat's tones scaled to 150 mV and 130 mV, OUT cut at VREF +- 0.25 V
  short.dat         good.dat cut to its first 1 ms
  missing_tone.dat  the 1 kHz tone alone
  garbled.dat       good.dat with one line not a number
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FS = 500e3
VREF = 0.5


def tones(a1, a2, f1=1e3, f2=7.5e3, span=4e-3, t0=2e-3, offset=3e-3, drift=0.5):
    t = t0 + np.arange(int(round(span * FS)) + 1) / FS
    v = (VREF + offset + drift * (t - t.mean())
         + a1 * np.sin(2 * np.pi * f1 * t + 0.3) + a2 * np.sin(2 * np.pi * f2 * t + 1.1))
    return t, v


def write(name, t, v, bad_line=None):
    lines = [f" {a:.9e}  {b:.9e}" for a, b in zip(t, v)]
    if bad_line is not None:
        lines[bad_line] = " 2.1e-03  nan?"
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    write("good.dat", *tones(0.070, 0.0495))
    write("swapped.dat", *tones(0.070, 0.0495, f1=7.5e3, f2=1e3))
    t, v = tones(0.150, 0.130)
    write("clipped.dat", t, np.clip(v, VREF - 0.25, VREF + 0.25))
    t, v = tones(0.070, 0.0495)
    keep = t < t[0] + 1e-3
    write("short.dat", t[keep], v[keep])
    write("missing_tone.dat", *tones(0.070, 0.0))
    write("garbled.dat", *tones(0.070, 0.0495), bad_line=50)


if __name__ == "__main__":
    main()
