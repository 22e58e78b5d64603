"""neuramp trim: the production trim procedure (neuramp_trim), its command line (python3 -m trim) and
its bench driver (bench)."""
import os

# One BLAS thread: the fits are small, and the machine's cores are shared with the simulator's runs.
for _k in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_k, "1")
