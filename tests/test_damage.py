"""Damaged copies that the checks must catch.  Each damages a copy of the
reference GDS (klayout.db) or of a view, never the originals.  The
double-height flops' damaged layouts, through the lab grader, are in
test_damage_flop.py."""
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


def _scratch(maj3, tmp_path):
    """The cell building into tmp_path (its fresh LEF written there, not into
    build/al_maj3_1/lef, which test_maj3 writes)."""
    return Cell(maj3.name, build=str(tmp_path / "scratch"))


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
    # pin C of the schematic matches no layout pin
    assert not ok and any(b.startswith("pins differ: ") and "'(no matching pin)'" in b and "'C'" in b
                          for b in bad), bad


def test_one_voter_input_contact_removed_fails_lvs(maj3, tmp_path):
    pts = _licon_of_pin(maj3, "A")
    assert len(pts) == 2             # A drives two gates, each through its own contact
    p = max(pts, key=lambda q: q.x)
    c = _damaged(maj3, tmp_path, _delete_at("licon", p.x, p.y))
    ok, bad, _ = lvs.check(c)
    # the schematic's net A has no match: its cut-off gate is a net of its own
    assert not ok and "netlists do not match" in bad, bad
    assert any(b.startswith("badnets: 1 (") and "circuit2 A" in b for b in bad), bad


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
    # n2 in two pieces: the schematic's n2 has no match, one more net in the layout
    assert not ok and "netlists do not match" in bad and "nets differ: [14, 13]" in bad, bad
    assert any(b.startswith("badnets: 1 (") and "circuit2 n2" in b for b in bad), bad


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
    ok, why = lef.check(_scratch(maj3, tmp_path), str(bad), gds=maj3.gds)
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
    ok, why = lef.check(_scratch(maj3, tmp_path), str(bad), gds=maj3.gds)
    pin = [w for w in why if w.startswith("pin ")]
    assert not ok and any(w.startswith(f"committed LEF {bad} differs") for w in why), why
    if on:
        assert pin == [], why
    else:
        assert len(pin) == 1 and pin[0].startswith("pin A: li1 RECT") and "not on the shapes of net A" in pin[0], why
