"""trim-yield: the production trim procedure (trim/neuramp_trim) on model dies, outside CI.

`make trim-yield` runs the model bench (model/bench.py) at tt, and at ss_cold and ff_hot both at the
tester's 27 C and 1.2 V and at the corner's own supply and temperature; this script reads the model
parameters each run fitted (the "model: parameters" line of its command.log) and builds N_DIES dies:

- process: p uniform over -1..1; each parameter interpolated between ss (p = -1), tt (0) and ff (+1),
  in log for the positive ones; at the tester's conditions for the trim, and at the corner's own
  (the drift from tester to own interpolated the same way) for the figures after trim;
- mismatch: the 1 kHz gain moved by a normal draw of sigma GAIN_SIGMA_DB (the ac bench's gain_sigma
  row, 30 samples at tt); fH's mismatch is not drawn (no run measures it);
- noise: each record gets seeded Gaussian noise at OUT (its die's own seed), low-passed at the die's
  fH (first order), since the model's noise is silent in transient; at each level of NOISE_VRMS
  (V, a comma list; 1e-3 is design review R29's 1 mVrms at OUT, 0 shows the procedure without it).

Each die is trimmed by trim.neuramp_trim.trim with measure(gcode, bcode) = a two-tone record of
the model in ngspice (the trim bench's tones: 1 kHz and 7.5 kHz, 70 mV each at OUT, T_RECORD_S after
T_SETTLE_S), with its noise, as a Record fitted by fit_two_tones. The trimmed codes are then held and the
model's AC at the die's own conditions gives gain_1k_db, gain_peak_db and fh_hz, judged against the
rows gain_1k and gain_peak (45.85..46.15 dB) and f_upper (6750..8250 Hz). Writes doc/trim-yield.md.
Public names of trim.neuramp_trim used: trim, fit_two_tones, Record, RecordError (the same on this
branch and in the rewrite under way; the record's file format is not used, since it changes).
"""
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from trim.neuramp_trim import Record, RecordError, fit_two_tones, trim

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/neuramp.osdi"
RUNS = {c: ROOT / f"build/signoff/model_{c}/spec/model" for c in
        ("tt", "ss_tester", "ss_own", "ff_tester", "ff_own")}
N_DIES = int(os.environ.get("N_DIES", "100"))
SEED = int(os.environ.get("SEED", "1"))
NOISE_LEVELS = [float(x) for x in os.environ.get("NOISE_VRMS", "1e-3,0").split(",")]
GAIN_SIGMA_DB = 0.0082          # ac bench, gain_sigma row, tt, 30 samples
VDD, VREF = 1.2, 0.5
TONE_OUT_V, A_NOM = 0.07, 200.0  # as the trim bench (trim/bench.py)
T_SETTLE_S, T_RECORD_S = 2e-3, 16e-3
ROWS = {"gain_1k_db": (45.85, 46.15), "gain_peak_db": (45.85, 46.15), "fh_hz": (6750, 8250)}
LOG_PARAMS = ("a_mid", "fh_mid", "fl_ref", "sn_white", "sn_kf", "sn_k2", "idd_mid")


def params(run: str) -> dict:
    logs = list(RUNS[run].glob("*/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"trim-yield: expected one model bench run under {RUNS[run]}, found {len(logs)}")
    m = re.search(r"model: parameters (.*)", logs[0].read_text())
    if not m:
        raise SystemExit(f"trim-yield: no parameters in {logs[0]}")
    return {k: float(v) for k, v in (kv.split("=") for kv in m.group(1).split())}


def mix(a: dict, b: dict, w: float) -> dict:
    """a moved towards b by w (0..1), in log for the positive parameters."""
    return {k: a[k] * (b[k] / a[k]) ** w if k in LOG_PARAMS and a[k] > 0 and b[k] > 0
            else a[k] + (b[k] - a[k]) * w for k in a}


def ngspice(folder: Path, name: str, p: dict, g: int, b: int, sources: str, body: list) -> str:
    text = "\n".join([
        f"* trim-yield: model die, written by model/trim_yield.py", f".param vdd={VDD} vref={VREF}",
        ".model nrm neuramp_va " + " ".join(f"{k}={v:.8g}" for k, v in p.items()),
        "VDD vdd 0 dc {vdd}", "VREF vref 0 dc {vref}", f"VCTRL vctrl 0 dc {p['vctrl_ref']:.6g}", "VFS fs 0 dc 0",
        *[f"VGT{i} gt{i} 0 dc {VDD * (g >> i & 1)}" for i in range(4)],
        *[f"VBT{i} bt{i} 0 dc {VDD * (b >> i & 1)}" for i in range(4)],
        sources, "RSP sp inp 25k", "RSN sn inn 25k", "CL out 0 2p",
        "N1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out nrm",
        ".control", *body, ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"(?im)^\s*error\b|fatal|timestep too small", out):
        raise RuntimeError(f"ngspice failed on {name}: {out[-400:]}")
    return out


def record(folder, p, g, b, rng, noise_vrms):
    a = TONE_OUT_V / A_NOM
    src = (f"VSP sp1 0 dc {{vref}} sin({{vref}} {a / 2:.6e} 1k)\nVSP2 sp sp1 dc 0 sin(0 {a / 2:.6e} 7.5k)\n"
           f"VSN sn1 0 dc {{vref}} sin({{vref}} {-a / 2:.6e} 1k)\nVSN2 sn sn1 dc 0 sin(0 {-a / 2:.6e} 7.5k)")
    ngspice(folder, "rec", p, g, b, src, [f"tran 1u {T_SETTLE_S + T_RECORD_S:g} {T_SETTLE_S:g} 1u",
                                          "linearize v(out)", "wrdata rec.dat v(out)"])
    t, v = np.loadtxt(folder / "rec.dat", unpack=True)
    # Seeded noise at OUT, first-order low-pass at the die's fH, scaled to NOISE_VRMS.
    w = rng.standard_normal(len(t))
    alpha = 1 - math.exp(-2 * math.pi * p["fh_mid"] * (t[1] - t[0]))
    n = np.empty_like(w)
    acc = 0.0
    for i, x in enumerate(w):
        acc += alpha * (x - acc)
        n[i] = acc
    n *= noise_vrms / max(np.std(n), 1e-30)
    return fit_two_tones(Record(t=t, v=v + n), VREF)


def final(folder, p, g, b) -> dict:
    out = ngspice(folder, "final", p, g, b, "VSP sp 0 dc {vref} ac 0.5\nVSN sn 0 dc {vref} ac 0.5 180",
                  ["ac dec 100 1 100k", "meas ac gain_1k_db find vdb(out) at=1e3",
                   "meas ac gain_peak_db max vdb(out)", "let lvl = gain_peak_db - 3",
                   "meas ac fh_hz when vdb(out)=$&lvl fall=last"])
    return {k: float(re.search(rf"(?m)^{k}\s*=\s*(\S+)", out).group(1)) for k in ROWS}


def main() -> int:
    if not OSDI.exists():
        raise SystemExit(f"trim-yield: {OSDI} is missing: make model")
    pr = {c: params(c) for c in RUNS}
    sections = [run_dies(pr, nv) for nv in NOISE_LEVELS]
    write_doc(pr, sections)
    return 0


def run_dies(pr: dict, noise_vrms: float):
    """The same N_DIES dies (SEED) at one noise level; each die's noise from its own seed."""
    rng = np.random.default_rng(SEED)
    rows, fails = [], []
    with tempfile.TemporaryDirectory() as tmp:
        folder = Path(tmp)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
        for die in range(N_DIES):
            pos = rng.uniform(-1, 1)
            side = "ss" if pos < 0 else "ff"
            tester = mix(pr["tt"], pr[f"{side}_tester"], abs(pos))
            drift = {k: pr[f"{side}_own"][k] / pr[f"{side}_tester"][k] for k in ("a_mid", "fh_mid")}
            tester["a_mid"] *= 10 ** (rng.normal(0, GAIN_SIGMA_DB) / 20)
            own = dict(tester)
            for k, d in drift.items():
                own[k] = tester[k] * d ** abs(pos)
            vin = TONE_OUT_V / A_NOM
            nrng = np.random.default_rng([SEED, die])
            try:
                res = trim(lambda g, b: record(folder, tester, g, b, nrng, noise_vrms), vin, vin)
                figs = final(folder, own, res.gcode, res.bcode)
            except (RecordError, ValueError) as e:
                fails.append((die, pos, f"refused or failed: {e}"))
                continue
            ok = all(lo <= figs[k] <= hi for k, (lo, hi) in ROWS.items())
            rows.append((die, pos, res.gcode, res.bcode, res.records, figs, ok))
            if not ok:
                fails.append((die, pos, "outside a row: " + ", ".join(
                    f"{k} {figs[k]:.4g}" for k, (lo, hi) in ROWS.items() if not lo <= figs[k] <= hi)))
            print(f"trim-yield: noise {noise_vrms * 1e3:g} mVrms, die {die} p {pos:+.2f}: " + (f"gcode {res.gcode} bcode {res.bcode}, " +
                  ", ".join(f"{k} {v:.4g}" for k, v in figs.items()) + (" met" if ok else " MISSED")))
    good = sum(r[-1] for r in rows)
    print(f"trim-yield: noise {noise_vrms * 1e3:g} mVrms: {good} of {N_DIES} dies trimmed within the "
          f"rows ({100 * good / N_DIES:.1f}%), {N_DIES - len(rows)} refused or failed")
    return noise_vrms, rows, fails, good


def write_doc(pr, sections):
    levels = ",".join(f"{nv:g}" for nv, *_ in sections)
    cmd = f"make trim-yield N_DIES={N_DIES} SEED={SEED} NOISE_VRMS={levels}"
    lines = [
        "# Trim yield on model dies",
        "",
        f"Written by model/trim_yield.py, run: `{cmd}`. Generated; the model dies are the Verilog-A model",
        "(model/neuramp.va) with the parameters that the model bench fitted to the transistors (extracted",
        "ota and caparray, bias and pseudores as schematics) in these runs, each `signoff sim",
        "signoff/neuramp.toml model --samples 0` at the corner named (tester: --at temp=27 --at vdd=1.2):",
        "",
        "| run | a_mid | fh_mid (Hz) | fl_ref (Hz) |",
        "|---|---|---|---|",
        *[f"| {c} | {p['a_mid']:.2f} | {p['fh_mid']:.0f} | {p['fl_ref']:.2f} |" for c, p in pr.items()],
        "",
        "Dies: process uniform between ss and ff through tt (the corners' parameters interpolated),",
        f"1 kHz gain mismatch sigma {GAIN_SIGMA_DB} dB (ac bench gain_sigma row), no fH mismatch (not",
        f"measured), seeded noise at OUT at each level below, low-passed at the die's fH; records",
        f"{T_RECORD_S * 1e3:g} ms after {T_SETTLE_S * 1e3:g} ms. Trim at 27 C and 1.2 V, figures after trim at the",
        "corner's own supply and temperature (the drift interpolated with the process). The trim",
        "procedure as it stands in this tree (trim.neuramp_trim: trim, fit_two_tones, Record).",
        "",
    ]
    for nv, rows, fails, good in sections:
        lines += [f"## Noise {nv * 1e3:g} mVrms at OUT", "",
                  f"**{good} of {N_DIES} dies ({100 * good / N_DIES:.1f}%) trimmed within gain_1k and gain_peak",
                  f"(45.85..46.15 dB) and f_upper (6750..8250 Hz); {N_DIES - len(rows)} refused or failed.**",
                  ""]
        if rows:
            lines += ["| figure after trim | min | max |", "|---|---|---|"]
            for k in ROWS:
                vals = [r[5][k] for r in rows]
                lines.append(f"| {k} | {min(vals):.4g} | {max(vals):.4g} |")
            lines.append("")
        lines += ["Failures:", ""]
        lines += [f"- die {d} (p {p:+.2f}): {why}" for d, p, why in fails] or ["- none"]
        lines.append("")
    (ROOT / "doc/trim-yield.md").write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
