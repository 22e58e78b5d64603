"""model bench: the Verilog-A model (model/neuramp.va) against the transistors, at one corner.

Run by signoff as a command bench (signoff/neuramp.toml, bench "model") once per corner from the
project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP set.
The transistor decks are the trim bench's (trim/bench.py: the corner's header, the leaf cells, the
level above, the fixture, the operating-point recipe of design review R18, the closing guard).

1. Transistors at mid codes (8, 8), at the corner's own supply and temperature: VCTRL for fL = 10 Hz
   (trim.bench.find_ctrl), then AC (gain at 1 kHz, fL and fH as the -3 dB points below and above the
   peak), .noise referred to the input by the AC gain, the supply current at rest; fL again at a
   VCTRL 0.1 x VDD away (lower, unless under 0.15 x VDD): the exponential slope of wL against VCTRL.
2. The model's parameters from these: a_mid (A-infinity), fh_mid, fl_ref, vctrl_ref, vctrl_e,
   sn_white, sn_kf and sn_k2 (input-referred density fitted as white + kf/f + k2/f^2 over
   2 Hz..5 kHz), idd_mid.
   c4_units, bias_fix and ib_exp keep the model's own values (architecture, Budgets; R10).
3. The trimmed codes as the model predicts them (A-infinity nearest 46.045 dB, then fH nearest
   7.5 kHz), and the four ends of both words (gcode 0/15 with bcode 0/15): the transistors' fH and
   1 kHz gain there (one deck, the operating point found again at each pair), and the model's.
Prints fh_error_pct (largest |model fH / transistor fH - 1| over the six pairs, locked row
model_fh), gain_error_db (largest |model - transistor| 1 kHz gain), and beside them, judged by no
row, vno_error_pct (the model's output noise 1 Hz..10 kHz at mid codes against the transistors') and the fitted
parameters. Exits non-zero when any simulation fails or a figure is missing.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from trim.bench import (AC_SOURCES, ROOT, SimError, deck, figure, find_ctrl, fl_at, header,
                        mim_script, run_deck, spiceinit)

OSDI = ROOT / "build/model/neuramp.osdi"
A_TARGET_DB = 46.045        # A-infinity's centre (architecture, Budgets, gain after trim)
FH_TARGET_HZ = 7.5e3
ENDS = [(0, 0), (0, 15), (15, 0), (15, 15)]
AC_MEAS = ["meas ac g1k find vdb(out) at=1e3", "meas ac gpk max vdb(out)", "let lvl = gpk - 3",
           "meas ac fh when vdb(out)=$&lvl fall=last"]


def echo_point(g, b):
    return [f'echo "g1k_{g}_{b} = $&g1k"', f'echo "fh_{g}_{b} = $&fh"']


def transistors_mid(folder, hdr, ctrl):
    """AC, .noise and the supply current at mid codes; input-referred density to tr_nin.dat."""
    body = ["ac dec 50 0.1 100k", *AC_MEAS, "meas ac fl when vdb(out)=$&lvl rise=1",
            'echo "fl = $&fl"', *echo_point(8, 8), 'echo "idd = $idd_rest"',
            "ac dec 10 1 10k", "let gmag = mag(v(out))", "wrdata tr_gain.dat gmag",
            "noise v(out) vsp dec 10 1 10k", "let vno = onoise_total", 'echo "vno = $&vno"',
            "setplot previous", "wrdata tr_noise.dat onoise_spectrum"]
    log = run_deck(folder, "tr_mid", deck(folder, "tr_mid", hdr, 8, 8, ctrl, AC_SOURCES, body))
    return {k: figure(log, k) for k in ("g1k_8_8", "fh_8_8", "fl", "idd", "vno")}


def transistors_at(folder, hdr, ctrl, pairs):
    body = []
    for g, b in pairs:
        body += [f"alterparam gcode = {g}", f"alterparam bcode = {b}",
                 "source $root/benches/include/op_again.ngs", "ac dec 100 100 100k", *AC_MEAS,
                 *echo_point(g, b)]
    log = run_deck(folder, "tr_codes", deck(folder, "tr_codes", hdr, 8, 8, ctrl, AC_SOURCES, body))
    return log


def model_deck(folder, hdr, ctrl, p, pairs, c2):
    """The model at the same pins and load as the transistors, at each pair of codes."""
    body = ["op", "let idd = i(vdd)", 'echo "idd = $&idd"',
            "noise v(out) vsp dec 10 1 10k", "let vno = onoise_total", 'echo "vno = $&vno"']
    for g, b in pairs:
        body += [f"alterparam gcode = {g}", f"alterparam bcode = {b}", "reset",
                 "ac dec 100 100 100k", *AC_MEAS, *echo_point(g, b)]
    body += ["alterparam gcode = 8", "alterparam bcode = 8", f"alterparam ctrl = {c2:.6g}", "reset",
             "ac dec 50 0.01 10k", "meas ac gpk max vdb(out)", "let lvl = gpk - 3",
             "meas ac fl when vdb(out)=$&lvl rise=1", 'echo "fl2 = $&fl"']
    fix = (ROOT / "benches/include/fixture.sp").read_text().split(".include")[0]
    text = "\n".join([
        "* model bench: the Verilog-A model at the corner's pins, written by model/bench.py", hdr,
        ".model nrm neuramp_va " + " ".join(f"{k}={v:.8g}" for k, v in p.items()),
        fix, f".param gcode=8 bcode=8 ctrl={ctrl:.6g}", AC_SOURCES,
        "N1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out nrm",
        ".control", *body, ".endc", ".end", ""])
    return run_deck(folder, "model", text)


def noise_fit(folder):
    """Input-referred density of the transistors (V^2/Hz) fitted as sn_white + sn_kf/f + sn_k2/f^2
    over 2 Hz..5 kHz, each point weighted by its own density, coefficients non-negative."""
    f, gain = np.loadtxt(folder / "tr_gain.dat", unpack=True)
    fn, vn = np.loadtxt(folder / "tr_noise.dat", unpack=True)
    if len(f) != len(fn) or not np.allclose(f, fn, rtol=1e-6):
        raise SimError("noise and AC sweeps differ")
    s = (vn / gain) ** 2
    m = (f >= 2) & (f <= 5e3)
    basis = np.column_stack([np.ones(m.sum()), 1 / f[m], 1 / f[m] ** 2]) / s[m, None]
    (sw, kf, k2), _ = nnls(basis, np.ones(m.sum()))
    if sw <= 0:
        raise SimError(f"noise fit failed: white {sw:.3g}, kf {kf:.3g}, k2 {k2:.3g}")
    dev = np.max(np.abs(np.sqrt(basis @ [sw, kf, k2]) - 1)) * 100
    print(f"model: noise fit 2 Hz..5 kHz: white {math.sqrt(sw) * 1e9:.2f} nV/rtHz, 1/f corner "
          f"{kf / sw:.1f} Hz, 1/f^2 corner {math.sqrt(k2 / sw):.1f} Hz, worst density deviation {dev:.1f}%")
    return sw, kf, k2


def main() -> int:
    try:
        # A missing or garbled variable of signoff's fails the bench with its name (KeyError,
        # ValueError below), never a traceback.
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        if not OSDI.exists():
            raise SimError(f"{OSDI} is missing: make model")
        spiceinit(folder)
        with open(folder / ".spiceinit", "a") as f:
            f.write(f"osdi {OSDI}\n")
        mim_script(folder)
        hdr = header(temp, vdd)
        ctrl = find_ctrl(folder, hdr, 8, 8, "mid")
        mid = transistors_mid(folder, hdr, ctrl)
        c2 = ctrl - 0.1 if ctrl > 0.15 else ctrl + 0.1
        fl2 = fl_at(folder, hdr, 8, 8, c2, "slope")
        if fl2 is None or fl2 <= 0.005:
            raise SimError(f"no fL at {c2:g} x VDD")
        sw, kf, k2 = noise_fit(folder)
        fh, fl = mid["fh_8_8"], mid["fl"]
        a_mid = 10 ** (mid["g1k_8_8"] / 20) * math.hypot(1, 1e3 / fh) * math.hypot(1, fl / 1e3)
        p = dict(a_mid=a_mid, fh_mid=fh, fl_ref=fl, vctrl_ref=ctrl * vdd,
                 vctrl_e=-(c2 - ctrl) * vdd / math.log(fl2 / fl), sn_white=sw, sn_kf=kf, sn_k2=k2, idd_mid=mid["idd"])
        # Trimmed codes as the model predicts them (the model's own equations, neuramp.va).
        c4, bf = 1147.5 / 7, 20.5
        gt = min(range(16), key=lambda g: abs(20 * math.log10(a_mid * (c4 + 8) / (c4 + g)) - A_TARGET_DB))
        bt = min(range(16), key=lambda b: abs(math.log(fh * (c4 + gt) / (c4 + 8) * (bf + b) / (bf + 8) / FH_TARGET_HZ)))
        print(f"model: parameters " + " ".join(f"{k}={v:.5g}" for k, v in p.items()))
        print(f"model: trimmed codes predicted by the model: gcode {gt}, bcode {bt}")
        pairs = [(gt, bt)] + [q for q in ENDS if q != (gt, bt)]
        tr = transistors_at(folder, hdr, ctrl, pairs)
        mo = model_deck(folder, hdr, ctrl, p, [(8, 8)] + pairs, c2)
        fh_err, g_err = [], []
        for g, b in [(8, 8)] + pairs:
            ft = mid["fh_8_8"] if (g, b) == (8, 8) else figure(tr, f"fh_{g}_{b}")
            gtr = mid["g1k_8_8"] if (g, b) == (8, 8) else figure(tr, f"g1k_{g}_{b}")
            fm, gm = figure(mo, f"fh_{g}_{b}"), figure(mo, f"g1k_{g}_{b}")
            fh_err.append(abs(fm / ft - 1) * 100)
            g_err.append(abs(gm - gtr))
            print(f"model: gcode {g:2d} bcode {b:2d}: fH transistors {ft:8.1f} Hz, model {fm:8.1f} Hz "
                  f"({(fm / ft - 1) * 100:+.2f}%), 1 kHz gain transistors {gtr:.3f} dB, model {gm:.3f} dB")
        vno_err = (figure(mo, "vno") / mid["vno"] - 1) * 100
        print(f"model: fL at {c2:g} x VDD: transistors {fl2:.4g} Hz, model {figure(mo, 'fl2'):.4g} Hz")
        print(f"model: supply current transistors {mid['idd'] * 1e6:.2f} uA, model "
              f"{-figure(mo, 'idd') * 1e6:.2f} uA at mid codes")
    except (SimError, ValueError, OSError, KeyError) as e:
        print(f"model: failed: {e}", file=sys.stderr)
        return 1
    print(f"fh_error_pct = {max(fh_err):.4g}")
    print(f"gain_error_db = {max(g_err):.4g}")
    print(f"vno_error_pct = {vno_err:.4g}")
    print(f"gcode_trim = {gt}")
    print(f"bcode_trim = {bt}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
