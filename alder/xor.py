"""'No cell equals a kit cell' check (klayout.db).

Our cell is compared with every cell of the kit's sky130_fd_sc_hd.gds that has
the same width and height (our bbox: prBoundary; a kit cell's: its outline
layer 236/0), in four orientations, each moved back into its bbox.  A
double-height cell is also cut at its middle rail and each half compared with
every kit (single-height) cell of its width, in four orientations: the lower
half as it is, the upper half first mirrored back (about x) into the lower
half's frame, so that a kit cell placed in the upper half as a mirrored row
would place it is caught as R0.  A cell (or half) is a copy when the XORs of
diff and poly are both empty.  met1 is reported but does not decide: the
rails follow the library convention and always match.

    compare_to_kit(gds, cellname) -> [(kit_cell, orientation), ...]  (copies;
        a half's orientation reads 'lower R0', 'upper MX', ...)
    report(gds, cellname) -> (copies, text)
"""
import klayout.db as db

from alder import AlderError
from alder.kit import kit
from alder.rules import L, R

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
    """Merged regions per layer name, clipped to box, moved so that box
    (transformed by trans) starts at 0,0."""
    tb = box.transformed(trans)
    t = db.Trans(-tb.left, -tb.bottom) * trans
    out = {}
    for name in SHOWN:
        li = ly.find_layer(*L(name))
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = (r & db.Region(box)).transformed(t).merged()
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


def _parts(ly, c, box):
    """[(prefix, box of the part, pre-transform)]: the whole cell, and for a
    double-height cell its lower half and its upper half mirrored about x."""
    parts = [("", box, db.Trans.R0)]
    rows = box.height() * ly.dbu / R("site.height")
    if abs(rows - 2) < 1e-6:
        mid = box.bottom + box.height() // 2
        parts += [("lower ", db.Box(box.left, box.bottom, box.right, mid), db.Trans.R0),
                  ("upper ", db.Box(box.left, mid, box.right, box.top), db.Trans.M0)]
    elif abs(rows - 1) > 1e-6:
        raise AlderError(f"xor: {c.name} is {box.height() * ly.dbu:.3f} um tall, not 1 or 2 rows")
    return parts


def report(gds, cellname):
    ly, c, box = _ours(gds, cellname)
    kly, by_size = _kit_index(kit().sc_gds)
    if abs(kly.dbu - ly.dbu) > 1e-12:
        raise AlderError(f"xor: dbu {ly.dbu} of {gds} differs from the kit's {kly.dbu}")
    lines, copies = [], []
    for prefix, pbox, pre in _parts(ly, c, box):
        cands = by_size.get((pbox.width(), pbox.height()), [])
        lines.append(f"xor {cellname} {prefix or 'whole '}({pbox.width() * ly.dbu:.3f} x "
                     f"{pbox.height() * ly.dbu:.3f} um): {len(cands)} kit cells of the same size")
        orient = {o: _shapes(ly, c, pbox, t * pre) for o, t in ORIENT.items()}
        for kc, kb in sorted(cands, key=lambda x: x[0].name):
            theirs = _shapes(kly, kc, kb)
            for o, mine in orient.items():
                x = {n: mine[n] ^ theirs[n] for n in SHOWN}
                same = all(x[n].is_empty() for n in DECIDE)
                if same:
                    copies.append((kc.name, prefix + o))
                lines.append(f"  {kc.name:40s} {prefix + o:10s} " + " ".join(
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
