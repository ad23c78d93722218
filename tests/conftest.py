"""Shared fixtures.  Without a kit (PDK_ROOT unset, or PDK not sky130A) every
test that needs one fails with alder's 'nokit' message; nothing is skipped."""
import os
import subprocess
import sys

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


@pytest.fixture(scope="session")
def maj3():
    """al_maj3_1 built from its reference script into build/al_maj3_1 (GDS, PEX)."""
    kit()
    from alder.cell import Cell
    from alder import extract
    from alder.steps import step_gds
    c = Cell("al_maj3_1")
    step_gds(None, c)
    extract.pex_netlist(c.gds, c.name, c.sub("pex"))
    return c


def copy_views(cell, dest):
    """A copy of the cell's committed views under dest/views, to damage."""
    import shutil
    d = os.path.join(str(dest), "views")
    shutil.copytree(cell.views, d)
    return d


@pytest.fixture(scope="session")
def maj3_figs(maj3):
    """One fresh characterisation of al_maj3_1, both corners (shared by the
    Liberty and cross-check tests; each test deep-copies what it changes)."""
    from alder import liberty
    return liberty.characterise_many(maj3)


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
