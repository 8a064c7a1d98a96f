"""Loop model of sicring"""
import os

# One thread for the linear algebra: the matrices here are small, and the bench shares cores.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
