"""Double-height template (Cell(..., rows=2)): rails, wells, implants and pins
where the rule table puts them; upper() mirrors; the npc edge rule of
finish() (npc at the cell edge or at least npc.2 inside) fires just past its
limit on each edge and not at it.  No kit needed: pure klayout.db."""
import klayout.db as db
import pytest

from alder.rules import R, L
from alder.template import Cell, DBU

SITES = 11


def region(c, lname):
    return db.Region(c.top.shapes(c.ly.layer(*L(lname)))).merged()


def boxes(c, lname):
    """Merged polygons of a layer as sorted (x1, y1, x2, y2) tuples in um."""
    out = []
    for p in region(c, lname).each():
        b = p.bbox().to_dtype(DBU)
        out.append(tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top)))
    return sorted(out)


def texts(c, lname):
    return sorted((t.text.string, round(t.text.x * DBU, 3), round(t.text.y * DBU, 3))
                  for t in c.top.shapes(c.ly.layer(*L(lname))).each() if t.is_text())


def finished(c):
    c.finish()
    return c


def r3(v):
    return round(v, 3)


@pytest.fixture
def empty():
    return finished(Cell("t2h", SITES, rows=2))


def test_size_and_boundary(empty):
    w, h = r3(SITES * R("site.width")), r3(2 * R("site.height"))
    assert (empty.w, empty.h) == (w, h) == (5.06, 5.44)
    for ln in ("prBoundary", "areaid.sc"):
        assert boxes(empty, ln) == [(0, 0, w, h)]


def test_rails(empty):
    w, h, rw, rl = empty.w, empty.h, R("rail.width") / 2, R("rail.li") / 2
    ys = (0.0, h / 2, h)
    assert boxes(empty, "met1") == sorted((0, r3(y - rw), w, r3(y + rw)) for y in ys)
    assert boxes(empty, "met1.pin") == boxes(empty, "met1")
    assert boxes(empty, "li1") == sorted((0, r3(y - rl), w, r3(y + rl)) for y in ys)
    assert texts(empty, "met1.label") == sorted([("VGND", r3(w / 2), 0.0), ("VPWR", r3(w / 2), r3(h / 2)),
                                                ("VGND", r3(w / 2), h)])
    # mcons on the site pitch along each rail, centred on it
    mc = boxes(empty, "mcon")
    assert len(mc) == 3 * SITES
    s, c = R("site.width"), R("ct.1") / 2
    assert {r3((b[1] + b[3]) / 2) for b in mc} == {r3(y) for y in ys}
    assert {r3((b[0] + b[2]) / 2) for b in mc} == {r3(s / 2 + k * s) for k in range(SITES)}
    assert all(r3(b[2] - b[0]) == r3(2 * c) for b in mc)


def test_wells_and_pins(empty):
    w, h, ext, nb = empty.w, empty.h, R("nwell.ext"), R("nwell.bottom")
    # one nwell centred on the middle rail, over both pMOS halves
    assert boxes(empty, "nwell") == [(r3(-ext), nb, r3(w + ext), r3(h - nb))]
    assert boxes(empty, "nwell.pin") == [(0, nb, w, r3(h - nb))]
    assert texts(empty, "nwell.label") == [("VPB", r3(w / 2), r3(h / 2))]
    top = r3(nb - R("difftap.9"))
    assert boxes(empty, "pwell.pin") == [(0, 0, w, top), (0, r3(h - top), w, h)]
    assert texts(empty, "pwell.label") == [("VNB", r3(w / 2), 0.0), ("VNB", r3(w / 2), h)]


def test_implants(empty):
    w, h, ext = empty.w, empty.h, R("implant.ext")
    nt, pb, hb = R("nsdm.top"), R("psdm.bottom"), R("hvtp.bottom")
    assert boxes(empty, "nsdm") == [(0, r3(-ext), w, nt), (0, r3(h - nt), w, r3(h + ext))]
    assert boxes(empty, "psdm") == [(0, pb, w, r3(h - pb))]
    assert boxes(empty, "hvtp") == [(0, hb, w, r3(h - hb))]
    assert (region(empty, "nsdm") & region(empty, "psdm")).is_empty()
    assert region(empty, "npc").is_empty()


def test_rows1_unchanged_layers():
    """rows=1 keeps its single-height template (one VGND, VPWR on top)."""
    c = finished(Cell("t1h", 3))
    assert c.h == R("site.height")
    assert texts(c, "met1.label") == [("VGND", 0.69, 0.0), ("VPWR", 0.69, 2.72)]
    assert boxes(c, "nsdm") == [(0, r3(-R("implant.ext")), 1.38, R("nsdm.top"))]


def test_bad_rows():
    with pytest.raises(ValueError, match="rows=3"):
        Cell("t3h", 4, rows=3)


# ---- upper(): the lower half mirrored ------------------------------------------------
def test_upper_mirrors_boxes_labels_and_diffs():
    c = Cell("t2h", SITES, rows=2)
    h = c.h
    with c.upper():
        b = c.box("li1", 1.0, 0.5, 1.17, 1.2)
        c.label("li1.label", "X", 1.085, 0.6)
        c.diff("n", 2.0, 0.235, 2.7, 0.655)
        c.diff("p", 2.0, 2.065, 2.7, 2.485)
        c.gate(2.35, 0.105, 2.615)
    c.diff("p", 3.0, 1.8, 3.7, 2.485)
    assert b == (1.0, 0.5, 1.17, 1.2)          # returned in the half's coordinates
    assert (1.0, r3(h - 1.2), 1.17, r3(h - 0.5)) in boxes(c, "li1")
    assert ("X", 1.085, r3(h - 0.6)) in texts(c, "li1.label")
    assert boxes(c, "diff") == sorted([(2.0, r3(h - 0.655), 2.7, r3(h - 0.235)),
                                       (2.0, r3(h - 2.485), 2.7, r3(h - 2.065)), (3.0, 1.8, 3.7, 2.485)])
    assert boxes(c, "poly") == [(2.275, r3(h - 2.615), 2.425, r3(h - 0.105))]
    assert c.half == 0 and c.my(1.0) == 1.0
    # implant bookkeeping in half coordinates: hvtp over both halves' pMOS
    c.finish()
    assert boxes(c, "hvtp") == [(0, R("hvtp.bottom"), c.w, r3(h - R("hvtp.bottom")))]


def test_upper_implant_checks_fire():
    enc = R("psd.5a")
    c = Cell("t2h", SITES, rows=2)
    with c.upper():
        c.diff("n", 1.0, 0.3, 1.5, R("nsdm.top") - enc + 0.005)
    with pytest.raises(AssertionError, match="ndiff top"):
        c.finish()
    c = Cell("t2h", SITES, rows=2)
    with c.upper():
        c.diff("p", 1.0, R("psdm.bottom") + enc - 0.005, 1.5, 2.4)
    with pytest.raises(AssertionError, match="upper pdiff"):
        c.finish()
    c = Cell("t2h", SITES, rows=2)       # just inside: both at the limit
    with c.upper():
        c.diff("n", 1.0, 0.3, 1.5, R("nsdm.top") - enc)
        c.diff("p", 1.0, R("psdm.bottom") + enc, 1.5, 2.4)
    c.finish()


def test_diff_across_the_middle_refused():
    c = Cell("t2h", SITES, rows=2)
    with pytest.raises(AssertionError, match="crosses the middle"):
        c.diff("p", 1.0, 2.5, 1.5, c.h / 2 + 0.005)
    c.diff("p", 1.0, 2.5, 1.5, c.h / 2)          # just inside: up to the middle is its half
    with c.upper():
        c.diff("p", 1.0, 2.5, 1.5, c.h / 2)


def test_upper_needs_two_rows():
    c = Cell("t1h", 3)
    with pytest.raises(AssertionError, match="double-height"):
        with c.upper():
            pass


# ---- the npc edge rule -----------------------------------------------------------------
NPC_W = 0.4     # a legal npc piece (>= npc.1)


def npc_at(rows, edge, d):
    """A template cell with one npc piece d from the given edge."""
    c = Cell("tnpc", SITES, rows=rows)
    w, h = c.w, c.h
    y0 = 1.0                       # clear of the top/bottom edges
    x0 = 2.0
    box = {"left": (d, y0, d + NPC_W, y0 + NPC_W), "right": (w - d - NPC_W, y0, w - d, y0 + NPC_W),
           "bottom": (x0, d, x0 + NPC_W, d + NPC_W), "top": (x0, h - d - NPC_W, x0 + NPC_W, h - d)}[edge]
    c.box("npc", *box)
    return c


EDGES = ["left", "right", "bottom", "top"]


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("edge", EDGES)
def test_npc_just_inside_the_gap_fires(rows, edge):
    d = round(R("npc.2") - 0.005, 3)          # 0.265
    with pytest.raises(AssertionError, match="npc between 0 and npc.2"):
        npc_at(rows, edge, d).finish()


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("edge", EDGES)
def test_npc_a_few_nm_inside_the_edge_fires(rows, edge):
    """The gap's lower edge: 5 nm inside the edge (not touching it)."""
    with pytest.raises(AssertionError, match="npc between 0 and npc.2"):
        npc_at(rows, edge, 0.005).finish()


@pytest.mark.parametrize("rows", [1, 2])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("d", [0.0, R("npc.2")])     # at the edge, or exactly npc.2 inside
def test_npc_at_edge_or_npc2_inside_passes(rows, edge, d):
    c = npc_at(rows, edge, d)
    c.finish()
    assert not region(c, "npc").is_empty()


@pytest.mark.parametrize("edge", EDGES)
def test_npc_past_the_edge_fires(edge):
    with pytest.raises(AssertionError, match="outside the cell"):
        npc_at(2, edge, -0.005).finish()


def test_npc_stays_in_its_half():
    """rows=2: each half's npc is merged on its own, never across the middle."""
    c = Cell("tnpc", SITES, rows=2)
    c.box("npc", 1.0, 1.0, 2.0, 1.5)
    with c.upper():
        c.box("npc", 3.0, 1.0, 4.0, 1.5)
    c.finish()
    assert boxes(c, "npc") == [(1.0, 1.0, 2.0, 1.5), (3.0, r3(c.h - 1.5), 4.0, r3(c.h - 1.0))]


def test_snap_up_keeps_minimums():
    from alder.template import snap_up, GRID
    assert snap_up(0.9073) == pytest.approx(0.91) and snap_up(0.91) == pytest.approx(0.91)
    assert snap_up(0.905 + GRID / 10) == pytest.approx(0.91)
