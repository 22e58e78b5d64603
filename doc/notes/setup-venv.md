# A new user's `make` stopped at the trim bench: no scipy

Seen (design review R42): on a fresh machine python3 has numpy and no scipy, and `make` stopped at
the trim bench. On this machine, the trim bench run with the system's python3 first on PATH
(`signoff sim signoff/neuramp.toml trim --corner ss_cold --samples 0`) exits with
"ModuleNotFoundError: No module named 'scipy'". The README named no command that made the venv;
only .ci/run made one.

Cause: the venv was .ci/run's, not the Makefile's, so `make` and `make check` run by hand used the
system's python3.

Fix: the Makefile makes build/venv (numpy, scipy and pytest from PyPI, from the python3 on PATH) as a
prerequisite of every target that runs Python (typical, test, check, signoff, trim-yield) and
exports PATH with build/venv/bin first, so signoff's `python3 -m trim.bench` and `python3 -m
model.bench` run in it. .ci/run keeps its apt packages (make, python3-venv) and its tool check (now
with netgen) and calls `make check` alone. `make curves` keeps the python3 found without the venv
(it needs matplotlib, which the venv does not have).

Result: a fresh clone of commit 0b064c8 in /tmp/trimfresh-1798032519/n, `env -i
PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk make`: netlists, layouts and
extractions, build/venv from /usr/bin/python3 (Python 3.13.5; numpy 2.5.5, scipy 1.18.1, pytest
9.2.0), then all 11 benches at tt to the trim bench's rows: 39 rows met, nef missed (the stretch
row, on signoff/pending), gcode 10, bcode 6, gain_1k_db 45.948; exit status 0 in 1027 s (17.1 min;
a trim bench ran beside it for its first 6 min). HOME held only .xschem afterwards. `make test` in a
fresh clone of 8e01e38 the same way: venv made, 103 passed, 39 s. The first try, a clone of 8c840be
under /tmp/tmp.Lf7kq8ad30 as `mktemp -d` named it, stopped at the ac bench after 22 s on the path's
capitals (doc/notes/bench-setcs-path-case.md).
