"""Shared fixtures.  Without a kit (PDK_ROOT unset, or PDK not sky130A) every
test that needs one fails with alder's 'nokit' message; nothing is skipped."""
import fcntl
import os
import pickle
import re
import shutil
import subprocess
import sys
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from alder.kit import kit  # noqa: E402


def alder(*args, env=None, cwd=ROOT):
    """Run `python3 -m alder ARGS`; returns (rc, stdout+stderr)."""
    e = dict(os.environ if env is None else env)
    e["PYTHONPATH"] = ROOT
    e["OMP_NUM_THREADS"] = "1"
    p = subprocess.run([sys.executable, "-m", "alder", *args], cwd=cwd, env=e, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return p.returncode, p.stdout


def once(key, fn):
    """fn() run once per test run (env ALDER_RUN_ID, set by the controller in
    pytest_configure) across xdist workers: the first caller runs it under a
    file lock and pickles the result under build/ci/<run id>/; every caller
    gets its own unpickled copy.  A failure is kept too: the later callers
    fail with its message instead of running fn again."""
    d = os.path.join(ROOT, "build", "ci", os.environ["ALDER_RUN_ID"])
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, re.sub(r"[^\w.-]", "_", key) + ".pkl")
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isfile(path):
            try:
                res = ("ok", fn())
            except BaseException as e:
                res = ("failed", f"{type(e).__name__}: {e}")
                raise
            finally:
                with open(path + ".tmp", "wb") as f:
                    pickle.dump(res, f)
                os.replace(path + ".tmp", path)
        with open(path, "rb") as f:
            kind, value = pickle.load(f)
    if kind != "ok":
        raise RuntimeError(f"once({key!r}) failed earlier in this run: {value}")
    return value


def pytest_configure(config):
    """The controller (or a run without xdist) names this test run."""
    if not hasattr(config, "workerinput"):
        os.environ["ALDER_RUN_ID"] = f"{time.strftime('%Y%m%d-%H%M%S')}-{os.getpid()}"


def pytest_unconfigure(config):
    if not hasattr(config, "workerinput"):
        shutil.rmtree(os.path.join(ROOT, "build", "ci", os.environ.get("ALDER_RUN_ID", "-")), ignore_errors=True)


def cells():
    """Every cell of the library: each folder under cells/ (a new cell joins by being there)."""
    d = os.path.join(ROOT, "cells")
    return sorted(n for n in os.listdir(d) if os.path.isdir(os.path.join(d, n)))


def built(name):
    """The cell built from its reference script into build/<cell> (GDS, R+C
    netlist), once per test run."""
    from alder.cell import Cell

    def build():
        kit()
        from alder import extract
        from alder.steps import step_gds
        c = Cell(name)
        step_gds(None, c)
        return extract.pex_netlist(c.gds, c.name, c.sub("pex"))
    once(f"built-{name}", build)
    return Cell(name)


def fresh_figs(name):
    """{corner: figures}: the one fresh characterisation of the cell's
    parasitic netlist at every corner in this test run, shared by every test
    that needs fresh figures (each caller gets its own copy)."""
    def run():
        from alder import liberty
        from alder.char.deck import NETLIST_ENV
        if os.environ.get(NETLIST_ENV):
            raise RuntimeError(f"{NETLIST_ENV} is set: the fresh run characterises the parasitic netlist only")
        figs = liberty.characterise_many(built(name))
        assert all(f["source"] == "parasitic netlist" for f in figs.values()), [f["source"] for f in figs.values()]
        return figs
    return once(f"fresh-{name}", run)


@pytest.fixture(scope="session")
def maj3():
    """al_maj3_1 built from its reference script into build/al_maj3_1 (GDS, PEX)."""
    return built("al_maj3_1")


def copy_views(cell, dest):
    """A copy of the cell's committed views under dest/views, to damage."""
    import shutil
    d = os.path.join(str(dest), "views")
    shutil.copytree(cell.views, d)
    return d


@pytest.fixture(scope="session")
def maj3_figs(maj3):
    """The run's fresh characterisation of al_maj3_1, both corners (shared by
    the Liberty and cross-check tests; each test deep-copies what it changes)."""
    return fresh_figs("al_maj3_1")


ORDER = ["test_block", "test_maj3", "test_liberty", "test_xcheck", "test_grade", "test_damage"]


def pytest_collection_modifyitems(session, config, items):
    """The routed block and the central cell first; then the rest."""
    def key(item):
        mod = item.module.__name__.rsplit(".", 1)[-1]
        return ORDER.index(mod) if mod in ORDER else len(ORDER)
    items.sort(key=key)


def pytest_sessionstart(session):
    """Without a usable kit the run stops at once, failing, with 'nokit'."""
    from alder.kit import NoKit
    try:
        kit()
    except NoKit as e:
        pytest.exit(f"{e}: no test can run", returncode=1)


def gap_key(row):
    """How GAPS.md names a cross-check row the committed views do not meet:
    'corner kind: where' (alder.xcheck.Row; the where text up to its notes)."""
    return f"{row.corner} {row.kind}: {row.where.split(' [')[0]}"


def unlisted_failures(rows):
    """The cross-check rows that fail and that GAPS.md does not list (each
    listed one keeps the release blocked; any other failure fails the test)."""
    gaps = open(os.path.join(ROOT, "GAPS.md")).read()
    return [r for r in rows if not r.ok and f"`{gap_key(r)}`" not in gaps]
