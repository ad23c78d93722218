"""DRC: Magic drc(full), flattened, and the kit's KLayout deck with feol,
beol and offgrid on.  Checked on harness placements that reference the kit's
tap cell (resolved from the kit GDS in a check-only file, never committed):

  tap   : tap | cell | tap
  array : two rows sharing VPWR (row 1 mirrored), each tap | cell | cell | cell(flipped in X) | tap
"""
import os

import klayout.db as db
import klayout.rdb as rdb

from alder import AlderError
from alder.kit import kit
from alder.tools import magic, run
from alder.rules import R, L


def harness(gds, cellname, kind, out):
    """Write a check-only GDS with the cell placed beside the kit's tap cell."""
    k = kit()
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(cellname)
    if cell is None:
        raise AlderError(f"{gds}: no cell named {cellname}")
    bl = ly.layer(*L("prBoundary"))
    bb = db.Region(cell.begin_shapes_rec(bl)).bbox().to_dtype(ly.dbu)
    w, h = bb.width(), bb.height()
    top = ly.create_cell(f"{cellname}__{kind}")
    tap = ly.create_cell(k.tap_cell)
    tap.ghost_cell = True
    tw = R("site.width")

    def put(ci, x, row, flip_x=False):
        cw = w if ci == cell.cell_index() else tw
        if row == 0:
            t = db.DTrans(db.DTrans.M90, x + cw, 0) if flip_x else db.DTrans(db.DTrans.R0, x, 0)
        else:
            t = db.DTrans(db.DTrans.R180, x + cw, 2 * h) if flip_x else db.DTrans(db.DTrans.M0, x, 2 * h)
        top.insert(db.DCellInstArray(ci, t))

    rows = [0] if kind == "tap" else [0, 1]
    for row in rows:
        x = 0.0
        put(tap.cell_index(), x, row)
        x += tw
        seq = [False] if kind == "tap" else [False, False, True]
        for flip in seq:
            put(cell.cell_index(), x, row, flip)
            x += w
        put(tap.cell_index(), x, row)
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


def magic_drc(gds, top, workdir):
    """Flattened Magic full DRC; returns (count, {why: boxes})."""
    script = f"""
gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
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
    for line in out.splitlines():
        if line.startswith("MAGIC_DRC "):
            n = int(line.split()[2])
        elif line.startswith("DRCWHY: "):
            why, _, cnt = line[8:].rpartition(" (")
            whys[why] = int(cnt.rstrip(")"))
    if n is None:
        raise AlderError(f"Magic DRC of {top} gave no result, see {os.path.join(workdir, log)}")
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
        raise AlderError(f"KLayout DRC of {top} wrote no report, see {workdir}")
    r = rdb.ReportDatabase("")
    r.load(report)
    cats = {c.name(): c.num_items() for c in r.each_category() if c.num_items()}
    return sum(cats.values()), cats


def check(gds, cellname, workdir):
    """Run both DRCs on the tap and array harnesses; returns a list of results
    (name, tool, count, details)."""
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
    return res
