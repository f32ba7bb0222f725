# ---------------------------------------------------------------------------
# __init__.py    toulane model package
# ---------------------------------------------------------------------------

import os

# Keep OpenBLAS to one thread. The model solves thousands of 6x6 systems, and
# on a loaded machine the spinning worker threads made that 40 times slower.
# This only holds when toulane is imported before NumPy.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
