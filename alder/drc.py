"""DRC: Magic drc(full), flattened, and the kit's KLayout deck with feol,
beol and offgrid on, on harness placements, plus our own npc edge rule.

The cell's height (prBoundary) gives its rows: 2.72 um one row (unithd),
5.44 um two (a double-height cell: VGND, VPWR, VGND).  The harnesses
reference kit cells only (ghost cells, resolved from the kit GDS in a
check-only file in build/, never committed).  Kit cells fill one unithd slot
each; a "stack" is one per slot of the cell's height, the lower R0, the upper
mirrored (MX), so that a double-height cell meets them in both halves.

  tap   : tap stack | cell | tap stack
  array : two rows, the second mirrored (sharing VPWR for one-row cells,
          VGND for double-height ones); each row
            tap | cell | cell | cell(MY) | tap | K1 | cell | K2(MY) | tap
                | K2 | cell | K3 | tap | K3(MY) | cell(MY) | K1(MY) | tap
          with K1..K3 the kit NEIGHBOURS, which draw npc up to both edges:
          each of our cells abuts itself, and kit cells on its left and right
          in both its X orientations (and, double height, in both halves).
          The taps between the groups keep every diffusion within LU.2/LU.3
          (15 um) of a tap.
  npc-edge : the cell alone (npc_edge below).
"""
import os
import re

import klayout.db as db
import klayout.rdb as rdb

from alder import AlderError
from alder.kit import kit
from alder.tools import magic, run
from alder.rules import R, L
from alder.area import lef_size, rows as cell_rows

NEIGHBOURS = ("sky130_fd_sc_hd__clkdlybuf4s50_1", "sky130_fd_sc_hd__mux2_2", "sky130_fd_sc_hd__dfrtp_1")


def layout_plan(kind):
    """[(what, flip_x)] for one row; what is 'cell', 'tap' or a kit cell name."""
    if kind == "tap":
        return [("tap", False), ("cell", False), ("tap", False)]
    k1, k2, k3 = NEIGHBOURS
    return [("tap", False), ("cell", False), ("cell", False), ("cell", True), ("tap", False),
            (k1, False), ("cell", False), (k2, True), ("tap", False),
            (k2, False), ("cell", False), (k3, False), ("tap", False),
            (k3, True), ("cell", True), (k1, True), ("tap", False)]


def _place(top, ci, x, y0, height, w, mirrored, flip_x):
    """Instance of ci (width w, height) at x, in a slot from y0 to y0+height;
    mirrored: flipped about x (MX), flip_x: flipped about y (MY)."""
    if not mirrored:
        t = db.DTrans(db.DTrans.M90, x + w, y0) if flip_x else db.DTrans(db.DTrans.R0, x, y0)
    else:
        t = db.DTrans(db.DTrans.R180, x + w, y0 + height) if flip_x else db.DTrans(db.DTrans.M0, x, y0 + height)
    top.insert(db.DCellInstArray(ci, t))


def harness(gds, cellname, kind, out):
    """Write a check-only GDS with the cell placed beside kit cells (see the
    module doc); returns the top cell's name."""
    k = kit()
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(cellname)
    if cell is None:
        raise AlderError(f"{gds}: no cell named {cellname}")
    bad = [c.name for c in ly.each_cell() if c.name.startswith("sky130_")]
    if bad:
        raise AlderError(f"{gds}: holds cells named like the kit's ({', '.join(bad)}); "
                         "reading the kit would merge them")
    bl = ly.layer(*L("prBoundary"))
    bb = db.Region(cell.begin_shapes_rec(bl)).bbox().to_dtype(ly.dbu)
    if bb.empty():
        raise AlderError(f"{gds}: cell {cellname} has no prBoundary {L('prBoundary')}")
    w, h = bb.width(), bb.height()
    rows = cell_rows(h, f"{gds}: cell {cellname}")
    sh = R("site.height")
    top = ly.create_cell(f"{cellname}__{kind}")
    plan = layout_plan(kind)
    ghosts = {}
    for what, _ in plan:
        if what == "cell" or what in ghosts:
            continue
        name = k.tap_cell if what == "tap" else what
        g = ly.create_cell(name)
        g.ghost_cell = True
        ghosts[what] = (g.cell_index(), R("site.width") if what == "tap" else lef_size(k.sc_lef, what)[0])
    for row in ((0,) if kind == "tap" else (0, 1)):
        x, y0 = 0.0, row * h
        for what, flip in plan:
            if what == "cell":
                _place(top, cell.cell_index(), x, y0, h, w, row % 2 == 1, flip)
                x += w
                continue
            ci, cw = ghosts[what]
            for s in range(rows):       # one kit cell per unithd slot, alternating R0 / MX
                slot = row * rows + s
                _place(top, ci, x, slot * sh, sh, cw, slot % 2 == 1, flip)
            x += cw
    ly.read(k.sc_gds)
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell()]:
        if ci not in keep:
            ly.delete_cell(ci)
    for c in ly.each_cell():
        if c.is_ghost_cell():
            raise AlderError(f"harness {out}: cell {c.name} is undefined")
    ly.write(out)
    return top.name


def npc_edge(gds, cellname):
    """Our npc edge rule: each npc shape touches the cell edge or stays at
    least npc.2 inside it.  Modelled as the kit's neighbours see it: a
    neighbour's npc filling a strip npc.2 wide outside every edge is merged
    with ours; every npc.2 space violation that this adds (over those of our
    npc alone) is an error.  Returns ['npc d um from the left edge at y ...']."""
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cellname)
    if c is None:
        raise AlderError(f"{gds}: no cell named {cellname}")
    bi = ly.find_layer(*L("prBoundary"))
    box = c.bbox_per_layer(bi) if bi is not None else db.Box()
    if box.empty():
        raise AlderError(f"{gds}: cell {cellname} has no prBoundary {L('prBoundary')}")
    ni = ly.find_layer(*L("npc"))
    npc = (db.Region(c.begin_shapes_rec(ni)) if ni is not None else db.Region()).merged()
    s = int(round(R("npc.2") / ly.dbu))
    ring = db.Region(box.enlarged(s, s)) - db.Region(box)

    def pairs(region):
        out = {}
        for ep in region.space_check(s).each():
            key = frozenset(tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)))) for e in (ep.first, ep.second))
            out[key] = ep
        return out
    own = pairs(npc)
    bad = []
    for key, ep in sorted(pairs((npc + ring).merged()).items(), key=lambda kv: str(kv[0])):
        if key in own:
            continue
        b = ep.bbox().to_dtype(ly.dbu)
        bx = box.to_dtype(ly.dbu)
        side, d = min((("left", b.left - bx.left), ("right", bx.right - b.right),
                       ("bottom", b.bottom - bx.bottom), ("top", bx.top - b.top)), key=lambda t: abs(t[1]))
        far = b.width() if side in ("left", "right") else b.height()
        bad.append(f"npc {far:.3f} um from the {side} edge at x {b.left:.3f}..{b.right:.3f} "
                   f"y {b.bottom:.3f}..{b.top:.3f} (touch it or stay >= {R('npc.2')} inside)")
    return bad


def magic_drc(gds, top, workdir):
    """Flattened Magic full DRC; returns (count, {why: boxes}).  The box is
    the cell's bounding box grown by 1 um: `drc listall why` lists only the
    errors inside the box, and one on the box's edge (a shape at the cell's
    outline, a lone wire) was not listed (Magic's `drc list count total` 1,
    the list empty: found in issue 26)."""
    script = f"""
gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
box grow c 1um
drc style drc(full)
drc check
drc catchup
set n 0
foreach {{why boxes}} [drc listall why] {{ puts "DRCWHY: $why ([llength $boxes])"; incr n [llength $boxes] }}
puts "MAGIC_DRC {top} $n"
"""
    log = f"magic_drc_{top}.log"
    out = magic(script, workdir, log)
    n = None
    whys = {}
    where = os.path.join(workdir, log)
    for line in out.splitlines():
        if line.startswith("MAGIC_DRC "):
            m = re.fullmatch(r"MAGIC_DRC (\S+) (\d+)", line.strip())
            if not m or m.group(1) != top or n is not None:
                raise AlderError(f"Magic DRC of {top}: unreadable count line {line!r}, see {where}")
            n = int(m.group(2))
        elif line.startswith("DRCWHY: "):
            m = re.fullmatch(r"DRCWHY: (.+) \((\d+)\)", line.strip())
            if not m:
                raise AlderError(f"Magic DRC of {top}: unreadable rule line {line!r}, see {where}")
            whys[m.group(1)] = whys.get(m.group(1), 0) + int(m.group(2))
    if n is None:
        raise AlderError(f"Magic DRC of {top} gave no result, see {where}")
    if n != sum(whys.values()):
        raise AlderError(f"Magic DRC of {top}: count {n} is not the sum {sum(whys.values())} of its rule lines, "
                         f"see {where}")
    return n, whys


def klayout_drc(gds, top, workdir):
    """The kit's deck with feol, beol and offgrid on; returns (count, {rule: n})."""
    k = kit()
    report = os.path.join(workdir, f"klayout_drc_{top}.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    out = run(["klayout", "-b", "-r", k.drc_deck, "-rd", f"input={gds}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
               "-rd", "thr=1"], workdir, f"klayout_drc_{top}.log")
    if out.count("START") == 0:
        raise AlderError(f"KLayout DRC of {top} ran no rule (feol/beol off?), see {workdir}")
    if not os.path.exists(report):
        raise AlderError(f"KLayout DRC of {top} wrote no report {report}, see {workdir}")
    r = rdb.ReportDatabase("")
    try:
        r.load(report)
    except Exception as e:      # klayout raises RuntimeError (or others) on a file it cannot read
        raise AlderError(f"KLayout DRC of {top}: report {report} does not read: {e}") from None
    cats = {c.name(): c.num_items() for c in r.each_category() if c.num_items()}
    return sum(cats.values()), cats


def check(gds, cellname, workdir):
    """Both DRCs on the tap and array harnesses, then the npc edge rule on
    the cell; returns [(kind, tool, count, details)]."""
    gds, workdir = os.path.abspath(gds), os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    res = []
    for kind in ("tap", "array"):
        hg = os.path.join(workdir, f"{cellname}__{kind}.gds")
        top = harness(gds, cellname, kind, hg)
        n, why = magic_drc(hg, top, workdir)
        res.append((kind, "magic", n, why))
        n, cats = klayout_drc(hg, top, workdir)
        res.append((kind, "klayout", n, cats))
    bad = npc_edge(gds, cellname)
    res.append(("cell", "npc-edge", len(bad), {b: 1 for b in bad}))
    return res
