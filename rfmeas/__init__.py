"""Waveform measurements of the register-file benches."""

import os

# Keep BLAS to one thread
# The measurements do no linear algebra, and OpenBLAS starting its thread pool
# on every import of NumPy costs more CPU time than a short measurement.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
