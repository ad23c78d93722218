"""The double-height flops' reference layouts, damaged, through the lab grader:
L3's al_dfrbp2h_1 and L5's al_dfbbp2h_1.  Each damage edits a copy of the
reference GDS (build/<cell>) and runs the grader's own check
(alder.grade.checks) that must catch it.  'A setup value halved' is a Liberty
damage, tested with the cross-check."""
import importlib.util
import os
import sys

import klayout.db as db
import pytest

from alder import grade, lef
from alder.cell import Cell
from alder.rules import L, R
from test_damage import _damaged, _delete_at
from test_seqsim import built_flop

FLOP = "al_dfrbp2h_1"              # L3
SRFLOP = "al_dfbbp2h_1"            # L5
LVS3 = "LVS against the schematic"
DRC3 = "DRC (Magic full + KLayout deck; tap|cell|tap and 2-row array)"
SIM3 = "extracted ngspice (tt, ss) matches the Verilog model"
LEF3 = "LEF: pins on their shapes, SITE and height"
_BUILT = {}


def _flop(name):
    """The flop built from its reference script into build/<name>, once per
    test run (conftest.built; al_dfrbp2h_1 with its R+C netlist, shared with test_seqsim)."""
    if name not in _BUILT:
        from conftest import built
        _BUILT[name] = built_flop() if name == FLOP else built(name, pex=False)
    return _BUILT[name]


def _build_locals(name):
    """The reference script's local coordinates (build()'s variables at its
    return).  A renamed variable fails here, loudly."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", name, name + ".py")
    spec = importlib.util.spec_from_file_location("ref_" + name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    got = {}

    def prof(frame, event, arg):
        if event == "return" and frame.f_code is mod.build.__code__:
            got.update(frame.f_locals)
    sys.setprofile(prof)
    try:
        mod.build()
    finally:
        sys.setprofile(None)
    return got


@pytest.fixture(scope="module")
def dfr():
    return _flop(FLOP)


@pytest.fixture(scope="module")
def dfr_at():
    """al_dfrbp2h_1's coordinates: X5 the lower clock column of N6/P6, xm the
    m contact, L3 and y_rb the RESET_B pad, ..."""
    return _build_locals(FLOP)


@pytest.fixture(scope="module")
def dfb():
    return _flop(SRFLOP)


@pytest.fixture(scope="module")
def dfb_at():
    """al_dfbbp2h_1's coordinates: xsb and y_d the SET_B pad, C3/C4 and
    yS1/yS2 the sn bridge under P14, H the middle rail, ..."""
    return _build_locals(SRFLOP)


def _graded(ref, tmp_path, edit, *titles):
    """{title: (ok, lines)} of the grader's checks on the reference GDS after edit."""
    c = _damaged(ref, tmp_path, edit)
    checks = dict(grade.checks(c, ref))
    return {t: checks[t]() for t in titles}


def _texts(ly, cell, layer, name):
    return [s for s in cell.shapes(ly.layer(*L(layer))).each() if s.is_text() and s.text_string == name]


def _swap(a, b):
    """An edit swapping the li1 texts a and b (the pin boxes stay)."""
    def edit(ly, cell):
        for x, y in ((a, b), (b, a)):
            (s,) = _texts(ly, cell, "li1.label", x)
            t = s.text
            t.string = y.lower()          # lower case first: no name clash mid-swap
            s.text = t
        for s in cell.shapes(ly.layer(*L("li1.label"))).each():
            if s.is_text() and s.text_string in (a.lower(), b.lower()):
                t = s.text
                t.string = t.string.upper()
                s.text = t
    return edit


# ---- L3: al_dfrbp2h_1 ---------------------------------------------------------------
def test_l3_clk_and_d_labels_swapped(dfr, tmp_path):
    r = _graded(dfr, tmp_path, _swap("CLK", "D"), LVS3, SIM3)
    ok, why = r[LVS3]
    assert not ok and any("pins differ" in w for w in why), why
    ok, why = r[SIM3]
    assert not ok and "tt: 53/53" not in why[0], why


def test_l3_master_feedback_cut(dfr, dfr_at, tmp_path):
    """Diffusion cut 0.025 um wide between N6/P6's gate (column X5) and the m
    contact, in both strips of the lower half: the feedback NAND no longer
    drives m.  LVS sees it; so does the function check (a reset with CLK=1
    no longer clears the master; Q comes back at the release)."""
    v = dfr_at
    x1 = v["X5"] + v["gh"] + 0.015
    assert x1 + 0.025 <= v["xm"] - v["lh"] - 0.005

    def edit(ly, cell):
        li = ly.layer(*L("diff"))
        reg = db.Region(cell.shapes(li))
        cut = db.Region(db.DBox(x1, 0, x1 + 0.025, v["H"]).to_itype(ly.dbu))
        assert (reg & cut).count() == 2              # the n and the p strip
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg - cut)
    r = _graded(dfr, tmp_path, edit, LVS3, SIM3)
    ok, why = r[LVS3]
    assert not ok and "netlists do not match" in why, why
    ok, why = r[SIM3]
    stim = open(Cell(FLOP).stimulus).read().splitlines()
    n = next(i + 1 for i, l in enumerate(stim) if "reset released after a clock edge" in l
             and "reset asserted with CLK=1, stored Q=1" in stim[i - 2])
    assert not ok and f"line {n} (1, 0, 1): spice ('1', '0') model ('0', '1')" in why[0], why


def test_l3_only_contact_of_reset_removed(dfr, dfr_at, tmp_path):
    """The RESET_B pad's licon: the one contact of the poly that gates N8, P8
    (lower half) and N11, P11 (upper)."""
    c = _damaged(dfr, tmp_path, _delete_at("licon", dfr_at["L3"], dfr_at["y_rb"]))
    ok, why = dict(grade.checks(c, dfr))[LVS3]()
    assert not ok and any("pins differ" in w and "RESET_B" in w for w in why), why


# ---- L5: al_dfbbp2h_1 ---------------------------------------------------------------
def test_l5_set_and_reset_labels_swapped(dfb, tmp_path):
    """SET_B's and RESET_B's texts swapped: the pins name each other's nets.
    LVS finds neither pin; the function check fails from the first vector
    (the stimulus's reset arrives on the set network: Q=1 where the model
    has 0)."""
    r = _graded(dfb, tmp_path, _swap("SET_B", "RESET_B"), LVS3, SIM3)
    ok, why = r[LVS3]
    assert not ok and any("pins differ" in w and "SET_B" in w and "RESET_B" in w for w in why), why
    ok, why = r[SIM3]
    stim = open(Cell(SRFLOP).stimulus).read().splitlines()
    n = next(i + 1 for i, l in enumerate(stim) if l.split("#")[0].split() == ["0", "0", "1", "0"])
    assert not ok and "tt: 93/93" not in why[0] and "ss: 93/93" not in why[1], why
    assert f"line {n} (0, 0, 1, 0): spice ('1', '0') model ('0', '1')" in why[0], why


def test_l5_only_contact_of_set_removed(dfb, dfb_at, tmp_path):
    """The SET_B pad's licon: the one contact of the poly that gates N16,
    P16 (lower half), N17, N18, P18 and P17 (upper, by poly bridges)."""
    c = _damaged(dfb, tmp_path, _delete_at("licon", dfb_at["xsb"], dfb_at["y_d"]))
    ok, why = dict(grade.checks(c, dfb))[LVS3]()
    assert not ok and any("pins differ" in w and "SET_B" in w for w in why), why


def test_l5_slave_sn_bridge_cut(dfb, dfb_at, tmp_path):
    """The poly bridge that carries sn from column C3 to P14's gate (upper
    half, under P14) cut by a 0.05 um slot: P14's gate floats."""
    v = dfb_at
    x = (v["C3"] + v["C4"]) / 2
    y1, y2 = 2 * v["H"] - v["yS2"], 2 * v["H"] - v["yS1"]           # cell coordinates

    def edit(ly, cell):
        li = ly.layer(*L("poly"))
        reg = db.Region(cell.shapes(li)).merged()
        slot = db.Region(db.DBox(x - 0.025, y1 - 0.01, x + 0.025, y2 + 0.01).to_itype(ly.dbu))
        assert (reg & slot).count() == 1                             # the bridge alone
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg - slot)
    ok, why = _graded(dfb, tmp_path, edit, LVS3)[LVS3]
    assert not ok and "netlists do not match" in why, why


# ---- both flops ----------------------------------------------------------------------
def _right_gap(ly, cell, pin_rect):
    """(x of the nearest li1 of another net right of the pin, within its y band)."""
    li = db.Region(cell.begin_shapes_rec(ly.layer(*L("li1")))).merged()
    _, x1, y1, x2, y2 = pin_rect
    c = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    others = db.Region([p for p in li.each() if not p.to_dtype(ly.dbu).inside(c)])
    band = others & db.Region(db.DBox(x2, y1, x2 + 2, y2).to_itype(ly.dbu))
    return min(p.bbox().to_dtype(ly.dbu).left for p in band.each())


@pytest.mark.parametrize("name", [FLOP, SRFLOP])
@pytest.mark.parametrize("space,clean", [(0.165, False), (0.17, True)])
def test_flop_spacing_cut(tmp_path, name, space, clean):
    """D's li1 pad lengthened to the right until it is `space` from the next
    li1 (L3: the m wire, L5: the SET_B pad; li.3: 0.17): 5 nm short of the
    rule both DRCs fail (li.3 in each harness), at the rule both pass."""
    ref = _flop(name)
    (d,) = lef.pin_rects(open(lef.write(ref)).read())["D"]
    assert abs(R("li.3") - 0.17) < 1e-9

    def edit(ly, cell):
        xr = _right_gap(ly, cell, d)
        assert xr - d[3] > 0.17, xr
        cell.shapes(ly.layer(*L("li1"))).insert(db.DBox(d[3] - 0.01, d[2], xr - space, d[4]))
    ok, why = _graded(ref, tmp_path, edit, DRC3)[DRC3]
    assert ok == clean, why
    if not clean:
        for kind in ("tap", "array"):
            assert any(w.startswith(f"magic {kind}: ") and "li.3" in w for w in why), why
            assert any(w.startswith(f"klayout {kind}: ") and "li.3" in w for w in why), why


@pytest.mark.parametrize("name,pin,off", [(FLOP, "CLK", (0.2, 0)), (SRFLOP, "SET_B", (0, 0.2))],
                         ids=["L3-CLK", "L5-SET_B"])
@pytest.mark.parametrize("how,caught", [("moved 5 nm up", True), ("moved off its pad", True),
                                        ("shrunk 5 nm at the top", False)])
def test_flop_pin_moved(tmp_path, name, pin, off, how, caught):
    """The pin's li1.pin box (and its label): moved 5 nm up it sticks out of
    the pin's li1 (LVS still matches: only the LEF check sees it); moved 0.2 um
    off the pad (CLK's narrow pad to the right, SET_B's wide one up) the label
    leaves it too: LVS fails as well; shrunk 5 nm at the top it stays on the
    pin's li1 and passes."""
    def edit(ly, cell):
        (t,) = _texts(ly, cell, "li1.label", pin)
        pins = [s for s in cell.shapes(ly.layer(*L("li1.pin"))).each() if s.dbox.contains(t.text_dpos)]
        assert len(pins) == 1
        b = pins[0].dbox
        if how.startswith("moved"):
            tr = db.DTrans(db.DVector(0, 0.005) if "up" in how else db.DVector(*off))
            pins[0].transform(tr)
            t.transform(tr)
        else:
            pins[0].dbox = db.DBox(b.left, b.bottom, b.right, b.top - 0.005)
    r = _graded(_flop(name), tmp_path, edit, LEF3, LVS3)
    ok, why = r[LEF3]
    assert ok != caught, why
    if caught:
        assert any(w.startswith(f"pin {pin}") for w in why), why
    assert r[LVS3][0] == (how != "moved off its pad"), r[LVS3]
