"""Double-height infrastructure around the template: DRC harnesses (taps
stacked, kit neighbours in both halves), the npc edge rule, the LEF of a
double-height cell (SITE alder2h), area in single- and double-height sites.

Until the template draws rows=2, the double-height cell here is a stand-in
built by standin() below with klayout.db into build/dh_standin/ (never
committed): boundary, areaid.sc, rails (met1, li1, mcon), one nwell centred
on the middle rail, implants and li1 signal pins, no devices."""
import os

import klayout.db as db
import pytest

from alder import ROOT, AlderError, area, drc, lef
from alder.cell import Cell
from alder.kit import kit
from alder.rules import L, R

NAME = "al_dfrbp2h_1"          # the stand-in borrows the flop's name (its pins, its model)
SITES = 11
H = 2 * R("site.height")


def standin(path, sites=SITES, npc=(), name=NAME, pins=("CLK", "D", "RESET_B", "Q", "Q_N"), extra=()):
    """Write a double-height stand-in cell to path; npc: boxes (um) to add;
    extra: (layer name, box) to add."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    w, h, sh = sites * R("site.width"), H, R("site.height")

    def box(lname, x1, y1, x2, y2):
        c.shapes(ly.layer(*L(lname))).insert(db.DBox(x1, y1, x2, y2))

    def text(lname, s, x, y):
        c.shapes(ly.layer(*L(lname))).insert(db.DText(s, db.DTrans(db.DVector(x, y))))

    box("prBoundary", 0, 0, w, h)
    box("areaid.sc", 0, 0, w, h)
    rw, rl, m = R("rail.width") / 2, R("rail.li") / 2, R("ct.1") / 2
    for net, y in (("VGND", 0.0), ("VPWR", sh), ("VGND", h)):
        box("met1", 0, y - rw, w, y + rw)
        box("met1.pin", 0, y - rw, w, y + rw)
        text("met1.label", net, w / 2, y)
        box("li1", 0, y - rl, w, y + rl)
        for k in range(sites):
            x = R("site.width") * (k + 0.5)
            box("mcon", x - m, y - m, x + m, y + m)
    nb = R("nwell.bottom")
    box("nwell", -R("nwell.ext"), nb, w + R("nwell.ext"), h - nb)
    box("nwell.pin", 0, nb, w, h - nb)
    text("nwell.label", "VPB", w / 2, sh)
    pw = nb - R("difftap.9")
    for y1, y2, ly_ in ((0, pw, 0.0), (h - pw, h, h)):
        box("pwell.pin", 0, y1, w, y2)
        text("pwell.label", "VNB", w / 2, ly_)
    e = R("implant.ext")
    box("nsdm", 0, -e, w, R("nsdm.top"))
    box("nsdm", 0, h - R("nsdm.top"), w, h + e)
    box("psdm", 0, R("psdm.bottom"), w, h - R("psdm.bottom"))
    box("hvtp", 0, R("hvtp.bottom"), w, h - R("hvtp.bottom"))
    for k, p in enumerate(pins):       # li1 pins, 0.17 x 0.50, on the 0.46 grid
        x = R("site.width") * (2 * k + 1.5)
        for ln in ("li1", "li1.pin"):
            box(ln, x - R("li.1") / 2, 0.60, x + R("li.1") / 2, 1.10)
        text("li1.label", p, x, 0.85)
    for b in npc:
        box("npc", *b)
    for lname, b in extra:
        box(lname, *b)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
    return path


BUILD = os.path.join(ROOT, "build", "dh_standin")


@pytest.fixture(scope="module")
def dh():
    kit()
    return standin(os.path.join(BUILD, "clean", NAME + ".gds"))


def _npc_sides(d, sites=SITES):
    """npc 0.40 x 0.30 um at d from the left and the right edge in both halves,
    level with the npc the kit neighbours draw up to their edges."""
    w = sites * R("site.width")
    out = []
    for y1, y2 in ((1.00, 1.30), (H - 1.30, H - 1.00)):
        out += [(d, y1, d + 0.40, y2), (w - d - 0.40, y1, w - d, y2)]
    return out


# ---- DRC harnesses --------------------------------------------------------------
def _footprints(gds, top):
    """[(name, trans, DBox)] of the harness's instances: our cell by its
    prBoundary, a kit cell by its LEF size."""
    k = kit()
    ly = db.Layout()
    ly.read(gds)
    out = []
    for inst in ly.cell(top).each_inst():
        n = inst.cell.name
        if n.startswith("sky130_"):
            w, h = area.lef_size(k.sc_lef, n)
            b = db.DBox(0, 0, w, h)
        else:
            b = db.Region(inst.cell.begin_shapes_rec(ly.layer(*L("prBoundary")))).bbox().to_dtype(ly.dbu)
        out.append((n, str(inst.dcplx_trans).split()[0], b.transformed(inst.dcplx_trans)))
    return out


def _neighbours(fp, ours, side, y1, y2):
    """Names of the instances abutting box ours on side ('l'/'r') over y1..y2."""
    x = ours.left if side == "l" else ours.right
    return [n for n, _, b in fp if abs((b.right if side == "l" else b.left) - x) < 1e-6
            and b.bottom <= y1 + 1e-6 and b.top >= y2 - 1e-6]


def _harness_ok(gds, top, cellname, rows, kind):
    fp = _footprints(gds, top)
    sh = R("site.height")
    seen = set()
    for n, t, b in fp:
        if n != cellname:
            continue
        halves = [(b.bottom + i * sh, b.bottom + (i + 1) * sh) for i in range(rows)]
        kit_both = all(any(m.startswith("sky130_fd_sc_hd__") and "tap" not in m for m in _neighbours(fp, b, s, *hv))
                       for s in "lr" for hv in halves)
        tap_both = all(any("tapvpwrvgnd" in m for m in _neighbours(fp, b, s, *hv)) for s in "lr" for hv in halves)
        if (kit_both and kind == "array") or (tap_both and kind == "tap"):
            seen.add((round(b.bottom / (rows * sh)), t))
    # every kit or tap instance sits on its own unithd slot, R0 on an even one
    for n, t, b in fp:
        if n.startswith("sky130_"):
            slot = round(b.bottom / sh)
            assert abs(b.bottom - slot * sh) < 1e-6 and abs(b.height() - sh) < 1e-6, (n, t, b)
            assert t in (("r0", "m90") if slot % 2 == 0 else ("m0", "r180")), (n, t, b)
    return seen


def test_dh_harness_layouts(dh, tmp_path):
    """tap: a tap stack (R0 below, MX above) on each side; array: two rows
    sharing VGND, the second mirrored; each cell orientation (R0, MY, and in
    row 1 MX, R180) has kit neighbours abutting left and right in both halves."""
    t = drc.harness(dh, NAME, "tap", str(tmp_path / "t.gds"))
    assert _harness_ok(str(tmp_path / "t.gds"), t, NAME, 2, "tap") == {(0, "r0")}
    a = drc.harness(dh, NAME, "array", str(tmp_path / "a.gds"))
    seen = _harness_ok(str(tmp_path / "a.gds"), a, NAME, 2, "array")
    assert seen == {(0, "r0"), (0, "m90"), (1, "m0"), (1, "r180")}, seen
    fp = _footprints(str(tmp_path / "a.gds"), a)
    ours = sorted((b.bottom, b.top) for n, _, b in fp if n == NAME)
    assert set(ours) == {(0.0, H), (H, 2 * H)}
    kits = {n for n, _, _ in fp if n.startswith("sky130_")}
    assert set(drc.NEIGHBOURS) | {kit().tap_cell} == kits


def test_maj3_harness_has_kit_neighbours(maj3, tmp_path):
    a = drc.harness(maj3.gds, maj3.name, "array", str(tmp_path / "a.gds"))
    seen = _harness_ok(str(tmp_path / "a.gds"), a, maj3.name, 1, "array")
    assert seen == {(0, "r0"), (0, "m90"), (1, "m0"), (1, "r180")}, seen


def test_dh_standin_zero_in_both_drcs(dh):
    res = drc.check(dh, NAME, os.path.join(BUILD, "clean", "drc"))
    print("\n" + "\n".join(f"{k} {t}: {n} {w}" for k, t, n, w in res))
    assert [(k, t) for k, t, _, _ in res] == [("tap", "magic"), ("tap", "klayout"), ("array", "magic"),
                                             ("array", "klayout"), ("cell", "npc-edge")]
    assert all(n == 0 for _, _, n, _ in res), res


@pytest.mark.parametrize("gap,fails", [(0.100, True), (R("poly.edge"), False)], ids=["0.100-fails", "0.105-passes"])
def test_error_seen_only_across_the_shared_vgnd(tmp_path, gap, fails):
    """A poly line ending gap um under the top edge: clean beside the taps;
    in the array the mirrored second row puts its image 2 x gap above it,
    across the shared VGND rail: poly.2 (0.21) in both decks when 2 x gap
    is below it, and nothing else."""
    p = standin(str(tmp_path / f"{NAME}.gds"), extra=[("poly", (2.0, H - gap - 0.5, 2.15, H - gap))])
    res = {(k, t): (n, why) for k, t, n, why in drc.check(p, NAME, str(tmp_path / "drc"))}
    print(f"\npoly {gap} um under the top edge: {res}")
    assert all(res[("tap", t)][0] == 0 for t in ("magic", "klayout")), res
    if not fails:
        assert all(n == 0 for n, _ in res.values()), res
        return
    n, why = res[("array", "magic")]
    assert n > 0 and all("(poly.2)" in w for w in why), res
    n, why = res[("array", "klayout")]
    assert n > 0 and set(why) == {"poly.2"}, res


def test_three_rows_is_refused_naming_the_file(tmp_path):
    ly = db.Layout()
    c = ly.create_cell("al_x")
    c.shapes(ly.layer(*L("prBoundary"))).insert(db.DBox(0, 0, 1.38, 3 * R("site.height")))
    p = str(tmp_path / "x.gds")
    ly.write(p)
    with pytest.raises(AlderError, match=f"{p}: cell al_x: height 8.160 um is not 1 or 2 rows"):
        drc.harness(p, "al_x", "tap", str(tmp_path / "h.gds"))
    with pytest.raises(AlderError, match=f"{p}: cell al_x: height 8.160"):
        area.gds_counts(p, "al_x")


def test_harness_refuses_kit_named_cells(tmp_path):
    p = standin(str(tmp_path / "k.gds"), name="sky130_fd_sc_hd__fake_1")
    with pytest.raises(AlderError, match="named like the kit"):
        drc.harness(p, "sky130_fd_sc_hd__fake_1", "tap", str(tmp_path / "h.gds"))


# ---- npc edge rule -------------------------------------------------------------
def _one_npc(side, d):
    w = SITES * R("site.width")
    return {"left": (d, 2.0, d + 0.40, 2.30), "right": (w - d - 0.40, 2.0, w - d, 2.30),
            "bottom": (2.0, d, 2.40, d + 0.30), "top": (2.0, H - d - 0.30, 2.40, H - d)}[side]


@pytest.mark.parametrize("d,fails", [(0.265, True), (0.27, False), (0.0, False)],
                         ids=["0.265-fails", "0.27-passes", "at-edge-passes"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_npc_edge_rule(tmp_path, side, d, fails):
    assert R("npc.2") == 0.27
    p = standin(str(tmp_path / "n.gds"), npc=[_one_npc(side, d)])
    bad = drc.npc_edge(p, NAME)
    assert bool(bad) == fails, bad
    if fails:
        assert all(f"from the {side} edge" in b for b in bad), bad


@pytest.mark.parametrize("d", [0.005, 0.010])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_npc_edge_rule_few_nm_inside_the_edge_fails(tmp_path, side, d):
    """The band's lower edge: npc 5 or 10 nm inside the edge (not touching
    it) leaves a sliver against a neighbour's npc: fails, naming the side."""
    p = standin(str(tmp_path / "n.gds"), npc=[_one_npc(side, d)])
    bad = drc.npc_edge(p, NAME)
    assert bad and all(f"from the {side} edge" in b for b in bad), bad


def test_npc_edge_rule_step_at_the_edge_fails(tmp_path):
    """npc touching the left edge in one part and 0.10 um inside it in the
    next: the step is a notch against a neighbour's npc."""
    p = standin(str(tmp_path / "n.gds"), npc=[(0.0, 1.0, 0.5, 1.3), (0.10, 1.3, 0.5, 1.6)])
    bad = drc.npc_edge(p, NAME)
    assert bad and all("left edge" in b for b in bad), bad


def test_npc_edge_rule_holds_for_maj3(maj3):
    assert drc.npc_edge(maj3.gds, maj3.name) == []


@pytest.mark.parametrize("d,npc2", [(0.23, True), (0.27, False), (0.0, False)],
                         ids=["0.23-errors", "0.27-clean", "at-edge-clean"])
def test_npc_near_edge_fails_the_kit_deck_beside_kit_neighbours(tmp_path, d, npc2):
    """npc 0.23 um inside both side edges, both halves: the kit deck reports
    npc.2 (and only that) in the array, where kit cells with npc up to their
    edges abut; 0.27 um inside, or at the edge, it reports nothing."""
    p = standin(str(tmp_path / f"{NAME}.gds"), npc=_npc_sides(d))
    wd = str(tmp_path / "drc")
    os.makedirs(wd)
    top = drc.harness(p, NAME, "array", os.path.join(wd, "a.gds"))
    n, cats = drc.klayout_drc(os.path.join(wd, "a.gds"), top, wd)
    print(f"\nnpc {d} um from the edges: KLayout array {n} {cats}; npc-edge {len(drc.npc_edge(p, NAME))}")
    if npc2:
        assert n > 0 and set(cats) == {"npc.2"}, cats
        assert len(drc.npc_edge(p, NAME)) > 0
    else:
        assert n == 0, cats
        assert drc.npc_edge(p, NAME) == []


# ---- LEF -------------------------------------------------------------------------
@pytest.fixture(scope="module")
def dh_cell(dh, tmp_path_factory):
    """Cell al_dfrbp2h_1 with the stand-in as its GDS, and a fresh LEF of it."""
    b = tmp_path_factory.mktemp("dhlef")
    c = Cell(NAME, build=str(b))
    os.makedirs(c.build, exist_ok=True)
    import shutil
    shutil.copy(dh, c.gds)
    good = str(b / "good.lef")
    shutil.copy(lef.write(c), good)
    return c, good


def test_dh_lef_declares_and_uses_alder2h(dh_cell):
    c, good = dh_cell
    text = open(good).read()
    print("\n" + text[:1200])
    assert text.index("SITE alder2h\n") < text.index(f"MACRO {NAME}")
    assert lef.sites(text)["alder2h"] == {"CLASS": "CORE", "SYMMETRY": "Y", "SIZE": (0.46, 5.44)}
    m = lef.macro(text, NAME)
    assert (m["SITE"], m["SYMMETRY"], m["SIZE"]) == ("alder2h", "X Y", (round(SITES * 0.46, 3), 5.44))
    pins = lef.pin_rects(text)
    assert sorted(r[1:] for r in pins["VGND"] if r[0] == "met1") == [(0, -0.24, 5.06, 0.24), (0, 5.2, 5.06, 5.68)]
    assert [r[1:] for r in pins["VPWR"] if r[0] == "met1"] == [(0, 2.48, 5.06, 2.96)]
    ok, why = lef.check(c, good)
    assert ok, why


def _damage(good, tmp_path, old, new, count=1):
    text = open(good).read()
    assert text.count(old) == count, old
    p = tmp_path / f"{NAME}.lef"
    p.write_text(text.replace(old, new))
    return str(p)


def test_dh_lef_pin_moved_fails(dh_cell, tmp_path):
    c, good = dh_cell
    _, x1, y1, x2, y2 = lef.pin_rects(open(good).read())["D"][0]
    old = f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"
    bad = _damage(good, tmp_path, old, f"RECT {x1 + 0.46:.3f} {y1:.3f} {x2 + 0.46:.3f} {y2:.3f}")
    ok, why = lef.check(c, bad)
    assert not ok and any(w.startswith("pin D: li1 RECT") for w in why), why


@pytest.mark.parametrize("old,new,msg", [
    ("  SITE alder2h ;", "  SITE unithd ;", "MACRO SITE unithd, not alder2h"),
    (f"SIZE {SITES * 0.46:.3f} BY 5.440", f"SIZE {SITES * 0.46:.3f} BY 2.720", "height 2.720, not 5.44"),
    ("  SIZE 0.46 BY 5.44 ;", "  SIZE 0.46 BY 2.72 ;", "SITE alder2h SIZE (0.46, 2.72)"),
    ("  SYMMETRY Y ;\n", "  SYMMETRY X Y ;\n", "SITE alder2h SYMMETRY X Y, not Y"),
    ("SITE alder2h\n", "SITE alder3h\n", "SITE alder2h is not declared"),
    ("        RECT 0.000 5.200 5.060 5.680 ;\n", "", "VGND met1 rails"),
    ("RECT 0.000 2.480 5.060 2.960", "RECT 0.000 2.485 5.060 2.965", "VPWR met1 rails"),
    ("    USE POWER ;\n    SHAPE ABUTMENT ;\n", "    USE POWER ;\n", "VPWR SHAPE None"),
    ("  SYMMETRY X Y ;", "  SYMMETRY Y ;", "MACRO SYMMETRY Y, not X Y"),
], ids=["macro-site", "height", "site-size", "site-symmetry", "site-undeclared", "vgnd-top-rail",
        "vpwr-off-by-5nm", "vpwr-not-abutment", "macro-symmetry"])
def test_dh_lef_frame_damage_fails(dh_cell, tmp_path, old, new, msg):
    c, good = dh_cell
    if old == "SITE alder2h\n":
        text = open(good).read().replace("END alder2h\n", "END alder3h\n")
        (tmp_path / "x.lef").write_text(text)
        good = str(tmp_path / "x.lef")
    ok, why = lef.check(c, _damage(good, tmp_path, old, new))
    assert not ok and any(w.startswith(msg) for w in why), why


@pytest.mark.parametrize("mult", [1.2, 0.8, -1.2, -0.8], ids=["+1.2", "+0.8", "-1.2", "-0.8"])
@pytest.mark.parametrize("what", ["height", "vpwr rail"])
def test_dh_lef_frame_edge(dh_cell, what, mult):
    """The frame's 1e-6 um allowance: the macro height, or VPWR's rail both
    edges, moved mult x 1e-6 um: 1.2 fails naming it, 0.8 passes (frame
    alone; the fresh-LEF comparison is another check)."""
    c, good = dh_cell
    text = open(good).read()
    d = mult * 1e-6
    old, new, msg = {"height": (f"SIZE {SITES * 0.46:.3f} BY 5.440", f"SIZE {SITES * 0.46:.3f} BY {5.44 + d:.7f}",
                                "height"),
                     "vpwr rail": ("RECT 0.000 2.480 5.060 2.960", f"RECT 0.000 {2.48 + d:.7f} 5.060 {2.96 + d:.7f}",
                                   "VPWR met1 rails")}[what]
    assert text.count(old) == 1, old
    bad = lef.frame_problems(text.replace(old, new), NAME, round(SITES * 0.46, 3), 2)
    if abs(mult) > 1:
        assert len(bad) == 1 and bad[0].startswith(msg), bad
    else:
        assert bad == [], bad


def test_maj3_lef_frame_is_unithd(maj3):
    text = open(os.path.join(maj3.views, maj3.name + ".lef")).read()
    assert lef.frame_problems(text, maj3.name, 3.68, 1) == []
    assert lef.frame_problems(text.replace("SITE unithd", "SITE alder2h"), maj3.name, 3.68, 1) \
        == ["MACRO SITE alder2h, not unithd (a 1-row cell)"]


# ---- area -------------------------------------------------------------------------
def test_kit_sites_and_both_counts(dh):
    assert {m: area.kit_sites("sky130_fd_sc_hd__" + m) for m in ("dfrtp_1", "dfstp_1", "dfbbp_1", "dfrbp_1")} \
        == {"dfrtp_1": 20, "dfstp_1": 21, "dfbbp_1": 26, "dfrbp_1": 23}
    assert area.kit_counts("sky130_fd_sc_hd__dfrbp_1") == (23, 11.5)
    assert area.gds_counts(dh, NAME) == (2 * SITES, SITES)
    assert area.site_counts(3.68, 2.72) == (8, 4.0)
    for bad in ((3.68, 4.08), (3.68, 8.16), (3.70, 2.72)):
        with pytest.raises(AlderError, match="rows|sites"):
            area.site_counts(*bad)


# ---- the template's own double-height frame through the same checks -----------
def test_template_frame_through_the_infrastructure(tmp_path):
    """alder.template.Cell(rows=2), template only: both DRCs 0 in both
    harnesses, npc edge rule, LEF frame (SITE alder2h declared), no kit copy
    in either half, 2 x 11 single-height sites."""
    import shutil
    from alder import template, xor
    c = Cell(NAME, build=str(tmp_path / "b"))
    os.makedirs(c.build)
    template.Cell(NAME, SITES, rows=2).write(c.gds)
    res = drc.check(c.gds, NAME, c.sub("drc"))
    print("\n" + "\n".join(f"{k} {t}: {n} {w}" for k, t, n, w in res))
    assert all(n == 0 for _, _, n, _ in res), res
    good = str(tmp_path / "good.lef")
    shutil.copy(lef.write(c), good)
    ok, why = lef.check(c, good)
    assert ok, why
    assert lef.macro(open(good).read(), NAME)["SITE"] == "alder2h"
    copies, text = xor.report(c.gds, NAME)
    assert copies == [] and "lower (5.060 x 2.720 um)" in text, text
    assert area.gds_counts(c.gds, NAME) == (22, 11.0)
