"""Phase-domain model of the Pucrel loop, fitted per corner from block simulations"""

import os

# One thread for NumPy's linear algebra: the benches already run in parallel on every core.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
