"""alder.xcheck, the independent cross-check: the committed views of every
cell agree with it; damaged copies of the views (made in tmp_path, never in
views/) fail it on the entry meant, each side of every tolerance, and the
writer/measurement mutations of the mutation audit are caught after the
views are regenerated with them.  Simulations are cached per deck, so only
damage that changes what is simulated (a load, a sense, an index) costs a run."""
import ast
import copy
import glob
import os
import shutil

import pytest

import libedit as E
from alder import ROOT, liberty, specify, xcheck
from alder.cell import Cell, names
from conftest import copy_views

NAME = "al_maj3_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


@pytest.fixture(scope="module")
def cell(maj3):
    return maj3


@pytest.fixture(scope="module")
def clean(cell):
    """The cross-check of the committed views (also fills the deck cache)."""
    return xcheck.run(cell)


def _damage(cell, tmp_path, corner, edit):
    d = copy_views(cell, tmp_path)
    p = liberty.committed(cell, corner, d)
    text = edit(open(p).read())
    with open(p, "w") as f:
        f.write(text)
    return d


def _fails(cell, views, kinds, corner=None):
    ok, rows = xcheck.run(cell, views)
    bad = [r for r in rows if not r.ok]
    assert not ok and bad
    got = {r.kind for r in bad if corner is None or r.corner == corner}
    assert got & set(kinds), f"expected a failing {kinds}, got:\n" + "\n".join(r.text() for r in bad[:10])
    return bad


# ---------------------------------------------------------------- the real views

SEQ_ONLY = ("setup_", "hold_", "recovery_", "removal_", "min_pulse_width", "non_seq_")


def _combinational():
    """The library's cells without storage (a flop's views: test_xcheck_seq)."""
    return [n for n in names() if Cell(n).flop is None]


@pytest.mark.parametrize("name", _combinational())
def test_committed_views_pass(name, maj3):
    c = Cell(name)
    ok, rows = xcheck.run(c)
    print("\n".join(r.text() for r in rows if not r.ok))
    assert ok, "\n".join(r.text() for r in rows if not r.ok)
    kinds = {(r.corner, r.kind) for r in rows}
    for corner in (TT, SS):
        for k in xcheck.TOL:
            assert k.startswith(SEQ_ONLY) or (corner, k) in kinds, f"{corner} {k} not checked"
    quoted = [r for r in rows if r.where.startswith(("specify", "datasheet"))]
    assert len([r for r in quoted if r.where.startswith("specify")]) == 2 * len(c.inputs)
    assert len(quoted) > 40


def test_every_table_has_grid_and_offgrid_points(clean):
    ok, rows = clean
    for corner in (TT, SS):
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                  "pin_rise_power", "pin_fall_power", "rise_capacitance", "fall_capacitance", "capacitance"):
            rs = [r for r in rows if r.corner == corner and r.kind == k and not r.where.startswith(("datasheet", "specify"))]
            assert any(r.grid for r in rs) and any(not r.grid for r in rs), (corner, k)


FORBIDDEN = ("liberty", "sim", "specify", "specify_flop", "char", "seq", "datasheet", "datasheet_flop")
# alder.<name>: the characteriser's code and the writers of the views the cross-check judges


def _forbidden(src):
    """What a module's source imports of FORBIDDEN (module names), or dynamic imports."""
    tree = ast.parse(src)
    mods = {n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) and n.module} | \
           {a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
    names_ = {a.name for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) for a in n.names}
    bad = {m for m in mods if any(m == f"alder.{f}" or m.startswith(f"alder.{f}.") for f in FORBIDDEN)}
    if "alder" in mods:
        bad |= {f"alder.{n}" for n in set(FORBIDDEN) & names_}
    if "importlib" in mods or "__import__" in src:
        bad.add("dynamic import")
    return bad


def test_shares_no_measuring_code():
    """No module of alder.xcheck (the flop's quoted figures, seqquoted, too)
    imports alder.liberty, alder.sim, alder.specify, alder.specify_flop,
    alder.datasheet, alder.datasheet_flop, the characterisation package
    alder.char (or any module in it) or alder.seq (the flop description the
    characteriser takes from the model: the cross-check reads the Liberty's
    own ff group)."""
    paths = glob.glob(os.path.join(ROOT, "alder", "xcheck", "*.py"))
    assert os.path.join(ROOT, "alder", "xcheck", "seqquoted.py") in paths
    for path in paths:
        assert not _forbidden(open(path).read()), path


@pytest.mark.parametrize("src", ["from alder import specify_flop", "import alder.datasheet_flop",
                                 "from alder.datasheet import write", "from alder.char import states",
                                 "from alder import seq", "import alder.specify", "from alder.liberty import read",
                                 "import importlib"])
def test_forbidden_import_caught(src):
    assert _forbidden(src), src


def test_allowed_imports_pass():
    assert not _forbidden("from alder.xcheck import seqarcs, cons\nfrom alder import AlderError\n"
                          "from alder.kit import kit")


# ---------------------------------------------------------------- halved and doubled

FIGURES = {k: E.figure(k, "A") for k in E.TABLES}     # the figure checked at the middle grid point
FIGURES.update({k: E.figure(k, "A") for k in ("capacitance", "rise_capacitance", "fall_capacitance")})
FIGURES.update(leakage=E.figure("leakage", "A&!B&C"), cell_leakage_power=E.figure("cell_leakage_power"),
               max_capacitance=E.figure("max_capacitance"))


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("factor", [0.5, 2.0], ids=["halved", "doubled"])
@pytest.mark.parametrize("kind", sorted(FIGURES))
def test_figure_halved_or_doubled_fails(cell, clean, tmp_path, kind, factor, corner):
    d = _damage(cell, tmp_path, corner, FIGURES[kind](lambda x: x * factor))
    _fails(cell, d, [kind], corner)


# ---------------------------------------------------------------- just past each tolerance, each side

LIMIT_CASES = {   # kind: row key of the figure FIGURES edits
    "cell_rise": ("A", "grid[3][3]"), "rise_transition": ("A", "grid[3][3]"), "rise_power": ("A", "grid[3][3]"),
    "pin_rise_power": ("A", "grid[3]"), "capacitance": ("A", "grid[3][3]"), "leakage": ("A&!B&C", None),
    "cell_leakage_power": (None, None),
}


UNIT = {"cell_rise": 1e-9, "rise_transition": 1e-9, "rise_power": 1e-12, "pin_rise_power": 1e-12,
        "capacitance": 1e-12, "leakage": 1e-9, "cell_leakage_power": 1e-9}      # ns, pJ, pF, nW


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("kind", sorted(LIMIT_CASES))
def test_tolerance_edges(cell, clean, tmp_path, kind, at, corner):
    """The figure set just past (1.2x) and just inside (0.8x) the tolerance
    band around the simulated value, above and below: fails / passes."""
    ok, rows = clean
    (r,) = [r for r in rows if r.corner == corner and r.kind == kind and r.key == LIMIT_CASES[kind]
            and not r.where.startswith(("datasheet", "specify"))]
    lo, hi = r.band()
    target = r.sim + abs(at) * ((hi if at > 0 else lo) - r.sim)
    d = _damage(cell, tmp_path, corner, FIGURES[kind](lambda x: target / UNIT[kind]))
    ok2, rows2 = xcheck.run(cell, d)
    (r2,) = [x for x in rows2 if x.corner == corner and x.kind == kind and x.key == r.key
             and not x.where.startswith(("datasheet", "specify"))]
    assert abs(r2.lib - target) <= 1e-6 * abs(target) + 1e-25
    if abs(at) > 1:
        assert not r2.ok, r2.text()
    else:
        assert r2.ok and ok2, r2.text()


def _worst_transition(cell, corner, load):
    """The worst transition of every arc and state of the committed view at
    `load` (the bracket's slews), run by this test."""
    from alder.xcheck import arcs, bench, libview
    v = libview.View(liberty.committed(cell, corner))
    ctx = bench.Ctx(cell.name, os.path.join(cell.build, "pex", cell.name + ".pex.spice"), v,
                    os.path.join(cell.build, "xcheck", v.corner))
    duts, meta = [], []
    for slew in arcs.maxcap_slews(v):
        d, m = arcs.edge_duts(v, slew, load, v.arcs)
        duts, meta = duts + d, meta + m
    w = bench.run_all([bench.transient(ctx, "capedge", duts, max(m["tstop"] for m in meta),
                                       arcs.tmax(min(arcs.maxcap_slews(v)), load))])[(v.corner, "capedge")]
    return max(max(r["rise_transition"], r["fall_transition"])
               for r in (arcs.measure_edges(v, w, k, m, load) for k, m in enumerate(meta)))


@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
def test_max_capacitance_edges(cell, clean, tmp_path, at):
    """max_capacitance L set 1.2 t past (fails) and 0.8 t inside (passes) the
    load L0 where this test finds the worst transition at max_transition
    (t = 2% of L: L = L0 / (1 - k 0.02)), above ("both fail") and below
    ("both pass")."""
    from alder.xcheck import libview
    from test_xcheck_seq import load_at_limit
    v = libview.View(liberty.committed(cell, TT))
    l0 = load_at_limit(lambda x: _worst_transition(cell, TT, x), v.output["max_capacitance"],
                       v.output["max_transition"])
    target = l0 / (1 - at * xcheck.TOL["max_capacitance"][0])
    d = _damage(cell, tmp_path, TT, FIGURES["max_capacitance"](lambda x: target * 1e12))
    ok, rows = xcheck.run(cell, d)
    (r,) = [r for r in rows if r.corner == TT and r.kind == "max_capacitance" and not r.where.startswith("datasheet")]
    assert abs(r.lib - target) < 1e-21 and len(r.runs) == 2
    assert r.ok == (abs(at) < 1), r.text()
    if abs(at) > 1:
        assert r.note.startswith("both fail" if at > 0 else "both pass"), r.text()


@pytest.mark.parametrize("how", ["not measured: KeyError", "no waveform"])
def test_max_capacitance_run_garbled_fails(cell, clean, how):
    """The bracket's runs with one DUT's output column removed (a measure
    fails), or the deck's waveforms missing: the row fails, naming it."""
    import copy
    from alder.xcheck import arcs, bench, libview
    v = libview.View(liberty.committed(cell, TT))
    ctx = bench.Ctx(cell.name, os.path.join(cell.build, "pex", cell.name + ".pex.spice"), v,
                    os.path.join(cell.build, "xcheck", v.corner))
    waves = bench.run_all(arcs.requests(ctx))
    if how == "no waveform":
        del waves[(TT, "maxcap")]
    else:
        w = copy.copy(waves[(TT, "maxcap")])
        w.cols = {k: x for k, x in w.cols.items() if k != bench.vout(0, v.output["name"])}
        waves[(TT, "maxcap")] = w
    got = []
    arcs._maxcap(ctx, waves, lambda *a, **k: got.append(xcheck.Row(TT, *a, **k)))
    (r,) = got
    assert not r.ok and how in r.note, r.text()
    arcs._maxcap(ctx, bench.run_all(arcs.requests(ctx)), lambda *a, **k: got.append(xcheck.Row(TT, *a, **k)))
    assert got[1].ok, got[1].text()


# ---------------------------------------------------------------- swaps, senses, min for max

def _swap_when(t):
    a, b = '"!A&!B&!C"', '"A&!B&C"'
    return t.replace(a, "@@").replace(b, a).replace("@@", b)


SWAPS = {
    "cell_rise with cell_fall": (lambda t: E.swap_tables(t, ("timing", "A"), "cell_rise", "cell_fall"), ["cell_rise"]),
    "rise_transition with fall_transition": (lambda t: E.swap_tables(t, ("timing", "A"), "rise_transition",
                                                                     "fall_transition"), ["rise_transition"]),
    "rise_power with fall_power": (lambda t: E.swap_tables(t, ("out_power", "A"), "rise_power", "fall_power"),
                                   ["rise_power"]),
    "pin rise_power with fall_power": (lambda t: E.swap_tables(t, ("pin_power", "A"), "rise_power", "fall_power"),
                                       ["pin_rise_power"]),
    "timing_sense inverted": (lambda t: E.edit_attr(t, ("timing", "A"), "timing_sense", lambda v: "negative_unate"),
                              ["function"]),
    "two leakage whens swapped": (_swap_when, ["leakage"]),
    "index_1 with index_2": (lambda t: E.swap_index(t, ("timing", "A"), "cell_rise"), ["cell_rise"]),
}


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("what", sorted(SWAPS))
def test_swap_fails(cell, clean, tmp_path, what, corner):
    edit, kinds = SWAPS[what]
    _fails(cell, _damage(cell, tmp_path, corner, edit), kinds, corner)


def _best_max_load(fig):
    """max_capacitance taken from the BEST transition (min over arcs, edges, slews)."""
    loads = fig["loads"]
    best = [min(a[t][i][j] for a in fig["arcs"].values() for t in ("rise_transition", "fall_transition")
                for i in range(len(fig["slews"]))) for j in range(len(loads))]
    for j in range(1, len(loads)):
        if best[j] > liberty.MAX_TRANSITION:
            return loads[j - 1] + (liberty.MAX_TRANSITION - best[j - 1]) / (best[j] - best[j - 1]) * (loads[j] - loads[j - 1])
    return loads[-1]


def _min_for_max(what, fig):
    fig = copy.deepcopy(fig)
    if what == "pin capacitance of the best state":
        p = fig["pins"]["A"]
        p["rise_capacitance"], p["fall_capacitance"] = min(p["states_rise_capacitance"]), min(p["states_fall_capacitance"])
        p["capacitance"] = (p["rise_capacitance"] + p["fall_capacitance"]) / 2
    elif what == "delays of the best state":
        a = fig["arcs"]["A"]
        for n in ("cell_rise", "cell_fall"):
            a[n] = [[min(t[n][i][j] for t in a["per_state"]) for j in range(len(fig["loads"]))]
                    for i in range(len(fig["slews"]))]
    return fig


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("what,kinds", [("pin capacitance of the best state", ["rise_capacitance"]),
                                        ("delays of the best state", ["cell_fall"]),
                                        ("max_capacitance of the best transition", ["max_capacitance"])])
def test_min_for_max_fails(cell, clean, maj3_figs, tmp_path, what, kinds, corner):
    fig = _min_for_max(what, maj3_figs[corner])
    text = liberty.liberty_text(fig)
    if what.startswith("max_capacitance"):
        text = E.edit_attr(text, ("output",), "max_capacitance", lambda v: _best_max_load(fig))
    d = _damage(cell, tmp_path, corner, lambda t: text)
    _fails(cell, d, kinds, corner)


# ---------------------------------------------------------------- the audit's writer and measurement mutations

def _regenerated(cell, tmp_path, figs, mutate=None, corner=None):
    """views/ copied, then the Liberty files written afresh by alder.liberty
    from figs (mutated for `corner`, or both)."""
    d = copy_views(cell, tmp_path)
    for c, fig in figs.items():
        fig = copy.deepcopy(fig)
        if mutate and corner in (None, c):
            mutate(fig)
        open(liberty.committed(cell, c, d), "w").write(liberty.liberty_text(fig))
    return d


def _swap(d, a, b):
    d[a], d[b] = d[b], d[a]


MUTANTS = {
    "transitions swapped": (lambda f: [_swap(a, "rise_transition", "fall_transition") for a in f["arcs"].values()],
                            ["rise_transition", "fall_transition"]),
    "pin capacitance halved": (lambda f: [p.update({k: p[k] / 2 for k in ("capacitance", "rise_capacitance",
                                                                           "fall_capacitance")})
                                          for p in f["pins"].values()], ["capacitance"]),
    "delays from the best state": (lambda f: [a.update({n: [[min(t[n][i][j] for t in a["per_state"])
                                                             for j in range(len(f["loads"]))]
                                                            for i in range(len(f["slews"]))]
                                                        for n in ("cell_rise", "cell_fall")})
                                              for a in f["arcs"].values()], ["cell_fall"]),
    "leakage in pW under a nW unit": (lambda f: f.update(leakage=[(w, v * 1000) for w, v in f["leakage"]],
                                                         cell_leakage_power=f["cell_leakage_power"] * 1000),
                                      ["leakage"]),
    "rise power written as fall power": (lambda f: [_swap(a, "rise_power", "fall_power") for a in f["arcs"].values()],
                                         ["rise_power"]),
    "timing_sense inverted": (lambda f: [a.update(sense="negative_unate") for a in f["arcs"].values()], ["function"]),
}


def test_regenerated_unmutated_passes(cell, clean, maj3_figs, tmp_path):
    ok, rows = xcheck.run(cell, _regenerated(cell, tmp_path, maj3_figs))
    assert ok, "\n".join(r.text() for r in rows if not r.ok)


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("what", sorted(MUTANTS))
def test_writer_mutant_fails(cell, clean, maj3_figs, tmp_path, what, corner):
    mutate, kinds = MUTANTS[what]
    _fails(cell, _regenerated(cell, tmp_path, maj3_figs, mutate, corner), kinds, corner)


def test_maxcap_from_best_state_mutant_fails(cell, clean, maj3_figs, tmp_path, monkeypatch):
    """liberty.max_load taking the best instead of the worst transition."""
    monkeypatch.setattr(liberty, "max_load", lambda fig, limit=liberty.MAX_TRANSITION: _best_max_load(fig))
    _fails(cell, _regenerated(cell, tmp_path, maj3_figs), ["max_capacitance"])


def test_specify_fall_for_rise_mutant_fails(cell, clean, tmp_path, monkeypatch):
    """specify.delays giving (fall, rise) for (rise, fall): the .v written with
    it passes specify's own check (which uses the same function) but not the
    cross-check."""
    d = copy_views(cell, tmp_path)
    real = specify.delays
    monkeypatch.setattr(specify, "delays", lambda c, lib: ([(p, f, r) for p, r, f in real(c, lib)[0]], real(c, lib)[1]))
    scratch = Cell(NAME, build=str(tmp_path / "scratch"))     # its logic and iverilog runs: not in build/al_maj3_1
    specify.write(scratch, d)
    assert specify.check_specify(scratch, d)[0]
    bad = _fails(cell, d, ["cell_rise", "cell_fall"], TT)
    assert any(r.where.startswith("specify") for r in bad)


def test_transitions_measured_10_90_mutant_fails(cell, clean, maj3_figs, tmp_path, monkeypatch):
    """The characteriser measuring transitions 10%-90% (a re-run of tt)."""
    real = liberty._delay_deck

    def deck_10_90(cell_, corner, pex, ports, arcs, points):
        s, duts = real(cell_, corner, pex, ports, arcs, points)
        vdd = liberty.CORNERS[corner]["vdd"]
        return s.replace(f"val={0.2 * vdd}", f"val={0.1 * vdd}").replace(f"val={0.8 * vdd}", f"val={0.9 * vdd}"), duts
    monkeypatch.setattr(liberty, "_delay_deck", deck_10_90)
    scratch = Cell(NAME, build=str(tmp_path / "build"))          # the real build/ keeps its JSON
    shutil.copytree(os.path.join(cell.build, "pex"), os.path.join(scratch.build, "pex"))
    fig = liberty.characterise(scratch, TT)
    figs = dict(maj3_figs, **{TT: fig})
    _fails(cell, _regenerated(cell, tmp_path, figs), ["rise_transition", "fall_transition"], TT)


def test_datasheet_figure_changed_fails(cell, clean, tmp_path):
    d = copy_views(cell, tmp_path)
    md = os.path.join(d, NAME + ".md")
    text = open(md).read()
    old = [l for l in text.splitlines() if l.startswith("| A->Y | cell_fall (ns) |")][0]
    v = old.split("|")[3].strip()
    open(md, "w").write(text.replace(old, old.replace(v, f"{float(v) * 0.95:.4f}", 1), 1))
    bad = _fails(cell, d, ["cell_fall"], TT)
    assert any(r.where.startswith("datasheet") for r in bad)


def test_unsettled_leakage_fails(cell, clean, monkeypatch):
    """The cross-check reads leakage at TSTOP/2 and TSTOP; read 1 and 2 us
    after the supply ramp, a slow state has not settled and fails."""
    from alder.xcheck import leak
    monkeypatch.setattr(leak, "TSTOP", 2e-6)
    ok, rows = xcheck.run(cell)
    assert any(r.kind == "leakage" and not r.ok and "not settled" in r.note for r in rows)


def test_sense_changes_no_stimulus(cell, tmp_path):
    """The arcs are driven as the function says, whatever their
    timing_sense: A's sense inverted plans the same decks (so it costs no
    run) and fails A's function row alone, naming the direction the function
    gives; B's and C's pass."""
    from alder.xcheck import arcs, libview
    edit = SWAPS["timing_sense inverted"][0]
    d = _damage(cell, tmp_path, TT, edit)
    clean_v, bad_v = (libview.View(liberty.committed(cell, TT, x)) for x in (cell.views, d))
    for v in (clean_v, bad_v):
        assert [a["pin"] for a in v.arcs] == ["A", "B", "C"]
    for label, slew, load, _ in arcs.points(clean_v.arcs[0]["tables"]["cell_rise"]):
        a_duts, b_duts = (arcs.edge_duts(v, slew, load, v.arcs)[0] for v in (clean_v, bad_v))
        assert [(x.levels, x.drives) for x in a_duts] == [(x.levels, x.drives) for x in b_duts]
    got = {a["pin"]: arcs.sense_row(bad_v, a)[1] for a in bad_v.arcs}
    assert got["B"] is None and got["C"] is None, got
    assert got["A"] and "makes Y rise as A rises" in got["A"], got
    assert all(arcs.sense_row(clean_v, a)[1] is None for a in clean_v.arcs)


@pytest.mark.parametrize("corner", [TT, SS])
def test_index_swap_moves_no_simulation(cell, clean, tmp_path, corner):
    """A's cell_rise with index_1 and index_2 swapped: the decks keep the
    grid the other tables share (arcs.grid), so the copy plans the clean
    decks (no run), and its A cell_rise rows fail naming the index while
    every B and C cell_rise row passes."""
    from alder.xcheck import arcs, bench, leak, libview, pins
    edit = SWAPS["index_1 with index_2"][0]
    d = _damage(cell, tmp_path, corner, edit)
    views = [libview.View(liberty.committed(cell, corner, x)) for x in (cell.views, d)]
    ctxs = [bench.Ctx(cell.name, os.path.join(cell.build, "pex", cell.name + ".pex.spice"), v,
                      os.path.join(cell.build, "xcheck", v.corner)) for v in views]
    decks = [[r[2] for m in (leak, arcs, pins) for r in m.requests(c)] for c in ctxs]
    assert decks[0] == decks[1]
    assert views[1].arcs[0]["tables"]["cell_rise"].slews != views[0].arcs[0]["tables"]["cell_rise"].slews
    ok, rows = xcheck.run(cell, d)
    got = [r for r in rows if r.corner == corner and r.kind == "cell_rise" and r.key and r.key[0] in "ABC"
           and not r.where.startswith(("specify", "datasheet"))]
    assert {r.key[0] for r in got} == set("ABC")
    for r in got:
        assert r.ok == (r.key[0] != "A"), r.text()
        assert r.ok or "index_1 / index_2 not the grid" in r.note, r.text()
