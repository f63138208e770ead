import os

# one core per bench run: small matrices on every thread of a loaded machine ran 600 times slower
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
