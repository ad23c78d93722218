"""alder.xor: our al_maj3_1 equals no kit cell; a renamed copy of the kit's
maj3_1 (made here in a tmp dir, never committed) is caught, also rotated 180
and mirrored about either axis."""
import time

import klayout.db as db
import pytest

from alder.kit import kit
from alder.rules import L
from alder.xor import compare_to_kit, report

KIT_CELL = "sky130_fd_sc_hd__maj3_1"


@pytest.fixture(scope="module")
def ours():
    from conftest import built
    kit()   # no kit: fail here with 'nokit: ...'
    return built("al_maj3_1", pex=False).gds        # `make CELL=al_maj3_1 gds`'s build, once per test run


def kit_copy(path, trans=db.Trans.R0):
    """The kit's maj3_1 flattened into a cell al_maj3_1 with our prBoundary,
    transformed by trans about its bbox and moved back into it."""
    src = db.Layout()
    src.read(kit().sc_gds)
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell("al_maj3_1")
    top.copy_tree(src.cell(KIT_CELL))
    top.flatten(True)
    box = src.cell(KIT_CELL).bbox_per_layer(src.find_layer(236, 0))
    top.shapes(ly.layer(*L("prBoundary"))).insert(box)
    tb = box.transformed(trans)
    top.transform(db.Trans(-tb.left, -tb.bottom) * trans)
    ly.write(path)
    return path


def test_ours_equals_no_kit_cell(ours):
    t = time.time()
    copies, text = report(ours, "al_maj3_1")
    print(f"\nxor al_maj3_1: {time.time() - t:.2f} s")
    assert copies == [], text
    assert " 0 kit cells of the same size" not in text   # it did compare something


@pytest.mark.parametrize("orient,trans", [("R0", db.Trans.R0), ("R180", db.Trans.R180),
                                          ("MX", db.Trans.M0), ("MY", db.Trans.M90)],
                         ids=["R0", "R180", "MX", "MY"])
def test_copy_is_caught(tmp_path, orient, trans):
    """A kit copy rotated or mirrored (about x: MX, about y: MY) is caught in
    the orientation that undoes it."""
    gds = kit_copy(str(tmp_path / f"copy_{orient}.gds"), trans)
    t = time.time()
    copies = compare_to_kit(gds, "al_maj3_1")
    print(f"\nxor copy {orient}: {time.time() - t:.2f} s -> {copies}")
    assert (KIT_CELL, orient) in copies


# ---- double height: the whole cell and each half ------------------------------
DH_KIT = "sky130_fd_sc_hd__mux2_1"     # 9 sites; any kit cell with diff and poly will do


def dh_standin(path, lower=None, upper=None):
    """A double-height cell al_dfrbp2h_1 (prBoundary only, plus diff and poly)
    as wide as DH_KIT.  lower/upper: a transformation of DH_KIT's diff and poly
    placed in that half (about the half's bbox, as a row would place it: the
    upper half is a mirrored row, so R0 there means flipped about x), or
    None for own shapes that match no kit cell."""
    src = db.Layout()
    src.read(kit().sc_gds)
    kc = src.cell(DH_KIT)
    kb = kc.bbox_per_layer(src.find_layer(236, 0))
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell("al_dfrbp2h_1")
    w, h = kb.width(), kb.height()
    top.shapes(ly.layer(*L("prBoundary"))).insert(db.Box(0, 0, w, 2 * h))
    for half, trans in (("lower", lower), ("upper", upper)):
        place = db.Trans(db.Trans.R0) if half == "lower" else db.Trans(db.Trans.M0, db.Vector(0, 2 * h))
        for name in ("diff", "poly"):
            li = ly.layer(*L(name))
            if trans is None:     # own: a lone diff box and a poly line
                own = db.Region(db.Box(300, 300, 900 + 100 * len(name), 700)) if name == "diff" \
                    else db.Region(db.Box(1500, 200, 1650, 2500))
                top.shapes(li).insert(own.transformed(place))
                continue
            r = db.Region(kc.begin_shapes_rec(src.find_layer(*L(name))))
            tb = kb.transformed(trans)
            top.shapes(li).insert(r.transformed(place * db.Trans(-tb.left, -tb.bottom) * trans))
    ly.write(path)
    return path


def test_dh_own_halves_equal_no_kit_cell(tmp_path):
    copies, text = report(dh_standin(str(tmp_path / "own.gds")), "al_dfrbp2h_1")
    print("\n" + "\n".join(l for l in text.splitlines() if not l.startswith("  ")))
    assert copies == [], text
    assert "whole (4.140 x 5.440 um)" in text
    n = [int(l.split("): ")[1].split()[0]) for l in text.splitlines() if l.startswith("xor al_dfrbp2h_1 lower")]
    assert n and n[0] > 1, text   # the halves were compared with every 9-site kit cell


@pytest.mark.parametrize("half,orient,trans", [("lower", "R0", db.Trans.R0), ("lower", "R180", db.Trans.R180),
                                               ("upper", "R0", db.Trans.R0), ("upper", "MY", db.Trans.M90),
                                               ("upper", "MX", db.Trans.M0)],
                         ids=["lower-R0", "lower-R180", "upper-mirrored", "upper-mirrored-MY", "upper-as-is"])
def test_dh_half_copy_is_caught(tmp_path, half, orient, trans):
    """A kit cell's diff and poly in one half (the other half our own) is
    caught in that half, in the orientation that undoes it.  'upper R0' is a
    kit cell in the upper half as a mirrored row would place it; 'upper MX' is
    one put there unmirrored."""
    kw = {half: trans}
    copies = compare_to_kit(dh_standin(str(tmp_path / "c.gds"), **kw), "al_dfrbp2h_1")
    print(f"\n{half} {orient}: {copies}")
    assert (DH_KIT, f"{half} {orient}") in copies
    assert all(o.startswith(half) for _, o in copies), copies
