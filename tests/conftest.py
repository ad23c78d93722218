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
