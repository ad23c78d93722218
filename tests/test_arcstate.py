"""The arcs simulated from states saved once (alder.char.arcstate) against
the whole delay sequence run at the same point (tests/seqref.py, how the
characteriser ran before): every arc window's delay, transition, energy and
input charge, on each flop's extracted netlist, tt, at the kit grid's mid
slew and a middle load, and at the largest slew and load (the input charge
only at the mid slew: the only one the Liberty uses).  A release under a
held pin (al_dfbbp2h_1's SET_B under RESET_B) misses at the largest point:
a listed miss (GAPS.md), whose delay and transition, the worst of the saved
and the DC state as the product takes them, are never below the sequence's."""
import os

import pytest

from alder.cell import Cell
from alder.char import arcstate, deck, delay, kitref
import seqref

TT = "tt_025C_1v80"
TOL = dict(d=0.002, t=0.005, e=0.005, q=0.005)      # relative, of each figure
FLOOR = dict(d=1e-13, t=1e-13, e=2e-17, q=2e-18)     # s, s, C, C: near-zero figures


@pytest.mark.parametrize("name", ["al_dfrbp2h_1", "al_dfbbp2h_1"])
def test_saved_states_give_the_sequence_figures(name, tmp_path, request):
    from conftest import built
    cell = built(name)
    net = deck.netlist(cell)
    flop = cell.flop
    grid = kitref.flop_grid(TT, cell, flop)
    outs = list(cell.outputs)
    slews = grid["outputs"][outs[0]][0]
    mid = len(slews) // 2
    pts = [(i, j, slews[i], {o: grid["outputs"][o][1][j] for o in outs}) for i, j in ((mid, 3), (len(slews) - 1, 6))]
    wd = str(tmp_path)
    deck.spiceinit(wd)
    text, _ = seqref.flop_deck(cell, flop, TT, net, pts, outs, mid)
    ref = {(i, j): d for i, j, _, d in deck.run_deck(wd, "seq", text, len(pts))}
    ptext, raw, at = arcstate.prep_deck(cell, flop, TT, net, outs)
    deck.run_deck(wd, "prep", ptext, 1)
    wins = delay.flop_windows(flop)
    saved = arcstate.saved_states(os.path.join(wd, raw), at, wins)
    bad, missed, n_cmp = [], [], 0
    for n, sub in arcstate.measured(wins):
        mine = [p for p in pts if wins[n][3] or p[0] == mid]
        rows = deck.run_deck(wd, f"arc{n}", arcstate.arc_deck(cell, flop, TT, net, mine, outs, mid, wins, n, sub,
                                                                   saved[n]), len(mine))
        held = delay.held_release(flop, wins[n])
        if held:                       # the product also runs it from the DC state (both held long): the worst
            op = {(i, j): d for i, j, _, d in deck.run_deck(wd, f"arc{n}op", arcstate.arc_deck(
                cell, flop, TT, net, mine, outs, mid, wins, n, sub, {}), len(mine))}
        for i, j, _, d in rows:
            for key, x in d.items():
                y = ref[(i, j)][key]
                q = key[0]
                if q == "q" and i != mid:      # an input's charge is used at the mid slew only (pin capacitance)
                    continue
                n_cmp += 1
                if abs(x - y) > TOL[q] * abs(y) + FLOOR[q]:
                    line = f"{key} at ({i},{j}): saved state {x:.6g}, sequence {y:.6g}"
                    (missed if held else bad).append(line)
                    if held and q in "dt":     # a listed miss (GAPS.md), but never optimistic
                        worst = max(x, op[(i, j)][key])
                        assert worst >= y * (1 - TOL[q]) - FLOOR[q], (line, "DC state", op[(i, j)][key])
    assert n_cmp > 40 * len(pts) and not bad, bad
    # Listed miss (GAPS.md): a release under a held pin at the largest slew and load, where the state
    # before it depends on how Q rose under that load (the saved state comes from the fast, lightly
    # loaded sequence); its delay and transition are taken as the worst of that and the DC state.
    assert all("at (6,6)" in m for m in missed), missed
