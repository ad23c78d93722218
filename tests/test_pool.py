"""The characteriser's decks on a Dask distributed cluster
(alder.char.pool, $ALDER_DASK_SCHEDULER) against the local pool.

A local cluster (distributed.LocalCluster: two worker processes of one
thread each, on 127.0.0.1, no dashboard; shut down in a finally block)
characterises al_maj3_1 at the tt corner (the pool knows no corner: one
corner's 6 decks ship, run and come back as the other's would) in a build
folder of its own; a local-pool run does the same in another: the Liberty files are byte for
byte the same, and so are the JSON figures less their timing ("run").
Its workers' ngspice processes hold two of the test run's slots
(alder.cores) while the cluster runs them.  A task's deck names no path of
this machine, and a worker started as `dask worker` where alder cannot be
imported runs one.

Each failure is an AlderError naming the scheduler or the deck: a scheduler
address nothing listens on (a free port of 127.0.0.1), a scheduler with no
worker, a deck garbled (ngspice fails on a worker; the passing deck it was
made from runs), a file the deck names missing (both pools) or naming
another file, a worker that dies running a deck (its process killed, with
the scheduler's allowed-failures at 0), every worker or the scheduler gone
mid-run, no worker reported while a deck waits.

One or two cores (taskset -c 0, -c 0,1: a run of one or two slots): a
thread holding every slot runs a heavy subprocess inside them without
waiting for one (the Dask test's iverilog inside its slot(2)); the local
pool started by a thread holding a slot fails, naming why, instead of its
threads waiting for that slot.  Each runs in a child process bounded by a
120 s time-out that fails the test.
"""
import contextlib
import json
import os
import re
import shutil
import signal
import socket
import subprocess
import sys
import textwrap
import threading
import time

import pytest

from alder import AlderError, ROOT, cores
from alder.cell import Cell
from alder.char import core, deck, pool, writer
from conftest import built

NAME = "al_maj3_1"
TT = "tt_025C_1v80"


@contextlib.contextmanager
def cluster(tmp_path, n=2, **config):
    """A local Dask cluster of n one-thread worker processes on 127.0.0.1,
    their temporary folder (the decks' scratch folders) tmp_path/workers;
    config: dask settings while it lives (its scheduler and nannies are in
    this process)."""
    import dask
    from distributed import LocalCluster
    tmp = tmp_path / "workers"
    tmp.mkdir()
    with dask.config.set(config):
        cl = LocalCluster(n_workers=n, threads_per_worker=1, processes=True, host="127.0.0.1",
                          dashboard_address=None, env={"TMPDIR": str(tmp)})
        try:
            yield cl
        finally:
            cl.close()


def free_port():
    s = socket.socket()
    s.bind(("127.0.0.1", 0))
    port = s.getsockname()[1]
    s.close()
    return port


def small_deck(cell, corner=TT):
    """One operating point of the cell (inputs low, supply on): a deck that
    reads the model subset and the R+C netlist and echoes one RESULT row."""
    pex, ports, _ = deck.netlist(cell)
    conn = {"VGND": "0", "VNB": "0", "VPWR": "p", "VPB": "p"}
    conn.update({p: "0" for p in cell.inputs})
    conn.update({o: o.lower() for o in cell.outputs})
    vdd = deck.CORNERS[corner]["vdd"]
    return (deck.head(cell, corner, pex) + f"Vp p 0 {vdd}\n" + deck.dut(0, cell, ports, conn)
            + ".control\nop\nlet i = -i(vp)\necho \"RESULT 0 0 0 i=$&i\"\n.endc\n.end\n")


def plan(name, text):
    return {TT: {"jobs": [(name, text, 1, "op", None, 1.0)]}}


def own_build(tmp_path, tag):
    """A build folder of the test's own holding a copy of the run's R+C netlist."""
    d = tmp_path / tag
    shutil.copytree(os.path.join(built(NAME).build, "pex"), d / "pex")
    return Cell(NAME, build=str(d))


# ---------------------------------------------------------------- what a task carries

def test_prepare_ships_every_file_by_bare_name(tmp_path):
    """The deck as a task runs it names no path of this machine: its model
    subset and netlist by bare names, their bytes beside it (the model
    file's own `.lib tt` opens a section: no file).  A netlist that names
    another file fails, naming both (that file would not reach a worker)."""
    cell = built(NAME)
    text = small_deck(cell)
    pex = deck.netlist(cell)[0]
    run, inputs = pool.prepare(str(tmp_path), "op", text)
    refs = [l for l in run.splitlines() if l.lower().startswith((".lib ", ".include "))]
    assert len(refs) == 2 and len(inputs) == 2 and "/" not in "".join(refs) + "".join(inputs), refs
    models = re.search(r'\.lib "([^"]+)"', text)[1]
    assert sorted(inputs.values()) == sorted(open(p, "rb").read() for p in (pex, models))
    rest = [l for l in text.splitlines() if not l.startswith((".lib ", ".include "))]
    assert [l for l in run.splitlines() if l not in refs] == rest
    nested = tmp_path / "nested.pex.spice"
    nested.write_text(f'.include "{pex}"\n' + open(pex).read())
    with pytest.raises(AlderError, match="names another file") as e:
        pool.prepare(str(tmp_path), "op", text.replace(pex, str(nested)))
    assert "deck op" in str(e.value) and str(nested) in str(e.value)


# ---------------------------------------------------------------- the same Liberty

def write_tt(cell):
    """The tt Liberty of the cell, characterised on the pool $ALDER_DASK_SCHEDULER names (else the local one)."""
    return [writer.save(cell, fig) for fig in core.characterise_many(cell, (TT,)).values()]


def test_dask_liberty_equals_local(tmp_path, monkeypatch):
    monkeypatch.delenv(deck.NETLIST_ENV, raising=False)
    runs = {}
    for how in ("local", "dask"):
        c = own_build(tmp_path, how)
        if how == "local":
            monkeypatch.delenv(pool.SCHEDULER_ENV, raising=False)
            paths = write_tt(c)
        else:
            with cluster(tmp_path, 2) as cl:
                monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
                with cores.slot(2):              # the cluster's two ngspice processes at once
                    paths = write_tt(c)
        figs = {}
        for p in paths:
            with open(p[:-len(".lib")] + ".json") as f:
                figs[os.path.basename(p)] = json.load(f)
        runs[how] = (c, {os.path.basename(p): open(p, "rb").read() for p in paths}, figs)
    (lc, llib, lfig), (dc, dlib, dfig) = runs["local"], runs["dask"]
    assert sorted(llib) == sorted(dlib) == [f"{NAME}__{TT}.lib"]
    for k in llib:
        assert llib[k] == dlib[k], k
        lrun, drun = lfig[k].pop("run"), dfig[k].pop("run")
        assert lfig[k] == dfig[k], k
        assert drun["processes"] == 2 and drun["jobs"] == lrun["jobs"] and drun["cpu_s"] > 0
        assert sorted(drun["deck_cpu_s"]) == sorted(lrun["deck_cpu_s"])
    # the run folders: the same decks (but for the build folder they name) and logs, no scratch left
    lwd, dwd = lc.sub("lib", "run"), dc.sub("lib", "run")
    assert sorted(os.listdir(lwd)) == sorted(os.listdir(dwd))
    assert not [f for f in os.listdir(lwd) + os.listdir(dwd) if f.startswith(".ngspice-")]
    assert not [f for f in os.listdir(tmp_path / "workers") if f.startswith(".ngspice-")]   # nor on the workers
    for f in os.listdir(lwd):
        if f.endswith(".sp"):
            assert open(os.path.join(lwd, f)).read().replace(lc.build, "B") == \
                open(os.path.join(dwd, f)).read().replace(dc.build, "B"), f
        if f.endswith(".log"):
            assert "RESULT " in open(os.path.join(dwd, f)).read(), f


def test_worker_without_alder_runs_decks(tmp_path, monkeypatch):
    """A worker started as `dask worker --nthreads 1` (no nanny) in a folder
    where alder cannot be imported (no PYTHONPATH) runs a deck: the task
    carries its code, the deck its files."""
    from distributed import Client
    wd = str(tmp_path / "run")
    with cluster(tmp_path, 0) as cl:
        env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
        env["TMPDIR"] = str(tmp_path / "workers")
        with open(tmp_path / "worker.log", "w") as log:
            w = subprocess.Popen([sys.executable, "-m", "dask", "worker", cl.scheduler_address, "--nthreads", "1",
                                  "--no-nanny", "--no-dashboard", "--host", "127.0.0.1"],
                                 cwd=str(tmp_path / "workers"), env=env, stdin=subprocess.DEVNULL,
                                 stdout=log, stderr=subprocess.STDOUT)
        try:
            with Client(cl.scheduler_address, set_as_default=False) as c:
                c.wait_for_workers(1, timeout=pool.WORKERS_S)
                assert list(c.run(lambda: __import__("importlib.util").util.find_spec("alder") is None).values()) \
                    == [True]
            monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
            (_, _, rows), = deck.run_all(plan("op", small_deck(built(NAME))), wd)[0]
        finally:
            w.terminate()
            try:
                w.wait(60)
            except subprocess.TimeoutExpired:
                w.kill()
                w.wait()
    assert rows[0][3]["i"] > 0 and "RESULT 0 0 " in open(os.path.join(wd, "op.log")).read()


# ---------------------------------------------------------------- failures

def test_unreachable_scheduler_fails(tmp_path, monkeypatch):
    """Nothing listens on the port: an AlderError naming the address, within
    the connect time-out, and no deck run here instead."""
    address = f"tcp://127.0.0.1:{free_port()}"
    monkeypatch.setenv(pool.SCHEDULER_ENV, address)
    wd = str(tmp_path / "run")
    with pytest.raises(AlderError, match="cannot reach the Dask scheduler") as e:
        deck.run_all(plan("op", small_deck(built(NAME))), wd)
    assert address in str(e.value)
    assert not [f for f in os.listdir(wd) if f.endswith(".log")]


def test_scheduler_without_workers_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "WORKERS_S", 2)
    wd = str(tmp_path / "run")
    with cluster(tmp_path, 0) as cl:
        monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
        with pytest.raises(AlderError, match="no worker within 2 s") as e:
            deck.run_all(plan("op", small_deck(built(NAME))), wd)
        assert cl.scheduler_address in str(e.value)
    assert not [f for f in os.listdir(wd) if f.endswith(".log")]


@pytest.mark.parametrize("how", ["local", "dask"])
def test_garbled_deck_fails_naming_it(tmp_path, monkeypatch, how):
    """The deck runs (its RESULT row read back); garbled (its cell's name
    misspelt on the instance line) ngspice fails on the worker: the error
    names the deck and its log, which holds ngspice's complaint."""
    cell = built(NAME)
    good = small_deck(cell)
    bad = good.replace(f" {cell.name}\n", f" {cell.name}_nosuch\n", 1)
    assert bad != good
    with cluster(tmp_path, 2) if how == "dask" else contextlib.nullcontext() as cl:
        if cl is None:
            monkeypatch.delenv(pool.SCHEDULER_ENV, raising=False)
        else:
            monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
        wd = str(tmp_path / "run")
        (_, _, rows), = deck.run_all(plan("good", good), wd)[0]
        assert rows[0][3]["i"] > 0
        with pytest.raises(AlderError, match="ngspice failed on") as e:
            deck.run_all(plan("bad", bad), wd)
    assert os.path.join(wd, "bad.sp") in str(e.value) and "see bad.log" in str(e.value)
    scratch = [os.listdir(wd)] + ([os.listdir(tmp_path / "workers")] if how == "dask" else [])
    assert not [f for fs in scratch for f in fs if f.startswith(".ngspice-")]
    log = open(os.path.join(wd, "bad.log")).read()
    assert f"{cell.name}_nosuch" in log and "RESULT" not in log


@pytest.mark.parametrize("how", ["local", "dask"])
def test_missing_file_fails_naming_it(tmp_path, monkeypatch, how):
    cell = built(NAME)
    pex = deck.netlist(cell)[0]
    gone = str(tmp_path / "gone" / "al_maj3_1.pex.spice")
    text = small_deck(cell).replace(f'.include "{pex}"', f'.include "{gone}"')
    assert gone in text
    with cluster(tmp_path, 2) if how == "dask" else contextlib.nullcontext() as cl:
        if cl is None:
            monkeypatch.delenv(pool.SCHEDULER_ENV, raising=False)
        else:
            monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
        with pytest.raises(AlderError, match="no such file") as e:
            deck.run_all(plan("lost", text), str(tmp_path / "run"))
    assert "deck lost" in str(e.value) and gone in str(e.value)


def _stat(pid):
    """(parent pid, start time) of a process, None when it is gone."""
    try:
        stat = open(f"/proc/{pid}/stat").read()
    except OSError:
        return None
    f = stat[stat.rindex(")") + 2:].split()
    return int(f[1]), int(f[19])


class Proc:
    """A process held by a pidfd, opened while its parent and start time are
    the ones seen: a signal reaches that very process, never another that
    got its pid later (this machine's pids wrap at 32768)."""

    def __init__(self, pid, seen):
        self.fd, self.pid = os.pidfd_open(pid), pid
        try:
            if _stat(pid) != seen:
                raise ProcessLookupError(pid)
            self.name = open(f"/proc/{pid}/comm").read().strip()
        except BaseException:
            os.close(self.fd)
            raise

    def kill(self):
        with contextlib.suppress(ProcessLookupError):
            signal.pidfd_send_signal(self.fd, signal.SIGKILL)

    def close(self):
        os.close(self.fd)


def _tree(pid):
    """pid's descendants, [Proc]."""
    kids = {}
    for d in os.listdir("/proc"):
        st = _stat(d) if d.isdigit() else None
        if st:
            kids.setdefault(st[0], []).append((int(d), st))
    out, todo = [], [pid]
    while todo:
        for k, st in kids.get(todo.pop(), []):
            try:
                out.append(Proc(k, st))
            except (OSError, ProcessLookupError):
                continue
            todo.append(k)
    return out


def _while_running(cl, wd, act):
    """run_all of one deck that waits in ngspice (`shell sleep 30`) on the
    cluster's one worker; act(worker, its processes) once its ngspice
    runs; the error run_all raised (it must end: no hang).  Its processes
    are killed in the end (none left behind)."""
    from distributed import Client
    text = small_deck(built(NAME)).replace(".control\n", ".control\nshell sleep 30\n")
    with Client(cl.scheduler_address, set_as_default=False) as c:
        (pid,) = c.run(os.getpid).values()
    worker = Proc(pid, _stat(pid))
    err = []

    def go():
        try:
            deck.run_all(plan("sleepy", text), wd)
        except Exception as e:
            err.append(e)
    th = threading.Thread(target=go)
    th.start()
    tree = []
    try:
        for _ in range(600):                      # polls 0.1 s apart until its ngspice runs
            for p in tree:
                p.close()
            tree = _tree(pid)
            if any(p.name == "ngspice" for p in tree):
                break
            time.sleep(0.1)
        assert any(p.name == "ngspice" for p in tree), [p.name for p in tree]
        act(worker, tree)
        th.join(pool.LOST_S + 60)                 # a guard: run_all ends long before
        assert not th.is_alive()
    finally:
        for p in tree:
            p.kill()
            p.close()
        worker.close()
    assert len(err) == 1 and isinstance(err[0], AlderError), err
    return str(err[0])


def test_worker_death_fails_naming_the_deck(tmp_path, monkeypatch):
    """The worker running a deck is killed, and its ngspice with it (its
    machine lost): with the scheduler's allowed-failures at 0, the error
    names the deck and the scheduler."""
    def kill(worker, tree):
        for p in [worker] + tree:
            p.kill()
    with cluster(tmp_path, 1, **{"distributed.scheduler.allowed-failures": 0}) as cl:
        monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
        why = _while_running(cl, str(tmp_path / "run"), kill)
    assert "deck sleepy" in why and "worker died" in why and cl.scheduler_address in why, why


@pytest.mark.parametrize("gone", ["workers", "scheduler"])
def test_cluster_gone_mid_run_fails_naming_the_deck(tmp_path, monkeypatch, gone):
    """While a deck runs, every worker leaves (the cluster scaled to none:
    the deck's scattered files go with them) or the scheduler closes: an
    AlderError naming the deck and the scheduler."""
    def act(worker, tree):
        if gone == "workers":
            cl.scale(0)
        else:
            cl.sync(cl.scheduler.close)
    # its nannies give up reaching a closed scheduler after 5 s, not 30
    with cluster(tmp_path, 1, **{"distributed.comm.timeouts.connect": "5s"}) as cl:
        monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
        why = _while_running(cl, str(tmp_path / "run"), act)
    assert "deck sleepy" in why and "cancelled" in why and cl.scheduler_address in why, why


def test_no_worker_while_decks_wait_fails_naming_them(tmp_path, monkeypatch):
    """The scheduler reports no worker (its answer replaced in the test)
    while a deck waits: after LOST_S (here 1 s) an AlderError naming the
    scheduler and the deck, not a wait for ever."""
    from distributed import Client
    monkeypatch.setattr(pool, "LOST_S", 1)
    monkeypatch.setattr(pool, "POLL_S", 0.5)
    with cluster(tmp_path, 1) as cl:
        monkeypatch.setenv(pool.SCHEDULER_ENV, cl.scheduler_address)
        monkeypatch.setattr(Client, "nthreads", lambda self, *a, **k: {})
        why = _while_running(cl, str(tmp_path / "run"), lambda worker, tree: None)
    assert f"Dask scheduler {cl.scheduler_address}: no worker for 1 s; decks waiting: sleepy" in why, why


# ---------------------------------------------------------------- one or two cores: no wait for a slot already held

NESTED = """
    import subprocess, sys
    from alder import cores
    files = cores.slot_files()
    with cores.slot(int(sys.argv[1])):
        with cores.slot():
            subprocess.run(["true"], check=True)
        free = [f for f in files if cores._try(f) is not None]     # the outer request still holds all it took
    print("done", len(free))
"""


@pytest.mark.parametrize("slots", [1, 2])
def test_nested_slot_does_not_wait_for_its_own(tmp_path, slots):
    """A run of one or two slots (taskset -c 0, or -c 0,1): a thread holding
    slot(2), which is all of them (test_dask_liberty_equals_local's, for the
    cluster's two ngspice processes), runs a heavy subprocess inside (the
    client's iverilog of its logic step): it takes no more slot and ends, and
    the outer request still holds every slot after the inner one ends.  It
    waited for ever for a slot it held itself; the 120 s bound FAILS."""
    folder = cores.make_slots(str(tmp_path / "slots"), slots)
    env = dict(os.environ, PYTHONPATH=ROOT, **{cores.ENV: folder})
    p = subprocess.run([sys.executable, "-c", textwrap.dedent(NESTED), "2"], env=env, capture_output=True,
                       text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert p.returncode == 0 and p.stdout.split() == ["done", "0"], p.stdout + p.stderr


POOLED = """
    import sys
    from alder import AlderError, cores
    from alder.char import deck
    text = open(sys.argv[1]).read()
    with cores.slot():
        try:
            deck.run_all({"tt": {"jobs": [("op", text, 1, "op", None, 1.0)]}}, sys.argv[2])
        except AlderError as e:
            print("refused:", e)
"""


def test_local_pool_inside_a_held_slot_fails(tmp_path):
    """A run of one slot: a thread holding it starts the local pool (its
    threads would wait for ever for that slot): an AlderError saying so,
    not a hang (the 120 s bound FAILS)."""
    folder = cores.make_slots(str(tmp_path / "slots"), 1)
    sp = tmp_path / "op.txt"
    sp.write_text(small_deck(built(NAME)))
    env = dict(os.environ, PYTHONPATH=ROOT, **{cores.ENV: folder})
    env.pop(pool.SCHEDULER_ENV, None)
    p = subprocess.run([sys.executable, "-c", textwrap.dedent(POOLED), str(sp), str(tmp_path / "run")], env=env,
                       capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert p.returncode == 0 and p.stdout.startswith("refused:") and "holds" in p.stdout, p.stdout + p.stderr


# ---------------------------------------------------------------- every row printed, then a non-zero exit

def _rows_then_exit(code):
    """A deck of its own (no kit, no netlist) that prints its one RESULT row
    and then quits with exit status `code` (ngspice's `quit N`)."""
    return (f"* rows then exit {code}\nV1 a 0 1\nR1 a 0 1\n.control\nop\nlet i = -i(v1)\n"
            f"echo \"RESULT 0 0 0 i=$&i\"\nquit {code}\n.endc\n.end\n")


@pytest.mark.parametrize("code", [0, 3])
def test_rows_then_nonzero_exit_fails_naming_the_deck(tmp_path, monkeypatch, code):
    """A deck that prints all its result rows and exits 0 is read; the same
    rows then exit 3 fail, naming the deck's path, the exit and its log."""
    monkeypatch.delenv(pool.SCHEDULER_ENV, raising=False)
    wd = str(tmp_path / "run")
    name = f"exit{code}"
    if code == 0:
        (_, _, rows), = deck.run_all(plan(name, _rows_then_exit(code)), wd)[0]
        assert rows[0][3]["i"] == pytest.approx(1.0)
        return
    with pytest.raises(AlderError, match=r"ngspice failed on .* \(exit 3, 1/1 points\)") as e:
        deck.run_all(plan(name, _rows_then_exit(code)), wd)
    assert os.path.join(wd, name + ".sp") in str(e.value) and f"see {name}.log" in str(e.value)
    assert "RESULT 0 0 0 i=" in open(os.path.join(wd, name + ".log")).read()


def test_exit_status_ignored_is_caught(tmp_path):
    """A copy of alder/char/deck.py whose reader looks only at the row count
    (a deliberate test bug) accepts the rows of a deck that exited 3: what
    test_rows_then_nonzero_exit_fails_naming_the_deck fails on."""
    from conftest import load_copy
    bug = load_copy(tmp_path, "alder/char/deck.py", 'if res["returncode"] or len(rows) != npoints:',
                    "if len(rows) != npoints:", "the exit status is not read", "tests/test_pool.py")
    res = dict(stdout="RESULT 0 0 0 i=1\n", returncode=3, wall_s=0.0, cpu_s=0.0)
    assert bug._rows(str(tmp_path), "exit3", res, 1) == [(0, 0, 0.0, {"i": 1.0})]
    with pytest.raises(AlderError, match=r"exit 3, 1/1 points"):
        deck._rows(str(tmp_path), "exit3", res, 1)


@pytest.mark.parametrize("stdout,npoints,msg", [
    ("RESULT 0 0 1e-9 d=1e-10\n", 2, r"exit 0, 1/2 points"),                     # a point missing, exit 0
    ("RESULT 0 0 1e-9 d=1e99\nRESULT 0 1 1e-9 d=2e-10\n", 2, r"measure d failed at point 0,0"),
    ("RESULT 0 0 1e-9 d=1e-10\nRESULT 0 1 1e-9 d=nan0x\n", 2, r"measure d unreadable \('nan0x'\)"),
    ("RESULT 0 0 1e-9 d=1e-10\nRESULT 0 1e-9 d=2e-10\n", 2, r"unreadable RESULT line '0 1e-9 d=2e-10'"),
    ("RESULT 0 0 1e-9 d=1e-10\nRESULT 0 1\n", 2, r"unreadable RESULT line '0 1'"),
])
def test_rows_missing_failed_or_unreadable_fail_naming_the_deck(tmp_path, stdout, npoints, msg):
    """The reader of a deck's RESULT rows, exit 0: a point missing, a
    measure that failed (ngspice's 1e99 left by a meas that found no
    crossing), a measure or a row that cannot be read: each an AlderError
    naming the deck; the same rows whole are read."""
    res = dict(stdout=stdout, returncode=0, wall_s=0.0, cpu_s=0.0)
    with pytest.raises(AlderError, match=msg) as e:
        deck._rows(str(tmp_path), "d", res, npoints)
    assert os.path.join(str(tmp_path), "d.sp") in str(e.value)
    good = dict(res, stdout="RESULT 0 0 1e-9 d=1e-10\nRESULT 0 1 1e-9 d=2e-10\n")
    assert deck._rows(str(tmp_path), "d", good, 2) == [(0, 0, 1e-9, {"d": 1e-10}), (0, 1, 1e-9, {"d": 2e-10})]
