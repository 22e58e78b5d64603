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
