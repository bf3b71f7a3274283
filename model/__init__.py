"""Harmonic transfer function model of the CUNIQ receiver."""

import os

# One thread for the linear algebra: sign-off runs one bench a core. This must precede
# the first import of numpy.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
