"""Two transistor strips per half of a double-height cell: the numbers and
drawing helpers the double-height flop layouts share.

Each half holds an nMOS strip along its VGND edge and a pMOS strip along the
shared VPWR rail, drawn in lower-half coordinates (inside Cell.upper() for
the upper half).  Strips(c) derives every distance from the rule table:

  end   diff end to the first gate centre, with a contact between
  cp    contacted gate pitch;  wp  pitch across a diffusion width step
  step  a width step sits this far from a gate centre (poly.4 past its edge)
  ybot  n diff bottom (and ytop p diff top) next to the cell edge / rail
  yn    n signal contact row (its li1 clears the VGND rail's li1)
  ymn   lowest met1 track (ymp = H - ymn the highest; also the p contact row)
  hxn, hyn / hxw, hyw   half sizes of a narrow / wide poly pad

Helpers: sup (a supply contact with li1 to its rail), dcon (a signal
contact), mcon (an mcon with its met1 pad), m1 (a met1 wire through
Manhattan points), ndiff/pdiff (strips from (x1, x2, W) segments), gate,
left/right (a contact beside a gate) and cx (between two gates).
"""
from alder.rules import R


class Strips:
    def __init__(self, c):
        self.c = c
        self.H = c.h / 2 if c.rows == 2 else c.h
        self.lic, self.g = R("licon.1"), R("poly.1a")
        self.lh, self.gh = self.lic / 2, self.g / 2
        self.li5, self.lisp = R("li.5"), R("li.3")
        self.p2, self.p4, self.p8 = R("poly.2"), R("poly.4"), R("poly.8")
        self.l11, self.l14, self.l9 = R("licon.11"), R("licon.14"), R("licon.9")
        self.mh, self.m14, self.m15, self.m1sp = R("ct.1") / 2, R("m1.4"), R("m1.5"), R("m1.2")
        self.rail_li, self.rail_m1 = R("rail.li") / 2, R("rail.width") / 2
        self.edge = R("diff.edge")
        lh, gh = self.lh, self.gh
        self.end = R("licon.5a") + self.lic + self.l11 + gh          # diff end to the first gate centre, contacted
        self.cp = 2 * (gh + self.l11) + self.lic                      # contacted gate pitch
        self.hxn, self.hyn = lh + R("licon.8"), lh + R("licon.8a")   # poly pad half sizes (narrow pad)
        self.hxw, self.hyw = self.hyn, self.hxn                       # wide pad
        self.sh = (lh + self.lisp + lh) - (gh + self.l11 + lh)        # pad offset that clears a neighbour's contact li1
        self.wp = 2 * gh + self.p4 + R("poly.7")                      # pitch across a diffusion width step
        self.ybot = R("poly.edge") + self.p8                          # diff bottom (n) / top (p) next to the edge
        self.ytop = self.H - self.ybot
        self.pend = self.H - R("poly.edge")                           # poly end next to the middle rail
        self.yn = self.rail_li + self.lisp + self.li5 + lh            # n signal licon: its li1 clears the rail li1
        self.ymn = self.rail_m1 + self.m1sp + self.m14 + self.mh      # lowest mcon/met1 track
        self.ymp = self.H - self.ymn                                  # highest; also the p signal licon
        self.track = 2 * (self.mh + self.m14) + self.m1sp             # met1 track pitch
        self.step = gh + self.p4                                      # a width step sits this far from a gate centre

    # ---- positions ---------------------------------------------------------------
    def left(self, x):
        """A contact just left of the gate centred on x."""
        return x - self.gh - self.l11 - self.lh

    def right(self, x):
        return x + self.gh + self.l11 + self.lh

    @staticmethod
    def cx(a, b):
        """A contact between two gates."""
        return (a + b) / 2

    # ---- drawing -----------------------------------------------------------------
    def sup(self, x, kind, end_contact=False, top=None, li="h"):
        """VGND (n) / VPWR (p) contact at the diffusion's outer edge, li1 to the
        rail (its li1 enclosure along x, 'h', or y, 'v')."""
        c, lh = self.c, self.lh
        enc = R("licon.5c") if end_contact else R("licon.5a")
        if kind == "n":
            b = c.diff_contact(x, self.ybot + enc + lh, li=li)
            c.box("li1", x - lh, -self.rail_li, x + lh, b[3])
        else:
            b = c.diff_contact(x, (top or self.ytop) - enc - lh, li=li)
            c.box("li1", x - lh, b[1], x + lh, self.H + self.rail_li)

    def dcon(self, x, kind, li="v"):
        """Signal contact; its li1 reaches the met1 track (an mcon may sit on it)."""
        return self.c.diff_contact(x, self.yn if kind == "n" else self.ymp, li=li)

    def mcon(self, x, y, along="h"):
        """mcon with its met1 pad: m1.5 along x ('h') or y ('v')."""
        mh, m14, m15 = self.mh, self.m14, self.m15
        self.c.mcon(x, y)
        ex, ey = (mh + m15, mh + m14) if along == "h" else (mh + m14, mh + m15)
        self.c.box("met1", x - ex, y - ey, x + ex, y + ey)

    def m1(self, *pts):
        """met1 wire through Manhattan points (width mcon + 2 m1.4)."""
        w = self.mh + self.m14
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            assert x1 == x2 or y1 == y2
            self.c.box("met1", min(x1, x2) - w, min(y1, y2) - w, max(x1, x2) + w, max(y1, y2) + w)

    def ndiff(self, segs, bot=None):
        """n strip from segments (x1, x2, W), bottom at ybot."""
        b = self.ybot if bot is None else bot
        for x1, x2, w in segs:
            self.c.diff("n", x1, b, x2, b + w)

    def pdiff(self, segs, top=None):
        t = self.ytop if top is None else top
        for x1, x2, w in segs:
            self.c.diff("p", x1, t - w, x2, t)

    def gate(self, x, y1=None, y2=None):
        self.c.gate(x, R("poly.edge") if y1 is None else y1, self.pend if y2 is None else y2)
