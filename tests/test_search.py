"""The constraint search (alder.char.search) ends on the bisection's grid
with a failing point beside a passing one, both simulated: the answer a
STEPS-step bisection gives when the pass/fail changes once along the bracket.
Run on the hand schematics (a development netlist: the property is the
search's, not the netlist's), tt, one search of every kind and a pulse."""
import os
import re

import pytest

from alder.cell import Cell
from alder.char import constraint, deck, kitref

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = "tt_025C_1v80"


def _steps(log):
    out = {}
    for n, k, ok in re.findall(r"^STEP (\d+) (\S+) (\S+)$", log, re.M):
        out.setdefault(int(n), []).append((int(float(k)), int(float(ok))))
    return out


@pytest.mark.parametrize("name", ["al_dfrbp2h_1", "al_dfbbp2h_1"])
def test_search_ends_on_adjacent_grid_points(name, tmp_path):
    cell = Cell(name)
    net = deck.netlist(cell, os.path.join(ROOT, "cells", name, name + ".spice"))
    grid = kitref.flop_grid(TT, cell, cell.flop)
    ss = constraint.searches(cell, cell.flop, grid)
    kinds = sorted({s["kind"] for s in ss})
    group = []
    for kind in kinds:     # a table's first two searches: the second starts from a guess
        fam = [s for s in ss if s["kind"] == kind][:1]
        group += [s for s in ss if all(s.get(k) == v for k, v in fam[0].items() if k not in ("i", "j", "slews"))
                  and (s["i"], s["j"]) in ((0, 0), (0, 1))]
    text = constraint.deck(cell, cell.flop, TT, net, grid, group)
    deck.spiceinit(str(tmp_path))
    rows = deck.run_deck(str(tmp_path), "s", text, len(group))
    steps = _steps(open(tmp_path / "s.log").read())
    top = 2 ** constraint.STEPS
    for (n, _, _, d), s in zip(rows, group):
        lo, hi = constraint.bracket(s["kind"], s["slews"])
        res = (hi - lo) / top
        k = round((d["v"] - lo) / res)
        ran = dict(steps[n])
        assert len(steps[n]) == d["nt"] < top
        assert ran[top] == 1, s                                  # the reference
        if d["nf"] == 0:                                          # a pulse on its floor
            assert s["kind"] == "pulse" and ran[0] == 1
            continue
        assert ran.get(k) == 1 and ran.get(k - 1) == 0, (s, k, steps[n])
        assert abs(constraint.result("d", s, d) - (lo + k * res)) < 1e-6
    assert sum(d["nt"] for _, _, _, d in rows) < (constraint.STEPS + 1) * len(group)
