"""alder.liberty / alder.specify: the committed Liberty and Verilog views of
al_maj3_1 pass their checks, and damaged copies (made in a tmp dir, never in
views/) are caught, each by the check meant for it.

One characterisation of both corners (about a minute on 4 processes) is run
per session and shared by the tests that regenerate the tables."""
import copy
import os
import re
import shutil

import pytest

from alder import AlderError
from alder import liberty, specify
from alder.cell import Cell

NAME = "al_maj3_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"


@pytest.fixture(scope="module")
def cell(maj3):
    """al_maj3_1 with its GDS and PEX netlist built (conftest)."""
    return maj3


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
    """A copy of the committed views to damage."""
    d = tmp_path / "views"
    shutil.copytree(cell.views, d)
    return str(d)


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


def test_check_passes(cell, shared_run):
    ok, why = liberty.check(cell)
    assert ok, why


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
