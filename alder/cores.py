"""The cores this process may use, and a limit on heavy subprocesses shared
by every process of one test run.

    usable() -> int        len(os.sched_getaffinity(0)): the cores this process
                           may run on (taskset, cgroup cpusets), not os.cpu_count()
    pool(cap=8) -> int     a thread pool's size: usable() up to cap
    slot(n=1)              context manager held around ONE heavy subprocess
                           (ngspice, Magic, netgen, KLayout, OpenROAD, sta, yosys,
                           iverilog/vvp, a layout script)
    holding() -> int       the slots this thread holds
    make_slots(folder, n)  the controller's side: n lock files in folder

The limit: $ALDER_SLOTS names a folder of lock files slot.0 .. slot.<N-1>
(the test session's controller makes them, N = its usable cores).  slot()
takes one of them with a non-blocking fcntl.flock, trying each in turn and
sleeping a little between rounds, so that however many processes (pytest-xdist
workers) and threads (their internal ngspice pools) run at once, at most N
heavy subprocesses run.  A slot is held only while its subprocess runs, never
while waiting for other work, so no holder waits on another (no deadlock).
Two exceptions keep that true on a run of one or two slots (taskset -c 0,
-c 0,1), where slot(2) takes them all: a thread that holds slots and runs
a subprocess inside them (a test holding two for a Dask cluster's two
ngspice processes while its client runs iverilog) takes no more, and the
local ngspice pool (alder.char.pool) refuses to start in such a thread,
whose slots its own threads would wait for, for ever.
flock locks belong to an open file, so two threads of one process that
each open the file exclude each other too.  Without $ALDER_SLOTS there is no
limit (a plain `make` step).  A named folder with no slot files FAILS
(AlderError): a limit that cannot be applied is not silently dropped.

Fair shares: in each process one waiting thread polls at a time (its
others queue behind it), and a process polls the more often the fewer slots
it holds (every POLL + POLL_HELD x held seconds), so when a slot frees, a
process holding none (a test running one short STA or Magic job) most
likely takes it before one whose pool of eight threads already holds
several: a worker with a big pool cannot starve the others.

A request for n > 1 slots (the block flow: OpenROAD with NUM_CORES threads)
first takes the folder's `multi` lock (blocking), so two such requests never
hold parts of each other's slots; single-slot holders never wait while
holding, so the n are always granted in the end.
"""
import contextlib
import fcntl
import glob
import os
import random
import threading
import time

from alder import AlderError

ENV = "ALDER_SLOTS"
POLL = 0.01              # s: the sleep between two rounds over the slot files of a process holding none ...
POLL_HELD = 0.04         # s: ... plus this for each slot it holds (fair shares between processes, below)
_poller = threading.Lock()   # one thread of a process polls at a time
_held = [0]                  # slots this process holds
_count = threading.Lock()    # guards _held
_mine = threading.local()    # .n: the slots this thread holds


def usable():
    """The cores this process may run on."""
    return len(os.sched_getaffinity(0))


def pool(cap=8):
    """A pool's size: one thread per usable core, at most cap, at least 1."""
    return max(1, min(cap, usable()))


def make_slots(folder, n):
    """Create the slot files slot.0 .. slot.<n-1> (and the multi lock) in folder."""
    if n < 1:
        raise AlderError(f"slots: {n} slots asked for in {folder}; at least 1")
    os.makedirs(folder, exist_ok=True)
    for old in glob.glob(os.path.join(folder, "slot.*")):
        os.remove(old)
    for i in range(n):
        open(os.path.join(folder, f"slot.{i}"), "w").close()
    open(os.path.join(folder, "multi"), "w").close()
    return folder


def slot_files(folder=None):
    """The slot files of $ALDER_SLOTS (or folder); [] when no limit is set."""
    folder = folder or os.environ.get(ENV, "")
    if not folder:
        return []
    files = sorted(glob.glob(os.path.join(folder, "slot.*")), key=lambda p: int(p.rsplit(".", 1)[1]))
    if not files:
        raise AlderError(f"{ENV}={folder}: no slot files there (slot.0 ...): the subprocess limit cannot be applied")
    return files


def _try(path):
    fd = os.open(path, os.O_RDWR)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(fd)
        return None
    return fd


def _take_one(files):
    with _poller:
        start = random.randrange(len(files))
        while True:
            for k in range(len(files)):
                fd = _try(files[(start + k) % len(files)])
                if fd is not None:
                    with _count:
                        _held[0] += 1
                    return fd
            time.sleep((POLL + POLL_HELD * _held[0]) * random.uniform(0.8, 1.2))


def holding():
    """The slots this thread holds (0 outside slot())."""
    return getattr(_mine, "n", 0)


@contextlib.contextmanager
def slot(n=1):
    """Hold n of the run's slots (none without $ALDER_SLOTS) around one
    subprocess; none more inside a thread's own slot() (it runs within them)."""
    files = slot_files()
    if not files or holding():
        yield
        return
    n = max(1, min(n, len(files)))
    fds, multi = [], None
    try:
        if n > 1:
            multi = os.open(os.path.join(os.path.dirname(files[0]), "multi"), os.O_RDWR | os.O_CREAT)
            fcntl.flock(multi, fcntl.LOCK_EX)
        for _ in range(n):
            fds.append(_take_one(files))
        if multi is not None:
            fcntl.flock(multi, fcntl.LOCK_UN)
            os.close(multi)
            multi = None
        _mine.n = n
        yield
    finally:
        _mine.n = 0
        for fd in fds:
            fcntl.flock(fd, fcntl.LOCK_UN)
            os.close(fd)
            with _count:
                _held[0] -= 1
        if multi is not None:
            os.close(multi)


def run(*args, slots=1, **kwargs):
    """subprocess.run(*args, **kwargs) holding `slots` slots while it runs."""
    import subprocess
    with slot(slots):
        return subprocess.run(*args, **kwargs)
