"""alder.liberty / alder.specify: the committed Liberty and Verilog views of
al_maj3_1 pass their checks, and damaged copies (made in a tmp dir, never in
views/) are caught, each by the check meant for it.

The fresh figures are the test run's one characterisation of both corners
(conftest.maj3_figs, conftest.fresh_figs), shared by the tests that
regenerate the tables; the committed files' own gate (and liberty.check of
them) is in tests/test_fresh_views.py."""
import copy
import os
import re
import shutil

import pytest

from alder import AlderError
from alder import liberty, specify
from alder.cell import Cell
from conftest import copy_views

NAME = "al_maj3_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


@pytest.fixture(scope="module")
def cell(maj3, tmp_path_factory):
    """al_maj3_1 with its GDS and PEX netlist built (conftest), copied into a
    build folder of this module's own: its checks' runs (logic, STA, specify,
    off-grid points) write there, not into build/al_maj3_1/lib, which the
    shared characterisation (conftest.maj3_figs) writes."""
    c = Cell(NAME, build=str(tmp_path_factory.mktemp("maj3_build")))
    shutil.copytree(os.path.join(maj3.build, "pex"), os.path.join(c.build, "pex"))
    shutil.copy(maj3.gds, c.gds)
    return c


@pytest.fixture(scope="module")
def figs(maj3_figs):
    return maj3_figs


@pytest.fixture
def shared_run(figs, monkeypatch):
    """check() regenerates both corners; here it gets this session's fresh run."""
    monkeypatch.setattr(liberty, "characterise_many", lambda c, corners=tuple(liberty.CORNERS):
                        {k: copy.deepcopy(figs[k]) for k in corners})


@pytest.fixture
def views(cell, tmp_path):
    return copy_views(cell, tmp_path)


def edit_table(path, table, pin, fn):
    """Apply fn(rows) to the values of `table` of the timing arc `pin` -> Y."""
    text = open(path).read()
    for m in re.finditer(r"timing \(\) \{(.*?)timing_type", text, re.S):
        if f'related_pin : "{pin}"' in m.group(1):
            t = re.search(table + r' \("\w+"\) \{.*?values\((.*?)\);', m.group(1), re.S)
            rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', t.group(1))]
            new = ", \\\n".join('"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in fn(rows))
            a = m.start(1) + t.start(1)
            text = text[:a] + new + text[m.start(1) + t.end(1):]
            break
    else:
        raise AssertionError(f"no arc {pin}")
    open(path, "w").write(text)


# ---------------------------------------------------------------- good views

def test_function_from_model(cell):
    fn, arcs, tt = liberty.logic(cell)
    assert fn == "(A&B) | (A&C) | (B&C)"
    assert all(a["sense"] == "positive_unate" for a in arcs.values())
    g = liberty.read(liberty.committed(cell, TT))
    written = liberty.kit_output(g.one("cell", NAME)).attrs["function"]
    for v, y in tt.items():
        assert liberty.eval_function(written, dict(zip(cell.inputs, v))) == y


def test_specify_passes(cell):
    ok, why = specify.check_specify(cell)
    assert ok, why


def test_missing_netlist_is_bad_input(tmp_path):
    c = Cell(NAME, build=str(tmp_path / "nobuild"))
    with pytest.raises(AlderError, match="no parasitic netlist"):
        liberty.characterise(c, TT)


# ---------------------------------------------------------------- damaged copies

def test_halved_delay_fails(cell, shared_run, views):
    p = liberty.committed(cell, TT, views)
    edit_table(p, "cell_rise", "A", lambda r: [[x / 2 if (i, j) == (3, 3) else x for j, x in enumerate(row)]
                                               for i, row in enumerate(r)])
    why = liberty.check_fresh(cell, {TT: p})
    assert len(why) == 1 and "cell_rise" in why[0] and "[3][3]" in why[0], why
    ok, why = liberty.check(cell, views)
    assert not ok


def test_sta_warning_fails(cell, views):
    p = liberty.committed(cell, SS, views)
    text = open(p).read()
    open(p, "w").write(text.replace('"positive_unate"', '"sideways"', 1))
    why = liberty.check_sta(cell, {SS: p})
    assert why and "sideways" in why[0], why


def test_offgrid_fails(cell, views):
    p = liberty.committed(cell, TT, views)
    assert liberty.check_offgrid(cell, p) == []
    edit_table(p, "cell_rise", "A", lambda r: [[x * 1.2 for x in row] for row in r])
    why = liberty.check_offgrid(cell, p)
    assert why and "interpolates" in why[0], why


def test_specify_delay_changed_fails(cell, views):
    v = os.path.join(views, NAME + ".v")
    text = open(v).read()
    new = re.sub(r"\(A => Y\) = \((\d+\.\d+)", lambda m: f"(A => Y) = ({float(m.group(1)) + 0.010:.3f}", text)
    assert new != text
    open(v, "w").write(new)
    ok, why = specify.check_specify(cell, views)
    assert not ok and any("(A => Y)" in w for w in why) and any("iverilog" in w for w in why), why


def test_specify_ports_changed_fails(cell, views):
    v = os.path.join(views, NAME + ".v")
    text = open(v).read()
    open(v, "w").write(text.replace("input  C,", "input  C, input D,"))
    ok, why = specify.check_specify(cell, views)
    assert not ok and any("ports" in w for w in why), why


# ---------------------------------------------------------------- the freshness gate (1%), each side, each kind

import libedit as E  # noqa: E402

FRESH = {   # kind: edit of the committed text, applying f to one figure
    "delay": E.figure("cell_rise", "A", 3, 3), "transition": E.figure("fall_transition", "B", 2, 4),
    "power": E.figure("rise_power", "C", 4, 2), "pin power": E.figure("pin_fall_power", "A", 1),
    "capacitance": E.figure("capacitance", "C"), "rise_capacitance": E.figure("rise_capacitance", "A"),
    "leakage": E.figure("leakage", "!A&B&!C"), "cell_leakage_power": E.figure("cell_leakage_power"),
    "max_capacitance": E.figure("max_capacitance"),
}


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("factor", [1.012, 1.008, 0.992, 0.988])
@pytest.mark.parametrize("kind", sorted(FRESH))
def test_freshness_edges(cell, shared_run, views, kind, factor, corner):
    """A committed figure 1.2% off a fresh run fails, 0.8% off passes."""
    p = liberty.committed(cell, corner, views)
    text = FRESH[kind](lambda x: x * factor)(open(p).read())
    with open(p, "w") as f:
        f.write(text)
    why = liberty.check_fresh(cell, {corner: p})
    if abs(factor - 1) > 0.01:
        assert len(why) == 1 and "committed" in why[0], why
    else:
        assert why == [], why


TEXT = {
    "function": lambda t: E.edit_attr(t, ("output",), "function", lambda v: "(A&B) | (B&C)"),
    "timing_sense": lambda t: E.edit_attr(t, ("timing", "B"), "timing_sense", lambda v: "negative_unate"),
    "when": lambda t: t.replace('"!A&B&!C"', '"@"').replace('"!A&!B&!C"', '"!A&B&!C"').replace('"@"', '"!A&!B&!C"'),
    "related_pin": lambda t: t.replace('related_pin : "A"', '"@"').replace('related_pin : "B"', 'related_pin : "A"')
    .replace('"@"', 'related_pin : "B"'),
    "direction": lambda t: E.edit_attr(t, ("pin", "C"), "direction", lambda v: "inout"),
}


# what each damage's reasons must name (every group of substrings in one reason): the pin, the arc or
# the state, and the attribute with the damaged value
TEXT_NAMES = {
    "function": [["pin(Y)/function: '(A&B) | (B&C)'"]],
    "timing_sense": [["pin(Y)/timing()[related_pin=B]", "timing_sense: 'negative_unate'"]],
    "when": [["leakage_power()[when=!A&!B&!C]"], ["leakage_power()[when=!A&B&!C]"]],
    # A's and B's arcs swapped: over 20 reasons, the first 20 (check._cap) A's arc's
    "related_pin": [["pin(Y)/", "[related_pin=A]"]],
    "direction": [["pin(C)/direction: 'inout'"]],
}


@pytest.mark.parametrize("what", sorted(TEXT))
def test_freshness_text_attribute_changed_fails(cell, shared_run, views, what):
    """Each text attribute changed fails the freshness gate with reasons of
    the damaged corner that name the pin (arc, state) and the attribute."""
    p = liberty.committed(cell, TT, views)
    old = open(p).read()
    new = TEXT[what](old)
    assert new != old
    with open(p, "w") as f:
        f.write(new)
    why = liberty.check_fresh(cell, {TT: p})
    assert why and all(w.startswith((TT + ": ", "... and ")) for w in why), (what, why)      # check._cap's tail
    for parts in TEXT_NAMES[what]:
        assert any(all(x in w for x in parts) for w in why), (what, parts, why)


# ---------------------------------------------------------------- the off-grid gate (5% or 2 ps), each side

@pytest.fixture(scope="module")
def offgrid_point(cell):
    """The off-grid simulation, run once; the edge cases below reuse it."""
    return {}


@pytest.mark.parametrize("factor,passes", [(1.06, False), (1.04, True), (0.96, True), (0.94, False)])
def test_offgrid_edges(cell, views, monkeypatch, offgrid_point, factor, passes):
    real = liberty.simulate_point

    def once(c, corner, slew, load):
        key = (corner, round(slew, 12), round(load, 12))
        if key not in offgrid_point:
            offgrid_point[key] = real(c, corner, slew, load)
        return offgrid_point[key]
    monkeypatch.setattr(liberty, "simulate_point", once)
    p = liberty.committed(cell, TT, views)
    edit_table(p, "cell_rise", "A", lambda r: [[x * factor for x in row] for row in r])
    why = liberty.check_offgrid(cell, p)
    assert (why == []) == passes, why


@pytest.mark.parametrize("want", [0.020, 0.100], ids=["2 ps decides", "5% decides"])
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
def test_offgrid_each_term_alone(cell, views, monkeypatch, want, at):
    """The off-grid gate (5% or 2 ps, whichever larger) with the table scaled
    so that it interpolates `want` at the checked point and the simulation
    standing in `at` x the deciding term away: at 20 ps the 2 ps term
    decides (5% is 1 ps), at 100 ps the 5% (5 ps); 1.2 x past fails each
    side, 0.8 x inside passes.  No simulation (the point is planted)."""
    p = liberty.committed(cell, TT, views)
    xs, ys, vals = liberty.timing_table(liberty.read(p), cell, "A", "cell_rise")
    x, y = (xs[2] * xs[3]) ** 0.5, (ys[2] * ys[3]) ** 0.5
    k = want / liberty.bilinear(xs, ys, vals, x, y)
    edit_table(p, "cell_rise", "A", lambda r: [[v * k for v in row] for row in r])
    xs, ys, vals = liberty.timing_table(liberty.read(p), cell, "A", "cell_rise")
    got0 = liberty.bilinear(xs, ys, vals, x, y)
    assert got0 == pytest.approx(want, rel=1e-6)
    term = max(0.05 * want, 0.002)
    monkeypatch.setattr(liberty, "simulate_point", lambda c, corner, s, l: {"A": {"cell_rise": got0 + at * term}})
    why = liberty.check_offgrid(cell, p)
    assert (why == []) == (abs(at) < 1), why
    assert all("limit 5% or 2 ps" in w for w in why)


# ---------------------------------------------------------------- leakage read only once settled

def test_unsettled_leakage_is_refused(cell, monkeypatch, tmp_path):
    """The leakage transient started from all nodes at 0 V (uic) and read at
    0.1 ms and 1 s: the readings disagree and the state is refused (the
    committed values come only from agreeing readings)."""
    real = liberty._leak_deck

    def from_zero(*a):
        deck, vecs = real(*a)
        return deck.replace(f"{liberty.LEAK_AT[1]:g} 0 {liberty.LEAK_AT[1] / 100:g}\n",
                            f"{liberty.LEAK_AT[1]:g} 0 {liberty.LEAK_AT[1] / 100:g} uic\n"), vecs
    monkeypatch.setattr(liberty, "_leak_deck", from_zero)
    monkeypatch.setattr(liberty, "LEAK_AT", (1e-4, 1.0))
    plan = liberty._jobs(cell, TT, liberty.netlist(cell))
    plan["jobs"] = [j for j in plan["jobs"] if j[3] == "leak"]
    assert " uic\n" in plan["jobs"][0][1]
    res, _ = liberty._run_all({TT: plan}, str(tmp_path))
    with pytest.raises(AlderError, match="not settled"):
        liberty._figures(cell, TT, plan, res)
