"""Where the characteriser's ngspice decks run: a concurrent.futures-style
executor, local by default, a Dask distributed cluster when
$ALDER_DASK_SCHEDULER names its scheduler ("tcp://host:8786").

    executor(size) -> LocalPool(size()) or DaskPool(address)   (context managers:
                      submit(wd, name, deck), first_done(futures), result(f, wd, name))
    run_here(wd, name, deck) -> result                 one deck here, no pool

Both pools run the same task, alder.char.ngtask.run, on the deck (each
`.include "FILE"` / `.lib "FILE" SECTION` renamed to a bare name), the bytes
of those files and the .spiceinit text; it returns stdout, the process's
CPU s and the files the deck wrote.  The client writes <name>.sp in the run
folder at submit, <name>.log and the returned files at the end: the run
folder holds what it held when ngspice ran in it.

LocalPool: n threads; scratch folders in the run folder (.ngspice-<name>-*,
removed), alder.cores.slot() held around each ngspice process; an
AlderError when the thread starting it holds slots (its threads would wait
for those, for ever on a run of one or two slots).
DaskPool: distributed.Client(address) within CONNECT_S s, a worker within
WORKERS_S s; each file's bytes scattered once per run under its SHA-256; a
task per deck, in the worker's temporary folder (`dask worker --nthreads 1`:
a thread per ngspice).  Workers need distributed and ngspice 45 on PATH, not
alder (the task goes by value), the kit or the build folder.  Failures are
AlderErrors naming the scheduler and the deck, never a local fallback: no
scheduler, no worker at the start, a worker that died running the deck
(allowed-failures, then KilledWorker), a deck dropped (its files lost with
their workers, the connection lost), no worker or connection for LOST_S s.
"""
import concurrent.futures as cf
import hashlib
import os
import re
import threading
import time
import uuid

from alder import AlderError, cores
from alder.char import ngtask
from alder.tools import SPICEINIT

SCHEDULER_ENV = "ALDER_DASK_SCHEDULER"
CONNECT_S = 20       # s: to connect to the scheduler
WORKERS_S = 60       # s: for the first worker to be there
LOST_S = 120         # s: no worker, or no scheduler connection, while decks wait
POLL_S = 2           # s: how often a wait for decks checks the cluster

# `.include FILE`, `.inc FILE`, `.lib FILE SECTION` (a `.lib SECTION` alone opens a section: no file)
_REF = re.compile(r"^(\s*\.(include|inc|lib)\s+)(\"([^\"]*)\"|'([^']*)'|(\S+))(.*)$", re.I)
_files = {}              # absolute path -> ((size, mtime_ns), sha256, bytes)
_files_lock = threading.Lock()


def _refs(line):
    """(the line's file argument match, path) when the line names a file, else None."""
    m = _REF.match(line)
    if m is None:
        return None
    if m.group(2).lower() == "lib" and not m.group(7).split():
        return None
    return m, next(g for g in m.group(4, 5, 6) if g is not None)


def _read(path, why):
    """(sha256, bytes) of a file a deck names, read once per size and mtime;
    AlderError when it is missing or itself names another file (which a
    worker would not have)."""
    try:
        st = os.stat(path)
    except OSError:
        raise AlderError(f"{why} names {path}: no such file")
    stamp = (st.st_size, st.st_mtime_ns)
    with _files_lock:
        got = _files.get(path)
    if got and got[0] == stamp:
        return got[1], got[2]
    with open(path, "rb") as f:
        data = f.read()
    for n, line in enumerate(data.decode("latin-1").splitlines(), 1):
        if _refs(line):
            raise AlderError(f"{why} names {path}, whose line {n} `{line.strip()}` names another file: "
                             f"not shipped to a worker; a deck's files must name no other file")
    sha = hashlib.sha256(data).hexdigest()
    with _files_lock:
        _files[path] = (stamp, sha, data)
    return sha, data


def prepare(wd, name, deck):
    """The deck as the task runs it (each file it names renamed to a bare
    <sha[:12]>-<file name>) and {that name: the file's bytes}.  A relative
    path is the run folder's (where ngspice ran before).  AlderError naming
    the deck when a file is missing."""
    lines, inputs = deck.split("\n"), {}
    for k, line in enumerate(lines):
        r = _refs(line)
        if r is None:
            continue
        m, p = r
        full = os.path.normpath(os.path.join(wd, p))
        sha, data = _read(full, f"deck {name} ({os.path.join(wd, name + '.sp')}): `{line.strip()}`")
        local = f"{sha[:12]}-{os.path.basename(full)}"
        inputs[local] = data
        lines[k] = f'{m.group(1)}"{local}"{m.group(7)}'
    return "\n".join(lines), inputs


def write_deck(wd, name, deck):
    """<name>.sp in wd: the deck as written (its files' own paths)."""
    with open(os.path.join(wd, name + ".sp"), "w") as f:
        f.write(deck)


def write_back(wd, name, result):
    """The task's stdout as <name>.log and the files it returned, in wd."""
    with open(os.path.join(wd, name + ".log"), "w") as f:
        f.write(result["stdout"])
    for rel, data in result["files"].items():
        p = os.path.normpath(os.path.join(wd, rel))
        if os.path.relpath(p, wd).startswith(".."):
            raise AlderError(f"deck {name}: returned file {rel!r} lies outside the run folder {wd}")
        os.makedirs(os.path.dirname(p), exist_ok=True)
        with open(p, "wb") as f:
            f.write(data)


def _local_task(wd, name, deck):
    """The deck run in a scratch folder under wd, holding a slot (the local pool)."""
    text, inputs = prepare(wd, name, deck)
    return ngtask.run(name, text, inputs, SPICEINIT, root=wd, slot=cores.slot, timeout=cores.ceiling("ngspice"))


def _local_result(get, wd, name):
    """get()'s task result, its .log and files written in wd; an error that
    is not an AlderError named by the deck."""
    try:
        res = get()
    except AlderError:
        raise
    except Exception as e:
        raise AlderError(f"deck {name} ({os.path.join(wd, name + '.sp')}): {type(e).__name__}: {e}") from e
    write_back(wd, name, res)
    return res


def run_here(wd, name, deck):
    """One deck in this thread (the local path, no pool): writes its .sp,
    its .log and its files in wd; returns the task's result."""
    write_deck(wd, name, deck)
    return _local_result(lambda: _local_task(wd, name, deck), wd, name)


class LocalPool:
    """n threads, each running one ngspice process at a time on this machine."""

    def __init__(self, n):
        if cores.holding():      # its threads would wait for those slots, for ever on one or two cores
            raise AlderError(f"the local ngspice pool started by a thread that holds {cores.holding()} run slots")
        self.processes = n
        self.ex = cf.ThreadPoolExecutor(n)

    def submit(self, wd, name, deck):
        write_deck(wd, name, deck)
        return self.ex.submit(_local_task, wd, name, deck)

    def first_done(self, futures):
        return cf.wait(list(futures), return_when=cf.FIRST_COMPLETED)[0]

    def result(self, f, wd, name):
        return _local_result(f.result, wd, name)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.ex.shutdown(wait=True, cancel_futures=exc[0] is not None)


def _shipped():
    """ngtask.run as the Dask task: a local function, which plain pickle
    cannot pickle by name, so that distributed pickles the task with
    cloudpickle, which (ngtask registered by value) carries ngtask's code
    in it: the workers need not have alder."""
    run = ngtask.run

    def run_deck(*args, **kwargs):
        return run(*args, **kwargs)
    return run_deck


class DaskPool:
    """The decks on a Dask distributed cluster: one task a deck."""

    def __init__(self, address):
        self.address = address
        self.where = f"Dask scheduler {address}"
        try:
            import cloudpickle
            import distributed
        except ImportError as e:
            raise AlderError(f"{SCHEDULER_ENV}={address}: {e}; install the project's requirements "
                             f"(pip install -r requirements.txt)") from e
        self.distributed = distributed
        cloudpickle.register_pickle_by_value(ngtask)      # the workers need not have alder
        try:
            self.client = distributed.Client(address, timeout=CONNECT_S, set_as_default=False)
        except Exception as e:
            raise AlderError(f"{SCHEDULER_ENV}={address}: cannot reach the Dask scheduler within {CONNECT_S} s "
                             f"({type(e).__name__}: {e})") from e
        try:
            try:
                self.client.wait_for_workers(1, timeout=WORKERS_S)
            except Exception as e:
                raise AlderError(f"{self.where}: no worker within {WORKERS_S} s ({type(e).__name__}: {e})") from e
            self.processes = sum(self.client.nthreads().values())
        except BaseException:
            self._close()
            raise
        self.task = _shipped()
        self.blobs = {}          # sha256 -> the future of its scattered bytes
        self.names = {}          # future key -> deck name

    def _blob(self, data):
        sha = hashlib.sha256(data).hexdigest()
        if sha not in self.blobs:
            key = f"alder-file-{sha}"
            self.blobs[sha] = self.client.scatter({key: data}, hash=False, broadcast=True)[key]
        return self.blobs[sha]

    def submit(self, wd, name, deck):
        write_deck(wd, name, deck)
        text, inputs = prepare(wd, name, deck)
        f = self.client.submit(self.task, name, text, {k: self._blob(v) for k, v in inputs.items()}, SPICEINIT,
                               timeout=cores.ceiling("ngspice"), key=f"alder-ngspice-{name}-{uuid.uuid4().hex}", pure=False)
        self.names[f.key] = name
        return f

    def first_done(self, futures):
        """The futures that are done, at least one: AlderError after LOST_S
        seconds without a worker or without the scheduler."""
        futures, since = list(futures), None
        while True:
            try:
                with self.client.as_current():
                    done = self.distributed.wait(futures, timeout=POLL_S, return_when="FIRST_COMPLETED").done
            except TimeoutError:
                done = ()
            except cf.CancelledError:           # a deck dropped (its inputs lost with their workers, ...):
                done = [f for f in futures if f.status != "pending"]     # result() names it
            if done:
                return done
            why = None
            if self.client.status != "running":
                why = f"connection to the scheduler {self.client.status}"
            else:
                try:
                    if not self.client.nthreads():
                        why = "no worker"
                except Exception as e:
                    why = f"scheduler unanswered ({type(e).__name__}: {e})"
            if why is None:
                since = None
                continue
            since = since or time.time()
            if time.time() - since > LOST_S:
                waiting = sorted(self.names.get(f.key, f.key) for f in futures)
                raise AlderError(f"{self.where}: {why} for {LOST_S} s; decks waiting: {' '.join(waiting[:20])}"
                                 + (f" ... ({len(waiting)})" if len(waiting) > 20 else ""))

    def result(self, f, wd, name):
        sp = os.path.join(wd, name + ".sp")
        try:
            res = f.result()
        except self.distributed.KilledWorker as e:
            raise AlderError(f"deck {name} ({sp}): its worker died on {self.where} ({e})") from e
        except cf.CancelledError as e:
            raise AlderError(f"deck {name} ({sp}): cancelled on {self.where} ({type(e).__name__}: {e})") from e
        except Exception as e:
            raise AlderError(f"deck {name} ({sp}) on {self.where}: {type(e).__name__}: {e}") from e
        write_back(wd, name, res)
        return res

    def _close(self):
        try:
            self.client.close(timeout=CONNECT_S)
        except Exception:
            pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self._close()          # its futures released: the scheduler drops the decks still waiting


def executor(size):
    """The pool of a run: on $ALDER_DASK_SCHEDULER's cluster when it is set,
    else size() local threads."""
    address = os.environ.get(SCHEDULER_ENV, "").strip()
    return DaskPool(address) if address else LocalPool(size())
