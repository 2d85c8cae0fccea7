# ---------------------------------------------------------------------------
# conftest.py
# Test workers, one per core this process may use
# ---------------------------------------------------------------------------

import os


def pytest_xdist_auto_num_workers(config):
    # psutil counts every core of the machine, so a run under taskset would
    # start more workers than it has cores
    return len(os.sched_getaffinity(0))
