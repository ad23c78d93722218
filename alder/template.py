"""Standard-cell template over klayout.db, every number from the rule table.

A layout script builds a Cell, draws devices and wires with the helpers, and
calls write().  The template alone (boundary, rails, wells, implants, labels of
the supplies) is what a student stub draws.

Coordinates are micrometres; the cell origin is its lower-left corner.
Single-height cells (rows=1) sit on unithd: VGND at y=0, VPWR at y=2.72.
Double-height cells (rows=2, 5.44 tall) have VGND at y=0 and y=5.44 and a
shared VPWR at 2.72; the upper half is the lower half mirrored, so a script
draws it in lower-half coordinates inside `with c.upper():` (y -> 5.44 - y).
"""
import contextlib
import math

import klayout.db as db

from alder.rules import R, L

DBU = 0.001
GRID = 0.005          # manufacturing grid (the kit deck's offgrid rule)


def snap(v):
    """Round to the 5 nm manufacturing grid (offgrid rule) away from nothing."""
    return round(v / GRID) * GRID


def snap_up(v):
    """Round up to the manufacturing grid (a minimum stays a minimum)."""
    return math.ceil(round(v / GRID, 6)) * GRID


class Cell:
    def __init__(self, name, sites, rows=1):
        if rows not in (1, 2):
            raise ValueError(f"{name}: rows={rows!r}; the template draws single (1) or double (2) height")
        self.name, self.sites, self.rows = name, sites, rows
        self.w = round(sites * R("site.width"), 3)
        self.h = round(rows * R("site.height"), 3)
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.top = self.ly.create_cell(name)
        self.ndiff, self.pdiff = [], []       # boxes (lower-half coordinates), for the implant bands
        self.half = 0                         # 1 inside upper(): y is mirrored about the cell's top
        self.pdiff_upper = []                 # rows=2: the upper half's pdiff, lower-half coordinates
        if rows == 1:
            self._template()
        else:
            self._template2()

    # ---- drawing primitives -------------------------------------------------
    @contextlib.contextmanager
    def upper(self):
        """Draw the upper half of a double-height cell in lower-half
        coordinates: every box, label and diff is mirrored y -> h - y."""
        assert self.rows == 2, f"{self.name}: upper() needs a double-height cell"
        assert not self.half, f"{self.name}: upper() does not nest"
        self.half = 1
        try:
            yield self
        finally:
            self.half = 0

    def my(self, y):
        """y of the current half in cell coordinates."""
        return self.h - y if self.half else y

    def box(self, lname, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        gy1, gy2 = (self.h - y2, self.h - y1) if self.half else (y1, y2)
        self.top.shapes(self.ly.layer(*L(lname))).insert(
            db.DBox(snap(x1), snap(gy1), snap(x2), snap(gy2)))
        return (x1, y1, x2, y2)          # in the current half's coordinates

    def label(self, lname, text, x, y):
        self.top.shapes(self.ly.layer(*L(lname))).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(self.my(y))))))

    def pin(self, net, lname, x1, y1, x2, y2, lx=None, ly=None):
        """A port: the drawing shape, the pin shape and the text over it."""
        self.box(lname, x1, y1, x2, y2)
        self.box(lname + ".pin", x1, y1, x2, y2)
        self.label(lname + ".label", net, (x1 + x2) / 2 if lx is None else lx, (y1 + y2) / 2 if ly is None else ly)

    # ---- the template -----------------------------------------------------------
    def _template(self):
        w, h = self.w, self.h
        self.box("prBoundary", 0, 0, w, h)
        self.box("areaid.sc", 0, 0, w, h)
        rw, rl = R("rail.width") / 2, R("rail.li") / 2
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            self.pin(net, "met1", 0, y - rw, w, y + rw, ly=y)
            self.box("li1", 0, y - rl, w, y + rl)
            self.mcons_along(y, 0, w)
        ext = R("nwell.ext")
        self.nwell = self.box("nwell", -ext, R("nwell.bottom"), w + ext, h + ext)
        cx = w / 2
        self.pin("VPB", "nwell", 0, R("nwell.bottom"), w, h, lx=cx, ly=(R("nwell.bottom") + h) / 2)
        # VNB: pwell text over a pwell pin box near the bottom rail
        self.box("pwell.pin", 0, 0, w, R("nwell.bottom") - R("difftap.9"))
        self.label("pwell.label", "VNB", cx, 0.0)

    def _template2(self):
        """Double height: VGND at 0 and h, VPWR shared at h/2; one nwell about
        h/2 over both pMOS halves; VNB pwell pins in both halves."""
        w, h, m = self.w, self.h, self.h / 2
        self.box("prBoundary", 0, 0, w, h)
        self.box("areaid.sc", 0, 0, w, h)
        rw, rl = R("rail.width") / 2, R("rail.li") / 2
        for net, y in (("VGND", 0.0), ("VPWR", m), ("VGND", h)):
            self.pin(net, "met1", 0, y - rw, w, y + rw, ly=y)
            self.box("li1", 0, y - rl, w, y + rl)
            self.mcons_along(y, 0, w)
        ext, nb = R("nwell.ext"), R("nwell.bottom")
        self.nwell = self.box("nwell", -ext, nb, w + ext, h - nb)
        cx = w / 2
        self.pin("VPB", "nwell", 0, nb, w, h - nb, lx=cx, ly=m)
        for half in (0, 1):          # the upper half is the lower one mirrored
            self.half = half
            self.box("pwell.pin", 0, 0, w, nb - R("difftap.9"))
            self.label("pwell.label", "VNB", cx, 0.0)
        self.half = 0

    def mcons_along(self, y, x1, x2):
        """mcons centred on y at the site pitch (x = 0.23 + 0.46k) between x1 and x2."""
        s, c = R("site.width"), R("ct.1") / 2
        k = math.ceil((x1 + c - s / 2) / s - 1e-9)
        while s / 2 + k * s + c <= x2 + 1e-9:
            x = s / 2 + k * s
            self.box("mcon", x - c, y - c, x + c, y + c)
            k += 1

    # ---- devices and contacts ---------------------------------------------------
    def diff(self, kind, x1, y1, x2, y2):
        """Diffusion of an nMOS ('n') or pMOS ('p'); in a double-height cell
        each diff lies in one half (inside upper(): lower-half coordinates)."""
        self.box("diff", x1, y1, x2, y2)
        b = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if self.rows == 2:
            assert b[3] <= self.h / 2 + 1e-9, f"{self.name}: diff {b} crosses the middle rail (draw it in its half)"
        (self.ndiff if kind == "n" else self.pdiff_upper if self.half else self.pdiff).append(b)

    def gate(self, x, y1, y2):
        """A vertical poly line of gate length centred on x, from y1 to y2."""
        g = R("poly.1a") / 2
        return self.box("poly", x - g, y1, x + g, y2)

    def licon(self, x, y):
        c = R("licon.1") / 2
        return self.box("licon", x - c, y - c, x + c, y + c)

    def poly_contact(self, x, y, horizontal_li=True, wide=False):
        """licon on a poly pad centred at (x, y): poly encloses by licon.8 in x and
        licon.8a in y (wide: licon.8a in x, licon.8 in y); npc around; li1 pad
        enclosing by li.5 in x (horizontal_li) or in y.  Returns the li1 box."""
        c = R("licon.1") / 2
        ex, ey = (R("licon.8a"), R("licon.8")) if wide else (R("licon.8"), R("licon.8a"))
        self.licon(x, y)
        self.box("poly", x - c - ex, y - c - ey, x + c + ex, y + c + ey)
        e = R("npc.enc")
        self.box("npc", x - c - e, y - c - e, x + c + e, y + c + e)
        if horizontal_li:
            return self.box("li1", x - c - R("li.5"), y - c, x + c + R("li.5"), y + c)
        return self.box("li1", x - c, y - c - R("li.5"), x + c, y + c + R("li.5"))

    def diff_contact(self, x, y, li="v"):
        """licon on diffusion at (x, y) with its li1 enclosure ('v': li.5 in y,
        'h': li.5 in x).  Returns the li1 box."""
        c = R("licon.1") / 2
        self.licon(x, y)
        if li == "h":
            return self.box("li1", x - c - R("li.5"), y - c, x + c + R("li.5"), y + c)
        return self.box("li1", x - c, y - c - R("li.5"), x + c, y + c + R("li.5"))

    def mcon(self, x, y):
        c = R("ct.1") / 2
        self.box("mcon", x - c, y - c, x + c, y + c)

    # ---- finishing -----------------------------------------------------------------
    def _implants(self):
        """nsdm below, psdm above the library's fixed split (as the kit's cells
        and tap cells have it, so that they abut), hvtp over the pmos half."""
        w, h = self.w, self.h
        enc, ext = R("psd.5a"), R("implant.ext")
        ntop, pbot = R("nsdm.top"), R("psdm.bottom")
        for b in self.ndiff:
            assert b[3] + enc <= ntop + 1e-9, f"{self.name}: ndiff top {b[3]} not enclosed by nsdm"
        for b in self.pdiff:
            assert b[1] - enc >= pbot - 1e-9, f"{self.name}: pdiff bottom {b[1]} not enclosed by psdm"
        if self.rows == 2:
            return self._implants2()
        self.box("nsdm", 0, -ext, w, ntop)
        self.box("psdm", 0, pbot, w, h + ext)
        hv_bot = min(R("hvtp.bottom"), min([b[1] for b in self.pdiff], default=h) - R("hvtp.pfet"))
        self.box("hvtp", 0, hv_bot, w, h)

    def _implants2(self):
        """Double height: the single-height bands mirrored about h/2 (nsdm at
        the bottom and the top, psdm in the middle), hvtp over each half's
        pMOS, so that kit cells abut the lower half R0 and the upper MX."""
        w, h, m = self.w, self.h, self.h / 2
        ext, ntop, pbot = R("implant.ext"), R("nsdm.top"), R("psdm.bottom")
        for b in self.pdiff_upper:
            assert b[1] - R("psd.5a") >= pbot - 1e-9, f"{self.name}: upper pdiff {b} not enclosed by psdm"
        self.box("nsdm", 0, -ext, w, ntop)
        self.box("nsdm", 0, h - ntop, w, h + ext)
        self.box("psdm", 0, pbot, w, h - pbot)
        hv = db.Region()
        for sign, pd in ((0, self.pdiff), (1, self.pdiff_upper)):
            bot = min(R("hvtp.bottom"), min([b[1] for b in pd], default=m) - R("hvtp.pfet"))
            y1, y2 = (bot, m) if sign == 0 else (m, h - bot)
            hv.insert(db.DBox(0, snap(y1), w, snap(y2)).to_itype(DBU))
        self.top.shapes(self.ly.layer(*L("hvtp"))).insert(hv.merged())

    def _merge_npc(self):
        """npc: the bounding box of all poly-contact npc, cut back to licon.4
        from diff licons, with slivers below npc.1/npc.2 removed.  Every poly
        licon must stay enclosed by licon.6."""
        li = self.ly.layer(*L("npc"))
        reg = db.Region(self.top.shapes(li))
        self.top.shapes(li).clear()
        if reg.is_empty():
            return
        lic = db.Region(self.top.shapes(self.ly.layer(*L("licon"))))
        diff = db.Region(self.top.shapes(self.ly.layer(*L("diff"))))
        dl = lic.interacting(diff)
        keep = int(round(R("licon.4") / DBU))
        if self.rows == 2:       # one bounding box per half, never across the middle rail
            mid = int(round(self.h / 2 / DBU))
            halves = [db.Region([p for p in reg.each() if (p.bbox().center().y < mid) == (k == 0)]) for k in (0, 1)]
            npc = db.Region([r.bbox() for r in halves if not r.is_empty()]) - dl.sized(keep, keep, 2)
        else:
            npc = db.Region(reg.bbox()) - dl.sized(keep, keep, 2)
        half = int(round(R("npc.1") / 2 / DBU))
        npc = npc.sized(-half, -half, 2).sized(half, half, 2)
        half = int(round(R("npc.2") / 2 / DBU))
        npc = npc.sized(half, half, 2).sized(-half, -half, 2) - dl.sized(keep, keep, 2)
        npc = npc.merged()
        self.top.shapes(li).insert(npc)
        pl = lic.not_interacting(diff)
        enc = int(round(R("licon.6") / DBU))
        assert (pl.sized(enc, enc, 2) - npc).is_empty(), f"{self.name}: a poly licon lacks npc enclosure"
        assert dl.separation_check(npc, keep).is_empty(), f"{self.name}: a diff licon is within licon.4 of npc"
        self._check_npc_edges(npc)

    def _check_npc_edges(self, npc):
        """npc lies inside the cell and either reaches an edge or stays npc.2
        inside it: kit cells (clkdlybuf4s50_1, mux2_2, dfrtp_1) draw npc up to
        their edge, so anything between makes npc.2 against such a neighbour.
        The neighbour is modelled as a ring of npc, npc.2 wide, round the cell."""
        s = int(round(R("npc.2") / DBU))
        cb = db.Box(0, 0, int(round(self.w / DBU)), int(round(self.h / DBU)))
        assert (npc - db.Region(cb)).is_empty(), f"{self.name}: npc outside the cell boundary"
        ring = db.Region(cb.enlarged(s, s)) - db.Region(cb)
        bad = (npc + ring).merged().space_check(s)
        where = ", ".join(str(e.first.bbox().to_dtype(DBU)) for e in bad.each())
        assert bad.is_empty(), (f"{self.name}: npc between 0 and npc.2 = {R('npc.2')} um of the cell edge "
                                f"(keep it at the edge or npc.2 inside): {where}")

    def finish(self):
        self._implants()
        self._merge_npc()
        for lname in ("li1", "poly", "diff", "met1"):
            li = self.ly.layer(*L(lname))
            reg = db.Region(self.top.shapes(li)).merged()
            self.top.shapes(li).clear()
            self.top.shapes(li).insert(reg)

    def write(self, path):
        self.finish()
        self.ly.write(path)
        return path


def main(build):
    """Entry point of a layout script: `python3 SCRIPT -o OUT.gds`."""
    import argparse
    ap = argparse.ArgumentParser(description="draw the cell and write its GDS")
    ap.add_argument("-o", "--out", required=True, help="GDS file to write")
    a = ap.parse_args()
    cell = build()
    cell.write(a.out)
