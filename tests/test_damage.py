"""Damaged copies that the checks must catch.  Each damages a copy of the
reference GDS (klayout.db) or of a view, never the originals."""
import os
import shutil
import xml.etree.ElementTree as ET
from collections import Counter

import klayout.db as db
import pytest

from alder import drc, lef, lvs
from alder.cell import Cell
from alder.rules import L, R


def _damaged(maj3, tmp_path, edit):
    """Copy the cell's GDS into a fresh build dir, apply edit(layout, cell)."""
    c = Cell(maj3.name, build=str(tmp_path / "b"))
    os.makedirs(c.build)
    ly = db.Layout()
    ly.read(maj3.gds)
    edit(ly, ly.cell(maj3.name))
    ly.write(c.gds)
    return c


def _delete_at(layer, x, y):
    """Delete the shape of layer containing point (x, y) um."""
    def edit(ly, cell):
        li = ly.layer(*L(layer))
        hits = [s for s in cell.shapes(li).each() if s.dbox.contains(db.DPoint(x, y))]
        assert len(hits) == 1, f"expected one {layer} shape at {x},{y}, got {len(hits)}"
        cell.shapes(li).erase(hits[0])
    return edit


def _licon_of_pin(maj3, pin):
    """Centres of the poly licons under a pin's li1 shape (from the LEF)."""
    rects = lef.pin_rects(open(os.path.join(maj3.views, maj3.name + ".lef")).read())[pin]
    ly = db.Layout()
    ly.read(maj3.gds)
    cell = ly.cell(maj3.name)
    out = []
    for s in cell.shapes(ly.layer(*L("licon"))).each():
        b = s.dbox
        for _, x1, y1, x2, y2 in rects:
            if x1 <= b.left and b.right <= x2 and y1 <= b.bottom and b.top <= y2:
                out.append(b.center())
    return out


def test_spacing_below_rule_fails_both_drcs(maj3, tmp_path):
    # an li1 stub 0.10 um (< li.3 0.17) right of the C pin
    x2 = lef.pin_rects(open(os.path.join(maj3.views, "al_maj3_1.lef")).read())["C"][0][3]

    def edit(ly, cell):
        cell.shapes(ly.layer(*L("li1"))).insert(db.DBox(x2 + 0.10, 0.80, x2 + 0.10 + 0.17, 0.80 + 0.40))
    c = _damaged(maj3, tmp_path, edit)
    res = {(k, t): (n, why) for k, t, n, why in drc.check(c.gds, c.name, c.sub("drc"))}
    assert res[("tap", "magic")][0] > 0 and any("li.3" in w for w in res[("tap", "magic")][1])
    assert res[("tap", "klayout")][0] > 0 and "li.3" in res[("tap", "klayout")][1]


def test_only_contact_of_input_c_removed_fails_lvs(maj3, tmp_path):
    (p,) = _licon_of_pin(maj3, "C")
    c = _damaged(maj3, tmp_path, _delete_at("licon", p.x, p.y))
    ok, bad, _ = lvs.check(c)
    assert not ok and bad


def test_one_voter_input_contact_removed_fails_lvs(maj3, tmp_path):
    pts = _licon_of_pin(maj3, "A")
    assert len(pts) == 2             # A drives two gates, each through its own contact
    p = max(pts, key=lambda q: q.x)
    c = _damaged(maj3, tmp_path, _delete_at("licon", p.x, p.y))
    ok, bad, _ = lvs.check(c)
    assert not ok and bad


def test_inner_node_cut_fails_lvs(maj3, tmp_path):
    # cut the li1 strap that joins the two n2 regions (the lowest li1 strap
    # that spans more than one gate pitch above the n diffusion)
    def edit(ly, cell):
        li = ly.layer(*L("li1"))
        reg = db.Region(cell.shapes(li))
        # a vertical slot 0.2 wide through everything li1 between y 0.55..0.85, at
        # the middle of the left n2 strap (left of the C pin)
        cx = lef.pin_rects(open(os.path.join(maj3.views, "al_maj3_1.lef")).read())["C"][0][1] - 0.45
        cut = db.Region(db.DBox(cx - 0.1, 0.60, cx + 0.1, 0.80).to_itype(ly.dbu))
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg - cut)
    c = _damaged(maj3, tmp_path, edit)
    ok, bad, _ = lvs.check(c)
    assert not ok and bad


def test_label_split_is_caught(maj3, tmp_path):
    # the output Y cut in two, both halves labelled Y: netgen alone is fooled
    # (Magic joins same-named pieces); our connectivity check is not
    y = lef.pin_rects(open(os.path.join(maj3.views, "al_maj3_1.lef")).read())["Y"][0]

    def edit(ly, cell):
        li = ly.layer(*L("li1"))
        reg = db.Region(cell.shapes(li))
        cut = db.Region(db.DBox(y[1] - 0.01, 1.30, y[3] + 0.01, 1.50).to_itype(ly.dbu))
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg - cut)
        cell.shapes(ly.layer(*L("li1.label"))).insert(db.DText("Y", db.DTrans(db.DVector((y[1] + y[3]) / 2, 2.2))))
        cell.shapes(ly.layer(*L("li1.pin"))).insert(db.DBox(y[1], 2.1, y[3], 2.3))
    c = _damaged(maj3, tmp_path, edit)
    ok, bad, _ = lvs.check(c)
    assert not ok and any("label Y on 2" in b for b in bad), bad


def test_lef_pin_moved_off_its_shape_fails(maj3, tmp_path):
    good = os.path.join(maj3.views, "al_maj3_1.lef")
    text = open(good).read()
    x = lef.pin_rects(text)["C"][0]
    old = f"RECT {x[1]:.3f} {x[2]:.3f} {x[3]:.3f} {x[4]:.3f}"
    new = f"RECT {x[1] + 0.2:.3f} {x[2]:.3f} {x[3] + 0.2:.3f} {x[4]:.3f}"
    assert text.count(old) == 1
    bad = tmp_path / "al_maj3_1.lef"
    bad.write_text(text.replace(old, new))
    ok, why = lef.check(maj3, str(bad))
    assert not ok
    assert any("pin C" in w and "not on the shapes" in w for w in why), why


# ---- LVS: a device size the schematic does not have ---------------------------
@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_output_pfet_width_off_fails_lvs(maj3, tmp_path, side):
    """Output pFET 0.95 um in one view, 1.0 um in the other.  layout: the
    layout script with WP2 = 0.95, built as the grader builds it (1.05 does
    not fit the template); schematic: a copy saying w=0.95 against the
    reference layout.  netgen still ends with 'Circuits match uniquely': only
    the property errors fail it."""
    from alder.steps import step_gds
    c = Cell(maj3.name, build=str(tmp_path / "b"))
    if side == "layout":
        src, old = open(maj3.script).read(), "WN2, WP2 = 0.65, 1.00"
        assert src.count(old) == 1
        c.script = str(tmp_path / "wp2.py")
        open(c.script, "w").write(src.replace(old, "WN2, WP2 = 0.65, 0.95"))
        step_gds(None, c)
    else:
        src, old = open(maj3.schematic).read(), "XP6 Y nY VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 "
        assert src.count(old) == 1
        c.schematic = str(tmp_path / "wp2.spice")
        open(c.schematic, "w").write(src.replace(old, old.replace("w=1.0", "w=0.95")))
        os.makedirs(c.build)
        shutil.copy(maj3.gds, c.gds)
    ok, bad, out = lvs.check(c)
    text = open(out).read()
    assert "Final result: Circuits match uniquely." in text and "property errors" in text
    assert not ok and "property errors" in bad and "property mismatches in JSON" in bad, bad


# ---- KLayout DRC: count and categories against the report itself --------------
def _lyrdb_counts(path):
    """{category: items} read from the .lyrdb XML (not through klayout.rdb)."""
    items = ET.parse(path).getroot().find("items")
    return dict(Counter(i.findtext("category").strip("'") for i in items.iter("item")))


DNWELL = (64, 18)   # kit .lyp 'dnwell.drawing - 64/18'; we never draw it


def _klayout_tap(c, tmp_path):
    """KLayout deck on tap | cell | tap; returns (count, {rule: n}, report path)."""
    wd = str(tmp_path / "drc")
    os.makedirs(wd)
    top = drc.harness(c.gds, c.name, "tap", os.path.join(wd, "h.gds"))
    n, cats = drc.klayout_drc(os.path.join(wd, "h.gds"), top, wd)
    return n, cats, os.path.join(wd, f"klayout_drc_{top}.lyrdb")


def test_klayout_count_equals_every_category_of_the_report(maj3, tmp_path):
    """li1 stub 0.10 um from the C pin (li.3), a met1 scrap 0.10 x 0.30 um
    (m1.1, m1.6) and a 1 um dnwell square (dnwell.1, the deck's first rule):
    several categories, each counted as in the report."""
    x2 = lef.pin_rects(open(os.path.join(maj3.views, "al_maj3_1.lef")).read())["C"][0][3]

    def edit(ly, cell):
        cell.shapes(ly.layer(*L("li1"))).insert(db.DBox(x2 + 0.10, 0.80, x2 + 0.27, 1.20))
        cell.shapes(ly.layer(*L("met1"))).insert(db.DBox(1.50, 1.20, 1.60, 1.50))
        cell.shapes(ly.layer(*DNWELL)).insert(db.DBox(0.50, 0.50, 1.50, 1.50))
    n, cats, rdb = _klayout_tap(_damaged(maj3, tmp_path, edit), tmp_path)
    want = _lyrdb_counts(rdb)
    assert {"dnwell.1", "li.3", "m1.1", "m1.6"} <= set(want), want
    assert cats == want and n == sum(want.values()), (n, cats, want)


# ---- KLayout DRC: the offgrid rules are on ------------------------------------
@pytest.mark.parametrize("x,offgrid", [(1.502, True), (1.505, False)])
def test_offgrid_edge_is_caught(maj3, tmp_path, x, offgrid):
    """A met1 plate 0.30 x 0.50 um in the free middle of the cell, its left edge
    at x um: 2 nm off the 5 nm grid only the offgrid rules see; on the grid, clean."""
    def edit(ly, cell):
        cell.shapes(ly.layer(*L("met1"))).insert(db.DBox(x, 1.10, x + 0.30, 1.60))
    n, cats, _ = _klayout_tap(_damaged(maj3, tmp_path, edit), tmp_path)
    if offgrid:
        assert n > 0 and "m1_OFFGRID" in cats and all(k.endswith("_OFFGRID") for k in cats), cats
    else:
        assert n == 0, cats


# ---- DRC harness: row 1 mirrored about the shared rail ------------------------
def test_error_seen_only_by_the_mirrored_row(maj3, tmp_path):
    """The leftmost gate drawn up to 0.100 um (not 0.105) under the top edge:
    clean beside the taps, poly.2 (0.20 < 0.21) against its own mirror image
    across the shared VPWR rail in the array, and nothing else there."""
    h = R("site.height")

    def edit(ly, cell):
        li = ly.layer(*L("poly"))
        top = db.Region(cell.shapes(li)) & db.Region(db.DBox(0, h - 0.2, 10, h).to_itype(ly.dbu))
        g = min((p.bbox().to_dtype(ly.dbu) for p in top.merged().each()), key=lambda b: b.left)
        assert abs(g.top - (h - R("poly.edge"))) < 1e-6 and abs(g.width() - R("poly.1a")) < 1e-6, g
        cell.shapes(li).insert(db.DBox(g.left, g.top, g.right, h - 0.100))
    c = _damaged(maj3, tmp_path, edit)
    res = {(k, t): (n, why) for k, t, n, why in drc.check(c.gds, c.name, c.sub("drc"))}
    assert res[("tap", "magic")][0] == 0 and res[("tap", "klayout")][0] == 0, res
    n, why = res[("array", "magic")]
    assert n > 0 and why and all("(poly.2)" in w for w in why), res
    n, why = res[("array", "klayout")]
    assert n > 0 and set(why) == {"poly.2"}, res


# ---- LEF: a pin must lie on its net, not merely touch it -----------------------
@pytest.mark.parametrize("d1,d2,on", [(0.05, 0.05, False), (0.17, 0.17, False), (0.005, -0.005, True)],
                         ids=["shifted-0.05", "edge-touch", "shrunk-inside"])
def test_lef_pin_touching_its_net_fails(maj3, tmp_path, d1, d2, on):
    """Pin A's RECT with its bottom moved up by d1 and its top by d2: shifted
    0.05 um it overlaps the A track only in part; shifted 0.17 um (its height)
    it touches the track only along an edge; both fail.  Shrunk 5 nm it lies
    on the track and passes the pin test (the copy still differs from a fresh
    LEF, which the check reports separately)."""
    text = open(os.path.join(maj3.views, "al_maj3_1.lef")).read()
    rects = lef.pin_rects(text)["A"]
    assert len(rects) == 1 and rects[0][0] == "li1"
    _, x1, y1, x2, y2 = rects[0]
    old = f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"
    assert text.count(old) == 1 and abs(y2 - y1 - 0.17) < 1e-6
    bad = tmp_path / "al_maj3_1.lef"
    bad.write_text(text.replace(old, f"RECT {x1:.3f} {y1 + d1:.3f} {x2:.3f} {y2 + d2:.3f}"))
    ok, why = lef.check(maj3, str(bad))
    pin = [w for w in why if w.startswith("pin ")]
    assert not ok and any(w.startswith("committed LEF differs") for w in why), why
    if on:
        assert pin == [], why
    else:
        assert len(pin) == 1 and pin[0].startswith("pin A: li1 RECT") and "not on the shapes of net A" in pin[0], why


# ==== L3: the double-height flop's reference layout, damaged, through the grader ====
# Each damage edits a copy of the reference GDS (build/al_dfrbp2h_1) and runs
# the L3 grader's own check (alder.grade.checks) that must catch it.  'A setup
# value halved' is a Liberty damage, tested with the cross-check.
import importlib.util  # noqa: E402
import sys  # noqa: E402

from alder import grade  # noqa: E402
from test_seqsim import built_flop  # noqa: E402

FLOP = "al_dfrbp2h_1"
LVS3 = "LVS against the schematic"
DRC3 = "DRC (Magic full + KLayout deck; tap|cell|tap and 2-row array)"
SIM3 = "extracted ngspice (tt, ss) matches the Verilog model"
LEF3 = "LEF: pins on their shapes, SITE and height"


@pytest.fixture(scope="module")
def dfr():
    return built_flop()


@pytest.fixture(scope="module")
def dfr_at():
    """The reference script's local coordinates (build()'s variables at its
    return): X5 the lower clock column of N6/P6, xm the m contact, L3 and
    y_rb the RESET_B pad, ...  A renamed variable fails here, loudly."""
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", FLOP, FLOP + ".py")
    spec = importlib.util.spec_from_file_location("ref_" + FLOP, path)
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


def _graded(dfr, tmp_path, edit, *titles):
    """{title: (ok, lines)} of the grader's checks on the reference GDS after edit."""
    c = _damaged(dfr, tmp_path, edit)
    checks = dict(grade.checks(c, dfr))
    return {t: checks[t]() for t in titles}


def _texts(ly, cell, layer, name):
    return [s for s in cell.shapes(ly.layer(*L(layer))).each() if s.is_text() and s.text_string == name]


def test_l3_clk_and_d_labels_swapped(dfr, tmp_path):
    def edit(ly, cell):
        for a, b in (("CLK", "D"), ("D", "CLK")):
            (s,) = _texts(ly, cell, "li1.label", a)
            t = s.text
            t.string = b.lower()          # lower case first: no name clash mid-swap
            s.text = t
        for s in cell.shapes(ly.layer(*L("li1.label"))).each():
            if s.is_text() and s.text_string in ("clk", "d"):
                t = s.text
                t.string = t.string.upper()
                s.text = t
    r = _graded(dfr, tmp_path, edit, LVS3, SIM3)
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


def _right_gap(ly, cell, pin_rect):
    """(x of the nearest li1 of another net right of the pin, within its y band)."""
    li = db.Region(cell.begin_shapes_rec(ly.layer(*L("li1")))).merged()
    _, x1, y1, x2, y2 = pin_rect
    c = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    others = db.Region([p for p in li.each() if not p.to_dtype(ly.dbu).inside(c)])
    band = others & db.Region(db.DBox(x2, y1, x2 + 2, y2).to_itype(ly.dbu))
    return min(p.bbox().to_dtype(ly.dbu).left for p in band.each())


@pytest.mark.parametrize("space,clean", [(0.165, False), (0.17, True)])
def test_l3_spacing_cut(dfr, tmp_path, space, clean):
    """D's li1 pad lengthened to the right until it is `space` from the m
    wire (li.3: 0.17): 5 nm short of the rule both DRCs fail (li.3 in each
    harness), at the rule both pass."""
    (d,) = lef.pin_rects(open(lef.write(dfr)).read())["D"]
    assert abs(R("li.3") - 0.17) < 1e-9

    def edit(ly, cell):
        xr = _right_gap(ly, cell, d)
        assert xr - d[3] > 0.17, xr
        cell.shapes(ly.layer(*L("li1"))).insert(db.DBox(d[3] - 0.01, d[2], xr - space, d[4]))
    ok, why = _graded(dfr, tmp_path, edit, DRC3)[DRC3]
    assert ok == clean, why
    if not clean:
        for kind in ("tap", "array"):
            assert any(w.startswith(f"magic {kind}: ") and "li.3" in w for w in why), why
            assert any(w.startswith(f"klayout {kind}: ") and "li.3" in w for w in why), why


@pytest.mark.parametrize("how,caught", [("moved 5 nm up", True), ("moved 0.2 um right", True),
                                        ("shrunk 5 nm at the top", False)])
def test_l3_pin_moved(dfr, tmp_path, how, caught):
    """CLK's li1.pin box (and its label): moved 5 nm up it sticks out of the
    CLK li1 (LVS still matches: only the LEF check sees it); moved 0.2 um
    right it leaves the pad (the label too: LVS fails as well); shrunk 5 nm
    at the top it stays on CLK's li1 and passes."""
    def edit(ly, cell):
        (t,) = _texts(ly, cell, "li1.label", "CLK")
        pins = [s for s in cell.shapes(ly.layer(*L("li1.pin"))).each() if s.dbox.contains(t.text_dpos)]
        assert len(pins) == 1
        b = pins[0].dbox
        if how.startswith("moved"):
            tr = db.DTrans(db.DVector(0, 0.005) if "up" in how else db.DVector(0.2, 0))
            pins[0].transform(tr)
            t.transform(tr)
        else:
            pins[0].dbox = db.DBox(b.left, b.bottom, b.right, b.top - 0.005)
    r = _graded(dfr, tmp_path, edit, LEF3, LVS3)
    ok, why = r[LEF3]
    assert ok != caught, why
    if caught:
        assert any(w.startswith("pin CLK") for w in why), why
    assert r[LVS3][0] == (how != "moved 0.2 um right"), r[LVS3]
