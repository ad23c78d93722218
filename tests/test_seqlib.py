"""A flop's Liberty (alder.char: flop, constraint, seqwriter, seqcheck), its
specify block and its datasheet rows, on al_dfrbp2h_1; the tests that need
no simulation also on al_dfbbp2h_1 (clear and preset: tests/test_seqlib_bb.py).

The figures are this test run's one fresh characterisation of the
parasitic netlist, both corners (conftest.fresh_figs, shared with
tests/test_fresh_views.py, where the committed files are gated against it);
damaged copies of the Liberty written from them are made in tmp_path and
compared with them.  The hand schematic (a development netlist,
alder.char.deck.NETLIST_ENV) is only read, never characterised: its decks'
options and its provenance."""
import os
import re

import pytest

from alder import AlderError, liberty, specify, specify_flop, datasheet_flop
from alder.cell import Cell
from alder.char import constraint, deck, kitref, seqcheck, states
from alder.char.check import provenance
from alder.char.libparse import read
from conftest import built, fresh_figs
from test_fresh_views import new_reasons
from libedit import edit_file as _edit, pin_span, point, relabel, set_values, swap_checks, table_values, timing_span

NAME = "al_dfrbp2h_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
SCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", NAME, NAME + ".spice")
# every flop: its model's description (clocked_on, next_state, clear, preset, clear_preset_var),
# its kit twin and the twin's count of leakage states
FLOPS = {"al_dfrbp2h_1": (("CLK", "D", "!RESET_B", None, None), "sky130_fd_sc_hd__dfrbp_1", 12),
         "al_dfbbp2h_1": (("CLK", "D", "!RESET_B", "!SET_B", ("H", "L")), "sky130_fd_sc_hd__dfbbp_1", 20)}


def sch(name):
    return os.path.join(os.path.dirname(SCH), "..", name, name + ".spice")


@pytest.fixture(scope="module")
def cell():
    """The flop with its GDS and R+C netlist built (once per test run)."""
    return built(NAME)


@pytest.fixture(scope="module")
def figs(cell):
    """This run's fresh characterisation of the parasitic netlist, both corners."""
    return fresh_figs(NAME)


@pytest.fixture(scope="module", params=sorted(FLOPS))
def anycell(request):
    """Each flop, for the tests that need no simulation."""
    return Cell(request.param)


@pytest.fixture
def views(cell, figs, tmp_path):
    """The Liberty of both corners written from the fresh figures, and the
    Verilog view made from it, in tmp_path/views."""
    d = str(tmp_path / "views")
    os.makedirs(d)
    for fig in figs.values():
        with open(liberty.lib_path(cell, fig["corner"], d), "w") as f:
            f.write(liberty.liberty_text(fig))
    specify.write(cell, d)
    return d


def _path(cell, views, corner=TT):
    return liberty.committed(cell, corner, views)


# ---------------------------------------------------------------- the package

MINE = ["alder/liberty.py", "alder/specify.py", "alder/specify_flop.py", "alder/datasheet.py", "alder/datasheet_flop.py"]


def _imports(path):
    """alder modules a file imports (at the top or inside functions)."""
    import ast
    tree = ast.parse(open(path).read())
    out = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom) and n.module and n.module.startswith("alder"):
            out |= {f"{n.module}.{a.name}" if f"{n.module}.{a.name}".replace(".", "/") in _MODS else n.module
                    for a in n.names}
        elif isinstance(n, ast.Import):
            out |= {a.name for a in n.names if a.name.startswith("alder")}
    return out


_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_MODS = {os.path.relpath(os.path.join(d, f), _ROOT)[:-3] for d, _, fs in os.walk(os.path.join(_ROOT, "alder"))
         for f in fs if f.endswith(".py")}


def test_small_modules_no_cycles_no_xcheck():
    files = MINE + sorted(f"alder/char/{f}" for f in os.listdir(os.path.join(_ROOT, "alder", "char")) if f.endswith(".py"))
    graph = {}
    for f in files:
        n = len(open(os.path.join(_ROOT, f)).read().splitlines())
        assert n <= 300, f"{f}: {n} lines"
        graph[f[:-3].replace("/", ".")] = {m for m in _imports(os.path.join(_ROOT, f))}
        assert not any(m.startswith("alder.xcheck") for m in graph[f[:-3].replace("/", ".")]), f
    assert _cycle(graph) is None, _cycle(graph)
    assert _cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]     # the finder finds one


def _cycle(graph):
    def visit(m, path):
        if m in path:
            return path[path.index(m):] + [m]
        for x in sorted(graph.get(m, ())):
            c = visit(x, path + [m])
            if c:
                return c
        return None
    return next((c for m in sorted(graph) for c in [visit(m, [])] if c), None)


# ---------------------------------------------------------------- the description

def test_flop_from_the_model(anycell):
    f = anycell.flop
    assert (f.clocked_on, f.next_state, f.clear, f.preset, f.clear_preset_var) == FLOPS[anycell.name][0]
    assert f.outputs == {"Q": "IQ", "Q_N": "IQ_N"}
    assert kitref.kit_twin(anycell) == FLOPS[anycell.name][1]


def test_leakage_states_are_the_kits(anycell):
    """Every `when` of the kit twin (dfbbp_1: 20, the states with both
    controls active holding Q = 1 as set wins), in the kit's pin order."""
    _, kc = kitref.kit_cell(TT, FLOPS[anycell.name][1])
    kit = {g.attrs["when"] for g in kc.all("leakage_power")}
    ours = [w for _, _, w in states.leak_states(anycell.flop, anycell.inputs, anycell.outputs)]
    assert len(ours) == len(set(ours)) == FLOPS[anycell.name][2] and set(ours) == kit


def test_quiet_states_keep_the_output(anycell):
    cell = anycell
    """A quiet toggle of each pin leaves the model's stored value (checked
    by a tiny model of the flop description)."""
    f = cell.flop
    for pin in cell.inputs:
        sts = states.quiet_states(f, cell.inputs, pin)
        assert sts
        for levels, q in sts:
            assert states.forced(f, levels) in (None, q)
            if pin == f.clock:
                assert levels[f.data] == q
            if pin != f.clock and pin != f.data:
                assert q == next(v for p, _, v in f.asyncs if p == pin)


def test_netlist_argument(cell, tmp_path):
    with pytest.raises(AlderError, match="no netlist"):
        deck.netlist(cell, str(tmp_path / "none.spice"))
    bad = tmp_path / "bad.spice"
    bad.write_text(open(SCH).read().replace("CLK D RESET_B", "CLK D RST"))
    with pytest.raises(AlderError, match="subckt ports"):
        deck.netlist(cell, str(bad))
    p, ports, source = deck.netlist(cell, SCH)
    assert source.startswith("development netlist") and "not a release view" in source


def test_flop_decks_on_klu_combinational_decks_unchanged(cell, tmp_path):
    """Every flop deck runs on KLU (the delay sequence and the arc decks at
    their own reltol); a combinational cell's decks never do (their figures
    stay bit for bit)."""
    from alder.char import arcstate, comb, delay, flop
    net = deck.netlist(cell, SCH)
    jobs = flop.jobs(cell, TT, net)["jobs"]
    wins = delay.flop_windows(cell.flop)
    texts = [(j[3], j[1]) for j in jobs] + [("delay", arcstate.arc_deck(
        cell, cell.flop, TT, net, [(3, 3, 0.12, {o: 0.01 for o in cell.outputs})], cell.outputs, 3, wins, 1, [1], {}))]
    opts = [(k, re.search(r"^\.options (.*)$", t, re.M).group(1).split()) for k, t in texts]
    assert all(deck.KLU in o for _, o in opts)
    assert all("reltol=3e-4" in o for k, o in opts if k in ("delay", "prep"))
    assert all("reltol=1e-4" in o for k, o in opts if k in ("pins", "leak"))
    maj = Cell("al_maj3_1", build=str(tmp_path / "maj"))     # its logic run: not in build/al_maj3_1
    cjobs = comb.jobs(maj, TT, deck.netlist(maj, os.path.join(os.path.dirname(SCH), "..", "al_maj3_1", "al_maj3_1.spice")))
    assert cjobs["jobs"] and not any(re.search(r"\bklu\b", j[1]) for j in cjobs["jobs"])


def test_decks_start_costliest_first_and_pack(anycell):
    """The delay sequence (whose saved states the arc decks need) starts
    first; every other deck is small: one per constraint table, one per pin
    slew, none over an eighth of both corners' search transients."""
    from alder.char import flop, search
    cell = anycell
    net = deck.netlist(cell, sch(cell.name))
    jobs = flop.jobs(cell, TT, net)["jobs"]
    kinds = [j[3] for j in jobs]
    grid = kitref.flop_grid(TT, cell, cell.flop)
    tables = {search.family(s) for s in constraint.searches(cell, cell.flop, grid)}
    assert kinds.count("prep") == 1 and kinds.count("constraint") == len(tables) and kinds.count("pins") == len(grid["pslews"])
    prep = next(j for j in jobs if j[3] == "prep")
    assert prep[5] == max(j[5] for j in jobs) and callable(prep[6])
    costs = [j[5] for c in (TT, SS) for j in flop.jobs(cell, c, net)["jobs"] if j[3] == "constraint"]
    assert max(costs) < sum(costs) / 8            # tt and ss together on 8 processes


# ---------------------------------------------------------------- the search

def test_search_on_the_bisection_grid(cell):
    """Every search lies on the grid of a STEPS-step bisection of its bracket
    (2**STEPS steps of res); a pulse tries its floor first."""
    net = deck.netlist(cell, SCH)
    grid = kitref.flop_grid(TT, cell, cell.flop)
    ss = constraint.searches(cell, cell.flop, grid)
    group = ss[:3] + [s for s in ss if s["kind"] == "pulse"][:2]
    text = constraint.deck(cell, cell.flop, TT, net, grid, group)
    assert text.count("while go\n") == 5 and text.count(f"let ntop = {2 ** constraint.STEPS}\n") == 5
    for s in group:
        lo, hi = constraint.bracket(s["kind"], s["slews"])
        assert f"let res = {(hi - lo) / 2 ** constraint.STEPS!r}\n" in text
    assert text.count("    if 1\n      let mode = 3\n") == 2 and text.count("    if 0\n      let mode = 3\n") == 3


def test_async_arcs_in_every_clock_data_state(anycell):
    """The delay sequence measures each clock arc once and each async arc in
    every clock/data state, the other async pin inactive, each from the state
    it names (a replay of the windows with the flop's own rules); with two
    async pins each state again after a pulse of the other pin, and the
    release of the pin that wins while both are active with the other one
    held (it moves the outputs back)."""
    from alder.char import delay
    flop = anycell.flop
    a = states.active_clock(flop)
    wins = delay.flop_windows(flop)
    lv = {p: 1 - l for p, l, _ in flop.asyncs}
    lv.update({flop.clock: 1 - a, flop.data: 0})
    q, arcs = 0, []
    for pin, v, long_, arc, kind in wins:
        before = lv[pin]
        lv[pin] = v
        f = states.forced(flop, lv)
        new = f if f is not None else (lv[flop.data] if pin == flop.clock and v == a and before != a else q)
        assert long_ == (new != q), (pin, v)
        if arc:
            assert arc[1:3] == (q, new) and kind == "arc"
            if arc[0] != "clock":
                assert arc[3:5] == (lv[flop.clock], lv[flop.data])
                held = arc[5][len(delay.HELD):] if arc[5].startswith(delay.HELD) else None
                assert all(lv[x] == (l if x == held else 1 - l) for x, l, _ in flop.asyncs if x != arc[0])
                release = v != next(l for x, l, _ in flop.asyncs if x == arc[0])
                assert not release or held is not None
                assert delay.held_release(flop, (pin, v, long_, arc, kind)) == release
            arcs.append(arc)
        else:
            assert kind in ("fast", "rel")
        q = new
    assert sorted(x for x in arcs if x[0] == "clock") == [("clock", 0, 1), ("clock", 1, 0)]
    for p, lvl, f in flop.asyncs:
        others = [x for x, _, xf in flop.asyncs if x != p and xf != f]
        # released with x held, p moves the state where p wins while both are active
        held = [delay.HELD + x for x, xl, xf in flop.asyncs if x != p and xf != f and flop.both == f]
        for via in ["seq"] + others:
            assert sorted(x[3:5] for x in arcs if x[0] == p and x[5] == via) == [(0, 0), (0, 1), (1, 0), (1, 1)]
        for via in held:           # with x held: p's forcing edge and its release, each in every state
            assert sorted(x[1:5] for x in arcs if x[0] == p and x[5] == via) == \
                sorted((q0, q1, c, d) for c in (0, 1) for d in (0, 1) for q0, q1 in ((1 - f, f), (f, 1 - f)))
        assert {x[5] for x in arcs if x[0] == p} == set(["seq"] + others + held)
    winner = {p for p, _, f in flop.asyncs if flop.both == f}          # empty without both controls
    assert {x[0] for x in arcs if x[5:] and x[5].startswith(delay.HELD)} == winner


def test_async_pulse_in_every_clock_data_state(anycell):
    cell = anycell
    grid = kitref.flop_grid(TT, cell, cell.flop)
    ss = constraint.searches(cell, cell.flop, grid)
    for p, lvl, f in cell.flop.asyncs:
        got = {(s["phase"], s["data"]) for s in ss if s["kind"] == "pulse" and s["pin"] == p and s["i"] == 0}
        assert got == {(0, 0), (0, 1), (1, 0), (1, 1)}


@pytest.mark.parametrize("kind", ["setup", "hold", "recovery", "removal", "pulse", "nonseq_setup", "nonseq_hold"])
def test_bisection_soundness(kind):
    s = dict(kind=kind, slews=(0.5, 0.5), i=1, j=1)
    good = dict(v=0.1, ref=2e-10, nf=6, np=6, ok0=1, nab=0)
    assert constraint.result("d", s, good) == 0.1
    for bad, why in ((dict(ok0=0), "reference"), (dict(np=0), "no bisection step"), (dict(nab=1), "stopped")):
        with pytest.raises(AlderError, match=why):
            constraint.result("d", s, dict(good, **bad))
    if kind == "pulse":
        assert constraint.result("d", s, dict(good, nf=0)) == pytest.approx(0.5 / 0.6)
    else:
        with pytest.raises(AlderError, match="low end"):
            constraint.result("d", s, dict(good, nf=0))


# ---------------------------------------------------------------- the good files

def test_fresh_copy_passes(cell, views, figs):
    paths = {c: _path(cell, views, c) for c in (TT, SS)}
    assert liberty.check_fresh(cell, paths, figs) == []
    assert liberty.check_sta(cell, paths) == []
    assert seqcheck.check(cell, paths) == []


def test_every_entry_is_there(figs):
    for c in (TT, SS):
        fig = figs[c]
        assert set(fig["outputs"]) == {"Q", "Q_N"}
        for o in ("Q", "Q_N"):
            assert set(fig["outputs"][o]["arcs"]) == {"CLK", "RESET_B"}
        kinds = {ch["type"] for p in fig["pins"].values() for ch in p["checks"]}
        assert kinds == {"setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"}
        assert len(fig["leakage"]) == 12


def test_constraints_are_sensible(figs):
    """Setup + hold and recovery + removal windows are not negative beyond
    the searches' resolution; every pulse width is at least its ramp; the
    CLK->Q delay is within a factor of two of the kit's."""
    for c, fig in figs.items():
        d = {ch["type"]: ch for ch in fig["pins"]["D"]["checks"]}
        r = {ch["type"]: ch for ch in fig["pins"]["RESET_B"]["checks"]}
        for a, b, e in (("setup_rising", "hold_rising", "rise_constraint"), ("setup_rising", "hold_rising", "fall_constraint"),
                        ("recovery_rising", "removal_rising", "rise_constraint")):
            x, y = (d if a in d else r)[a][e], (d if b in d else r)[b][e]
            for i, (rs, rh) in enumerate(zip(x, y)):
                for j, (s, h) in enumerate(zip(rs, rh)):
                    assert s + h >= -2 * constraint.resolution("setup", (fig["related"][i], fig["constrained"][j]))
        for ch in fig["pins"]["CLK"]["checks"] + fig["pins"]["RESET_B"]["checks"]:
            if ch["type"] == "min_pulse_width":
                for e in ("rise_constraint", "fall_constraint"):
                    if ch.get(e):
                        assert all(v >= s / 0.6 - 1e-9 for v, s in zip(ch[e], fig["pulse"]))
        _, kc = kitref.kit_cell(c, "sky130_fd_sc_hd__dfrbp_1")
        kq = [t for t in kc.one("pin", "Q").all("timing") if t.attrs["timing_type"] == "rising_edge"][0]
        ours = fig["outputs"]["Q"]["arcs"]["CLK"]["cell_rise"][3][3]
        assert 0.5 < ours / kq.one("cell_rise").nums("values")[3][3] < 2


# ---------------------------------------------------------------- damaged copies (freshness and consistency)

DAMAGE = {
    "setup value halved": lambda t: set_values(t, timing_span(t, "D", "setup_rising"), "rise_constraint",
                                               point(lambda x: x / 2, 1, 1)),
    "clk->Q halved": lambda t: set_values(t, timing_span(t, "Q", "rising_edge"), "cell_rise",
                                          point(lambda x: x / 2, 3, 3)),
    "setup swapped with hold": lambda t: swap_checks(t, "D", "setup_rising", "hold_rising"),
    "recovery swapped with removal": lambda t: swap_checks(t, "RESET_B", "recovery_rising", "removal_rising"),
    "clear arc labelled preset": lambda t: relabel(t, "Q", "RESET_B", "clear", "preset"),
    "hold value doubled": lambda t: set_values(t, timing_span(t, "D", "hold_rising"), "fall_constraint",
                                               point(lambda x: x * 2, 2, 0)),
    "min pulse width +5%": lambda t: set_values(t, timing_span(t, "CLK", "min_pulse_width"), "fall_constraint",
                                                point(lambda x: x * 1.05, 0, 0)),
    "clear arc delay +5%": lambda t: set_values(t, timing_span(t, "Q", "clear"), "cell_fall",
                                                point(lambda x: x * 1.05, 2, 5)),
}


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("what", sorted(DAMAGE))
def test_damage_fails_freshness(cell, views, figs, what, corner):
    """Each damage of one corner's copy fails liberty.check (the run's
    figures handed in) with a reason of check_fresh's (`<corner>: ...`)
    that the undamaged copy does not give (a constraint's: the point
    bracketed again at the copy's value misses)."""
    p = _path(cell, views, corner)
    why = new_reasons(lambda: liberty.check(cell, views, figs=figs)[1], lambda: _edit(p, DAMAGE[what]))
    mine = [w for w in why if w.startswith(corner + ": ")]
    assert mine, (what, why)
    # a reason of the corner names the damaged entry: a constraint point by the bracket's miss
    # (alder.char.bracket.where), any other figure or label by its Liberty path (check.compare)
    assert any(any(n in w for n in FAULT_NAMES[what]) for w in mine), (what, FAULT_NAMES[what], mine)


FAULT_NAMES = {     # damage: any of these in a reason of its corner names it
    "setup value halved": ["pin(D) setup_rising related to CLK rise_constraint[1][1]: "],
    "hold value doubled": ["pin(D) hold_rising related to CLK fall_constraint[2][0]: "],
    "min pulse width +5%": ["pin(CLK) min_pulse_width related to CLK fall_constraint[0]: "],
    "setup swapped with hold": ["pin(D) setup_rising related to CLK ", "pin(D) hold_rising related to CLK "],
    "recovery swapped with removal": ["pin(RESET_B) recovery_rising related to CLK ",
                                      "pin(RESET_B) removal_rising related to CLK "],
    "clk->Q halved": ["pin(Q)/timing()[related_pin=CLK][timing_type=rising_edge]/cell_rise(del_1_7_7)/values[3][3]: "],
    "clear arc delay +5%": ["pin(Q)/timing()[related_pin=RESET_B][timing_type=clear]/cell_fall(del_1_7_7)/values[2][5]: "],
    "clear arc labelled preset": ["pin(Q)/timing()[related_pin=RESET_B][timing_type=preset]"],
}


def test_clear_labelled_preset_fails_consistency(cell, views):
    p = _path(cell, views)
    assert seqcheck.consistency(cell, p) == []
    _edit(p, DAMAGE["clear arc labelled preset"])
    why = seqcheck.consistency(cell, p)
    assert why and "RESET_B must be one clear arc" in why[0], why


@pytest.mark.parametrize("side", ["inside", "outside"])
def test_negative_window_fails(cell, views, side):
    """hold = -(setup) - tolerance -/+ 0.1 ps at one point: a window just
    past the searches' resolution fails, just inside it passes."""
    p = _path(cell, views)
    text = open(p).read()
    _, _, su = table_values(text, timing_span(text, "D", "setup_rising"), "rise_constraint")
    tol = 2 * constraint.resolution("setup", (0.01, 0.01))
    want = -su[0][0] - tol + (0.0001 if side == "inside" else -0.0001)
    _edit(p, lambda t: set_values(t, timing_span(t, "D", "hold_rising"), "rise_constraint",
                                  point(lambda x: want, 0, 0)))
    why = seqcheck.consistency(cell, p)
    assert (why == []) == (side == "inside"), why


@pytest.mark.parametrize("side", ["inside", "outside"])
def test_pulse_below_its_ramp_fails(cell, views, side):
    p = _path(cell, views)
    floor = 0.5 / 0.6
    _edit(p, lambda t: set_values(t, timing_span(t, "RESET_B", "min_pulse_width"), "fall_constraint",
                                  point(lambda x: floor + (0.0001 if side == "inside" else -0.001), 0, 1)))
    why = seqcheck.consistency(cell, p)
    assert (why == []) == (side == "inside"), why


CONSISTENCY = {
    "ff clear": lambda t: t.replace('clear : "!RESET_B"', 'clear : "RESET_B"'),
    "clear sense": lambda t: (lambda s: t[:s[0]] + t[s[0]:s[1]].replace("positive_unate", "negative_unate") + t[s[1]:])(
        timing_span(t, "Q", "clear")),
    "function": lambda t: t.replace('function : "IQ_N"', 'function : "IQ"'),
    "no hold": lambda t: (lambda s: t[:s[0]] + t[s[1]:])(timing_span(t, "D", "hold_rising")),
    "clock on D": lambda t: (lambda s: t[:s[0]] + t[s[0]:s[1]].replace('clock : "false"', 'clock : "true"', 1)
                             + t[s[1]:])(pin_span(t, "D")),
    "leakage state": lambda t: t.replace('"RESET_B&CLK&D&Q&!Q_N"', '"RESET_B&CLK&D&!Q&Q_N"', 1),
    "clock arc unate": lambda t: (lambda s: t[:s[0]] + t[s[0]:s[1]].replace("non_unate", "positive_unate") + t[s[1]:])(
        timing_span(t, "Q", "rising_edge")),
}


@pytest.mark.parametrize("what", sorted(CONSISTENCY))
def test_consistency_damage_fails(cell, views, what):
    p = _path(cell, views, SS)
    _edit(p, CONSISTENCY[what])
    assert seqcheck.consistency(cell, p), what


GARBLED = {
    "cut short": (lambda t: t[:len(t) // 2], "Liberty: cannot read"),
    "a junk line": (lambda t: t.replace("  cell (", "  this is junk\n  cell (", 1), "unexpected 'is' after 'this'"),
    "a table number garbled": (lambda t: t.replace('values("0.0209702700,', 'values("0.02097x,', 1),
                               "values: a number that does not read"),
    "an index number garbled": (lambda t: t.replace('index_1("0.0100000000,', 'index_1("0.0100000000e,', 1),
                                "index_1: a number that does not read"),
    "the file missing": (None, "no Liberty file"),
}


@pytest.mark.parametrize("what", sorted(GARBLED))
def test_consistency_of_a_garbled_file_fails_naming_it(tmp_path, what):
    """The consistency check (no simulation) on a garbled copy of the
    committed tt file: a reason naming the file and what does not read,
    never a pass; the clean copy passes."""
    c = Cell(NAME)
    src = os.path.join(c.views, f"{NAME}__{TT}.lib")
    p = str(tmp_path / os.path.basename(src))
    text = open(src).read()
    open(p, "w").write(text)
    assert seqcheck.consistency(c, p) == []
    edit, want = GARBLED[what]
    if edit is None:
        os.remove(p)
    else:
        new = edit(text)
        assert new != text, what
        open(p, "w").write(new)
    why = seqcheck.consistency(c, p)
    assert why and all(w.startswith(os.path.basename(p) + ": ") for w in why), why
    assert any(want in w for w in why), why


# ---------------------------------------------------------------- OpenSTA

def test_sta_reports_every_check_path(cell, views):
    for c in (TT, SS):
        assert seqcheck.sta_paths(cell, _path(cell, views, c), c) == []
    log = open(os.path.join(cell.build, "lib", "sta", TT, "paths.log")).read()
    for kind in ("setup", "hold", "recovery", "removal"):
        assert f"library {kind} time" in log


def test_sta_without_recovery_fails(cell, views):
    p = _path(cell, views)
    _edit(p, lambda t: (lambda s: t[:s[0]] + t[s[1]:])(timing_span(t, "RESET_B", "recovery_rising")))
    why = seqcheck.sta_paths(cell, p, TT)
    assert any("no recovery path" in w for w in why), why


def test_sta_warning_fails(cell, views):
    p = _path(cell, views)
    _edit(p, lambda t: t.replace('timing_type : "removal_rising"', 'timing_type : "removal_sideways"'))
    assert liberty.check_sta(cell, {TT: p})


def test_development_liberty_never_passes_for_a_product_one(cell, figs, monkeypatch, tmp_path):
    """A Liberty characterised from a development netlist never passes for
    the product one, nor the other way round, though every figure agrees:
    the netlist source is the one ALDER_CHAR_NETLIST gives (deck.netlist,
    no characterisation), the figures the fresh run's."""
    monkeypatch.setenv(deck.NETLIST_ENV, SCH)
    source = deck.netlist(cell)[2]
    assert source == f"development netlist cells/{NAME}/{NAME}.spice (not a release view)"
    monkeypatch.delenv(deck.NETLIST_ENV)
    assert deck.netlist(cell)[2] == "parasitic netlist" == figs[TT]["source"]
    devfigs = {c: dict(f, source=source) for c, f in figs.items()}
    dev, prod = liberty.liberty_text(devfigs[TT]), liberty.liberty_text(figs[TT])
    assert provenance(dev, dev) == [] and provenance(prod, prod) == []
    assert provenance(dev, prod) and provenance(prod, dev)
    p = str(tmp_path / f"{NAME}__{TT}.lib")
    with open(p, "w") as f:
        f.write(prod)
    base = liberty.check_fresh(cell, {TT: p}, figs)     # the committed values' own bracket misses, if any
    for text, run, was, now in ((dev, figs, "a development netlist", "the parasitic netlist"),
                                (prod, devfigs, "the parasitic netlist", "a development netlist")):
        with open(p, "w") as f:
            f.write(text)
        why = [w for w in liberty.check_fresh(cell, {TT: p}, run) if w not in base]
        assert why == [f"{TT}: committed file was characterised from {was}, this run from {now}"], why


# ---------------------------------------------------------------- specify

def test_specify_agrees_and_iverilog_applies_it(cell, views):
    ok, why = specify.check_specify(cell, views)
    assert ok, why
    text = open(os.path.join(views, NAME + ".v")).read()
    for k in ("(posedge CLK => (Q +: D))", "(posedge CLK => (Q_N -: D))", "(negedge RESET_B => (Q +: RESET_B))",
              "(negedge RESET_B => (Q_N -: RESET_B))", "$setuphold(posedge CLK, posedge D,",
              "$setuphold(posedge CLK, negedge D,", "$recrem(posedge RESET_B, posedge CLK,",
              "$width(posedge CLK,", "$width(negedge CLK,", "$width(negedge RESET_B,", "`ifdef USE_POWER_PINS"):
        assert k in text, k
    sim = specify_flop.simulate(cell, os.path.join(views, NAME + ".v"))
    lines = dict(specify_flop.lines(cell, _path(cell, views)))
    r, f = re.search(r"= \(([\d.]+), ([\d.]+)\)", lines["CLK->Q"]).groups()
    assert sim[("CLK", "Q")] == {"rise": pytest.approx(float(r), abs=0.0011), "fall": pytest.approx(float(f), abs=0.0011)}


def test_specify_values_are_the_tt_liberty_middle(cell, views):
    g = read(_path(cell, views)).one("cell", NAME)
    t = [x for x in g.one("pin", "D").all("timing") if x.attrs["timing_type"] == "setup_rising"][0]
    h = [x for x in g.one("pin", "D").all("timing") if x.attrs["timing_type"] == "hold_rising"][0]
    s11, h11 = t.one("rise_constraint").nums("values")[1][1], h.one("rise_constraint").nums("values")[1][1]
    assert f"$setuphold(posedge CLK, posedge D, {s11:.3f}, {h11:.3f});" in open(os.path.join(views, NAME + ".v")).read()


@pytest.mark.parametrize("what", ["setuphold", "recrem", "width", "path"])
def test_specify_damage_fails(cell, views, what):
    v = os.path.join(views, NAME + ".v")
    pat = {"setuphold": r"(\$setuphold\(posedge CLK, negedge D, )(-?[\d.]+)",
           "recrem": r"(\$recrem\(posedge RESET_B, posedge CLK, -?[\d.]+, )(-?[\d.]+)",
           "width": r"(\$width\(negedge CLK, )(-?[\d.]+)",
           "path": r"(\(posedge CLK => \(Q_N -: D\)\) = \()([\d.]+)"}[what]
    moved = []
    _edit(v, lambda t: re.sub(pat, lambda m: moved.append(f"{float(m.group(2)) + 0.010:.3f}") or
                              m.group(1) + moved[-1], t, count=1))
    ok, why = specify.check_specify(cell, views)
    assert not ok and why and len(moved) == 1
    # every reason names the damaged entry (its pin, edge or arc), the first with the view's moved figure
    name = {"setuphold": "setuphold D fall", "recrem": "recrem RESET_B", "width": "width CLK low",
            "path": "CLK->Q_N"}[what]
    assert why[0].startswith(f"specify {name}: the view has ") and moved[0] in why[0], why
    assert all(name in w for w in why), why
    if what == "path":
        assert len(why) == 2 and why[1].startswith("iverilog -gspecify: CLK->Q_N rise took"), why
    else:
        assert len(why) == 1, why


# ---------------------------------------------------------------- datasheet rows

def test_datasheet_rows(cell, views):
    for c in (TT, SS):
        _, kc = kitref.kit_cell(c, "sky130_fd_sc_hd__dfrbp_1")
        rows = datasheet_flop.rows(cell, c, read(_path(cell, views, c)), kc, "sky130_fd_sc_hd__dfrbp_1", c)
        text = "\n".join(rows)
        for k in ("CLK->Q cell_rise", "CLK->Q cell_fall", "RESET_B->Q cell_fall (clear)", "setup D rise [0][0]",
                  "hold D fall [1][1]", "recovery RESET_B [0][0]", "removal RESET_B [1][1]",
                  "min pulse width CLK high [0]", "min pulse width CLK low [0]", "min pulse width RESET_B low [0]",
                  "CLK capacitance", "D capacitance", "RESET_B capacitance", "cell_leakage_power"):
            assert f"| {k} |" in text, k
        kq = [t for t in kc.one("pin", "Q").all("timing") if t.attrs["timing_type"] == "rising_edge"][0]
        assert f"{kq.one('cell_rise').nums('values')[3][3]:.4f}" in text


def test_committed_datasheet_is_current(cell):
    """views/<cell>/<cell>.md is what datasheet.write makes of the committed
    Liberty and the built layout."""
    from alder import datasheet
    fresh = open(datasheet.write(cell)).read()
    assert fresh == open(os.path.join(cell.views, NAME + ".md")).read()
    assert "| al_dfrbp2h_1 | 11 | 5.06 x 5.44 |" in fresh
    for k in ("CLK->Q cell_rise", "setup D rise [0][0]", "removal RESET_B [1][1]", "min pulse width RESET_B low [0]"):
        assert f"| {k} |" in fresh


def test_committed_liberty_names_its_netlist(cell):
    """The committed Liberty's header says which netlist it comes from, which
    check_fresh compares: the layout's parasitic one (a release view)."""
    for c in (TT, SS):
        head = open(liberty.committed(cell, c)).read()[:400]
        assert "from the parasitic netlist" in head and "development netlist" not in head


@pytest.mark.parametrize("old,new", [("(Q +: D)", "(Q : CLK)"), ("(Q_N -: D)", "(Q_N +: D)"),
                                     ("(Q +: D)", "(Q +: RESET_B)")])
def test_specify_clock_path_data_source_checked(cell, tmp_path, old, new):
    """The committed view names the data pin as the clock paths' source, with
    the output's polarity, as the kit writes it (sky130_fd_sc_hd.v:
    `( posedge CLK => ( Q +: D ) )`); another source or polarity fails."""
    import shutil
    d = str(tmp_path / "views")
    shutil.copytree(cell.views, d)
    ok, why = specify.check_specify(cell, d)
    assert ok, why
    _edit(os.path.join(d, NAME + ".v"), lambda t: t.replace(old, new, 1))
    ok, why = specify.check_specify(cell, d)
    assert not ok and any("data source" in w for w in why), why
