"""python3 -m trim: the production trim procedure on the probe floor (architecture, "Trim procedure").

    python3 -m trim --vin1 V --vin2 V --records DIR --out DIR
    python3 -m trim --vin1 V --vin2 V --driver 'CMD ... {gcode} {bcode} {out}' --out DIR
    python3 -m trim --fit FILE [FILE ...]

The search asks for one record at a time, at a gain word and a bias word. With --records it reads
DIR/g{gcode}_b{bcode}.csv (the pattern can be changed with --name); with --driver it runs the tester's
command with {gcode}, {bcode} and {out} (the path to write the record to) filled in, and reads the
record it wrote. Records are the tester's CSV (trim/neuramp_trim/record.py: a header naming its
columns, comma or whitespace). --vin1 and --vin2 are the two tones' differential input amplitudes in
volts (1 kHz and 7.5 kHz), which may differ.

On success it writes OUT/trim_codes.txt (gcode and bcode, with A_inf and fH at those words) and
OUT/trim_fit.log (every record's fit) and exits 0. A refused record, a missing record, a failed
driver: a message on stderr naming the record, exit status 2, nothing written. Checked before any
record is taken, each with a message on stderr and exit status 2: an OUT that already holds codes,
an OUT (or the nearest of its folders that exists) that is not a folder, a driver command that does
not parse, lacks {gcode}, {bcode} or {out}, or whose program is not found (bad arguments otherwise:
argparse's usage message and its exit status).
--fit fits each named record alone and prints its fit, exit status 2 if any is refused.
"""
import argparse
import os
from pathlib import Path
import shlex
import shutil
import subprocess
import sys
import tempfile

from .neuramp_trim import RecordError, fit_two_tones, read_record, trim
from .neuramp_trim.search import A_INF_TARGET_DB, FH_TARGET_HZ

EXIT_REFUSED = 2


class TrimFailed(Exception):
    pass


def _args(argv):
    p = argparse.ArgumentParser(prog="python3 -m trim", description=__doc__.split("\n\n")[0])
    src = p.add_mutually_exclusive_group(required=True)
    src.add_argument("--records", type=Path, help="folder of recorded files, one for each record asked")
    src.add_argument("--driver", help="tester command; {gcode}, {bcode} and {out} are filled in")
    src.add_argument("--fit", type=Path, nargs="+", help="fit these records alone, no search")
    p.add_argument("--name", default="g{gcode}_b{bcode}.csv", help="file name of a record in --records")
    p.add_argument("--vin1", type=float, help="1 kHz tone's differential input amplitude, V")
    p.add_argument("--vin2", type=float, help="7.5 kHz tone's differential input amplitude, V")
    p.add_argument("--vref", type=float, default=0.5, help="VREF, V (default 0.5)")
    p.add_argument("--out", type=Path, help="folder for trim_codes.txt and trim_fit.log")
    a = p.parse_args(argv)
    if a.fit is None:
        missing = [n for n in ("vin1", "vin2", "out") if getattr(a, n) is None]
        if missing:
            p.error("the search needs " + ", ".join("--" + n for n in missing))
        if a.vin1 <= 0 or a.vin2 <= 0:
            p.error("--vin1 and --vin2 must be positive")
        for msg in (_out_problem(a.out), a.driver is not None and _driver_problem(a.driver)):
            if msg:
                print(f"trim: {msg}; no record taken, nothing written", file=sys.stderr)
                sys.exit(EXIT_REFUSED)
    return a


def _out_problem(out: Path):
    """Why OUT cannot take the codes, or None: it already holds codes, or it (or the nearest of its
    folders that exists) is not a folder."""
    if out.exists() and not out.is_dir():
        return f"--out {out} is a file, not a folder"
    if (out / "trim_codes.txt").exists():
        return f"{out} already holds trim_codes.txt from an earlier trim; give a new folder"
    up = out
    while not up.exists() and up != up.parent:
        up = up.parent
    if not up.is_dir():
        return f"--out {out}: {up} is a file, not a folder"
    return None


def _driver_problem(driver: str):
    """Why the tester command cannot be run, or None: it does not parse, it lacks a field that the
    search fills in or holds another, or its program is not found (on PATH, or as the path given)."""
    try:
        words = shlex.split(driver)
    except ValueError as e:
        return f"--driver {driver!r} does not parse: {e}"
    if not words:
        return "--driver is empty"
    lacking = [f for f in ("{gcode}", "{bcode}", "{out}") if f not in driver]
    if lacking:
        return f"--driver {driver!r} lacks {', '.join(lacking)}"
    try:
        prog = [w.format(gcode=8, bcode=8, out="record.csv") for w in words][0]
    except (KeyError, IndexError, ValueError) as e:
        return f"--driver {driver!r}: a field other than {{gcode}}, {{bcode}} and {{out}} ({e})"
    if os.sep in prog:
        if not (os.path.isfile(prog) and os.access(prog, os.X_OK)):
            return f"--driver's program {prog} does not exist or is not executable"
    elif shutil.which(prog) is None:
        return f"--driver's program {prog} is not found on PATH"
    return None


def _fit_file(path: Path, vref: float):
    if not path.is_file():
        raise TrimFailed(f"no record {path}")
    try:
        return fit_two_tones(read_record(path), vref)
    except RecordError as e:
        msg = str(e) if str(e).startswith(str(path)) else f"{path}: {e}"
        raise TrimFailed(f"refused record {msg}") from e


def main(argv=None) -> int:
    a = _args(argv)
    try:
        if a.fit is not None:
            bad = 0
            for path in a.fit:
                try:
                    print(f"{path}: {_fit_file(path, a.vref).summary()}")
                except TrimFailed as e:
                    print(f"trim: {e}", file=sys.stderr)
                    bad += 1
            return EXIT_REFUSED if bad else 0

        with tempfile.TemporaryDirectory(prefix="trim-") as tmp:
            def measure(g: int, b: int):
                if a.records is not None:
                    return _fit_file(a.records / a.name.format(gcode=g, bcode=b), a.vref)
                out = Path(tmp) / f"g{g}_b{b}.csv"
                cmd = [w.format(gcode=g, bcode=b, out=out) for w in shlex.split(a.driver)]
                try:
                    p = subprocess.run(cmd, capture_output=True, text=True)
                except OSError as e:
                    raise TrimFailed(f"tester driver did not start at gcode {g} bcode {b}: {e}") from e
                if p.returncode != 0:
                    raise TrimFailed(f"tester driver failed at gcode {g} bcode {b} (exit {p.returncode}): "
                                     f"{p.stderr.strip()[-500:]}")
                return _fit_file(out, a.vref)

            try:
                res = trim(measure, a.vin1, a.vin2)
            except ValueError as e:   # a record whose tones fit no first-order roll-off
                raise TrimFailed(f"refused record: {e}") from e
    except TrimFailed as e:
        print(f"trim: {e}; nothing written", file=sys.stderr)
        return EXIT_REFUSED

    try:
        a.out.mkdir(parents=True, exist_ok=True)
        (a.out / "trim_fit.log").write_text(
            f"# trim procedure: {res.records} records, vin1 {a.vin1:.6g} V, vin2 {a.vin2:.6g} V, "
            f"VREF {a.vref:g} V; targets A_inf {A_INF_TARGET_DB} dB, fH {FH_TARGET_HZ:g} Hz\n"
            + "\n".join(res.log) + "\n")
        # The codes last, whole or not at all: written beside, then renamed.
        tmp = a.out / "trim_codes.txt.part"
        tmp.write_text(f"gcode = {res.gcode}\nbcode = {res.bcode}\n"
                       f"# at these words: A_inf {res.a_inf_db:.4f} dB, fH {res.fh_hz:.1f} Hz\n")
        tmp.replace(a.out / "trim_codes.txt")
    except OSError as e:
        print(f"trim: could not write in {a.out}: {e}; no codes written", file=sys.stderr)
        return EXIT_REFUSED
    print(f"trim: gcode {res.gcode}, bcode {res.bcode} (A_inf {res.a_inf_db:.4f} dB, fH {res.fh_hz:.1f} Hz, "
          f"{res.records} records); written {a.out / 'trim_codes.txt'} and {a.out / 'trim_fit.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
