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
    run(cmd, ...)          subprocess.run holding slots, stopped at its tool's
                           time-out (AlderError naming the tool and its input)
    ceiling(cmd) -> s      that time-out (CEILING_S)
    deadline(p)            the same time-out around a Popen the caller waits for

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
import signal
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


# Time-outs: a tool that hangs stops its check with a failure instead of
# hanging CI.  Each ceiling is far above any normal run of the tool here: the
# longest single run is the block's ORFS flow (make; about 2.5 minutes on its
# two threads, 18 Dec), and every other run is one step of a test module
# whose whole run takes at most about 12 minutes (tests/conftest.py, ORDER's
# notes).  So no verdict depends on the machine's speed: only a run that
# would never end reaches its ceiling.
CEILING_S = {"make": 4 * 3600, "openroad": 3600, "sta": 3600, "magic": 3600, "netgen": 3600,
             "klayout": 3600, "ngspice": 3600, "yosys": 1800, "iverilog": 1800, "vvp": 1800}
CEILING_OTHER_S = 1800      # any other program (a layout script run by python)


def ceiling(cmd):
    """The time-out in seconds of a command (a list, its tool first; or the tool's name)."""
    tool = os.path.basename(cmd if isinstance(cmd, str) else cmd[0])
    return CEILING_S.get(tool, CEILING_OTHER_S)


def timed_out(cmd, cwd, seconds):
    """The AlderError of a run stopped at its time-out: the tool, its input (the
    command line) and its folder."""
    args = cmd if isinstance(cmd, str) else " ".join(map(str, cmd))
    tool = os.path.basename(args.split()[0]) if args.split() else "?"
    return AlderError(f"{tool} stopped at its time-out of {seconds:g} s (far above any normal run): "
                      f"`{args}` in {cwd or os.getcwd()}")


def _kill_group(p):
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run(cmd, slots=1, input=None, **kwargs):
    """subprocess.run(cmd, input=input, **kwargs) holding `slots` slots while it
    runs.  The command runs in a session of its own: at ceiling(cmd) seconds
    it is killed with everything it started (the flow's make and its
    OpenROAD), then timed_out's AlderError; likewise on any interruption."""
    import subprocess
    t = ceiling(cmd)
    if input is not None:
        kwargs["stdin"] = subprocess.PIPE
    with slot(slots):
        with subprocess.Popen(cmd, start_new_session=True, **kwargs) as p:
            try:
                out, err = p.communicate(input, timeout=t)
            except subprocess.TimeoutExpired:
                _kill_group(p)
                p.communicate()
                raise timed_out(cmd, kwargs.get("cwd"), t) from None
            except BaseException:
                _kill_group(p)
                raise
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


@contextlib.contextmanager
def deadline(p, cwd=None):
    """Around the wait for a subprocess.Popen p: p is killed at ceiling(p.args)
    seconds, and then timed_out's AlderError is raised."""
    t = ceiling(p.args)
    fired = threading.Event()

    def kill():
        fired.set()
        p.kill()
    timer = threading.Timer(t, kill)
    timer.daemon = True
    timer.start()
    try:
        yield
    finally:
        timer.cancel()
    if fired.is_set():
        raise timed_out(p.args, cwd, t)
