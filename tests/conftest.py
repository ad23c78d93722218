"""Shared fixtures.  Without a kit (PDK_ROOT unset, or PDK not sky130A) every
test that needs one fails with alder's 'nokit' message; nothing is skipped."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from alder.kit import kit  # noqa: E402
import ciplugin  # noqa: E402
from ciplugin import once  # noqa: E402,F401  (fixtures of several modules: computed once per test run)


def alder(*args, env=None, cwd=ROOT):
    """Run `python3 -m alder ARGS`; returns (rc, stdout+stderr)."""
    e = dict(os.environ if env is None else env)
    e["PYTHONPATH"] = ROOT
    e["OMP_NUM_THREADS"] = "1"
    p = subprocess.run([sys.executable, "-m", "alder", *args], cwd=cwd, env=e, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if args[:1] == ("grade",) and "== grading lab" in p.stdout:
        # the write recorder does not see into this subprocess: declare the
        # folder a grade builds in (alder.grade: build/grade/<lab>)
        ciplugin.declare_tool_folder(os.path.join(ROOT, "build", "grade", args[args.index("--lab") + 1]))
    return p.returncode, p.stdout


def built(name, pex=True):
    """Cell(name) with its GDS (and, with pex, its R+C netlist) built from
    its reference script into build/<name>: once per test run, whichever
    worker asks first (every module that needs a cell's build comes here)."""
    kit()
    from alder.cell import Cell

    def gds():
        from alder.steps import step_gds
        return step_gds(None, Cell(name))

    def rc():
        from alder import extract
        c = Cell(name)
        return extract.pex_netlist(c.gds, c.name, c.sub("pex"))
    once(f"gds-{name}", gds, cells=name, kind="sign-off")
    if pex:
        once(f"pex-{name}", rc, cells=name, kind="sign-off")
    return Cell(name)


def cells():
    """Every cell of the library: each folder under cells/ (a new cell joins by being there)."""
    d = os.path.join(ROOT, "cells")
    return sorted(n for n in os.listdir(d) if os.path.isdir(os.path.join(d, n)))


def load_copy(tmp_path, rel, old, new, why, by):
    """A copy of product file rel (from the project's root) with the text
    `old` (there once) made `new`, its first lines saying it is a deliberate
    test bug of test file `by`, imported from tmp_path as a module of its own."""
    import importlib.util
    src = open(os.path.join(ROOT, rel)).read()
    assert src.count(old) == 1, f"{rel}: the line to damage is not there once: {old!r}"
    name = "testbug_" + os.path.splitext(os.path.basename(rel))[0]
    path = tmp_path / (name + ".py")
    path.write_text(f"# DELIBERATE TEST BUG ({by}): {why}.\n"
                    f"# A damaged copy of {rel}, never part of the product.\n" + src.replace(old, new))
    spec = importlib.util.spec_from_file_location(name, str(path))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def fresh_figs(name, corners=None):
    """{corner: figures}: the fresh run of the cell's parasitic netlist in
    this test run, one per (cell, corner) (key fresh-<cell>-<corner>), shared
    by every test that needs fresh figures: the bracket mode on the committed
    Liberty of that corner (alder.char.bracket: every figure simulated again
    but a flop's constraints, each probed at its committed value +- its
    tolerance; fig["bracket"] their verdicts)."""
    from alder import liberty
    from alder.char.deck import CORNERS, NETLIST_ENV

    def run(corner):
        if os.environ.get(NETLIST_ENV):
            raise RuntimeError(f"{NETLIST_ENV} is set: the fresh run characterises the parasitic netlist only")
        cell = built(name)
        fig = liberty.characterise_many(cell, (corner,), committed={corner: liberty.committed(cell, corner)})[corner]
        assert fig["source"] == "parasitic netlist", fig["source"]
        return fig
    return {c: once(f"fresh-{name}-{c}", lambda c=c: run(c), cells=name, kind="characterisation")
            for c in (corners or CORNERS)}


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


# The modules costliest (longest on one worker) first: under pytest-xdist
# loadscope hands scopes out in this order, so the long ones start at once
# and the short ones fill the workers in the end (longest processing time
# first); the rest in file order.  From the cost records of the clean-clone
# run of 18 Dec (build/ci/cost, 8 workers; CPU-s of the once() runs they start
# or share): test_calibration (its two kit cells' brackets, 2,197 CPU-s, one
# scope each since), test_xcheck_seq (al_dfbbp2h_1's clean run 1,976, al_dfrbp2h_1's
# 464), test_fresh_views (the fresh runs per cell and corner: al_dfbbp2h_1
# 1,262 tt and 1,316 ss), test_strike (three classes, 751 to 1,188 each), then
# test_block, test_grade, test_seqlib and test_seqlib_bb (which wait for the
# fresh runs above), test_xcheck, test_damage_flop, test_liberty, test_pool,
# test_arcstate; since then the cross-check's damaged copies and the strike
# scans cost far less (issue 25), the order kept.
ORDER = ["test_calibration", "test_xcheck_seq", "test_fresh_views", "test_strike", "test_block", "test_grade",
         "test_xcheck_quoted", "test_seqlib", "test_seqlib_bb", "test_xcheck", "test_damage_flop", "test_liberty",
         "test_pool", "test_arcstate", "test_dh_infra", "test_damage", "test_seqsim", "test_sim", "test_seqsim_bb",
         "test_badinput", "test_maj3"]


def pytest_configure(config):
    ciplugin.configure(config)


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_make_scheduler(config, log):
    return ciplugin.make_scheduler(config, log)


def pytest_collection_modifyitems(session, config, items):
    """The modules in ORDER first, in its order; then the rest."""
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


def gap_key(row, cell):
    """How GAPS.md names a cross-check row of `cell` the committed views do
    not meet: 'cell corner kind: where' (alder.xcheck.Row; the where text up
    to its notes): a row listed for one flop excuses no other flop's."""
    return f"{cell} {row.corner} {row.kind}: {row.where.split(' [')[0]}"


def unlisted_failures(rows, cell):
    """The cross-check rows of `cell` that fail and that GAPS.md does not list
    (each listed one keeps the release blocked; any other failure fails the test)."""
    gaps = open(os.path.join(ROOT, "GAPS.md")).read()
    return [r for r in rows if not r.ok and f"`{gap_key(r, cell)}`" not in gaps]
