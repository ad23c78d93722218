"""Damaged copies that the checks must catch.  Each damages a copy of the
reference GDS (klayout.db) or of a view, never the originals."""
import os

import klayout.db as db

from alder import drc, lef, lvs
from alder.cell import Cell
from alder.rules import L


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
