"""'No cell equals a kit cell' check (klayout.db).

Our cell is compared with every cell of the kit's sky130_fd_sc_hd.gds that has
the same width and height (our bbox: prBoundary; a kit cell's: its outline
layer 236/0), in four orientations, each moved back into its bbox.  A cell is a
copy when the XORs of diff and poly are both empty.  met1 is reported but does
not decide: the rails follow the library convention and always match.

    compare_to_kit(gds, cellname) -> [(kit_cell, orientation), ...]  (copies)
    report(gds, cellname) -> (copies, text)
"""
import klayout.db as db

from alder import AlderError
from alder.kit import kit
from alder.rules import L

KIT_OUTLINE = (236, 0)   # kit cells' outline (.lyp "boundary - 236/0"); we never draw it


ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
DECIDE, SHOWN = ("diff", "poly"), ("diff", "poly", "met1")

_KITS = {}   # gds path -> (layout, {(w, h) in dbu: [cell, ...]})


def _kit_index(path):
    if path not in _KITS:
        ly = db.Layout()
        ly.read(path)
        oi, by_size = ly.find_layer(*KIT_OUTLINE), {}
        for c in ly.each_cell():
            b = c.bbox_per_layer(oi) if oi is not None else db.Box()
            if not b.empty():
                by_size.setdefault((b.width(), b.height()), []).append((c, b))
        _KITS[path] = (ly, by_size)
    return _KITS[path]


def _shapes(ly, cell, box, trans=db.Trans.R0):
    """Merged regions per layer name, cell moved so that box (oriented) starts at 0,0."""
    tb = box.transformed(trans)
    t = db.Trans(-tb.left, -tb.bottom) * trans
    out = {}
    for name in SHOWN:
        li = ly.find_layer(*L(name))
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.transformed(t).merged()
    return out


def _ours(gds, cellname):
    ly = db.Layout()
    ly.read(gds)
    if not ly.has_cell(cellname):
        raise AlderError(f"xor: {gds} has no cell {cellname}")
    c = ly.cell(cellname)
    bi = ly.find_layer(*L("prBoundary"))
    box = c.bbox_per_layer(bi) if bi is not None else db.Box()
    if box.empty():
        raise AlderError(f"xor: {cellname} in {gds} has no prBoundary {L('prBoundary')}")
    return ly, c, box


def report(gds, cellname):
    ly, c, box = _ours(gds, cellname)
    kly, by_size = _kit_index(kit().sc_gds)
    if abs(kly.dbu - ly.dbu) > 1e-12:
        raise AlderError(f"xor: dbu {ly.dbu} of {gds} differs from the kit's {kly.dbu}")
    cands = by_size.get((box.width(), box.height()), [])
    lines = [f"xor {cellname} ({box.width() * ly.dbu:.3f} x {box.height() * ly.dbu:.3f} um): "
             f"{len(cands)} kit cells of the same size"]
    orient = {o: _shapes(ly, c, box, t) for o, t in ORIENT.items()}
    copies = []
    for kc, kb in sorted(cands, key=lambda x: x[0].name):
        theirs = _shapes(kly, kc, kb)
        for o, mine in orient.items():
            x = {n: mine[n] ^ theirs[n] for n in SHOWN}
            same = all(x[n].is_empty() for n in DECIDE)
            if same:
                copies.append((kc.name, o))
            lines.append(f"  {kc.name:40s} {o:4s} " + " ".join(
                f"{n} {x[n].area() * ly.dbu ** 2:8.4f}" for n in SHOWN) + ("  EQUAL" if same else ""))
    lines.append(f"xor {cellname}: " + ("COPY of " + ", ".join(f"{k} {o}" for k, o in copies)
                                        if copies else "equals no kit cell"))
    return copies, "\n".join(lines)


def compare_to_kit(gds, cellname):
    return report(gds, cellname)[0]


if __name__ == "__main__":
    import sys
    cp, text = report(sys.argv[1], sys.argv[2])
    print(text)
    sys.exit(1 if cp else 0)
