"""trim bench: ngspice plays the wafer-probe tester, the trim procedure picks the words.

Run by signoff as a command bench (signoff/neuramp.toml, bench "trim"), once per corner, from the
project's root, with SIGNOFF_HEADER (models and corner), SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_TEMP set (architecture, "Trim procedure"):

1. Tester conditions: the corner's process and passives at 27 C and 1.2 V. VCTRL for fL near 10 Hz
   by the benches' AC search; then two-tone transients (1 kHz and 7.5 kHz, each 70 mV at OUT, summed
   peak under 0.15 V), each recorded for 4 ms after 2 ms of settling; the trim procedure fits each
   record, picks the gain word on A_inf, then the bias word on fH (at most seven records).
2. The corner's own supply and temperature, at the picked words, VCTRL found again for fL = 10 Hz:
   AC gives gain_1k_db, gain_peak_db and fh_hz (the -3 dB point above the peak); gcode and bcode.

Every figure is printed as "name = value"; the log shows the tester's temperature and supply. The
command exits non-zero when any simulation fails or a record is refused.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from trim.neuramp_trim import RecordError, fit_two_tones, read_record, trim

ROOT = Path.cwd()
TESTER_TEMP_C = 27.0
TESTER_VDD_V = 1.2
VREF_V = 0.5
A_NOM = 200.0                # channel gain used only to size the tones
TONE_OUT_V = 0.07            # each tone's amplitude at OUT
T_SETTLE_S = 2e-3
T_RECORD_S = 4e-3


class SimError(RuntimeError):
    pass


def spiceinit(folder: Path) -> None:
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / n}" for n in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(temp_c: float, vdd_v: float) -> str:
    """The corner's header with its temperature and supply replaced by the given ones."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, nt = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp_c:g}", text)
    text, nv = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd_v:g}", text)
    if nt != 1 or nv != 1:
        raise SimError("SIGNOFF_HEADER: expected one .temp line and one vdd parameter")
    return text


def run_deck(folder: Path, name: str, text: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                       timeout=1800)
    log = p.stdout + p.stderr
    (folder / f"{name}.log").write_text(log)
    if p.returncode != 0 or re.search(r"(?m)^Error|fatal|singular matrix|Timestep too small", log, re.I):
        raise SimError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def figure(log: str, name: str) -> float:
    m = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not m:
        raise SimError(f"no {name} in the simulation's output")
    return float(m[-1])


def deck_head(hdr: str, gcode: int, bcode: int, sources: str) -> str:
    return "\n".join([
        "* trim bench deck, written by trim/bench.py",
        hdr,
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include cells/neuramp.spice",
        ".include benches/include/fixture.sp",
        f".param gcode={gcode} bcode={bcode}",
        sources,
        "x1 vdd 0 inp inn vref vctrl gt0 gt1 gt2 gt3 bt0 bt1 bt2 bt3 out neuramp",
        ".option method=gear reltol=1e-4",
    ])


AC_SOURCES = "VSP sp 0 dc {vref} ac 0.5\nVSN sn 0 dc {vref} ac 0.5 180"


def find_ctrl(folder: Path, hdr: str, gcode: int, bcode: int, tag: str) -> float:
    text = deck_head(hdr, gcode, bcode, AC_SOURCES) + "\n" + "\n".join([
        ".control", "set fl_target = 10", ".endc",
        ".include benches/include/find_ctrl.ctl", ".end", ""])
    return figure(run_deck(folder, f"ctrl_{tag}", text), "ctrl_found")


def record(folder: Path, hdr: str, ctrl: float, gcode: int, bcode: int) -> Path:
    a = TONE_OUT_V / A_NOM
    # ngspice takes one transient function a source: the 7.5 kHz tone goes in a series source.
    src = (f"VSP sp1 0 dc {{vref}} sin({{vref}} {a / 2:.6e} 1k)\n"
           f"VSP2 sp sp1 dc 0 sin(0 {a / 2:.6e} 7.5k)\n"
           f"VSN sn1 0 dc {{vref}} sin({{vref}} {-a / 2:.6e} 1k)\n"
           f"VSN2 sn sn1 dc 0 sin(0 {-a / 2:.6e} 7.5k)")
    name = f"rec_g{gcode}_b{bcode}"
    out = folder / f"{name}.dat"
    text = deck_head(hdr, gcode, bcode, src) + "\n" + "\n".join([
        f".param ctrl={ctrl:g}",
        ".control",
        f"tran 1u {T_SETTLE_S + T_RECORD_S:g} {T_SETTLE_S:g} 1u",
        "linearize v(out)",
        f"wrdata {out.name} v(out)",
        ".endc", ".end", ""])
    run_deck(folder, name, text)
    return out


def final_ac(folder: Path, hdr: str, gcode: int, bcode: int) -> dict:
    ctrl = find_ctrl(folder, hdr, gcode, bcode, "final")
    text = deck_head(hdr, gcode, bcode, AC_SOURCES) + "\n" + "\n".join([
        f".param ctrl={ctrl:g}",
        ".control",
        "ac dec 50 1 100k",
        "meas ac gain_1k_db find vdb(out) at=1e3",
        "meas ac gain_peak_db max vdb(out)",
        "let lvl = gain_peak_db - 3",
        "meas ac fh_hz when vdb(out)=$&lvl fall=last",
        "echo \"gain_1k_db = $&gain_1k_db\"",
        "echo \"gain_peak_db = $&gain_peak_db\"",
        "echo \"fh_hz = $&fh_hz\"",
        ".endc", ".end", ""])
    log = run_deck(folder, "final_ac", text)
    return {k: figure(log, k) for k in ("gain_1k_db", "gain_peak_db", "fh_hz")}


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    tester = header(TESTER_TEMP_C, TESTER_VDD_V)
    print(f"trim: tester at {TESTER_TEMP_C:g} C and {TESTER_VDD_V:g} V on corner "
          f"{os.environ.get('SIGNOFF_CORNER', '?')}'s process and passives")
    try:
        ctrl = find_ctrl(folder, tester, 8, 8, "tester")
        print(f"trim: tester VCTRL = {ctrl:g} x VDD for fL near 10 Hz")
        vin = TONE_OUT_V / A_NOM

        def measure(g: int, b: int):
            return fit_two_tones(read_record(record(folder, tester, ctrl, g, b)), VREF_V)

        res = trim(measure, vin, vin)
        for line in res.log:
            print("trim: " + line)
        print(f"trim: {res.records} records; words gcode {res.gcode}, bcode {res.bcode}")
        print(f"trim: check at the corner's own {corner_temp:g} C and {corner_vdd:g} V")
        figs = final_ac(folder, header(corner_temp, corner_vdd), res.gcode, res.bcode)
    except (SimError, RecordError, ValueError, subprocess.TimeoutExpired) as e:
        print(f"trim: failed: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"gcode = {res.gcode}")
    print(f"bcode = {res.bcode}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
