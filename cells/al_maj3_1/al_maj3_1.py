"""al_maj3_1: Y = majority(A, B, C), single height (unithd), 8 sites.

Mirror majority stage (10 T) and an output inverter (2 T).  Both diffusion
strips carry the same gate order, left to right:

    region  r0   g1  r1   g2  r2   g3  r3   g4  r4   g5  r5    g6  r6
    gate         A        B        C        A        B         inv
    nmos    n2       VGND     n2       nY       n1       VGND      Y
    pmos    p2       VPWR     p2       nY       p1       VPWR      Y

Wiring (all li1): the two n2 (p2) regions by a strap above (below) their
diffusion; nY from r3 by straps over g4/g5 to a vertical on g6, which is
also the inverter's gate contact.  Inputs in the channel between the
strips: C on a pad of its own just above the n strap, B on track t2
(g2, and g5 through a pad level with g6's), A on track t3 (g1, g4).  Pins are li1: A, B, C, Y.

Every number comes from the rule table (alder.rules).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from alder.rules import R                     # noqa: E402
from alder.template import Cell, main, snap    # noqa: E402

NAME = "al_maj3_1"
SITES = 8
KIT_PEERS = ["sky130_fd_sc_hd__maj3_1"]   # kit cells this one is reported beside

# device widths (um): must equal the schematic's
WN1, WP1 = 0.36, 0.42          # majority stage
WN2, WP2 = 0.65, 1.00          # output inverter


def build():
    c = Cell(NAME, SITES)
    lic, g = R("licon.1"), R("poly.1a")
    lh, gh = lic / 2, g / 2
    li5 = R("li.5")
    sp_li = R("li.3")
    # ---- x: gate centres ------------------------------------------------------
    # pitch with a contacted region between: two poly pads side by side need
    # pad width (licon + 2*licon.8) + poly.2
    pad_w = lic + 2 * R("licon.8")
    p_pad = snap(pad_w + R("poly.2"))                               # 0.48
    # pitch beside the C pad: diff licon next to the gate, li space, C pad li
    p_c = snap(gh + R("licon.11") + lic + sp_li + lh)             # 0.55
    pitches = [p_pad, p_c, p_c, p_pad, p_pad]
    end_l = R("licon.5a") + lic + R("licon.11") + gh               # diff edge to g1 centre
    y_off = snap(lh + sp_li + lh)                                   # Y licon beside the g6 li
    end_r = y_off + lh + R("licon.5c")
    span = end_l + sum(pitches) + end_r
    xl = snap((c.w - span) / 2)
    assert xl >= R("diff.edge"), f"{NAME}: diff {span:.3f} um does not fit {SITES} sites"
    cx = [xl + end_l]
    for p in pitches:
        cx.append(cx[-1] + p)
    g1, g2, g3, g4, g5, g6 = [snap(x) for x in cx]
    xr = g6 + end_r

    # ---- y: diffusion -------------------------------------------------------------
    ybot = R("poly.edge") + R("poly.8")                            # 0.235
    ytop = c.h - R("poly.edge") - R("poly.8")                      # 2.485
    yn1, yn2 = ybot + WN1, ybot + WN2
    yp1, yp2 = ytop - WP1, ytop - WP2
    xj = g5 + gh + R("poly.4")                                      # diff steps width after g5
    c.diff("n", xl, ybot, xj, yn1)
    c.diff("n", xj, ybot, xr, yn2)
    c.diff("p", xl, yp1, xj, ytop)
    c.diff("p", xj, yp2, xr, ytop)
    for x in (g1, g2, g3, g4, g5, g6):
        c.gate(x, R("poly.edge"), c.h - R("poly.edge"))

    rail_li = R("rail.li") / 2
    # licon rows: supply contacts sit at the diffusion's outer edge (li grows in
    # x, then runs to the rail); others leave li.3 to the rail's li
    yn_sup = ybot + R("licon.5a") + lh
    yp_sup = ytop - R("licon.5a") - lh
    yn_sig = rail_li + sp_li + li5 + lh
    yp_sig = c.h - rail_li - sp_li - li5 - lh
    # straps: li.3 clear of the supply contacts' li
    sn = (yn_sup + lh + sp_li, yn_sup + lh + sp_li + R("li.1"))
    sp = (yp_sup - lh - sp_li - R("li.1"), yp_sup - lh - sp_li)

    def supply(x, n_side):
        if n_side:
            b = c.diff_contact(x, yn_sup, li="h")
            c.box("li1", x - lh, -rail_li, x + lh, b[3])
        else:
            b = c.diff_contact(x, yp_sup, li="h")
            c.box("li1", x - lh, b[1], x + lh, c.h + rail_li)

    r1 = (g1 + g2) / 2
    r5 = (g5 + g6) / 2
    for x in (r1, r5):
        supply(x, True)
        supply(x, False)

    def signal(x, n_side, strap_to=None):
        if n_side:
            b = c.diff_contact(x, yn_sig, li="v")
            c.box("li1", x - lh, b[1], x + lh, sn[1])
        else:
            b = c.diff_contact(x, yp_sig, li="v")
            c.box("li1", x - lh, sp[0], x + lh, b[3])

    x_r0 = g1 - gh - R("licon.11") - lh
    x_r2 = g2 + gh + R("licon.11") + lh
    x_r3 = g4 - gh - R("licon.11") - lh
    for n_side in (True, False):
        for x in (x_r0, x_r2, x_r3):
            signal(x, n_side)
    # n2 / p2 straps, nY straps to g6
    for s in (sn, sp):
        c.box("li1", x_r0 - lh, s[0], x_r2 + lh, s[1])
        c.box("li1", x_r3 - lh, s[0], g6 + lh, s[1])
    # nY vertical on g6, with the inverter's gate contact
    y6 = snap(yn2 + R("licon.14") + lh)
    c.poly_contact(g6, y6, horizontal_li=False)
    c.box("li1", g6 - lh, sn[0], g6 + lh, sp[1])

    # ---- output Y: li1 column right of g6, licons on both diffusions ----------
    xy = g6 + y_off
    ys = []
    y = yn_sig
    while y + lh + R("licon.5a") <= yn2 + 1e-9:
        ys.append(y)
        y = snap(y + lic + R("licon.2"))
    y = yp_sig
    while y - lh - R("licon.5a") >= yp2 - 1e-9:
        ys.append(y)
        y = snap(y - lic - R("licon.2"))
    for y in ys:
        c.licon(xy, y)
    c.pin("Y", "li1", xy - lh, yn_sig - lh - li5, xy + lh, yp_sig + lh + li5)

    # ---- inputs -------------------------------------------------------------------------
    yc = snap(yn1 + R("licon.14") + lh)                       # C pad, just above the n strap
    cb = c.poly_contact(g3, yc, horizontal_li=False)
    c.pin("C", "li1", *cb)
    t2 = snap(cb[3] + sp_li + lh)                             # B track
    t3 = snap(t2 + lic + sp_li)                               # A track
    assert t3 + lh + sp_li <= sp[0] + 1e-9, f"{NAME}: input tracks collide with the p strap"
    c.poly_contact(g2, t2)
    # g5's contact sits level with g6's, low enough to keep licon.9 from the
    # inverter's wide pdiff; its li1 pad overlaps the B track above it
    b5 = c.poly_contact(g5, y6)
    assert b5[3] >= t2 - lh, f"{NAME}: g5 pad does not reach the B track"
    for x in (g1, g4):
        c.poly_contact(x, t3)
    ext = lh + li5
    c.pin("B", "li1", g2 - ext, t2 - lh, g5 + ext, t2 + lh)
    c.pin("A", "li1", g1 - ext, t3 - lh, g4 + ext, t3 + lh)
    return c


if __name__ == "__main__":
    main(build)
