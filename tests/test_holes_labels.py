"""A flop's constraint tables under the labels of the searches that found
them (alder.char.seqlabels), on constructed figures: every deck's RESULT
rows made up here (no simulation), turned into figures by the product's own
alder.char.flop.figures and written by its writer, for both flops.  The
constraint searches get values that tell the kinds apart (recovery
negative, removal positive, as in the committed files; each state of a
race its own value).

The hole it closes: a writer that swaps the recovery and removal labels
passed every test (fresh and committed files come from the same writer;
seqcheck.consistency only asks that both labels exist and that their sum is
not negative).  A copy of alder/char/seqwriter.py with that one-line bug,
imported from tmp_path, writes a file that seqcheck still passes and
seqlabels fails; writer.save and liberty.check (the lib step) fail it too.

make_figs / flop_results are shared with tests/test_holes_cap.py."""
import os
import shutil

import pytest

from alder import AlderError, liberty
from alder.cell import Cell
from alder.char import arcstate, check, constraint, core, deck, delay, flop as flopmod, kitref, pins, seqcheck, seqlabels
from alder.char import states, writer
from alder.char.deck import CORNERS, SLEW_FRAC
from conftest import load_copy
from libedit import edit_file, point, set_values, table_values, timing_span

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
FLOPS = ("al_dfrbp2h_1", "al_dfbbp2h_1")
BASE = dict(setup=0.15, hold=-0.05, recovery=-0.2, removal=0.35, nonseq_setup=0.08, nonseq_hold=0.03)
CAPS = (0.0018, 0.0017)       # pF: each pin's quiet-state rise / fall capacitance unless given
ACTIVE = 0.0005               # pF: what the arc events' charges give (below the quiet states')


def cons_value(s):
    """A search's made-up value (ns): a base per kind (recovery and removal
    0.55 ns apart), moved by the grid indices and the state."""
    if s["kind"] == "pulse":
        return s["slews"][0] / SLEW_FRAC + 0.05 + 0.01 * s["i"] + 0.003 * s.get("level", 0) + 0.002 * s.get("e", 0) \
            + 0.001 * s.get("phase", 0) + 0.0005 * s.get("data", 0)
    return BASE[s["kind"]] + 0.02 * s["i"] + 0.005 * s["j"] + 0.003 * s.get("e", 0) + 0.002 * s.get("phase", 0) \
        + 0.001 * s.get("data", 0)


def sch(name):
    return os.path.join(ROOT, "cells", name, name + ".spice")


def flop_results(cell, corner, caps=None, value=cons_value, order=1):
    """(plan, results) as alder.char.core hands them to flop.figures: the
    decks of flop.jobs, each with made-up RESULT rows (the delay sequence's
    arc decks as its callback would make them).  caps: {pin: (rise, fall)}
    pF of the quiet states; order -1 hands each deck's searches reversed."""
    fl = cell.flop
    vdd = CORNERS[corner]["vdd"]
    plan = flopmod.jobs(cell, corner, deck.netlist(cell, sch(cell.name)))
    grid, slews, outs = plan["grid"], plan["slews"], plan["outs"]
    mid, nload = len(slews) // 2, len(grid["outputs"][outs[0]][1])
    o0 = cell.outputs[0]
    res = []
    for job in plan["jobs"]:
        kind = job[3]
        if kind == "pins":
            n = int(job[0].rsplit("pins", 1)[1])
            rows, d = [], {}
            for k, pin, levels, q, first in job[4]:
                r, f = (caps or {}).get(pin, CAPS)
                d.update({f"o{k}": states.out_value(fl.outputs[o0], q) * vdd, f"ea{k}": -1e-14, f"eb{k}": -1e-14,
                          f"qa{k}": (-r if first else f) * vdd * 1e-12, f"qb{k}": (f if first else -r) * vdd * 1e-12})
            tend = (pins.T0 + 2 * (grid["pslews"][n] / SLEW_FRAC + 1.0)) * 1e-9
            res.append((corner, job, [(n, 0, tend, d)]))
        elif kind == "leak":
            d = {}
            for k, (levels, q, when) in enumerate(job[4]):
                want = q if fl.outputs[o0] == "IQ" else 1 - q
                d.update({f"la{k}": -(1e-11 + k * 1e-13), f"l{k}": -(1e-11 + k * 1e-13), f"o{k}": want * vdd})
            res.append((corner, job, [(0, 0, 0.0, d)]))
        elif kind == "constraint":
            group = job[4][::order]
            job = job[:4] + (group,) + job[5:]
            rows = [(n, 0, 1e-8, dict(v=value(s), ref=2e-10, nf=3, np=3, ok0=1, nab=0)) for n, s in enumerate(group)]
            res.append((corner, job, rows))
    wins = delay.flop_windows(fl)
    for n, sub in arcstate.measured(wins):
        for tag in [""] + (["op"] if delay.held_release(fl, wins[n]) else []):
            rows = []
            for i, s in enumerate(slews):
                if not wins[n][3] and i != mid:
                    continue
                for j in range(nload):
                    load = max(grid["outputs"][o][1][j] for o in outs)
                    tend = arcstate.arc_tstop(s, load, corner, wins[n], len(sub) == 2, i == mid) * 1e-9
                    d = {}
                    for m in sub:
                        v = wins[m][1]
                        for k in range(len(outs)):
                            d.update({f"d{m}_{k}": (0.2 + 0.1 * s + 3 * load) * 1e-9,
                                      f"t{m}_{k}": (0.05 + 0.2 * s + 5 * load) * 1e-9, f"e{m}_{k}": -1e-14,
                                      f"q{m}_{k}": (-1 if v else 1) * ACTIVE * vdd * 1e-12})
                    rows.append((i, j, tend, d))
            res.append((corner, (f"{corner}_arc{n}{tag}", "", len(rows), "delay", (outs, wins, n, sub), 0), rows))
    return plan, res


def make_figs(cell, corner, module=flopmod, **kw):
    """Figures of the constructed results by `module`'s figures (the
    product's alder.char.flop, or a damaged copy), completed as
    alder.char.core completes them."""
    plan, res = flop_results(cell, corner, **kw)
    fig = module.figures(cell, corner, plan, res)
    fig.update(cell=cell.name, corner=corner, vdd=CORNERS[corner]["vdd"], temp=CORNERS[corner]["temp"],
               area=core.area(cell), source="parasitic netlist", run={})
    return fig


SWAP_LINE = """s += f'{K}timing_type : "{ch["type"]}";\\n{K}violation_delay_degrade_pct"""
SWAP_BUG = ("""s += f'{K}timing_type : "{ch["type"].replace("recovery", "@").replace("removal", "recovery")"""
            """.replace("@", "removal")}";\\n{K}violation_delay_degrade_pct""")


def swapped_writer(tmp_path):
    return load_copy(tmp_path, "alder/char/seqwriter.py", SWAP_LINE, SWAP_BUG,
                     "the recovery and removal labels swapped", "tests/test_holes_labels.py")


@pytest.fixture(scope="module")
def figs():
    """{(flop, corner): constructed figures}."""
    return {(n, c): make_figs(Cell(n), c) for n in FLOPS for c in (TT, SS)}


def _write(tmp_path, cell, fig, text=None):
    d = tmp_path / "views"
    d.mkdir(exist_ok=True)
    p = liberty.lib_path(cell, fig["corner"], str(d))
    with open(p, "w") as f:
        f.write(text if text is not None else writer.liberty_text(fig))
    return p


# ---------------------------------------------------------------- the construction is a flop's figure set

@pytest.mark.parametrize("name", FLOPS)
@pytest.mark.parametrize("corner", [TT, SS])
def test_constructed_figures_pass_the_flop_checks(figs, tmp_path, name, corner):
    """Written by the product's writer, the constructed figures pass the
    model consistency and the label check; every search is kept."""
    cell = Cell(name)
    fig = figs[(name, corner)]
    p = _write(tmp_path, cell, fig)
    assert seqcheck.consistency(cell, p) == []
    assert seqlabels.check(cell, p, fig) == []
    grid = kitref.flop_grid(corner, cell, cell.flop)
    assert len(fig["searches"]) == len(constraint.searches(cell, cell.flop, grid))
    kinds = {s["kind"] for s in fig["searches"]}
    assert kinds >= {"setup", "hold", "recovery", "removal", "pulse"}
    assert ({"nonseq_setup", "nonseq_hold"} <= kinds) == (name == "al_dfbbp2h_1")


def test_allowance_is_the_fresh_comparisons():
    assert (seqlabels.REL, seqlabels.FLOOR) == (check.FRESH_REL, check.FRESH_FLOOR)


# ---------------------------------------------------------------- the planted bug: recovery and removal labels swapped

@pytest.mark.parametrize("name", FLOPS)
def test_swapped_writer_fails_labels_not_consistency(figs, tmp_path, name):
    """The damaged writer's file passes seqcheck.consistency (the hole) and
    fails the label check on every recovery and removal table; the product's
    writer passes both."""
    cell = Cell(name)
    fig = figs[(name, TT)]
    bug = swapped_writer(tmp_path)
    good = writer.liberty_text(fig)
    bad = bug.text(fig)
    assert bad != good and bad.replace("removal_", "recovery_") == good.replace("removal_", "recovery_")
    p = _write(tmp_path, cell, fig, bad)
    assert seqcheck.consistency(cell, p) == []
    why = seqlabels.check(cell, p, fig)
    for a, _, _ in cell.flop.asyncs:
        for t in ("recovery", "removal"):
            assert any(f"pin {a} {t}_rising related to CLK" in w and "another kind" in w for w in why), (a, t, why)
    assert all("recovery" in w or "removal" in w for w in why), why
    p = _write(tmp_path, cell, fig, good)
    assert seqlabels.check(cell, p, fig) == []


def test_swapped_writer_fails_save(figs, tmp_path, monkeypatch):
    """writer.save (the views step writes through it) refuses the damaged
    writer's file; the product's writer saves."""
    cell = Cell("al_dfrbp2h_1", build=str(tmp_path / "build"))
    fig = figs[(cell.name, TT)]
    p = writer.save(cell, fig, str(tmp_path))
    assert os.path.isfile(p)
    monkeypatch.setattr(writer, "seqwriter", swapped_writer(tmp_path))
    with pytest.raises(AlderError, match="wrong labels") as e:
        writer.save(cell, fig, str(tmp_path))
    assert "recovery_rising" in str(e.value) and "removal_rising" in str(e.value)


def test_swapped_writer_fails_the_lib_check(figs, tmp_path, monkeypatch):
    """liberty.check (the lib step's check) with the figures handed in: the
    product writer's files pass whole.  With the damaged writer writing both
    the files and the fresh reference (as when it is the product's), they
    fail on the labels alone (fresh comparison, OpenSTA, consistency pass)."""
    name = "al_dfrbp2h_1"
    cell = Cell(name, build=str(tmp_path / "build"))
    d = str(tmp_path / "views")
    shutil.copytree(Cell(name).views, d)
    fs = {c: figs[(name, c)] for c in (TT, SS)}
    for c, fig in fs.items():
        open(liberty.lib_path(cell, c, d), "w").write(writer.liberty_text(fig))
    ok, why = liberty.check(cell, d, figs=fs)
    assert ok, why
    bug = swapped_writer(tmp_path)
    monkeypatch.setattr(writer, "seqwriter", bug)
    for c, fig in fs.items():
        open(liberty.lib_path(cell, c, d), "w").write(writer.liberty_text(fig))
    paths = {c: liberty.committed(cell, c, d) for c in fs}
    assert liberty.check_fresh(cell, paths, fs) == [] and seqcheck.check(cell, paths) == []
    ok, why = liberty.check(cell, d, figs=fs)
    assert not ok and why and all(w.startswith((TT, SS)) and "another kind" in w for w in why), why
    assert {w[:len(TT)] for w in why} == {TT, SS}


# ---------------------------------------------------------------- other labels, other kinds

def _swap_labels(t, pin, a, b, related=None):
    """Two timing groups of one pin exchange their timing_type (tables kept)."""
    s1, s2 = timing_span(t, pin, a, related), timing_span(t, pin, b, related)
    g1 = t[s1[0]:s1[1]].replace(f'"{a}"', f'"{b}"')
    g2 = t[s2[0]:s2[1]].replace(f'"{b}"', f'"{a}"')
    (x, gx), (y, gy) = sorted([(s1, g1), (s2, g2)])
    return t[:x[0]] + gx + t[x[1]:y[0]] + gy + t[y[1]:]


def _swap_keys(t, pin, ttype):
    """rise_constraint and fall_constraint of one timing group exchanged."""
    a, b = timing_span(t, pin, ttype)
    g = t[a:b].replace("rise_constraint", "@").replace("fall_constraint", "rise_constraint").replace("@", "fall_constraint")
    return t[:a] + g + t[b:]


LABELS = {
    "setup labelled hold": ("al_dfrbp2h_1", lambda t: _swap_labels(t, "D", "setup_rising", "hold_rising"), "D setup_rising"),
    "setup rise keyed fall": ("al_dfrbp2h_1", lambda t: _swap_keys(t, "D", "setup_rising"), "D setup_rising"),
    "clock pulse high keyed low": ("al_dfrbp2h_1", lambda t: _swap_keys(t, "CLK", "min_pulse_width"),
                                   "CLK min_pulse_width"),
    "SET_B recovery labelled removal": ("al_dfbbp2h_1", lambda t: _swap_labels(t, "SET_B", "recovery_rising",
                                                                              "removal_rising"), "SET_B recovery_rising"),
    "non-seq setup labelled hold (loser)": ("al_dfbbp2h_1", lambda t: _swap_labels(
        t, "RESET_B", "non_seq_setup_rising", "non_seq_hold_rising"), "RESET_B non_seq_setup_rising"),
    "non-seq setup labelled hold (winner)": ("al_dfbbp2h_1", lambda t: _swap_labels(
        t, "SET_B", "non_seq_setup_rising", "non_seq_hold_rising"), "SET_B non_seq_setup_rising"),
    "setup on the falling clock edge": ("al_dfrbp2h_1", lambda t: t.replace('"setup_rising"', '"setup_falling"'),
                                        "D setup_falling"),
    "removal on the falling clock edge": ("al_dfrbp2h_1", lambda t: t.replace('"removal_rising"', '"removal_falling"'),
                                          "RESET_B removal_falling"),
    "non-seq hold on SET_B's falling edge": ("al_dfbbp2h_1", lambda t: (lambda s: t[:s[0]] + t[s[0]:s[1]].replace(
        '"non_seq_hold_rising"', '"non_seq_hold_falling"') + t[s[1]:])(timing_span(t, "RESET_B", "non_seq_hold_rising")),
        "RESET_B non_seq_hold_falling"),
}


@pytest.mark.parametrize("what", sorted(LABELS))
def test_other_label_swaps_fail(figs, tmp_path, what):
    name, edit, where = LABELS[what]
    cell = Cell(name)
    p = _write(tmp_path, cell, figs[(name, TT)])
    edit_file(p, edit)
    why = seqlabels.check(cell, p, figs[(name, TT)])
    pin, ttype = where.split()
    assert any(f"pin {pin} {ttype} " in w for w in why), why
    if "edge" in what:          # a label of no search of this flop; its own searches then in no table
        assert any(f"pin {pin} {ttype} " in w and "names no constraint search" in w for w in why), why
        assert any("are in no table" in w for w in why), why


# ---------------------------------------------------------------- the gate's edges

@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("where", [("RESET_B", "removal_rising", "rise_constraint", 1, 2),
                                   ("RESET_B", "recovery_rising", "rise_constraint", 2, 0)])
def test_label_allowance_edges(figs, tmp_path, where, at):
    """One point REL*|v| + FLOOR away from its searches' value, times 1.2
    (fails, that point alone) or 0.8 (passes), above and below."""
    pin, ttype, key, i, j = where
    cell = Cell("al_dfrbp2h_1")
    fig = figs[(cell.name, TT)]
    v = max(s["value"] for s in fig["searches"] if s["kind"] == ttype.split("_")[0] and (s["i"], s["j"]) == (i, j))
    target = v + at * (seqlabels.REL * abs(v) + seqlabels.FLOOR)
    p = _write(tmp_path, cell, fig)
    edit_file(p, lambda t: set_values(t, timing_span(t, pin, ttype), key, point(lambda x: target, i, j)))
    why = seqlabels.check(cell, p, fig)
    if abs(at) > 1:
        assert len(why) == 1 and f"pin {pin} {ttype} related to CLK {key}[{i}][{j}]" in why[0], why
    else:
        assert why == [], why


@pytest.mark.parametrize("order", [1, -1])
def test_race_point_is_the_worst_state_in_either_order(tmp_path, order):
    """A non-seq point is the largest of its four CLK/D states' values (the
    searches handed in either order); the least of them fails."""
    cell = Cell("al_dfbbp2h_1")
    fig = make_figs(cell, TT, order=order)
    p = _write(tmp_path, cell, fig)
    assert seqlabels.check(cell, p, fig) == []
    vals = [s["value"] for s in fig["searches"] if s["kind"] == "nonseq_setup" and (s["i"], s["j"]) == (1, 0)]
    assert len(vals) == 4 and len(set(vals)) == 4
    edit_file(p, lambda t: set_values(t, timing_span(t, "RESET_B", "non_seq_setup_rising"), "rise_constraint",
                                      point(lambda x: min(vals), 1, 0)))
    why = seqlabels.check(cell, p, fig)
    assert len(why) == 1 and "RESET_B non_seq_setup_rising related to SET_B rise_constraint[1][0]" in why[0], why


# ---------------------------------------------------------------- removed or garbled input

def _drop_timing(t, pin, ttype):
    a, b = timing_span(t, pin, ttype)
    return t[:a] + t[b:]


def test_figures_without_searches_fail(figs, tmp_path):
    cell = Cell("al_dfrbp2h_1")
    fig = figs[(cell.name, TT)]
    p = _write(tmp_path, cell, fig)
    for f in (dict(fig, searches=[]), {k: v for k, v in fig.items() if k != "searches"}):
        why = seqlabels.check(cell, p, f)
        assert len(why) == 1 and "no constraint search results" in why[0], why


def test_removed_table_fails(figs, tmp_path):
    """The recovery group removed: its searches are in no table."""
    cell = Cell("al_dfrbp2h_1")
    fig = figs[(cell.name, TT)]
    p = _write(tmp_path, cell, fig)
    edit_file(p, lambda t: _drop_timing(t, "RESET_B", "recovery_rising"))
    why = seqlabels.check(cell, p, fig)
    assert any("has no recovery_rising rise_constraint" in w and "recovery searches" in w for w in why), why
    assert any("search results are in no table: recovery of RESET_B" in w for w in why), why


def test_removed_searches_fail(figs, tmp_path):
    """The figures lose their removal searches: the removal table has none."""
    cell = Cell("al_dfrbp2h_1")
    fig = figs[(cell.name, TT)]
    p = _write(tmp_path, cell, fig)
    f = dict(fig, searches=[s for s in fig["searches"] if s["kind"] != "removal"])
    why = seqlabels.check(cell, p, f)
    assert len(why) == 1 and "removal_rising" in why[0] and "no removal search" in why[0], why


@pytest.mark.parametrize("how", ["unknown label", "garbled number", "cut short", "point missing"])
def test_garbled_file_fails(figs, tmp_path, how):
    cell = Cell("al_dfrbp2h_1")
    fig = figs[(cell.name, TT)]
    p = _write(tmp_path, cell, fig)
    edit = {"unknown label": lambda t: t.replace('"removal_rising"', '"removal_sideways"'),
            "garbled number": lambda t: (lambda s: t[:s[0]] + t[s[0]:s[1]].replace("0.", "0.x", 1) + t[s[1]:])(
                table_values(t, timing_span(t, "RESET_B", "recovery_rising"), "rise_constraint")[:2]),
            "cut short": lambda t: t[:t.index('timing_type : "removal_rising"')],
            "point missing": lambda t: set_values(t, timing_span(t, "RESET_B", "recovery_rising"), "rise_constraint",
                                                  lambda rows: [r[:-1] for r in rows])}[how]
    edit_file(p, edit)
    why = seqlabels.check(cell, p, fig)
    want = {"unknown label": "names no constraint search", "garbled number": "unreadable",
            "cut short": "cut short: ", "point missing": "6 points"}[how]
    assert why and any(want in w for w in why), why
    if how == "cut short":
        assert len(why) == 1, why


def test_missing_file_fails(figs, tmp_path):
    cell = Cell("al_dfrbp2h_1")
    why = seqlabels.check(cell, str(tmp_path / "none.lib"), figs[(cell.name, TT)])
    assert len(why) == 1 and "none.lib" in why[0] and "No such file" in why[0], why


class _Table:
    """A one-point values table (the Liberty group stand-in _table reads)."""
    def __init__(self, v):
        self.v = v

    def nums(self, name):
        assert name == "values"
        return [[self.v]]


@pytest.mark.parametrize("v,term", [(0.0, seqlabels.FLOOR), (1.0, seqlabels.REL * 1.0 + seqlabels.FLOOR)],
                         ids=["floor alone", "1% decides"])
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
def test_label_check_each_term_alone(v, term, at):
    """The label check's allowance (REL x |value| + FLOOR) on a planted
    one-point table whose search found v: at v = 0 only the floor (1e-9 ns)
    is left; at 1 ns the 1% decides.  A committed value 1.2 x the allowance
    off either side is named; 0.8 x passes."""
    found = [dict(kind="setup", i=0, j=0, value=v)]
    used = set()
    out = seqlabels._table("t", _Table(v + at * term), ("setup", {}, False), found, used)
    assert used == {0}
    assert (out == []) == (abs(at) < 1), out
    assert all("a table of another kind under this label" in w for w in out)
