"""Draws the datasheet's curves (doc/img/curve_*.png) from the runs that `make curves` leaves in
build/curves/ (signoff sim on benches/curves.toml, extracted core): gain against frequency at the gain
word's ends (gain_curve, tt), lower cutoff against VCTRL (hpf's grid lines, three corners), input
noise density (noise_curve, tt) and THD against output amplitude (channel, three corners).
A missing or unreadable run is an error: no curve is drawn from nothing."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = Path("build/curves")
OUT = Path("doc/img")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def run_file(bench, corner, name):
    path = RUNS / bench / "spec" / bench / corner / name
    if not path.is_file() or path.stat().st_size == 0:
        sys.exit(f"curves.py: {path} is missing: run `make curves` first")
    return path


def table(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"curves.py: {path} holds no curve")
    return data[:, 0], data[:, 1]


def figure(name, xlabel, ylabel, title):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    return fig, ax


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    print(f"curves.py: wrote {OUT / name}")


def gain():
    fig, ax = figure("gain", "frequency (Hz)", "gain (dB)",
                     "Gain, bias word 8, fL 10 Hz (tt, extracted core, gain_curve)")
    for code in (0, 8, 15):
        f, g = table(run_file("gain_curve", "tt", f"gain_code{code}.dat"))
        ax.semilogx(f, g, label=f"gain word {code}")
    ax.set_ylim(30, 50)
    ax.legend()
    save(fig, "curve_gain.png")


def fl_vs_ctrl():
    fig, ax = figure("fl", "VCTRL / VDD", "lower cutoff fL (Hz)",
                     "Lower cutoff against the control pin (extracted core, hpf grid)")
    pat = re.compile(r"^hpf grid ctrl ([\d.e+-]+): fL ([\d.e+-]+) Hz")
    for corner in CORNERS:
        pts = [(float(m.group(1)), float(m.group(2))) for m in
               map(pat.match, run_file("hpf", corner, "run.log").read_text().splitlines()) if m]
        pts = [p for p in pts if p[1] > 0.01]
        if len(pts) < 5:
            sys.exit(f"curves.py: hpf at {corner} gave {len(pts)} grid points")
        x, y = zip(*pts)
        ax.semilogy(x, y, "o-", label=corner)
    ax.legend()
    save(fig, "curve_fl_vctrl.png")


def noise():
    fig, ax = figure("noise", "frequency (Hz)", "input noise (nV/sqrt(Hz))",
                     "Input-referred noise density, fL 1 Hz (tt, extracted core, noise_curve)")
    f, vn = table(run_file("noise_curve", "tt", "noise_density.dat"))
    ax.loglog(f, vn * 1e9)
    save(fig, "curve_noise.png")


def thd():
    fig, ax = figure("thd", "output amplitude (Vpp)", "THD (dB)",
                     "THD at 1 kHz into 2 pF, fL 10 Hz (extracted core, channel)")
    names = [("thd_0p1_db", 0.1), ("thd_0p3_db", 0.3), ("thd_db", 0.5)]
    for corner in CORNERS:
        text = run_file("channel", corner, "run.log").read_text()
        pts = []
        for key, vpp in names:
            m = re.search(rf"^{key} = ([-\d.e+]+)$", text, re.M)
            if not m:
                sys.exit(f"curves.py: channel at {corner} printed no {key}")
            pts.append((vpp, float(m.group(1))))
        x, y = zip(*pts)
        ax.plot(x, y, "o-", label=corner)
    ax.axhline(-46, color="k", lw=0.8, ls="--", label="limit -46 dB")
    ax.legend()
    save(fig, "curve_thd.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    gain()
    fl_vs_ctrl()
    noise()
    thd()
