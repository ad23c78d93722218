"""alder.xor: our al_maj3_1 equals no kit cell; a renamed copy of the kit's
maj3_1 (made here in a tmp dir, never committed) is caught, also rotated 180
and mirrored about either axis."""
import os
import subprocess
import time

import klayout.db as db
import pytest

from alder import ROOT
from alder.kit import kit
from alder.rules import L
from alder.xor import compare_to_kit, report

KIT_CELL = "sky130_fd_sc_hd__maj3_1"


@pytest.fixture(scope="module")
def ours():
    kit()   # no kit: fail here with 'nokit: ...'
    subprocess.run(["make", "CELL=al_maj3_1", "gds"], cwd=ROOT, check=True, capture_output=True)
    return os.path.join(ROOT, "build", "al_maj3_1", "al_maj3_1.gds")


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
