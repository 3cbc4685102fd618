"""One core a simulation, machine-wide: every ngspice run of the benches holds one of the machine's cores while it runs.

signoff starts up to eight bench commands at once and counts each as one core, while one bench command may start
several single-threaded ngspice runs side by side. Each run therefore takes a core slot first: an exclusive lock on
one of `count()` slot files in a folder shared by every bench on the machine. The kernel drops a lock when its
process ends, so a crashed run frees its slot.

A waiting run announces its rank with a shared lock on a rank file; a run of a lower rank takes a free slot only
while no run of a higher rank waits. The ranks follow the critical path of a whole sign-off: the sampler's short
runs first, since its time limit is 10 minutes a run, then the loop's chain of runs, then bench loop's blocks
part, whose many independent runs fill the cores that are left. A thread may move its own runs to another rank
(`ranked`): the blocks part lifts its start transient and the model benches' chains to the loop's rank, and its
standby run, which nothing waits for, drops to the lowest.
"""

import contextlib
import fcntl
import os
import tempfile
import threading
import time
from pathlib import Path

RANKS = {"sampler": 0, "osc": 0, "loop": 1, "blocks": 2}
LOWEST = max(RANKS.values())
CHAIN = RANKS["loop"]
POLL_SECONDS = 0.2

_rank = LOWEST
_thread = threading.local()


def set_rank(bench):
    """The rank of this process's runs, by bench name; a bench not listed waits at the lowest rank."""
    global _rank
    _rank = RANKS.get(bench, LOWEST)


def current_rank():
    """The rank that a run started from this thread waits at."""
    rank = getattr(_thread, "rank", None)
    return _rank if rank is None else rank


@contextlib.contextmanager
def ranked(rank):
    """Runs started from this thread inside the with-statement wait at rank."""
    before = getattr(_thread, "rank", None)
    _thread.rank = rank
    try:
        yield
    finally:
        _thread.rank = before


def carry(task):
    """task wrapped to run at the submitting thread's rank, for a worker thread of a pool."""
    rank = current_rank()

    def wrapped(*arguments, **keywords):
        with ranked(rank):
            return task(*arguments, **keywords)
    return wrapped


def count():
    """Core slots on this machine: KLAVIK_CORES if set, else the cores this process may use."""
    given = os.environ.get("KLAVIK_CORES")
    if given is not None:
        value = int(given)
        if value < 1:
            raise ValueError(f"KLAVIK_CORES must be at least 1, not {given}")
        return value
    return len(os.sched_getaffinity(0))


def folder():
    """The slot folder, shared by every bench of this user on the machine."""
    path = Path(os.environ.get("KLAVIK_CORE_SLOTS") or Path(tempfile.gettempdir()) / f"klavik-cores-{os.getuid()}")
    path.mkdir(parents=True, exist_ok=True)
    return path


def _free_of_higher(place, rank):
    """True when no process waits at a rank above rank (a shared lock on a rank file marks a waiter)."""
    for higher in range(rank):
        with open(place / f"rank{higher}", "a+") as marker:
            try:
                fcntl.flock(marker, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return False
            fcntl.flock(marker, fcntl.LOCK_UN)
    return True


def _take_slot(place, slots):
    """An open slot file that this process now holds exclusively, or None when all are held."""
    for number in range(slots):
        handle = open(place / f"slot{number}", "a+")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def core(rank=None):
    """Hold one core slot for the body of the with-statement; waits, without a time limit, for a free one."""
    rank = current_rank() if rank is None else rank
    place = folder()
    slots = count()
    waiting = open(place / f"rank{rank}", "a+")
    fcntl.flock(waiting, fcntl.LOCK_SH)
    try:
        while True:
            held = _take_slot(place, slots) if _free_of_higher(place, rank) else None
            if held is not None:
                break
            time.sleep(POLL_SECONDS)
    finally:
        fcntl.flock(waiting, fcntl.LOCK_UN)
        waiting.close()
    try:
        yield
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()
