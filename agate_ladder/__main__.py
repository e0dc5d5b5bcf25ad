import os
import sys

# One thread for the solver's linear algebra, as for each ngspice run: the stages run their own
# processes and threads side by side, and OpenBLAS threads in each of them would fight for the cores.
# OpenBLAS reads these when NumPy is first imported.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from .cli import main  # noqa: E402

sys.exit(main())
