"""Studies of the ZC-CDTA and its input cell."""

import os

# One thread for the linear algebra of each study worker: the studies start one worker a core,
# and BLAS threads on top of them take the cores from each other. This must run before numpy
# is first imported, so it stands here, ahead of every study module.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
