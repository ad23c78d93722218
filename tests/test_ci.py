"""The test run's machinery: pools sized from the cores this process may use
(alder.cores.usable), the cross-process subprocess limit (alder.cores.slot),
once() across processes (tests/ciplugin.py), the scope grouping, the write
recorder, and .ci/tools (the EDA tools CI cannot install)."""
import os
import shutil
import subprocess
import sys
import textwrap

import pytest

import ciplugin
from alder import AlderError, cores
from conftest import ROOT

PY = sys.executable


def _py(code, env=None, affinity=None):
    """Run Python code in a fresh process (PYTHONPATH: the repo and tests/); its stdout."""
    e = dict(os.environ if env is None else env)
    e["PYTHONPATH"] = ROOT + os.pathsep + os.path.join(ROOT, "tests")
    cmd = [PY, "-c", textwrap.dedent(code)]
    if affinity:
        cmd = ["taskset", "-c", affinity] + cmd
    p = subprocess.run(cmd, cwd=ROOT, env=e, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert p.returncode == 0, p.stdout
    return p.stdout


# ---------------------------------------------------------------- pools
POOLS = """
    import os
    from alder import cores, grade
    from alder.char import deck
    from alder.xcheck import bench
    print(cores.usable(), deck.pool_size(), bench.POOL, cores.pool(2), cores.pool(6))
"""


def _env(**kv):
    e = {k: v for k, v in os.environ.items() if k not in ("ALDER_JOBS", "ALDER_XCHECK_POOL")}
    e.update(kv)
    return e


@pytest.mark.parametrize("cpus,want", [("0", [1, 1, 1, 1, 1]), ("0-1", [2, 2, 2, 2, 2])])
def test_pools_follow_the_affinity_not_cpu_count(cpus, want):
    """Under taskset the pools size to the cores the process may use (this
    machine's os.cpu_count() is larger)."""
    got = [int(x) for x in _py(POOLS, _env(), cpus).split()]
    assert got == want and os.cpu_count() > want[0]


def test_pools_unpinned_one_per_usable_core_up_to_8():
    n = len(os.sched_getaffinity(0))
    assert [int(x) for x in _py(POOLS, _env()).split()] == [n, min(8, n), min(8, n), min(2, n), min(6, n)]


def test_overrides_kept_under_taskset():
    out = _py(POOLS, _env(ALDER_JOBS="5", ALDER_XCHECK_POOL="3"), "0-1").split()
    assert out[1:3] == ["5", "3"]


@pytest.mark.parametrize("bad", ["0", "two", "-1"])
def test_alder_jobs_validated(bad, monkeypatch):
    from alder.char import deck
    monkeypatch.setenv("ALDER_JOBS", bad)
    with pytest.raises(AlderError, match="ALDER_JOBS"):
        deck.pool_size()


def test_no_pool_sizes_from_cpu_count():
    """Every pool sizes from alder.cores (the affinity), none from os.cpu_count()."""
    hits = []
    for d in ("alder", "tests"):
        for dp, _, fs in os.walk(os.path.join(ROOT, d)):
            for f in fs:
                if f.endswith(".py") and f not in ("cores.py", "test_ci.py"):
                    text = open(os.path.join(dp, f)).read()
                    if "cpu_count" in text:
                        hits.append(os.path.join(dp, f))
    assert hits == []


# ---------------------------------------------------------------- the slot limit
JOBS = """
    import os, sys, threading, time, uuid
    from alder import cores
    marks, done, maxf, n_jobs, units, hold = sys.argv[1:7]
    def job(k):
        with cores.slot(int(units)):
            m = [os.path.join(marks, uuid.uuid4().hex) for _ in range(int(units))]
            for p in m:
                open(p, "w").close()
            seen = len(os.listdir(marks))
            for _ in range(4000 if int(hold) else 0):      # hold on until `hold` markers are there (a bounded count)
                seen = max(seen, len(os.listdir(marks)))
                if seen >= int(hold):
                    break
                time.sleep(0.005)
            with open(maxf, "a") as f:
                f.write(f"{seen}\\n")
            time.sleep(0.15)
            for p in m:
                os.remove(p)
        open(os.path.join(done, f"{os.getpid()}-{k}"), "w").close()
    ts = [threading.Thread(target=job, args=(k,)) for k in range(int(n_jobs))]
    [t.start() for t in ts]
    [t.join() for t in ts]
"""


def _burst(tmp_path, slots_dir, jobs, units=(1, 1), hold=0):
    """Two processes, jobs[i] threads in process i (all started at once),
    each job holding units[i] slots while a marker file per unit exists
    (with hold, until it has seen that many markers, or a bounded count of
    polls: the two processes' start-up, slow under load, cannot keep them
    apart); (the most markers seen at once, jobs done)."""
    marks, done, maxf = tmp_path / "marks", tmp_path / "done", tmp_path / "max.txt"
    for d in (marks, done):
        d.mkdir()
    e = dict(os.environ, PYTHONPATH=ROOT)
    e.pop(cores.ENV, None)
    if slots_dir:
        e[cores.ENV] = str(slots_dir)
    ps = [subprocess.Popen([PY, "-c", textwrap.dedent(JOBS), str(marks), str(done), str(maxf), str(j), str(u), str(hold)],
                           env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
          for j, u in zip(jobs, units)]
    outs = [p.communicate()[0] for p in ps]
    assert all(p.returncode == 0 for p in ps), outs
    return max(int(x) for x in open(maxf).read().split()), len(os.listdir(done))


@pytest.mark.parametrize("n", [1, 3])
def test_slots_never_exceeded(tmp_path, n):
    """N slots, 3N short jobs from 2 processes (each wanting to run all of
    its own at once): never more than N at once, and all done; the limit
    binds (N at once is reached)."""
    slots = cores.make_slots(str(tmp_path / "slots"), n)
    jobs = ((3 * n + 1) // 2, 3 * n // 2)
    most, done = _burst(tmp_path, slots, jobs)
    assert most == n and done == 3 * n


def test_without_slots_no_limit(tmp_path):
    """No $ALDER_SLOTS: the same burst runs more than N at once (the counter sees it)."""
    most, done = _burst(tmp_path, None, (3, 3), hold=6)
    assert most > 3 and done == 6


def test_multi_slot_requests_count(tmp_path):
    """A process taking 2 slots a job beside one taking 1 a job, on 3 slots:
    never more than 3 slot units held, all done."""
    slots = cores.make_slots(str(tmp_path / "slots"), 3)
    most, done = _burst(tmp_path, slots, (3, 3), units=(2, 1))
    assert most <= 3 and done == 6


def test_slot_folder_without_slots_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.ENV, str(tmp_path))
    with pytest.raises(AlderError, match="no slot files"):
        with cores.slot():
            pass


def test_slot_released_on_error(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.ENV, cores.make_slots(str(tmp_path / "s"), 1))
    with pytest.raises(RuntimeError):
        with cores.slot():
            raise RuntimeError("x")
    with cores.slot():           # the one slot is free again (a leak would hang here)
        pass


def test_tools_run_holds_a_slot(tmp_path, monkeypatch):
    """alder.tools.run takes a slot: with the only slot held elsewhere it waits."""
    import fcntl
    import threading
    from alder import tools
    s = cores.make_slots(str(tmp_path / "s"), 1)
    monkeypatch.setenv(cores.ENV, s)
    fd = os.open(os.path.join(s, "slot.0"), os.O_RDWR)
    fcntl.flock(fd, fcntl.LOCK_EX)
    t = threading.Thread(target=tools.run, args=(["true"], str(tmp_path / "w"), "t.log"))
    t.start()
    t.join(0.5)
    alive = t.is_alive()
    fcntl.flock(fd, fcntl.LOCK_UN)
    os.close(fd)
    t.join()
    assert alive and os.path.isfile(tmp_path / "w" / "t.log")


# ---------------------------------------------------------------- once()
ONCE = """
    import os, sys, time
    import ciplugin
    count, key, fail = sys.argv[1:4]
    def fn():
        with open(count, "a") as f:
            f.write("x")
        time.sleep(0.3)
        if fail == "1":
            raise ValueError("broken build")
        return {"value": 42, "pid": os.getpid()}
    try:
        print("OK", ciplugin.once(key, fn))
    except Exception as e:
        print("ERR", e)
"""


def _once(tmp_path, run, key, fail=False, n=2):
    e = dict(os.environ, PYTHONPATH=ROOT + os.pathsep + os.path.join(ROOT, "tests"),
             ALDER_CI_RUN=run, ALDER_CI_DIR=str(tmp_path / "ci"))
    count = tmp_path / f"{run}-{key}.count"
    ps = [subprocess.Popen([PY, "-c", textwrap.dedent(ONCE), str(count), key, "1" if fail else "0"], env=e,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for _ in range(n)]
    return [p.communicate()[0].strip() for p in ps], open(count).read()


def test_once_computes_once_across_processes(tmp_path):
    outs, count = _once(tmp_path, "r1", "gds-x")
    assert count == "x" and len(set(outs)) == 1 and outs[0].startswith("OK {'value': 42"), outs
    outs2, count2 = _once(tmp_path, "r2", "gds-x")          # a new run recomputes
    assert count2 == "x" and outs2[0] != outs[0]


def test_once_failure_raised_in_every_caller(tmp_path):
    outs, count = _once(tmp_path, "r3", "pex-x", fail=True)
    assert count == "x", count
    assert all(o.startswith("ERR") and "broken build" in o for o in outs), outs
    assert any("another worker" in o for o in outs), outs


def test_once_without_run_id_fails(monkeypatch):
    monkeypatch.delenv("ALDER_CI_RUN", raising=False)
    with pytest.raises(RuntimeError, match="ALDER_CI_RUN"):
        ciplugin.once("k", lambda: 1)


# ---------------------------------------------------------------- scopes, the write recorder
def test_scope_grouping():
    """test_xcheck_quoted runs in test_xcheck_seq's scopes, which split by the
    flop a test's parameters name; any other module is xdist's own scope."""
    s = ciplugin.scope_of
    assert s("tests/test_xcheck_quoted.py::test_a[al_dfrbp2h_1]") == "tests/test_xcheck_seq.py[al_dfrbp2h_1]"
    assert s("tests/test_xcheck_seq.py::test_d[al_dfbbp2h_1-clear arc halved-tt_025C_1v80]") == \
        "tests/test_xcheck_seq.py[al_dfbbp2h_1]"
    assert s("tests/test_xcheck_seq.py::test_p[ss_100C_1v60-al_dfrbp2h_1]") == "tests/test_xcheck_seq.py[al_dfrbp2h_1]"
    assert s("tests/test_xcheck_seq.py::test_b") == s("tests/test_xcheck_seq.py::test_u[True]") == \
        s("tests/test_xcheck_quoted.py::test_b") == "tests/test_xcheck_seq.py"
    assert s("tests/test_maj3.py::test_lvs") == "tests/test_maj3.py"
    assert s("tests/test_seqlib.py::test_x[al_dfbbp2h_1]") == "tests/test_seqlib.py"
    assert s("tests/test_x.py::K::test_c[p]") == "tests/test_x.py::K"


def test_scope_split_by_cell_and_corner(monkeypatch):
    """A module split by cell and corner: one scope per (cell, corner) its
    parameters name, in either order; by corner alone, one per corner; a
    test naming neither stays in the module's scope."""
    monkeypatch.setattr(ciplugin, "SPLIT", {"test_a.py": ("cell", "corner"), "test_b.py": ("corner",)})
    s = ciplugin.scope_of
    assert s("tests/test_a.py::t[al_dfbbp2h_1-ss_100C_1v60]") == s("tests/test_a.py::u[ss_100C_1v60-1.012-al_dfbbp2h_1]") \
        == "tests/test_a.py[al_dfbbp2h_1-ss_100C_1v60]"
    assert s("tests/test_a.py::t[al_dfbbp2h_1-tt_025C_1v80]") == "tests/test_a.py[al_dfbbp2h_1-tt_025C_1v80]"
    assert s("tests/test_a.py::t[al_maj3_1]") == "tests/test_a.py[al_maj3_1]"
    assert s("tests/test_a.py::t[ff_n40C_1v95]") == "tests/test_a.py[ff_n40C_1v95]"
    assert s("tests/test_b.py::t[al_maj3_1-tt_025C_1v80]") == "tests/test_b.py[tt_025C_1v80]"
    assert s("tests/test_a.py::t[x]") == s("tests/test_a.py::t") == "tests/test_a.py"
    assert s("tests/test_a.py::t[sky130_fd_sc_hd__dfbbp_1-tt_025C_1v80]") == \
        "tests/test_a.py[sky130_fd_sc_hd__dfbbp_1-tt_025C_1v80]"                 # a kit cell
    assert s("tests/test_a.py::t[sky130_fd_sc_hd__dfrbp_1]") == "tests/test_a.py[sky130_fd_sc_hd__dfrbp_1]"


def test_recorder_sees_writes_under_build():
    """The audit events recorded for an owner: files opened for writing,
    renamed/replaced onto or removed under build/ (not build/ci, not reads,
    not elsewhere) and subprocess folders."""
    d = os.path.join(ROOT, "build", "al_x", "lib")
    rec = {}

    def hook(event, args):
        ciplugin._record(event, args, "me", rec)
    hook("open", (os.path.join(d, "a.txt"), "w", 0))
    hook("open", (os.path.join(d, "r.txt"), "r", 0))
    hook("open", (os.path.join(d, "b.txt"), None, os.O_WRONLY | os.O_CREAT))
    hook("open", (os.path.join(d, "ro.txt"), None, os.O_RDONLY))
    hook("os.rename", (os.path.join(d, "t"), os.path.join(d, "c.gds"), None, None))
    hook("os.remove", (os.path.join(d, "old.log"), None))
    hook("subprocess.Popen", ("magic", ["magic"], d, None))
    hook("subprocess.Popen", ("magic", ["magic"], None, None))
    hook("open", (os.path.join(ciplugin.CI, "x.json"), "w", 0))
    hook("open", ("/tmp/elsewhere.txt", "w", 0))
    hook("open", (3, "w", 0))
    assert rec == {"me": {"files": {os.path.join(d, f) for f in ("a.txt", "b.txt", "c.gds", "old.log")},
                          "cwds": {d}}}


# ---------------------------------------------------------------- .ci/tools
TOOLS = ["magic", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog", "vvp"]


def _path_without(tmp_path, skip):
    b = tmp_path / "bin"
    b.mkdir()
    for t in TOOLS:
        if t != skip:
            os.symlink(shutil.which(t), b / t)
    return str(b)


@pytest.mark.parametrize("missing", TOOLS)
def test_ci_stops_naming_a_missing_tool(tmp_path, missing):
    """.ci/run with a PATH lacking one tool: non-zero at once, naming it,
    before anything is installed or run."""
    p = subprocess.run(["/bin/bash", os.path.join(ROOT, ".ci", "run")], env={"PATH": _path_without(tmp_path, missing)},
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    assert p.returncode != 0 and f" {missing}" in p.stdout and "not on PATH" in p.stdout, p.stdout
    assert "pip" not in p.stdout and "apt" not in p.stdout


def test_ci_tool_check_passes_with_every_tool(tmp_path):
    p = subprocess.run(["/bin/bash", os.path.join(ROOT, ".ci", "tools")], env={"PATH": _path_without(tmp_path, None)},
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert p.returncode == 0 and "EDA tools on PATH" in p.stdout, p.stdout


def test_ci_stops_without_libngspice(tmp_path):
    """A copy of .ci/tools whose library folders hold no libngspice (this
    test's edit of the copy, not a switch of the product): non-zero, naming
    the library."""
    text = open(os.path.join(ROOT, ".ci", "tools")).read()
    dirs = ("/usr/local/lib/", "/usr/lib/", "/usr/lib/x86_64-linux-gnu/", "/usr/lib64/")
    for d in dirs:
        assert f"{d}libngspice.so*" in text, d
        text = text.replace(f"{d}libngspice.so*", f"{tmp_path}/none{dirs.index(d)}/libngspice.so*")
    copy = tmp_path / "tools"
    copy.write_text(text)
    p = subprocess.run(["/bin/bash", str(copy)], env={"PATH": _path_without(tmp_path, None)},
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert p.returncode != 0 and "libngspice" in p.stdout and "not found" in p.stdout, p.stdout


def test_ci_tool_not_executable_is_missing(tmp_path):
    b = _path_without(tmp_path, "sta")
    fake = os.path.join(b, "sta")
    open(fake, "w").write("#!/bin/sh\n")          # there, but not executable
    p = subprocess.run(["/bin/bash", os.path.join(ROOT, ".ci", "tools")], env={"PATH": b},
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert p.returncode != 0 and " sta" in p.stdout, p.stdout


def test_make_test_runs_xdist_loadscope():
    p = subprocess.run(["make", "-n", "test", "TEST_JOBS=3"], cwd=ROOT, text=True, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT)
    assert "-n 3 --dist loadscope --no-loadscope-reorder" in p.stdout, p.stdout


def test_requirements_name_what_the_run_uses():
    names = {l.split(">")[0].split("=")[0].strip().lower() for l in open(os.path.join(ROOT, "requirements.txt"))
             if l.strip() and not l.startswith("#")}
    assert {"pytest", "pytest-xdist", "tqdm"} <= names


def test_dist_other_than_loadscope_refused(tmp_path):
    """Under xdist only loadscope keeps a module's build/ outputs on one worker."""
    e = {k: v for k, v in os.environ.items() if not k.startswith("ALDER_CI")}
    e.update(ALDER_CI_DIR=str(tmp_path / "ci"), PYTHONPATH=ROOT)
    p = subprocess.run([PY, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-n", "2", "--dist", "load",
                        "tests/test_rules.py"], cwd=ROOT, env=e, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert p.returncode != 0 and "--dist loadscope" in p.stdout, p.stdout[-2000:]


@pytest.mark.parametrize("make_rc,costs_rc,want", [(0, 1, 1), (0, 0, 0), (2, 1, 2), (2, 0, 2)])
def test_ci_exit_when_the_cost_table_fails(tmp_path, make_rc, costs_rc, want):
    """.ci/run (a verbatim copy, in a planted clone) with stand-ins for apt-get,
    make (the tests: exit make_rc) and python3 (`-m alder.costs`: exit costs_rc;
    pip: 0): tests passing but no cost table exits 1, naming it; otherwise the
    tests' exit code."""
    clone = tmp_path / "clone"
    (clone / ".ci").mkdir(parents=True)
    for f in ("run", "tools"):
        shutil.copy(os.path.join(ROOT, ".ci", f), clone / ".ci" / f)
    shutil.copy(os.path.join(ROOT, "GAPS.md"), clone / "GAPS.md")
    b = _path_without(tmp_path, None)
    for t in ("date", "nproc", "cat"):
        os.symlink(shutil.which(t), os.path.join(b, t))
    stand = {"apt-get": "exit 0", "make": f"exit {make_rc}",
             "python3": f'[ "$1 $2" = "-m alder.costs" ] && exit {costs_rc}\n[ "$1" = "-c" ] && echo 1\nexit 0'}
    for t, body in stand.items():
        p = os.path.join(b, t)
        open(p, "w").write(f"#!/bin/sh\n{body}\n")
        os.chmod(p, 0o755)
    p = subprocess.run(["/bin/bash", str(clone / ".ci" / "run")], env={"PATH": b}, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    assert p.returncode == want, p.stdout
    said = "== CI: FAIL: the tests passed but the cost table could not be made" in p.stdout
    assert said == (make_rc == 0 and costs_rc != 0), p.stdout


# DELIBERATE TEST BUG, applied to a copy of tests/ciplugin.py in a planted test
# folder: the worker's write records are not written at the end of the session.
NO_WRITES = ('            with open(os.path.join(WRITES, f"{self.worker}.json"), "w") as f:\n'
             '                json.dump(data, f, indent=0)\n')


@pytest.mark.parametrize("bug", [False, True])
def test_ci_no_write_records_fails(tmp_path, bug):
    """A session of one passing test, recording into its own CI folder
    (ALDER_CI_DIR): with the plugin as it is, it passes; with the copy that
    writes no write records, the session FAILS naming it."""
    t = tmp_path / "tests"
    t.mkdir()
    shutil.copy(os.path.join(ROOT, "tests", "conftest.py"), t / "conftest.py")
    text = open(os.path.join(ROOT, "tests", "ciplugin.py")).read()
    assert text.count(NO_WRITES) == 1
    if bug:
        text = "# DELIBERATE TEST BUG: no write records\n" + text.replace(NO_WRITES, "            pass\n")
    (t / "ciplugin.py").write_text(text)
    (t / "test_one.py").write_text("def test_one():\n    assert True\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith(("ALDER_CI", "ALDER_SLOTS", "PYTEST"))}
    env.update(PYTHONPATH=ROOT, ALDER_CI_DIR=str(tmp_path / "ci"))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist", str(t)],
                       cwd=str(tmp_path), env=env, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert "1 passed" in p.stdout, p.stdout
    said = "no write records although tests ran: the check cannot run" in p.stdout
    assert (p.returncode, said) == ((1, True) if bug else (0, False)), p.stdout
