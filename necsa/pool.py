"""Process pools of the flow. Every pool starts its workers with the forkserver
method, never by forking the calling process: the flow runs threads (the report's
block checks side by side, a pool's own management thread, the extraction in the
background), and a worker forked from a threaded process inherits whatever lock
another thread held at that instant (tempfile's, for one) and can wait on it for
ever. tests/test_pool.py fails on any pool in necsa/ made otherwise.

A forkserver worker is forked from the server, which keeps the environment of the
moment it started; each worker takes the environment of the process that made its
pool instead (the timing log's current step, NECSA_TIMING_STEP, above all)."""
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor

START_METHOD = "forkserver"


def _take_environ(env: dict) -> None:
    os.environ.clear()
    os.environ.update(env)


def processes(n: int) -> ProcessPoolExecutor:
    """A pool of n (at least 1) worker processes started by forkserver, each with the
    caller's environment as it is now."""
    return ProcessPoolExecutor(max(1, int(n)), mp_context=multiprocessing.get_context(START_METHOD),
                               initializer=_take_environ, initargs=(dict(os.environ),))
