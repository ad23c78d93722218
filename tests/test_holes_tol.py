"""The cross-check's tolerances pinned (alder.xcheck.TOL), and an absolute
damage each delay, transition and pin capacitance tolerance must catch.

The hole it closes: TOL's cell_rise / cell_fall tolerance doubled (2% / 4%
-> 4% / 8%) passed every test of tests/test_xcheck.py, whose tolerance
edges are built from the tolerance under test (1.2x / 0.8x of the band
TOL gives).  Here the stated values are written once, as this test's own
literals (STATED: TOL as the project states it, alder/xcheck/__init__.py at
commit 45e37d8, its docstring's rule: each far below the 50% of a factor
of 2 and below the smallest rise/fall difference the checked points show),
so any change of an entry fails; and a real grid figure 3% off (the
committed tt files' delays and transitions, al_maj3_1 and al_dfrbp2h_1,
their own value standing for the simulation) must fail the Row gate, 1.5%
off must pass; a real pin capacitance (al_maj3_1 A, al_dfrbp2h_1 D and
CLK) 1.5% off on the grid (3% off it) must fail, 0.5% (1%) pass.  A copy
of alder/xcheck/rows.py (where TOL and Row live since issue 26; the
package re-exports them) with the doubled tolerance (a deliberate test
bug, imported from tmp_path) fails both."""
import os

import numpy as np
import pytest

from alder import xcheck
from alder.xcheck.libview import View
from conftest import load_copy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = "tt_025C_1v80"

# entry type: (grid, off grid, floor): the stated tolerances, this test's own copy
STATED = {
    "cell_rise": (0.02, 0.04, 0), "cell_fall": (0.02, 0.04, 0),
    "rise_transition": (0.02, 0.04, 0), "fall_transition": (0.02, 0.04, 0),
    "rise_power": (0.03, 0.06, 0.02), "fall_power": (0.03, 0.06, 0.02),
    "pin_rise_power": (0.03, 0.05, 0.02), "pin_fall_power": (0.03, 0.05, 0.02),
    "capacitance": (0.01, 0.02, 0), "rise_capacitance": (0.01, 0.02, 0), "fall_capacitance": (0.01, 0.02, 0),
    "leakage": (0.02, 0.02, 0), "cell_leakage_power": (0.02, 0.02, 0),
    "max_capacitance": (0.02, 0.02, 0),
    "function": (0, 0, 0),
    "setup_rising": (0.03, 0.03, 0.001), "hold_rising": (0.03, 0.03, 0.001),
    "setup_falling": (0.03, 0.03, 0.001), "hold_falling": (0.03, 0.03, 0.001),
    "recovery_rising": (0.03, 0.03, 0.001), "removal_rising": (0.03, 0.03, 0.001),
    "recovery_falling": (0.03, 0.03, 0.001), "removal_falling": (0.03, 0.03, 0.001),
    "min_pulse_width": (0.03, 0.03, 0.001),
    "non_seq_setup_rising": (0.03, 0.03, 0.001), "non_seq_hold_rising": (0.03, 0.03, 0.001),
    "non_seq_setup_falling": (0.03, 0.03, 0.001), "non_seq_hold_falling": (0.03, 0.03, 0.001),
}
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DAMAGE = 0.03          # a grid figure this far off (of the simulated value) must fail
INSIDE = 0.015         # and this far off must pass
OFF_DAMAGE, OFF_INSIDE = 0.05, 0.03       # off the grid (stated 4%)


def tol_reasons(tol):
    """Why a TOL dict is not the stated one: entries missing or extra, an
    entry not three numbers, a number not equal."""
    bad = [f"{k}: stated {STATED[k]}, missing from TOL" for k in STATED if k not in tol]
    bad += [f"{k}: in TOL {tol[k]!r}, no stated value" for k in tol if k not in STATED]
    for k in STATED:
        if k not in tol:
            continue
        v = tol[k]
        if not isinstance(v, tuple) or len(v) != 3 or not all(isinstance(x, (int, float)) for x in v):
            bad.append(f"{k}: {v!r} is not (grid, off grid, floor)")
        elif v != STATED[k]:
            bad.append(f"{k}: TOL {v} is not the stated {STATED[k]}")
    return bad


DOUBLED = {     # the one line each damaged copy changes
    "delays": ('"cell_rise": (0.02, 0.04, 0), "cell_fall": (0.02, 0.04, 0),',
               '"cell_rise": (0.04, 0.08, 0), "cell_fall": (0.04, 0.08, 0),'),
    "transitions": ('"rise_transition": (0.02, 0.04, 0), "fall_transition": (0.02, 0.04, 0),',
                    '"rise_transition": (0.04, 0.08, 0), "fall_transition": (0.04, 0.08, 0),'),
    "capacitances": ('"capacitance": (0.01, 0.02, 0), "rise_capacitance": (0.01, 0.02, 0), "fall_capacitance": (0.01, 0.02, 0),',
                     '"capacitance": (0.02, 0.04, 0), "rise_capacitance": (0.02, 0.04, 0), "fall_capacitance": (0.02, 0.04, 0),'),
}
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
CAP_DAMAGE, CAP_INSIDE = 0.015, 0.005                 # on the grid (stated 1%)
CAP_OFF_DAMAGE, CAP_OFF_INSIDE = 0.03, 0.01           # off the grid (stated 2%)


def real_points():
    """[(cell, arc, kind, value in s)]: the committed tt files' middle grid
    point of every delay and transition table of al_maj3_1 (input A) and
    al_dfrbp2h_1 (CLK->Q), read by the cross-check's own reader."""
    out = []
    for name, pin, out_pin in (("al_maj3_1", "A", "Y"), ("al_dfrbp2h_1", "CLK", "Q")):
        v = View(os.path.join(ROOT, "views", name, f"{name}__{TT}.lib"))
        a = next(a for a in v.arcs if a["pin"] == pin and a["out"] == out_pin)
        for k in DELAYS:
            t = a["tables"][k]
            i, j = len(t.slews) // 2, len(t.loads) // 2
            out.append((name, f"{pin}->{out_pin}", k, t.at(i, j)))
    return out


def real_caps():
    """[(cell, pin, kind, value in F)]: the committed tt files' pin
    capacitances of al_maj3_1's A and al_dfrbp2h_1's D and CLK, read by the
    cross-check's own reader."""
    out = []
    for name, pins in (("al_maj3_1", ("A",)), ("al_dfrbp2h_1", ("D", "CLK"))):
        v = View(os.path.join(ROOT, "views", name, f"{name}__{TT}.lib"))
        out += [(name, p, k, v.inputs[p][k]) for p in pins for k in CAPS]
    return out


def _failures(mod, points, grid_cases, off_cases):
    """Where module mod's Row (alder.xcheck, or a damaged copy) lets a real
    figure of points [(cell, where, kind, value)] through (far) off, or fails
    it (near) off, on the grid and off it: [(cell, where, kind, case)]."""
    bad = []
    for name, at, kind, sim in points:
        for grid, (far, near) in ((True, grid_cases), (False, off_cases)):
            for f, passes in ((1 + far, False), (1 - far, False), (1 + near, True), (1 - near, True)):
                r = mod.Row(TT, kind, f"{name} {at}", sim * f, sim, grid)
                if r.ok != passes:
                    bad.append((name, at, kind, f"{'grid' if grid else 'off'} x{f:g}"))
    return bad


def cap_failures(mod):
    """A real pin capacitance CAP_DAMAGE off (grid) or CAP_OFF_DAMAGE off (off
    grid) let through, or CAP_INSIDE / CAP_OFF_INSIDE off failed."""
    return _failures(mod, real_caps(), (CAP_DAMAGE, CAP_INSIDE), (CAP_OFF_DAMAGE, CAP_OFF_INSIDE))


def absolute_failures(mod):
    """A real delay or transition DAMAGE off (grid) or OFF_DAMAGE off (off
    grid) let through, or INSIDE / OFF_INSIDE off failed."""
    return _failures(mod, real_points(), (DAMAGE, INSIDE), (OFF_DAMAGE, OFF_INSIDE))


# ---------------------------------------------------------------- the product as it is

def test_tol_is_as_stated():
    assert tol_reasons(xcheck.TOL) == []


@pytest.mark.parametrize("kind", sorted(STATED))
def test_each_entry_is_its_stated_value(kind):
    assert xcheck.TOL.get(kind) == STATED[kind], (kind, xcheck.TOL.get(kind))


def test_a_real_figure_3pc_off_fails():
    pts = real_points()
    assert len(pts) == 8 and all(v > 0 for *_, v in pts)
    assert absolute_failures(xcheck) == []


def test_a_real_capacitance_1_5pc_off_fails():
    caps = real_caps()
    assert len(caps) == 9 and all(v > 1e-16 for *_, v in caps), caps
    assert cap_failures(xcheck) == []


@pytest.mark.parametrize("kind", DELAYS)
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
def test_stated_band_edges(kind, at):
    """The band the STATED grid tolerance gives around a real simulated
    value (not TOL's): 1.2x of it each side fails, 0.8x passes."""
    sim = next(v for n, _, k, v in real_points() if n == "al_maj3_1" and k == kind)
    t = STATED[kind][0]
    lo, hi = sim / (1 + t), sim / (1 - t)
    lib = sim + abs(at) * ((hi if at > 0 else lo) - sim)
    r = xcheck.Row(TT, kind, "edge", lib, sim, True)
    assert r.ok == (abs(at) < 1), r.text()


# ---------------------------------------------------------------- the pin's own edges, removed and garbled input

@pytest.mark.parametrize("factor,passes", [(1 + 1e-6, False), (1 - 1e-6, False), (1.0, True)])
@pytest.mark.parametrize("kind,pos", [("cell_rise", 0), ("cell_fall", 1), ("capacitance", 0), ("hold_rising", 2)])
def test_pin_edges(kind, pos, factor, passes):
    """One number of one entry moved a millionth either way fails (that
    entry alone); unmoved passes."""
    tol = dict(STATED)
    v = list(tol[kind])
    v[pos] = v[pos] * factor
    tol[kind] = tuple(v)
    why = tol_reasons(tol)
    assert (why == []) == passes, why
    if not passes:
        assert len(why) == 1 and why[0].startswith(f"{kind}: TOL"), why


@pytest.mark.parametrize("how", ["removed", "extra", "two numbers", "text"])
def test_pin_removed_or_garbled(how):
    tol = dict(STATED)
    if how == "removed":
        del tol["cell_fall"]
    elif how == "extra":
        tol["cell_rize"] = (0.02, 0.04, 0)
    elif how == "two numbers":
        tol["cell_rise"] = (0.02, 0.04)
    else:
        tol["cell_rise"] = ("0.02", 0.04, 0)
    why = tol_reasons(tol)
    want = {"removed": "cell_fall: stated", "extra": "cell_rize: in TOL", "two numbers": "is not (grid, off grid, floor)",
            "text": "is not (grid, off grid, floor)"}[how]
    assert len(why) == 1 and want in why[0], why


@pytest.mark.parametrize("lib_none", [True, False])
def test_row_without_a_value_fails(lib_none):
    sim = real_points()[0][3]
    r = xcheck.Row(TT, "cell_rise", "no value", None if lib_none else sim, sim if lib_none else None, True)
    assert not r.ok and r.note == "no value"


def test_row_of_an_unknown_kind_fails():
    with pytest.raises(KeyError, match="cell_rize"):
        xcheck.Row(TT, "cell_rize", "garbled kind", 1e-10, 1e-10, True)


# ---------------------------------------------------------------- the planted bug: a doubled tolerance

@pytest.mark.parametrize("which", sorted(DOUBLED))
def test_doubled_tolerance_fails(tmp_path, which):
    """The damaged copy's TOL fails the pin; its Row passes a real figure 3%
    (off the grid 5%) off, a real pin capacitance 1.5% (off the grid 3%)
    off, so the absolute damage test fails on it."""
    old, new = DOUBLED[which]
    bug = load_copy(tmp_path, "alder/xcheck/rows.py", old, new, f"the {which}' tolerance doubled", "tests/test_holes_tol.py")
    why = tol_reasons(bug.TOL)
    assert len(why) == len(old.split("), ")) and all("is not the stated" in w for w in why), why
    if which == "capacitances":
        missed = cap_failures(bug)
        assert missed and {k for _, _, k, _ in missed} == set(CAPS), missed
        assert {c for *_, c in missed} == {"grid x1.015", "grid x0.985", "off x1.03", "off x0.97"}, missed
        assert absolute_failures(bug) == []
        return
    missed = absolute_failures(bug)
    kinds = {"delays": ("cell_rise", "cell_fall"), "transitions": ("rise_transition", "fall_transition")}[which]
    assert missed and {k for _, _, k, _ in missed} == set(kinds), missed
    assert {c for *_, c in missed} == {"grid x1.03", "grid x0.97", "off x1.05", "off x0.95"}, missed
    with pytest.raises(AssertionError):
        assert absolute_failures(bug) == []


# ---------------------------------------------------------------- the brackets' tolerance and verdict

@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising", "removal_rising", "min_pulse_width",
                                  "non_seq_setup_rising", "max_capacitance"])
@pytest.mark.parametrize("grid", [True, False])
def test_bracket_tolerance_is_stated(kind, grid):
    """A bracket sits at the figure +- tolerance(): the stated relative part
    of |figure| plus the stated floor part of the probes' span; a bracket
    row reports the same t; max_capacitance's loads x (1 -+ 0.02)."""
    from alder.xcheck import maxcap
    g, o, floor = STATED[kind]
    for lib in (2.5e-10, -1.5e-10):
        want = (g if grid else o) * abs(lib) + floor * 3e-9
        assert xcheck.tolerance(kind, grid, lib, 3e-9) == pytest.approx(want, rel=1e-12)
        r = xcheck.Row(TT, kind, "t", lib, None, grid, scale=3e-9, runs=[])
        assert r.tol * abs(lib) + r.slack == pytest.approx(want, rel=1e-12)
    assert [x for _, x, _ in maxcap.sides(1e-13, 3e-13)] == pytest.approx([0.98e-13, 1.02e-13], rel=1e-12)
    assert maxcap.sides(3e-13, 3e-13) == [("at the largest table load", 3e-13, "pass")]


def _bracket(safe, other, kind="setup_rising"):
    R = xcheck.Run
    runs = [R("safe side", 1.1e-10, "pass", safe)] + ([R("other side", 0.9e-10, "fail", other)] if other is not None
                                                     else [])
    return xcheck.Row(TT, kind, "D setup_rising rise_constraint (CLK) grid[1][1]", 1e-10, None, True, runs=runs)


@pytest.mark.parametrize("safe,other,ok,note", [
    ({"": True}, {"": False}, True, None),
    ({"": True}, {"": True}, False, "both pass: the figure is pessimistic"),
    ({"": False}, {"": False}, False, "both fail: the figure is optimistic"),
    ({"": False}, {"": True}, False, "not monotone"),
    # the point's figure is its worst state's: the safe side passes in EVERY state, the other fails in ONE
    ({"a": True, "b": False}, {"a": False, "b": False}, False, "both fail"),
    ({"b": False, "a": True}, {"b": False, "a": False}, False, "both fail"),
    ({"a": True, "b": True}, {"a": False, "b": True}, True, None),
    ({"b": True, "a": True}, {"b": True, "a": False}, True, None),
    ({"a": True, "b": True}, {"a": True, "b": True}, False, "both pass"),
    # a probe that did not run or could not be measured fails, named
    ({"": "no waveform"}, {"": False}, False, "safe side run at 0.11 ns: no waveform"),
    ({"a": True, "b": True}, {"a": False, "b": "not measured: KeyError"}, False,
     "other side run at 0.09 ns (b): not measured: KeyError"),
    ({}, {"": False}, False, "both fail"),
    ({"": True}, None, True, None),
    ({"": False}, None, False, "fails"),
    # numpy's booleans (a comparison of measured values) count as True / False
    ({"": np.float64(1.0) <= 1.5}, {"": np.float64(2.0) <= 1.5}, True, None),
    ({"": np.float64(1.0) <= 1.5}, {"": np.float64(1.0) <= 1.5}, False, "both pass"),
])
def test_bracket_verdict(safe, other, ok, note):
    r = _bracket(safe, other)
    assert r.ok == ok and r.sim is None, r.text()
    assert (r.note is None) if note is None else r.note.startswith(note), r.text()
    if not ok and not any(isinstance(o, str) for o in list(safe.values()) + list((other or {}).values())):
        assert "safe side 0.11 ns" in r.note and (other is None or "other side 0.09 ns" in r.note), r.note


def test_bracket_without_figure_or_runs_fails():
    assert not xcheck.Row(TT, "setup_rising", "x", None, None, True, runs=[]).ok
    r = xcheck.Row(TT, "setup_rising", "x", 1e-10, None, True, runs=[])
    assert not r.ok and r.note == "no run"
    r = xcheck.Row(TT, "min_pulse_width", "x", 1e-10, None, True, "narrower than the narrowest drawable pulse", runs=[])
    assert not r.ok and r.note.startswith("narrower")


@pytest.mark.parametrize("order", [1, -1])
def test_maxcap_worst_transition_either_order(order):
    """max_capacitance: the run's worst transition is the greatest of its
    states' (either order); the safe side passes only if every one is within
    max_transition."""
    from alder.xcheck import maxcap
    got = []
    items = [("A", [1.40e-9, 1.45e-9]), ("B", [1.55e-9, 1.2e-9])][::order]
    maxcap.judge(lambda *a, **k: got.append(xcheck.Row(TT, *a, **k)), "Y", 1e-13, 1.5e-9, [1e-11],
                 maxcap.sides(1e-13, 3e-13), [items, [("A", [1.6e-9])]])
    (r,) = got
    assert not r.ok and r.note.startswith("both fail") and "worst transition 1.55 ns" in r.note, r.text()
    assert r.runs[0].outcomes == {"A": True, "B": False}
