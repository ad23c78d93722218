"""The flop with both asynchronous controls, al_dfbbp2h_1 (positive edge,
active-low SET_B and RESET_B, set wins while both are low): its Liberty in
the kit's dfbbp_1 conventions (ff with clear_preset_var, SET_B preset /
RESET_B clear arcs, recovery/removal of both, the non-seq setup/hold pair
between them, pulse widths), its specify block and its datasheet rows.

The committed views come from the layout's R+C netlist; the figures here
are this test run's one fresh characterisation of it, both corners
(conftest.fresh_figs, shared with tests/test_fresh_views.py, where the
committed files are gated against it).  Damaged copies of the Liberty
written from them are made in tmp_path and compared with them.  The tests
that need no simulation and hold for every flop are in tests/test_seqlib.py
(parametrised over both flops)."""
import os
import re
import shutil

import pytest

from alder import datasheet_flop, liberty, specify, specify_flop
from alder.cell import Cell
from alder.char import constraint, kitref, race, seqcheck, states
from alder.char.libparse import read
from conftest import built, fresh_figs
from test_fresh_views import new_reasons
from libedit import (drop_table, edit_file, point, relabel, scalar_table, set_values, swap_checks, table_values,
                     timing_span)

NAME = "al_dfbbp2h_1"
KIT = "sky130_fd_sc_hd__dfbbp_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


@pytest.fixture(scope="module")
def cell():
    """The flop with its GDS and R+C netlist built (once per test run)."""
    return built(NAME)


@pytest.fixture(scope="module")
def figs(cell):
    """This run's fresh characterisation of the parasitic netlist, both corners."""
    return fresh_figs(NAME)


@pytest.fixture
def views(cell, figs, tmp_path):
    """The Liberty of both corners written from the fresh figures, and the
    Verilog view made from it, in tmp_path/views."""
    d = str(tmp_path / "views")
    os.makedirs(d)
    for c, fig in figs.items():
        with open(liberty.lib_path(cell, c, d), "w") as f:
            f.write(liberty.liberty_text(fig))
    specify.write(cell, d)
    return d


def _tt(cell, views):
    return liberty.committed(cell, TT, views)


# ---------------------------------------------------------------- what the run measures

def test_race_searches_from_both_active(cell):
    """The release race: one search per grid point, kind and CLK/D state
    (each level held throughout), in RESET_B's frame (related SET_B), from
    both low (Q = 1); edge A the SET_B release, B the RESET_B release."""
    f = cell.flop
    assert states.race(f) == (("SET_B", 0, 1), ("RESET_B", 0, 0))
    grid = kitref.flop_grid(TT, cell, f)
    ss = [s for s in constraint.searches(cell, f, grid) if s["kind"] in race.KINDS]
    assert len(ss) == 2 * 4 * len(grid["related"]) ** 2
    assert {(s["pin"], s["related"]) for s in ss} == {("RESET_B", "SET_B")}
    for k in race.KINDS:
        for i in range(len(grid["related"])):
            assert sorted((s["phase"], s["data"]) for s in ss if (s["kind"], s["i"], s["j"]) == (k, i, i)) == \
                [(0, 0), (0, 1), (1, 0), (1, 1)]
    for s in ss[:8]:
        plan = constraint._plan(cell, f, s)
        w = plan["waves"]
        assert (w.start["SET_B"], w.start["RESET_B"], w.start["CLK"], w.start["D"]) == (0, 0, s["phase"], s["data"])
        assert [e[0].name for e in w.edges["SET_B"]] == ["A"] and [e[0].name for e in w.edges["RESET_B"]] == ["B"]
        assert w.edges["CLK"] == [] and w.edges["D"] == []
    plan = constraint._plan(cell, f, next(s for s in ss if s["kind"] == "nonseq_setup"))
    assert states.forced(f, {"SET_B": 0, "RESET_B": 0}) == 1
    assert "max" not in " ".join(plan["meas"]["lines"]) and "min v(" in " ".join(plan["meas"]["lines"])


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_race_table_is_the_worst_state(cell, order):
    """A non-seq table point is the largest of its four CLK/D states, in
    either order of the searches (a min written for the max fails here)."""
    from alder.char import flop as flopmod
    f = cell.flop
    grid = kitref.flop_grid(TT, cell, f)
    ss = [s for s in constraint.searches(cell, f, grid) if s["kind"] in race.KINDS]
    val = {(0, 0): 0.031, (0, 1): 0.072, (1, 0): -0.015, (1, 1): 0.044}     # unequal; (0, 1) the worst
    cons = [(s, val[(s["phase"], s["data"])] + 0.1 * s["i"] + 0.01 * s["j"]) for s in ss]
    if order == "worst last":
        cons = cons[::-1]
    checks = {c["type"]: c for c in flopmod._checks(f, "RESET_B", cons, grid)}
    n = len(grid["related"])
    want = [[0.072 + 0.1 * i + 0.01 * j for j in range(n)] for i in range(n)]
    for t in ("non_seq_setup_rising", "non_seq_hold_rising"):
        got = checks[t]["rise_constraint"]
        assert [x for r in got for x in r] == pytest.approx([x for r in want for x in r]), (t, order)


@pytest.mark.parametrize("corner", [TT, SS])
def test_every_entry_is_there(figs, corner):
    """The kit's dfbbp_1 entries: arcs from CLK, RESET_B and SET_B on Q and
    Q_N (typed and sensed as the kit; SET_B's with both edges: its release
    under RESET_B moves the outputs back), checks on every pin, 20 leakage
    states, the ff with clear_preset_var."""
    fig = figs[corner]
    assert fig["flop"] == dict(clocked_on="CLK", next_state="D", clear="!RESET_B", preset="!SET_B",
                               clear_preset_var1="H", clear_preset_var2="L")
    arcs = {(o, p): (a["timing_type"], a["timing_sense"]) for o, od in fig["outputs"].items()
            for p, a in od["arcs"].items()}
    assert arcs == {("Q", "CLK"): ("rising_edge", "non_unate"), ("Q_N", "CLK"): ("rising_edge", "non_unate"),
                    ("Q", "RESET_B"): ("clear", "positive_unate"), ("Q", "SET_B"): ("preset", "negative_unate"),
                    ("Q_N", "RESET_B"): ("preset", "negative_unate"), ("Q_N", "SET_B"): ("clear", "positive_unate")}
    both = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"}
    tables = {(o, p): {t for t in both if a.get(t)} for o, od in fig["outputs"].items() for p, a in od["arcs"].items()}
    assert tables == {("Q", "CLK"): both, ("Q_N", "CLK"): both, ("Q", "SET_B"): both, ("Q_N", "SET_B"): both,
                      ("Q", "RESET_B"): {"cell_fall", "fall_transition", "fall_power"},
                      ("Q_N", "RESET_B"): {"cell_rise", "rise_transition", "rise_power"}}
    checks = {p: sorted((c["type"], c["related_pin"]) for c in d["checks"]) for p, d in fig["pins"].items()}
    for p, other in (("SET_B", "RESET_B"), ("RESET_B", "SET_B")):
        assert checks[p] == sorted([("recovery_rising", "CLK"), ("removal_rising", "CLK"), ("min_pulse_width", p),
                                    ("non_seq_setup_rising", other), ("non_seq_hold_rising", other)])
    assert checks["CLK"] == [("min_pulse_width", "CLK")]
    assert len(fig["leakage"]) == 20


@pytest.mark.parametrize("corner", [TT, SS])
def test_one_boundary_seen_from_both_pins(figs, corner):
    """SET_B's non-seq tables are RESET_B's transposed, setup for hold; the
    window setup + hold is not negative beyond the searches' resolution."""
    ch = {(p, c["type"]): c["rise_constraint"] for p in ("SET_B", "RESET_B") for c in figs[corner]["pins"][p]["checks"]
          if c["type"].startswith("non_seq")}
    t = lambda rows: [list(r) for r in zip(*rows)]          # noqa: E731
    assert ch["SET_B", "non_seq_setup_rising"] == t(ch["RESET_B", "non_seq_hold_rising"])
    assert ch["SET_B", "non_seq_hold_rising"] == t(ch["RESET_B", "non_seq_setup_rising"])
    rel = figs[corner]["related"]
    for i, (rs, rh) in enumerate(zip(ch["RESET_B", "non_seq_setup_rising"], ch["RESET_B", "non_seq_hold_rising"])):
        for j, (s, h) in enumerate(zip(rs, rh)):
            assert s + h >= -2 * constraint.resolution("setup", (rel[i], rel[j]))


# ---------------------------------------------------------------- the good files

def test_committed_liberty_consistent_with_model(cell):
    for c in (TT, SS):
        p = liberty.committed(cell, c)
        assert seqcheck.consistency(cell, p) == []
        assert "from the parasitic netlist" in open(p).read()[:400]     # the layout's, a release view


def test_fresh_copy_passes(cell, views, figs):
    paths = {c: liberty.committed(cell, c, views) for c in (TT, SS)}
    assert liberty.check_fresh(cell, paths, figs) == []
    assert liberty.check_sta(cell, paths) == []
    assert seqcheck.check(cell, paths) == []


@pytest.mark.parametrize("corner", [TT, SS])
def test_committed_comments_are_the_writers(figs, corner):
    """Every comment of the committed file (the header; the non-seq groups'
    rule, alder.char.race.CRITERION: not the 10% push-out its
    violation_delay_degrade_pct states) is the writer's for this run's
    figures, in order (check_fresh compares what the reader reads, comments
    aside)."""
    com = lambda t: re.findall(r"/\*.*?\*/", t, re.S)          # noqa: E731
    mine = com(liberty.liberty_text(figs[corner]))
    assert mine == com(open(liberty.committed(Cell(NAME), corner)).read())
    assert mine.count(f"/* {race.CRITERION}. */") == 4


def test_sta_times_both_controls(cell):
    for c in (TT, SS):
        assert seqcheck.sta_paths(cell, liberty.committed(cell, c), c) == []
    log = open(os.path.join(cell.build, "lib", "sta", TT, "paths.log")).read()
    for kind in ("recovery", "removal"):
        assert log.count(f"library {kind} time") == 2, kind
    assert "f2/SET_B" in log and "f2/RESET_B" in log


def test_sta_without_set_recovery_fails(cell, views):
    p = _tt(cell, views)
    edit_file(p, lambda t: (lambda s: t[:s[0]] + t[s[1]:])(timing_span(t, "SET_B", "recovery_rising")))
    why = seqcheck.sta_paths(cell, p, TT)
    assert any("no recovery path" in w and "f2/SET_B" in w for w in why), why


# ---------------------------------------------------------------- damaged copies

def _sense(t, pin, related, old, new):
    a, b = timing_span(t, pin, {"Q": "preset", "Q_N": "clear"}[pin], related)
    return t[:a] + t[a:b].replace(f'"{old}"', f'"{new}"') + t[b:]


# what: (edit, which check must catch it: "fresh" or "model")
DAMAGE = {
    "SET_B recovery halved": (lambda t: set_values(t, timing_span(t, "SET_B", "recovery_rising"), "rise_constraint",
                                                   point(lambda x: x / 2, 1, 1)), "fresh"),
    "RESET_B recovery halved": (lambda t: set_values(t, timing_span(t, "RESET_B", "recovery_rising"),
                                                     "rise_constraint", point(lambda x: x / 2, 1, 1)), "fresh"),
    "preset labelled clear": (lambda t: relabel(t, "Q", "SET_B", "preset", "clear"), "model"),
    "clear_preset_var swapped": (lambda t: t.replace('clear_preset_var1 : "H"', 'clear_preset_var1 : "@"')
                                 .replace('clear_preset_var2 : "L"', 'clear_preset_var2 : "H"')
                                 .replace('clear_preset_var1 : "@"', 'clear_preset_var1 : "L"'), "model"),
    "non_seq setup swapped with hold": (lambda t: swap_checks(t, "RESET_B", "non_seq_setup_rising",
                                                              "non_seq_hold_rising"), "model"),
    # SET_B's release under RESET_B held (Q falls, Q_N rises): each output's tables alone
    "SET_B->Q release delay missing": (lambda t: drop_table(t, ("arc", "Q", "SET_B", "preset"), "cell_fall"), "model"),
    "SET_B->Q_N release transition missing": (lambda t: drop_table(t, ("arc", "Q_N", "SET_B", "clear"), "rise_transition"),
                                              "model"),
    "SET_B->Q release energy scalar": (lambda t: scalar_table(t, ("arc_power", "Q", "SET_B"), "fall_power"), "model"),
    "SET_B->Q_N release energy scalar": (lambda t: scalar_table(t, ("arc_power", "Q_N", "SET_B"), "rise_power"), "model"),
    "SET_B arcs' timing_sense inverted": (lambda t: _sense(_sense(t, "Q", "SET_B", "negative_unate", "positive_unate"),
                                                           "Q_N", "SET_B", "positive_unate", "negative_unate"), "model"),
}


@pytest.mark.parametrize("what", sorted(DAMAGE))
def test_damage_fails(cell, views, figs, what):
    """Each damaged copy fails the Liberty check; the one named fails its
    own part of it (freshness, or consistency with the model)."""
    p = _tt(cell, views)
    edit, by = DAMAGE[what]
    fresh = new_reasons(lambda: liberty.check_fresh(cell, {TT: p}, figs), lambda: edit_file(p, edit))
    model = seqcheck.consistency(cell, p)
    assert fresh or model, what
    assert (fresh if by == "fresh" else model), (what, fresh, model)
    if by == "fresh":
        assert len(fresh) == 1 and "rise_constraint" in fresh[0], fresh


@pytest.mark.parametrize("factor", [1.012, 0.992, -0.992, -1.012])
def test_transpose_edges(cell, views, factor):
    """SET_B's non_seq_setup must be RESET_B's non_seq_hold transposed within
    a search's resolution: one value moved 1.2% past it (either way) fails,
    0.8% inside passes."""
    p = _tt(cell, views)
    tol = constraint.resolution("setup", (0.01, 0.5))
    edit_file(p, lambda t: set_values(t, timing_span(t, "SET_B", "non_seq_setup_rising"), "rise_constraint",
                                      point(lambda x: x + factor * tol, 0, 1)))
    why = seqcheck.consistency(cell, p)
    assert (why == []) == (abs(factor) < 1), why
    if why:
        assert len(why) == 1 and "same boundary" in why[0], why


@pytest.mark.parametrize("factor", [1.012, 0.992])
def test_nonseq_window_edges(cell, views, factor):
    """hold = -(setup) - factor * tolerance at one point of RESET_B's pair
    (SET_B's transposed with it, so only the window can fail): 1.2% past
    the limit fails, 0.8% inside passes."""
    p = _tt(cell, views)
    text = open(p).read()
    _, _, su = table_values(text, timing_span(text, "RESET_B", "non_seq_setup_rising"), "rise_constraint")
    tol = 2 * constraint.resolution("setup", (0.01, 0.01))
    want = -su[0][0] - factor * tol
    edit_file(p, lambda t: _both(t, want))
    why = seqcheck.consistency(cell, p)
    assert (why == []) == (factor < 1), why
    if why:
        assert all("negative width" in w for w in why) and len(why) == 2, why


def _both(t, want):
    """RESET_B's non_seq_hold [0][0] and SET_B's non_seq_setup [0][0] (its transpose) set to want."""
    t = set_values(t, timing_span(t, "RESET_B", "non_seq_hold_rising"), "rise_constraint", point(lambda x: want, 0, 0))
    return set_values(t, timing_span(t, "SET_B", "non_seq_setup_rising"), "rise_constraint", point(lambda x: want, 0, 0))


@pytest.mark.parametrize("factor", [0.988, 1.008])
def test_set_pulse_below_its_ramp_fails(cell, views, factor):
    p = _tt(cell, views)
    floor = 0.5 / 0.6
    edit_file(p, lambda t: set_values(t, timing_span(t, "SET_B", "min_pulse_width"), "fall_constraint",
                                      point(lambda x: floor * factor, 0, 1)))
    why = seqcheck.consistency(cell, p)
    assert (why == []) == (factor > 1), why


# ---------------------------------------------------------------- specify and datasheet

def test_specify_is_the_kits_and_iverilog_applies_it(cell):
    """The committed view: the kit's dfbbp_1 paths (SET_B's with its edges: specify_flop;
    its release under RESET_B moves Q and Q_N back), $recrem of both controls, the
    non-seq $setuphold pair, $width of SET_B; equal to the tt Liberty; iverilog applies
    the SET_B path delays, each to its own edge."""
    ok, why = specify.check_specify(cell)
    assert ok, why
    v = os.path.join(cell.views, NAME + ".v")
    text = open(v).read()
    for k in ("(posedge CLK => (Q +: D))", "(posedge CLK => (Q_N -: D))", "(negedge RESET_B => (Q +: RESET_B))",
              "(negedge RESET_B => (Q_N -: RESET_B))", "(negedge SET_B => (Q -: SET_B))", "(negedge SET_B => (Q_N +: SET_B))",
              "(posedge SET_B => (Q -: SET_B))", "(posedge SET_B => (Q_N +: SET_B))",
              "$recrem(posedge RESET_B, posedge CLK,", "$recrem(posedge SET_B, posedge CLK,",
              "$setuphold(posedge SET_B, posedge RESET_B,", "$setuphold(posedge RESET_B, posedge SET_B,",
              "$width(posedge CLK,", "$width(negedge CLK,", "$width(negedge SET_B,", "$width(negedge RESET_B,"):
        assert k in text, k
    sim = specify_flop.simulate(cell, v)
    lines = dict(specify_flop.lines(cell, liberty.committed(cell, TT)))
    for o, e, back in (("Q", "rise", "fall"), ("Q_N", "fall", "rise")):
        d = float(re.search(r"= \(([\d.]+)\)", lines[f"SET_B->{o}"]).group(1))
        r = float(re.search(r"= \(([\d.]+)\)", lines[f"SET_B->{o} release"]).group(1))
        assert abs(d - r) > 0.01                         # unequal, so a swap shows
        assert sim[("SET_B", o)] == {e: pytest.approx(d, abs=0.0011), back: pytest.approx(r, abs=0.0011)}
    assert "RESET_B->Q release" not in lines and "RESET_B->Q_N release" not in lines


@pytest.mark.parametrize("what", ["nonseq", "recrem", "width", "path", "release"])
def test_specify_damage_fails(cell, tmp_path, what):
    d = str(tmp_path / "views")
    shutil.copytree(cell.views, d)
    pat = {"nonseq": r"(\$setuphold\(posedge RESET_B, posedge SET_B, -?[\d.]+, )(-?[\d.]+)",
           "recrem": r"(\$recrem\(posedge SET_B, posedge CLK, )(-?[\d.]+)",
           "width": r"(\$width\(negedge SET_B, )(-?[\d.]+)",
           "path": r"(\(negedge SET_B => \(Q -: SET_B\)\) = \()([\d.]+)",
           "release": r"(\(posedge SET_B => \(Q_N \+: SET_B\)\) = \()([\d.]+)"}[what]
    edit_file(os.path.join(d, NAME + ".v"),
              lambda t: re.sub(pat, lambda m: m.group(1) + f"{float(m.group(2)) + 0.010:.3f}", t, count=1))
    ok, why = specify.check_specify(cell, d)
    assert not ok and why
    if what in ("path", "release"):
        o, e = ("Q", "rise") if what == "path" else ("Q_N", "rise")
        assert any("iverilog" in w and f"SET_B->{o} {e}" in w for w in why), why


def test_datasheet_rows(cell):
    """SET_B's arcs and constraints and the non-seq pair, ours beside the kit's."""
    for c in (TT, SS):
        _, kc = kitref.kit_cell(c, KIT)
        text = "\n".join(datasheet_flop.rows(cell, c, read(liberty.committed(cell, c)), kc, KIT, c))
        for k in ("SET_B->Q cell_rise (preset)", "SET_B->Q_N cell_fall (clear)", "RESET_B->Q cell_fall (clear)",
                  "recovery SET_B [0][0]", "removal SET_B [1][1]", "min pulse width SET_B low [0]",
                  "non-seq setup RESET_B vs SET_B [0][0]", "non-seq hold RESET_B vs SET_B [1][1]",
                  "non-seq setup SET_B vs RESET_B [1][1]", "non-seq hold SET_B vs RESET_B [0][0]",
                  "SET_B capacitance"):
            row = next((r for r in text.splitlines() if r.startswith(f"| {k} |")), None)
            assert row and row.split("|")[4].strip() != "-", (k, row)          # the kit has the figure too


def test_committed_datasheet_is_current(cell):
    """views/<cell>/<cell>.md is what datasheet.write makes of the committed
    Liberty and the built layout."""
    from alder import datasheet
    fresh = open(datasheet.write(cell)).read()
    assert fresh == open(os.path.join(cell.views, NAME + ".md")).read()
    assert "both active: IQ = 1, IQ_N = 0 (clear_preset_var1 H, var2 L)" in fresh
    assert fresh.count(f"The {race.CRITERION} (as the Liberty says at those tables).") == 2      # tt and ss
