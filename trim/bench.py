"""trim bench: ngspice plays the wafer-probe tester, the trim procedure picks the words.

Run by signoff as a command bench (signoff/neuramp.toml, bench "trim"), once per corner, from the
project's root, with SIGNOFF_HEADER (models and corner), SIGNOFF_NETLIST (the four leaf cells),
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_VREF (the corner's params) set (architecture,
"Trim procedure"); without one of them it fails, saying which.

1. Tester conditions (tester_header): the corner's header with its model lines for process and
   passives kept, and its temperature and supply replaced by 27 C and 1.2 V. VCTRL for fL near 10 Hz
   by an AC bisection like the benches' (find_ctrl below); then two-tone transients (1 kHz and
   7.5 kHz, each 70 mV at OUT before the roll-off, summed peak under 0.15 V), each recorded for 20 ms
   after 2 ms of settling (R27: at least 16 ms). ngspice's devices are silent in transient: each record deck first
   runs .noise at its own operating point and words, and seeded noise of that output density (1 Hz
   to the record's Nyquist frequency, about 1 mVrms at OUT) is added to the record by numpy, an
   estimate of a real die's noise; the noisy record is written as the tester's CSV and read by the
   trim procedure's own reader. The procedure fits each record (noise-aware refusals, fitted tone
   frequencies and mains, VREF the corner's), picks the gain word on A_inf, then the bias word on fH.
2. The corner's own supply and temperature, at the picked words, VCTRL found again for fL = 10 Hz:
   AC gives gain_1k_db, gain_peak_db and fh_hz (the -3 dB point above the peak); gcode and bcode.
   Also printed, judged by no row: fh_first_order_hz (the first-order cutoff fitted to the 1 kHz and
   7.5 kHz gains, as the trim procedure reads it), fl_hz and ib_ratio of that final run, and
   rec_noise_mvrms (the largest RMS of the seeded noise added to a record) and onoise_mvrms (the
   largest .noise total at OUT of the record decks, 1 Hz to the record's Nyquist frequency).

Every deck uses the channel's operating-point recipe (design review R18): the MIM script generated
here from the very netlist simulated (benches/include/mim_r1.awk over cells/neuramp.spice and
SIGNOFF_NETLIST), the fixture's node sets, and the shared guard (op_check.ctl, op_find.ngs,
op_guard.ngs, op_again.ngs, op_final.ngs) reading the deck's own log, which ngspice writes with -o
while it runs. A deck whose operating point is false stops with an error.

Every figure is printed as "name = value"; the log lines carry no such pair. The command exits
non-zero when any simulation fails, an operating point is false or a record is refused.
"""
import math
import os
import re
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

from trim.neuramp_trim import RecordError, fit_two_tones, read_record, trim, write_record

ROOT = Path.cwd().resolve()
TESTER_TEMP_C = 27.0
TESTER_VDD_V = 1.2
A_NOM = 200.0                # channel gain used only to size the tones
TONE_OUT_V = 0.07            # each tone's amplitude at OUT
T_SETTLE_S = 2e-3
# R27 asks at least 16 ms (3 sigma of A-infinity 0.028 dB for 1 mVrms flat over the band). With this
# channel's own .noise at tt (1.18 mVrms at OUT, 11 uV/sqrt(Hz) at 1 kHz) 16 ms gave 3 sigma 0.0366 dB
# over 60 seeds against 0.0375 dB: 20 ms for margin (doc/notes/trim-noise-aware.md).
T_RECORD_S = 20e-3
# The record's step, 500 kS/s (67 samples a period of 7.5 kHz; the procedure asks at least 4): 1 us
# before the offset and cmrr benches came into CI, whose time this pays for (the trim at tt read the
# same words and figures with either, signoff sim on commit 566c4f7's netlists).
T_STEP_S = 2e-6
FL_TARGET_HZ = 10.0
FL_TOL = 0.2              # the VCTRL search must land within 20% of the target fL
# A run that reports any of these failed, whatever ngspice's exit status.
FAILED = re.compile(r"(?im)^\s*error\b|fatal|timestep too small|simulation\(s\) aborted")


class SimError(RuntimeError):
    pass


def spiceinit(folder: Path) -> None:
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / n}" for n in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def mim_script(folder: Path) -> Path:
    """Every MIM unit's series resistor at 1 kOhm, for the netlist this run simulates (R18)."""
    out = folder / "mim_r1.ngs"
    p = subprocess.run(["awk", "-f", str(ROOT / "benches/include/mim_r1.awk"),
                        str(ROOT / "cells/neuramp.spice"), os.environ["SIGNOFF_NETLIST"]],
                       capture_output=True, text=True)
    if p.returncode != 0 or "alter " not in p.stdout:
        raise SimError(f"mim_r1.awk on {os.environ['SIGNOFF_NETLIST']} failed: {p.stderr.strip()}")
    out.write_text(p.stdout)
    return out


def corner_env(name: str) -> str:
    """SIGNOFF_<name>, which signoff sets for a command bench; a plain failure when it is not set."""
    v = os.environ.get(f"SIGNOFF_{name}", "").strip()
    if not v:
        raise SimError(f"SIGNOFF_{name} is not set (signoff sets it for a command bench from the corner)")
    return v


def corner_number(name: str) -> float:
    """SIGNOFF_<name> as a number (the corner's VDD, TEMP, or one of its params such as VREF)."""
    v = corner_env(name)
    try:
        x = float(v)
    except ValueError:
        raise SimError(f"SIGNOFF_{name} is not a number: {v!r}") from None
    if not math.isfinite(x):
        raise SimError(f"SIGNOFF_{name} is not finite: {v!r}")
    return x


def corner_vref() -> float:
    """VREF of the corner (SIGNOFF_VREF, from the corner's params in signoff/neuramp.limits.toml): the
    level around which the procedure reads the records (its clip rule), as the decks take {vref}
    from the corner's header."""
    v = corner_number("VREF")
    if v <= 0:
        raise SimError(f"SIGNOFF_VREF is {v:g} V: VREF must be positive")
    return v


def header(temp_c: float, vdd_v: float) -> str:
    """The corner's header (SIGNOFF_HEADER) with its temperature and supply replaced by the given ones;
    every other line (the model lines of process and passives, options, other parameters) kept."""
    path = corner_env("HEADER")
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise SimError(f"SIGNOFF_HEADER {path}: {e}") from e
    text, nt = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp_c:g}", text)
    text, nv = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd_v:g}", text)
    if nt != 1 or nv != 1:
        raise SimError("SIGNOFF_HEADER: expected one .temp line and one vdd parameter")
    return text


def tester_header() -> str:
    """The tester's header: the corner's process and passives at the tester's 27 C and 1.2 V, whatever
    the corner's own temperature and supply (specification: the words are chosen there)."""
    return header(TESTER_TEMP_C, TESTER_VDD_V)


def op_check(folder: Path, name: str) -> str:
    """The channel benches' operating-point part (benches/include/op_check.ctl) with its paths set
    for this run: the project's root, this deck's own log and the MIM script made for this run.
    Each by setcs: ngspice's set lowercases its value, and a path such as /tmp/tmp.Lf7kq8ad30 then
    names no folder (doc/notes/bench-setcs-path-case.md)."""
    text = (ROOT / "benches/include/op_check.ctl").read_text()
    for old, new in ((r'(?m)^set(?:cs)? root = .*$', f'setcs root = "{ROOT}"'),
                     (r'(?m)^set(?:cs)? oplog = .*$', f'setcs oplog = "{folder / (name + ".log")}"'),
                     (r'(?m)^set(?:cs)? mimscript = .*$', f'setcs mimscript = "{folder / "mim_r1.ngs"}"')):
        text, n = re.subn(old, new.replace("\\", "\\\\"), text)
        if n != 1:
            raise SimError(f"op_check.ctl: expected one line matching {old!r}")
    return text


def run_deck(folder: Path, name: str, text: str, may_fail: tuple = ()) -> str:
    """Runs one deck; any ngspice error voids it, except a failed measure named in may_fail (a
    search's measure that keeps its preset, as in the benches' may_fail)."""
    deck = folder / f"{name}.sp"
    logf = folder / f"{name}.log"
    deck.write_text(text)
    if logf.exists():
        logf.unlink()
    # -o: the log is on disk while ngspice runs, for the guard's count of transient fallbacks.
    p = subprocess.run(["ngspice", "-b", "-o", logf.name, deck.name], cwd=folder,
                       capture_output=True, text=True)
    log = (logf.read_text(errors="replace") if logf.exists() else "") + p.stdout + p.stderr
    judged = log
    for m in may_fail:
        judged = re.sub(rf"(?m)^Error: measure\s+{m}\s.*$", "", judged)
    if p.returncode != 0 or not logf.exists() or FAILED.search(judged):
        raise SimError(f"{name}: ngspice failed (exit {p.returncode}), see {logf}")
    return log


def figure(log: str, name: str) -> float:
    m = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not m:
        raise SimError(f"no {name} in the simulation's output")
    return float(m[-1])


def deck(folder: Path, name: str, hdr: str, gcode: int, bcode: int, ctrl: float, sources: str,
         body: list) -> str:
    """A channel deck: the corner's header, the leaf cells, the level above, the fixture and its node
    sets, the operating point by the shared recipe, then the body, then the closing guard."""
    return "\n".join([
        f"* trim bench deck {name}, written by trim/bench.py",
        hdr,
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells/neuramp.spice'}",
        f".include {ROOT / 'benches/include/fixture.sp'}",
        ".nodeset v(x1.xn)={vcm}",
        f".param gcode={gcode} bcode={bcode} ctrl={ctrl:.6g}",
        sources,
        "x1 vdd 0 inp inn vref vctrl fs gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp",
        ".option method=gear reltol=1e-4",
        op_check(folder, name),
        ".control",
        *body,
        "source $root/benches/include/op_final.ngs",
        ".endc",
        ".end",
        "",
    ])


AC_SOURCES = "VSP sp 0 dc {vref} ac 0.5\nVSN sn 0 dc {vref} ac 0.5 180"


NO_OP = "Error: no true operating point"


def fl_at(folder: Path, hdr: str, gcode: int, bcode: int, ctrl: float, tag: str):
    """fL (Hz) at one VCTRL: the -3 dB point below the response's peak, as in find_ctrl.ctl (a
    crossing below the sweep's lowest frequency counts as 0.005 Hz); None when the shared guard
    finds no true operating point there (the deck then prints no figure)."""
    name = f"fl_{tag}_{ctrl:.6f}"
    body = ["ac dec 10 0.01 10k",
            "let flm = 0.005",
            "meas ac gpk max vdb(out)",
            "let lvl = gpk - 3",
            "meas ac flm when vdb(out)=$&lvl rise=1",
            'echo "fl_probe = $&flm"']
    try:
        log = run_deck(folder, name, deck(folder, name, hdr, gcode, bcode, ctrl, AC_SOURCES, body),
                       may_fail=("flm",))
    except SimError:
        logf = folder / f"{name}.log"
        if logf.exists() and NO_OP in logf.read_text(errors="replace"):
            return None
        raise
    return figure(log, "fl_probe")


def find_ctrl(folder: Path, hdr: str, gcode: int, bcode: int, tag: str) -> float:
    """VCTRL (as a share of VDD) for fL near FL_TARGET_HZ by bisection, the benches' search
    (benches/include/find_ctrl.ctl) with two differences. The direction is read from two inner
    points, 0.25 and 0.5 x VDD, never from the ends; and a point where the channel has no true
    operating point counts as outside the control's working range, so the bracket shrinks away
    from it. At ff_hot (70 C, 1.32 V) there is none from VCTRL = 0.7 VDD up
    (doc/notes/trim-ctrl-ends.md). No figure comes from such a point. Every point is a deck of its
    own from a true operating point; fL must move one way over the points that have one, and the
    point kept must lie within FL_TOL of the target, or the search fails."""
    probes = {}
    for c in (0.25, 0.5):
        probes[c] = fl_at(folder, hdr, gcode, bcode, c, tag)
        if probes[c] is None:
            raise SimError(f"VCTRL search: no true operating point at {c:g} x VDD")
    if probes[0.25] == probes[0.5]:
        raise SimError(f"VCTRL search: fL does not move between 0.25 and 0.5 x VDD ({probes[0.5]:g} Hz)")
    up = probes[0.5] > probes[0.25]          # fL rises with VCTRL
    # The bracket that holds the target, on the side the two points show.
    if (probes[0.25] > FL_TARGET_HZ) != (probes[0.5] > FL_TARGET_HZ):
        lo, hi = 0.25, 0.5
    elif (probes[0.5] > FL_TARGET_HZ) != up:
        lo, hi = 0.5, 1.0
    else:
        lo, hi = 0.0, 0.25
    for _ in range(6):
        c = 0.5 * (lo + hi)
        probes[c] = fl_at(folder, hdr, gcode, bcode, c, tag)
        if probes[c] is None:
            # Outside the working range: step back toward the points that work.
            if c > 0.5:
                hi = c
            else:
                lo = c
        elif (probes[c] > FL_TARGET_HZ) == up:
            hi = c
        else:
            lo = c
    good = sorted(c for c in probes if probes[c] is not None)
    text = ", ".join(f"{c:g}: " + ("no op" if probes[c] is None else f"{probes[c]:.3g}")
                     for c in sorted(probes))
    steps = [probes[b] - probes[a] for a, b in zip(good, good[1:])]
    if any((d > 0) != up for d in steps if d != 0):
        raise SimError(f"VCTRL search ({tag}): fL is not monotonic in VCTRL: {text}")
    best = min(good, key=lambda c: abs(math.log(probes[c] / FL_TARGET_HZ)))
    print(f"trim: VCTRL search ({tag}) kept {best:g} x VDD, fL {probes[best]:.3g} Hz; "
          f"points (x VDD: Hz) {text}")
    if abs(math.log(probes[best] / FL_TARGET_HZ)) > math.log(1 + FL_TOL):
        raise SimError(f"VCTRL search ({tag}): fL {FL_TARGET_HZ:g} Hz not reached "
                       f"(nearest {probes[best]:.3g} Hz at {best:g} x VDD)")
    return best


def onoise(folder: Path, name: str) -> tuple:
    """(frequency (Hz), output noise density (V/sqrt(Hz))) written by the record deck's .noise."""
    a = np.loadtxt(folder / f"{name}_noise.dat")
    if a.ndim != 2 or a.shape[1] < 2 or len(a) < 10 or not np.all(np.isfinite(a[:, :2])):
        raise SimError(f"{name}: no output noise spectrum written")
    return a[:, 0], a[:, -1]


def seeded_noise(n: int, dt: float, f: np.ndarray, dens: np.ndarray, seed: int) -> np.ndarray:
    """Seeded Gaussian noise of n samples at step dt with the one-sided density dens(f) (V/sqrt(Hz)),
    interpolated log-log (held at the ends): white unit noise has density sqrt(2 dt), so each bin of
    its spectrum is scaled by dens(f) / sqrt(2 dt). It is made over 1/f[0] (1 s from a .noise that
    starts at 1 Hz) and the record takes its first n samples, so the slow part of the noise below the
    record's own 1/T is in the record as a real die's would be."""
    m = max(n, int(math.ceil(1.0 / (f[0] * dt))))
    w = np.random.default_rng(seed).standard_normal(m)
    fk = np.fft.rfftfreq(m, dt)
    lf = np.log(np.clip(fk, f[0], f[-1]))
    d = np.exp(np.interp(lf, np.log(f), np.log(np.maximum(dens, 1e-30))))
    d[0] = 0.0   # no DC: the die's offset is the simulation's own
    return np.fft.irfft(np.fft.rfft(w) * d / math.sqrt(2.0 * dt), m)[:n]


def record(folder: Path, hdr: str, ctrl: float, gcode: int, bcode: int, seed_tag: str) -> tuple:
    """One tester record at the given words: ngspice's transient of OUT (its devices are silent), with
    seeded noise added whose density is the channel's own output noise from a .noise run in the same
    deck (same operating point, same words), over the record's band up to its Nyquist frequency. The
    noisy record is written as the tester's CSV and read back by the trim procedure's own reader.
    Returns (path of the CSV, the added noise's RMS (V), the .noise total over the band (V))."""
    a = TONE_OUT_V / A_NOM
    # ngspice takes one transient function a source: the 7.5 kHz tone goes in a series source.
    src = (f"VSP sp1 0 dc {{vref}} sin({{vref}} {a / 2:.6e} 1k)\n"
           f"VSP2 sp sp1 dc 0 ac 0.5 sin(0 {a / 2:.6e} 7.5k)\n"
           f"VSN sn1 0 dc {{vref}} sin({{vref}} {-a / 2:.6e} 1k)\n"
           f"VSN2 sn sn1 dc 0 ac 0.5 180 sin(0 {-a / 2:.6e} 7.5k)")
    name = f"rec_g{gcode}_b{bcode}"
    raw = folder / f"{name}.dat"
    for old in (raw, folder / f"{name}_noise.dat", folder / f"{name}.csv"):
        if old.exists():
            old.unlink()
    f_hi = 0.5 / T_STEP_S
    # .noise leaves its integrated plot current and its spectrum the plot before it; their numbers
    # follow every plot made since the last start (an operating point tried again after a reset
    # shifted them at ss_cold), so they are reached by position, not by name.
    body = [f"noise v(out) vsp2 dec 20 1 {f_hi:g}",
            "let ont = onoise_total",
            'echo "onoise_total = $&ont"',
            "setplot previous",
            f"wrdata {name}_noise.dat onoise_spectrum",
            f"tran {T_STEP_S:g} {T_SETTLE_S + T_RECORD_S:g} {T_SETTLE_S:g} {T_STEP_S:g}",
            "linearize v(out)",
            f"wrdata {raw.name} v(out)"]
    log = run_deck(folder, name, deck(folder, name, hdr, gcode, bcode, ctrl, src, body))
    if not raw.exists():
        raise SimError(f"{name}: no record written")
    total = figure(log, "onoise_total")
    f, dens = onoise(folder, name)
    tv = np.loadtxt(raw)
    if tv.ndim != 2 or tv.shape[1] < 2:
        raise SimError(f"{name}: record unreadable")
    t, v = tv[:, 0], tv[:, 1]
    dt = float(np.median(np.diff(t)))
    seed = zlib.crc32(f"trim bench {seed_tag} g{gcode} b{bcode}".encode())
    n = seeded_noise(len(t), dt, f, dens, seed)
    out = folder / f"{name}.csv"
    write_record(out, t, v + n, comment=(
        f"trim bench record, gcode {gcode}, bcode {bcode}: ngspice transient of OUT plus seeded noise "
        f"(seed {seed}) shaped by this deck's .noise (an estimate: ngspice's devices are silent in "
        f"transient), {float(np.std(n)) * 1e3:.4f} mVrms added"))
    return out, float(np.std(n)), total


def final_ac(folder: Path, hdr: str, gcode: int, bcode: int) -> dict:
    ctrl = find_ctrl(folder, hdr, gcode, bcode, "final")
    name = "final_ac"
    body = ["ac dec 50 1 100k",
            "meas ac gain_1k_db find vdb(out) at=1e3",
            "meas ac gain_peak_db max vdb(out)",
            "let lvl = gain_peak_db - 3",
            "meas ac fh_hz when vdb(out)=$&lvl fall=last",
            "meas ac fl_hz when vdb(out)=$&lvl rise=1",
            "meas ac g75_db find vdb(out) at=7.5e3",
            "let r75 = 10^((g75_db - gain_1k_db)/20)",
            "let fh1 = sqrt((7.5e3^2*r75^2 - 1e6)/(1 - r75^2))",
            'echo "gain_1k_db = $&gain_1k_db"',
            'echo "gain_peak_db = $&gain_peak_db"',
            'echo "fh_hz = $&fh_hz"',
            'echo "fl_hz = $&fl_hz"',
            'echo "fh_first_order_hz = $&fh1"']
    log = run_deck(folder, name, deck(folder, name, hdr, gcode, bcode, ctrl, AC_SOURCES, body))
    figs = {k: figure(log, k) for k in ("gain_1k_db", "gain_peak_db", "fh_hz", "fh_first_order_hz", "fl_hz", "ib_ratio")}
    figs["ctrl"] = ctrl
    return figs


def main() -> int:
    print(f"trim: tester at {TESTER_TEMP_C:g} C and {TESTER_VDD_V:g} V on corner "
          f"{os.environ.get('SIGNOFF_CORNER', '?')}'s process and passives")
    try:
        folder = Path(corner_env("DIR")).resolve()
        corner_temp = corner_number("TEMP")
        corner_vdd = corner_number("VDD")
        vref = corner_vref()
        print(f"trim: VREF {vref:g} V (the corner's)")
        spiceinit(folder)
        mim_script(folder)
        tester = tester_header()
        ctrl = find_ctrl(folder, tester, 8, 8, "tester")
        vin = TONE_OUT_V / A_NOM

        corner = os.environ.get("SIGNOFF_CORNER", "?")
        noise_log = []

        def measure(g: int, b: int):
            path, added, total = record(folder, tester, ctrl, g, b, corner)
            noise_log.append((g, b, added, total))
            print(f"trim: record gcode {g} bcode {b}: {added * 1e3:.4f} mVrms of seeded noise added "
                  f"(.noise of this deck: {total * 1e3:.4f} mVrms at OUT, 1 Hz to {0.5e-3 / T_STEP_S:g} kHz; "
                  "an estimate, ngspice's devices are silent in transient)")
            return fit_two_tones(read_record(path), vref)

        res = trim(measure, vin, vin)
        for line in res.log:
            print("trim: " + line)
        print(f"trim: {res.records} records, words gcode {res.gcode} and bcode {res.bcode}")
        print(f"trim: check at the corner's own {corner_temp:g} C and {corner_vdd:g} V")
        figs = final_ac(folder, header(corner_temp, corner_vdd), res.gcode, res.bcode)
    except (SimError, RecordError, ValueError, OSError, KeyError) as e:
        print(f"trim: failed: {e}", file=sys.stderr)
        return 1
    for k in ("gain_1k_db", "gain_peak_db", "fh_hz", "fh_first_order_hz", "fl_hz", "ib_ratio"):
        print(f"{k} = {figs[k]:.6g}")
    print(f"rec_noise_mvrms = {max(x[2] for x in noise_log) * 1e3:.4g}")
    print(f"onoise_mvrms = {max(x[3] for x in noise_log) * 1e3:.4g}")
    print(f"gcode = {res.gcode}")
    print(f"bcode = {res.bcode}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
