"""The test session's plumbing for running under pytest-xdist (`make test`:
`pytest -n <usable cores> --dist loadscope`), registered by conftest.py.

Controller (the process pytest was started as; with xdist it only hands out
work):
  - a fresh run id, $ALDER_CI_RUN, for once() below (a new run never reuses
    an old run's result); a pytest started inside a test (test_badinput)
    gets its own run id and records nothing;
  - the subprocess limit: $ALDER_SLOTS, a folder of alder.cores.usable()
    slot files (alder.cores.slot), unless an outer session set one;
  - build/ci/cost and build/ci/writes emptied; at the end build/ci/cost/run.json
    (wall time, cores, workers) and the write-conflict check below.
Every process that runs tests (each xdist worker, or the one process):
  - cost records: per test phase (setup, with the fixtures it sets up; call;
    teardown) the process's CPU (RUSAGE_SELF + RUSAGE_CHILDREN user+system)
    and wall time, its cell and kind (alder.costs.categorise), appended to
    build/ci/cost/<worker>.jsonl;
  - the build/ files it writes (open for writing, rename/replace targets,
    a subprocess's working folder; via a Python audit hook), per owner:
    the scope the running test belongs to, or once(key) while it computes;
    written to build/ci/writes/<worker>.json.  The controller FAILS the run
    when two owners could clash (alder.costs.conflicts): under loadscope
    any two scopes may run at the same time on two workers.
loadscope keeps a module on one worker (its module fixtures computed once);
SCOPE_GROUP puts a module on the same worker as the one whose session
fixtures and in-process simulation caches it shares.
"""
import fcntl
import json
import os
import pickle
import re
import resource
import shutil
import sys
import threading
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
CI = os.path.abspath(os.environ.get("ALDER_CI_DIR") or os.path.join(BUILD, "ci"))   # (tests of this plugin: elsewhere)
COST = os.path.join(CI, "cost")
WRITES = os.path.join(CI, "writes")
RUN_ENV, NESTED_ENV = "ALDER_CI_RUN", "ALDER_CI_NESTED"
# module -> the module whose scope it runs in (same worker): test_xcheck_quoted
# uses test_xcheck_seq's clean cross-check runs and the in-process deck cache
# (alder.xcheck.bench) that they fill
SCOPE_GROUP = {"test_xcheck_quoted.py": "test_xcheck_seq.py"}
# modules split into one scope per cell and/or corner named in a test's
# parameters (and one for the tests naming none): e.g. test_xcheck_seq's flops
# are independent (each its own clean run, once(), its own build/<flop>/xcheck),
# so they run on two workers at once.  A module split by corner must share
# nothing between its corners but once() results.  A cell is ours (al_*) or
# the kit's (test_calibration's bracket of our Liberty of each kit flop).
SPLIT = {"test_xcheck_seq.py": ("cell",), "test_fresh_views.py": ("cell", "corner"), "test_calibration.py": ("cell",)}
CELL_PARAM = re.compile(r"\b(al_[a-z0-9]+_\d+|sky130_fd_sc_hd__[a-z0-9]+_\d+)\b")
CORNER_PARAM = re.compile(r"\b((?:tt|ss|ff)_n?\d+C_\dv\d\d)\b")

_owner = [None]             # who writes now: a scope, or "once:<key>"
_writes = {}                # owner -> {"files": set, "cwds": set} (a once owner also "users": the scopes asking)
_once_cost = []             # [(key, own CPU s, cells, kind)] of once() computations in this process
_lock = threading.Lock()


def scope_of(nodeid):
    """The loadscope scope of a test id: xdist's (up to its last '::', i.e.
    its file or file::Class); a module of SCOPE_GROUP's in its group's module;
    a module of SPLIT's (after grouping) split by the cell and/or corner its
    parameters name: 'tests/test_xcheck_seq.py[al_dfrbp2h_1]',
    'tests/test_fresh_views.py[al_dfbbp2h_1-ss_100C_1v60]'."""
    scope = nodeid.rsplit("::", 1)[0]
    f = scope.split("::")[0]
    base = f.rsplit("/", 1)[-1]
    if base in SCOPE_GROUP:
        scope = f[:len(f) - len(base)] + SCOPE_GROUP[base]
        base = SCOPE_GROUP[base]
    if base in SPLIT and "[" in nodeid:
        params = nodeid[nodeid.index("["):]
        found = [m.group(1) for what, rx in (("cell", CELL_PARAM), ("corner", CORNER_PARAM)) if what in SPLIT[base]
                 for m in [rx.search(params)] if m]
        if found:
            return f"{scope.split('::')[0]}[{'-'.join(found)}]"
    return scope


def recording():
    return not os.environ.get(NESTED_ENV)


# ---------------------------------------------------------------- once()
def once(key, fn, cells=(), kind=None):
    """fn() computed once per test run across every worker: the first caller
    computes it under a file lock (build/ci/once/<run>/<key>.lock) and pickles
    the result there; the others wait for the lock and read it.  A failure is
    recorded and raised again in every caller (named as another worker's).
    With cells and kind, its CPU is recorded apart (split evenly between the
    cells), not on the test phase that asked first."""
    run = os.environ.get(RUN_ENV)
    if not run:
        raise RuntimeError(f"once({key!r}): no ${RUN_ENV} (the test session's controller sets it)")
    d = os.path.join(CI, "once", run)
    os.makedirs(d, exist_ok=True)
    safe = "".join(c if c.isalnum() or c in "-_." else "_" for c in key)
    res, err = os.path.join(d, safe + ".pickle"), os.path.join(d, safe + ".error")
    if _owner[0] is not None:
        with _lock:
            _writes.setdefault(f"once:{key}", {"files": set(), "cwds": set()}).setdefault("users", set()).add(_owner[0])
    with open(os.path.join(d, safe + ".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)          # waiting here holds no subprocess slot
        if os.path.isfile(res):
            with open(res, "rb") as f:
                return pickle.load(f)
        if os.path.isfile(err):
            raise RuntimeError(f"once({key!r}) failed in another worker of this run:\n{open(err).read()}")
        prev, _owner[0] = _owner[0], f"once:{key}"
        n0, c0 = len(_once_cost), _cpu()
        try:
            value = fn()
        except BaseException as e:
            with open(err, "w") as f:
                f.write(f"{type(e).__name__}: {e}")
            raise
        finally:
            _owner[0] = prev
            if cells and kind:
                inner = sum(c for _, c, _, _ in _once_cost[n0:])     # nested once() records its own
                _once_cost.append((key, _cpu() - c0 - inner, tuple([cells] if isinstance(cells, str) else cells),
                                   kind))
        with open(res + ".tmp", "wb") as f:
            pickle.dump(value, f)
        os.replace(res + ".tmp", res)
        return value


def _cpu():
    """User + system CPU s of this process and of its children waited for."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


# ---------------------------------------------------------------- the write recorder
MODELS = os.path.join(BUILD, "models")


def _path(p):
    if isinstance(p, int) or p is None:
        return None
    try:
        p = os.path.abspath(os.fsdecode(p))
    except TypeError:
        return None
    if p.startswith(MODELS + os.sep):       # alder.models: a file named by its content, written whole
        return None                          # and renamed into place: two writers leave the same bytes
    return p if p.startswith(BUILD + os.sep) and not p.startswith(CI + os.sep) and p != CI else None


_WRITE = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_APPEND | os.O_TRUNC


def _audit(event, args):
    if event in ("open", "os.rename", "subprocess.Popen", "os.remove") and _owner[0] is not None:
        _record(event, args, _owner[0], _writes)


def _record(event, args, owner, store):
    """Add what the audit event writes under build/ to store[owner]."""
    if event == "open":
        path, mode, flags = args
        if not ((isinstance(mode, str) and set(mode) & set("wax+")) or (isinstance(flags, int) and flags & _WRITE)):
            return
        kind, p = "files", _path(path)
    elif event == "os.rename":
        kind, p = "files", _path(args[1])
    elif event == "os.remove":
        kind, p = "files", _path(args[0])
    else:
        kind, p = "cwds", _path(args[2])
    if p is None:
        return
    with _lock:
        store.setdefault(owner, {"files": set(), "cwds": set()})[kind].add(p)


def declare_tool_folder(path):
    """Record that a subprocess the recorder cannot see into (a Python
    subprocess: the alder command line) wrote into path, as a tool folder."""
    if _owner[0] is not None:
        _record("subprocess.Popen", (None, None, path, None), _owner[0], _writes)


# ---------------------------------------------------------------- the plugin
class Plugin:
    def __init__(self, config):
        self.config = config
        self.worker = getattr(config, "workerinput", {}).get("workerid", "main")
        self.controller = not hasattr(config, "workerinput")
        self.t0 = time.time()
        self.cost_file = None
        self.conflicts = []

    # -- setup of the run (controller)
    def start_controller(self):
        from alder import cores
        nested = bool(os.environ.get(RUN_ENV))
        run = f"{time.strftime('%Y%m%d-%H%M%S')}-{os.getpid()}"
        os.environ[RUN_ENV] = run
        if nested:
            os.environ[NESTED_ENV] = "1"
        else:
            os.environ.pop(NESTED_ENV, None)
        if recording():
            for d in (COST, WRITES):
                shutil.rmtree(d, ignore_errors=True)
                os.makedirs(d)
            for kind in ("once", "slots"):            # earlier runs' (this run's are made after)
                d = os.path.join(CI, kind)
                for old in sorted(os.listdir(d)) if os.path.isdir(d) else []:
                    if old != run:
                        shutil.rmtree(os.path.join(d, old), ignore_errors=True)
        if self._xdist() and self.config.getoption("dist", "no") != "loadscope":
            raise pytest.UsageError("tests/ciplugin.py: under pytest-xdist run with --dist loadscope "
                                    "(a module's build/ outputs are race-free only on one worker)")
        if not os.environ.get(cores.ENV):
            os.environ[cores.ENV] = cores.make_slots(os.path.join(CI, "slots", run), cores.usable())

    @pytest.hookimpl(tryfirst=True)
    def pytest_sessionstart(self, session):
        if recording() and (not self.controller or not self._xdist()):     # this process runs tests
            sys.addaudithook(_audit)
            os.makedirs(COST, exist_ok=True)
            self.cost_file = open(os.path.join(COST, f"{self.worker}.jsonl"), "a", buffering=1)

    def _xdist(self):
        """The controller hands the tests out to xdist workers."""
        return self.controller and bool(self.config.getoption("numprocesses", None))

    # -- per test
    def _cells(self, item):
        from alder.costs import categorise
        cs = getattr(item, "callspec", None)
        params = list(cs.params.values()) if cs else []
        return categorise(item.path.name, params, list(item.fixturenames), getattr(getattr(item, "module", None), "NAME", None))

    def _measure(self, item, phase):
        if self.cost_file is None:
            yield
            return
        scope = scope_of(item.nodeid)
        prev, _owner[0] = _owner[0], scope
        c0, n0, t0 = _cpu(), len(_once_cost), time.time()
        try:
            yield
        finally:
            wall = time.time() - t0
            onces = _once_cost[n0:]
            cpu = _cpu() - c0 - sum(c for _, c, _, _ in onces)
            cell, kind = self._cells(item)
            rec = dict(nodeid=item.nodeid, module=item.path.name, scope=scope, phase=phase, cpu_s=round(cpu, 3),
                       wall_s=round(wall, 3), t0=round(t0, 3), cell=cell, kind=kind, worker=self.worker)
            lines = [rec]
            for key, c, cells, k in onces:        # a once() computation: its own records, its wall left on the phase
                lines += [dict(rec, phase=f"once:{key}", cpu_s=round(c / len(cells), 3), wall_s=0.0, cell=x, kind=k)
                          for x in cells]
            self.cost_file.write("".join(json.dumps(r) + "\n" for r in lines))
            _owner[0] = prev

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_setup(self, item):
        yield from self._measure(item, "setup")

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_call(self, item):
        yield from self._measure(item, "call")

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_teardown(self, item, nextitem):
        yield from self._measure(item, "teardown")

    # -- the end
    @pytest.hookimpl(tryfirst=True)
    def pytest_sessionfinish(self, session, exitstatus):
        if self.cost_file is not None:
            self.cost_file.close()
            with _lock:
                data = {o: {k: sorted(v) for k, v in w.items()} for o, w in _writes.items()}
            for w in data.values():
                w.setdefault("files", [])
                w.setdefault("cwds", [])
            with open(os.path.join(WRITES, f"{self.worker}.json"), "w") as f:
                json.dump(data, f, indent=0)
        if not self.controller or not recording():
            return
        from alder import cores
        from alder.costs import CostError, conflicts, load_writes
        workers = self.config.getoption("numprocesses", None) or 1
        with open(os.path.join(COST, "run.json"), "w") as f:
            # cores: the run's slots (alder.cores: its usable cores, or fewer when an outer $ALDER_SLOTS says so)
            json.dump(dict(wall_s=round(time.time() - self.t0, 1), cores=len(cores.slot_files()) or cores.usable(),
                           usable=cores.usable(), workers=workers,
                           run=os.environ.get(RUN_ENV), exitstatus=int(exitstatus)), f)
        import glob
        try:
            self.conflicts = conflicts(load_writes(WRITES))
            ran = [p for p in glob.glob(os.path.join(COST, "*.jsonl")) if os.path.getsize(p)]
            if ran and not glob.glob(os.path.join(WRITES, "*.json")):
                self.conflicts = [("?", "?", WRITES, "no write records although tests ran: the check cannot run")]
        except CostError as e:
            self.conflicts = [("?", "?", str(e), "write records unreadable")]
        if self.conflicts and session.exitstatus == 0:
            session.exitstatus = pytest.ExitCode.TESTS_FAILED

    def pytest_terminal_summary(self, terminalreporter):
        if self.conflicts:
            tr = terminalreporter
            tr.section("build/ write conflicts (FAIL): two scopes or once() computations that may run at once")
            for a, b, p, why in self.conflicts[:40]:
                tr.line(f"{os.path.relpath(p, ROOT)}: {a} / {b}: {why}")
            if len(self.conflicts) > 40:
                tr.line(f"... {len(self.conflicts) - 40} more")


def configure(config):
    """Called from conftest.pytest_configure."""
    p = Plugin(config)
    if p.controller:
        p.start_controller()
    config.pluginmanager.register(p, "alder-ci")
    return p


def make_scheduler(config, log):
    """loadscope with SCOPE_GROUP's modules in their group's scope."""
    if config.getoption("dist") != "loadscope":
        return None
    from xdist.scheduler import LoadScopeScheduling

    class Grouped(LoadScopeScheduling):
        def _split_scope(self, nodeid):
            return scope_of(nodeid)
    return Grouped(config, log)
