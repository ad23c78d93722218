"""al_dfbbp2h_1: positive-edge D flip-flop with asynchronous active-low SET_B
and RESET_B, outputs Q and Q_N; double height (5.44 um, SITE alder2h), 13 sites.

al_dfrbp2h_1's floorplan (alder.strips) with SET_B's three NAND inputs added:

  lower  CLK  ckb  |  RB   mb   X5    X6    D    SB   m        (gate columns)
    n    N1   N2   |  N8   N7   N6ck  N4ckb N3   N16  N5
    p    P1   P2   |  P8   P7   P6ckb P4ck  P3   P16  P5
  upper  Q    RB   s  mb  X5    X6    C3   C4   C5   C6
    n    N15  N11  N10 |  N9ck  N12ckb N13  N17  N18  N14
    p    P15  P11  P10 |  P9ckb P12ck  P13  P14  P18  P17

The slave feedback's p12 meets three pFETs (P12, P13, P17), so a strip
through it ends there; the upper p strip runs on through the output NAND by
pairing columns C4 (N17 SB / P14 sn) and C6 (N14 sn / P17 SB) across nets:
SB is C4's nMOS, column C5 and C6's pMOS, joined by poly bridges in the
channel (C4-C5 above N18, C5-C6 below the pFETs); sn is column C3 and C4's
pMOS (a bridge under P14) and C6's nMOS (its own pad).  C5 is also SB's way
down to the lower half's N16/P16 (column L8, one straight poly); RB jogs in
the middle (L3 -> U2), mb goes up from L4 to its pad, ckb (X5) and ck (X6)
cross as in al_dfrbp2h_1.

li1 carries the local wiring and the pins; met1 (never across a rail):
lower ckb, ck, mb, p6; upper Q (to the Q_N inverter), sn, ckb, s, p12.
Every internal node of the schematic that has li1 carries its name (li1
text, no pin shape); n7 has none (its contact would touch the mb pad's li1).

Width: 12 sites (5.52 um) do not fit.  The clock columns X5/X6 are one poly
in both halves; with every pitch at its rule minimum, the lower half left of
X5 (clock inverters, break, RB, mb) needs 2.735 um and the upper half from X5
on (TG, feedback, output NAND) 2.735 um: 5.47 um before any pad offset, and
the clock/feedback corner's pads alone take 0.35 um more (as in
al_dfrbp2h_1).
Every number comes from the rule table (alder.rules).
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from alder.rules import R                     # noqa: E402
from alder.strips import Strips               # noqa: E402
from alder.template import Cell, main, snap, snap_up    # noqa: E402

NAME = "al_dfbbp2h_1"
SITES = 13
KIT_PEERS = ["sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__dfrbp_1"]

# device widths (um): must equal the schematic's
W_CLK_N, W_CLK_P = 0.42, 0.64          # N1 P1, N2 P2 (clock inverters)
W_FB_N, W_P = 0.36, 0.42               # N6 N7 N8, N12 N13 N17 (special nfet); every 0.42 pfet
W_N = 0.42                             # N3 N4 N9 N15
W_NAND_N = 0.64                        # N5 N16 (master NAND), N10 N11 (slave NAND)
W_P5 = 0.84                            # master NAND pfet on m
W_OUT_N, W_P14 = 0.65, 0.94            # N14 N18, P14 (output NAND)
W_P15 = 0.64                           # Q_N inverter pfet
W_P10 = 0.78                           # slave NAND pfet on s (sn's rise: CLK->Q fall)


def build():
    c = Cell(NAME, SITES, rows=2)
    k = Strips(c)
    H, g, lh, gh = k.H, k.g, k.lh, k.gh
    lisp, p2, p4, p8, l14, l9 = k.lisp, k.p2, k.p4, k.p8, k.l14, k.l9
    mh, end, cp, wp, step, sh = k.mh, k.end, k.cp, k.wp, k.step, k.sh
    hxn, hyn, hxw, hyw = k.hxn, k.hyn, k.hxw, k.hyw
    ybot, ytop, yn, ymn, ymp, edge = k.ybot, k.ytop, k.yn, k.ymn, k.ymp, k.edge
    sup, dcon, mcon, m1, ndiff, pdiff, gate = k.sup, k.dcon, k.mcon, k.m1, k.ndiff, k.pdiff, k.gate
    left, right = k.left, k.right

    def cx(a, b):
        """A contact between two gates, on the manufacturing grid (its licon keeps its size)."""
        return snap(k.cx(a, b))

    ext7 = gh + R("poly.7")                       # a wider diffusion starts this far before a gate centre

    def label(name, x, y):
        c.label("li1.label", name, x, y)

    # ---- x: gate columns (see the docstring) ------------------------------------
    L1 = edge + end
    L2 = L1 + gh + p2 + hxn + sh                  # CLK pad shifted right, L2 pad left
    L3 = L2 + 2 * end + R("difftap.3")            # diffusion break
    L4 = L3 + cp
    X5 = L4 + hxn + p2 + hxw + sh                 # L4 pad beside the X5 pads (shifted left)
    X6 = X5 + wp
    xm = X5 + gh + k.l11 + lh                     # m (lower) / s (upper) contact, next to X5
    sh6 = (xm + lh + lisp + lh) - X6              # X6 pads clear that contact's li1
    x5p, x6p = X5 - sh, X6 + sh6
    L7 = x6p + hxw + p2 + hxn                     # D pad beside the lower X6 pad
    c3s = l9 + lh - step                          # C3's pad sits this far left of C3: l9 from P14
    C3 = X6 + gh + p2 + hxn + c3s                 # ... and p2 right of X6's poly
    C4, C5 = C3 + wp, C3 + 2 * wp                 # P14 is wider than P13 and P18
    C6 = C5 + max(cp, gh + p2 + hxn)              # C6's pad p2 from C5
    L8, L9 = C5, C5 + wp                          # SB straight down to N16/P16; P5 wider
    assert L9 + end <= c.w - edge + 1e-9 and C6 + end <= c.w - edge + 1e-9, f"{NAME}: too wide"
    assert L8 - ext7 >= L7 + step - 1e-9
    PASS = L4                                     # mb goes up straight
    dsp = (gh + k.l11 + lh) + lh + lisp + lh - wp  # s pad right of U3: clears sn's li1 at right(U2)
    U3 = PASS - gh - p2 - hxn - dsp               # ... and the pass poly
    U2 = U3 - wp                                  # P10 wider than P11
    assert U3 + end + p4 <= PASS - gh + 1e-9
    U1 = U2 - gh - p2 - hxn - sh
    assert U1 - end >= edge - 1e-9

    # ---- y: channel rows ---------------------------------------------------------------
    yb = ybot + W_FB_N + l14 + lh                 # pad row just above a 0.36 nfet
    jb = yb + hyw + p2                            # clock jog between two rows of wide pads
    jt = jb + g
    yt = jt + p2 + hyw                            # pad row just below the pfets
    assert yt + lh + l9 <= ytop - W_P + 1e-9
    y_mt = yn + lh + k.li5 + lisp + lh            # m track (lower) just above the n contacts' li1
    y_d = y_mt + lh + lisp + lh                   # D, SB and m pads above it
    assert y_d - lh >= ybot + W_NAND_N + l14 and y_d + lh + l9 <= ytop - W_P5 + 1e-9

    # =============================== lower half ================================
    ndiff([(L1 - end, L2 + end, W_CLK_N)])
    pdiff([(L1 - end, L2 + end, W_CLK_P)])
    # VGND | N8 RB | n7 | N7 mb | n6 | N6 ck | m | N4 ckb | n3 | N3 D | VGND | N16 SB | n5 | N5 m | mb
    ndiff([(L3 - end, X5 + step, W_FB_N), (X5 + step, L8 - ext7, W_N), (L8 - ext7, L9 + end, W_NAND_N)])
    # p6 | P8 RB | VPWR | P7 mb | p6 | P6 ckb | m | P4 ck | p3 | P3 D | VPWR | P16 SB | mb | P5 m | VPWR
    pdiff([(L3 - end, L8 + step, W_P), (L8 + step, L9 + end, W_P5)])
    for x in (L1, L2, L7, L9):
        gate(x)
    ckbL, ckR = left(L1), right(L2)
    for x in (ckbL, ckR):                         # inverter outputs: li1 n to p
        b1, b2 = dcon(x, "n"), dcon(x, "p")
        c.box("li1", x - lh, b1[1], x + lh, b2[3])
    label("ckb", ckbL, ymp)
    label("ck", ckR, ymp)
    sup(cx(L1, L2), "n")
    sup(cx(L1, L2), "p")
    sup(left(L3), "n", end_contact=True)
    sup(cx(L3, L4), "p")
    sup(cx(L7, L8), "n")
    sup(cx(L7, L8), "p")
    sup(right(L9), "p", end_contact=True)
    dcon(left(L3), "p")                           # p6, joined by met1 below
    dcon(right(L4), "p")
    label("p6", left(L3), ymp)
    bm1, bm2 = dcon(xm, "n"), dcon(xm, "p")       # m: li1 n to p between the clock columns
    c.box("li1", xm - lh, bm1[1], xm + lh, bm2[3])
    label("m", xm, y_d)
    xn6 = X5 - gh - k.l11 - lh                    # n6 beside X5, its li1 clear of the mb pad's
    dcon(xn6, "n", li="h")
    label("n6", xn6, yn)
    xn3 = cx(X6, L7)
    dcon(xn3, "n")
    dcon(xn3, "p")
    label("n3", xn3, yn)
    label("p3", xn3, ymp)
    xmbp, xmbn = cx(L8, L9), right(L9)            # mb: p between SB and m, n at the end
    dcon(xmbp, "p")
    dcon(xmbn, "n")
    dcon(xmbp, "n")
    label("n5", xmbp, yn)
    # clock columns: X5b (ck, pad below the jog), jog X5 -> X6 (ckb), X6t (ck, pad above)
    gate(X5, R("poly.edge"), yb)
    gate(X6, R("poly.edge"), jt)
    c.box("poly", X5 - gh, jb, X6 + gh, jt)
    c.poly_contact(x5p, yb, horizontal_li=False, wide=True)    # ck
    c.poly_contact(x5p, yt, horizontal_li=False, wide=True)    # ckb (on the jog's column)
    c.poly_contact(x6p, yt, horizontal_li=False, wide=True)    # ck
    # pads: CLK, ckb (L2), RB, mb (L4)
    y_clk = ybot + W_CLK_N + l14 + lh
    kclk = c.poly_contact(L1 + sh, y_clk, horizontal_li=False)
    y_l2 = y_clk + 2 * hyn + p2
    kl2 = c.poly_contact(L2 - sh, y_l2, horizontal_li=False)
    y_ckb = ymp - k.track                         # ckb met1 as high as the p6 met1 allows
    c.box("li1", kl2[0], kl2[1], kl2[2], y_ckb + mh)            # up to the ckb met1
    kl4 = c.poly_contact(L4, yb, horizontal_li=False)
    c.box("li1", kl4[0], ymn - mh, kl4[2], kl4[3])              # down to the mb met1
    label("mb", L4, yb)
    y_rb = yb + 2 * hyn + p2                                     # RB pad above the mb pad
    krb = c.poly_contact(L3, y_rb, horizontal_li=False)
    y_acc = (yb + yt) / 2                                        # router's mcon on RB between ck and ckb met1
    c.pin("RESET_B", "li1", krb[0], y_acc - mh, krb[2], krb[3])
    c.pin("CLK", "li1", *kclk)
    # D, SB (shifted left, p2 from the m pad) and m pads; the m track under D and SB
    kd = c.poly_contact(L7, y_d, horizontal_li=True)
    c.pin("D", "li1", *kd)
    xsb = min(L8, L9 - 2 * hxn - p2)
    ksb = c.poly_contact(xsb, y_d, horizontal_li=True)
    c.pin("SET_B", "li1", *ksb)
    km = c.poly_contact(L9, y_d, horizontal_li=False)
    c.box("li1", xm - lh, y_mt - lh, L9 + lh, y_mt + lh)       # m to the L9 gate
    c.box("li1", km[0], y_mt - lh, km[2], km[3])
    # met1: ckb, ck, mb, p6
    for x, y in ((ckbL, y_ckb), (L2 - sh, y_ckb), (x5p, yt)):
        mcon(x, y)
    m1((ckbL, y_ckb), (x5p, y_ckb), (x5p, yt))
    for x, y in ((ckR, yb), (x5p, yb), (x6p, yt)):
        mcon(x, y)
    m1((ckR, yb), (x6p, yb), (x6p, yt))
    for x, y in ((L4, ymn), (xmbn, ymn), (xmbp, ymp)):
        mcon(x, y)
    m1((L4, ymn), (xmbn, ymn), (xmbn, ymp), (xmbp, ymp))
    mcon(left(L3), ymp)
    mcon(right(L4), ymp)
    m1((left(L3), ymp), (right(L4), ymp))

    # =============================== upper half ================================
    ptop2 = 2 * H - (ytop + p4 + g + p2) - p8     # left strip's pfets end lower: room for the RB jog
    yB1 = ybot + W_OUT_N + p4                     # SB bridge C4 -> C5 above N18
    yB2 = yB1 + g
    yS1 = yB2 + p2                                # sn bridge C3 -> C4 under P14
    yS2 = yS1 + g
    assert yS2 + p4 <= ytop - W_P14 + 1e-9, f"{NAME}: no room for the C4 bridges"
    yH2 = ytop - W_P - p4                         # SB bridge C5 -> C6 under P18, P17
    yH1 = yH2 - g
    with c.upper():
        # Q_N inverter | NAND(s, RB): Q_N | N15 Q | VGND | N11 RB | n10 | N10 s | sn
        ndiff([(U1 - end, U1 + step, W_N), (U1 + step, U3 + end, W_NAND_N)])
        pdiff([(U1 - end, U2 - step, W_P15), (U2 - step, U3 - ext7, W_P), (U3 - ext7, U3 + end, W_P10)], top=ptop2)
        assert U3 - ext7 >= U2 + step - 1e-9
        # mb | N9 ck | s | N12 ckb | n12 | N13 sn | n13 | N17 SB | VGND | N18 SB | n14 | N14 sn | Q
        ndiff([(X5 - end, X6 - step, W_N), (X6 - step, C5 - ext7, W_FB_N), (C5 - ext7, C6 + end, W_OUT_N)])
        # mb | P9 ckb | s | P12 ck | p12 | P13 sn | VPWR | P14 sn | Q | P18 SB | VPWR | P17 SB | p12
        pdiff([(X5 - end, C3 + step, W_P), (C3 + step, C5 - step, W_P14), (C5 - step, C6 + end, W_P)])
        assert C4 - ext7 <= C3 + step + 1e-9 and C4 + ext7 <= C5 - step + 1e-9
        for x in (U1, U3):
            gate(x, R("poly.edge"), ptop2 + p8)
        gate(C3)
        xq_n = left(U1)
        b1, b2 = dcon(xq_n, "n"), dcon(xq_n, "p")
        c.pin("Q_N", "li1", xq_n - lh, b1[1], xq_n + lh, b2[3])
        sup(cx(U1, U2), "n")
        sup(cx(U1, U2), "p", top=ptop2)
        sup(right(U3), "p", end_contact=True, top=ptop2, li="v")     # li1 clear of mb's
        # sn: p contact, n contact (met1 to the sn gates), li1 loop below the s pad
        psn, nsn = right(U2), right(U3)
        dcon(psn, "p")
        dcon(nsn, "n")
        dcon(psn, "n")
        label("n10", psn, yn)
        y_s = ptop2 - W_P10 - l9 - lh                            # s pad as high as P10 allows
        ks = c.poly_contact(U3 + dsp, y_s, horizontal_li=False)
        ysn = ks[1] - lisp - lh                                  # sn li1 track under the s pad
        y_sn = ymn + k.track                                     # sn's met1 track; its mcon on nsn
        assert ysn - lh >= yn + lh + k.li5 + lisp - 1e-9 and ysn + lh >= y_sn + mh - 1e-9, \
            f"{NAME}: no room for sn under the s pad"
        c.box("li1", psn - lh, ysn - lh, nsn + lh, ysn + lh)
        c.box("li1", psn - lh, ysn - lh, psn + lh, ymp)
        c.box("li1", nsn - lh, yn, nsn + lh, ysn + lh)
        label("sn", psn, ysn)
        # mb: contacts left of the TG, the pass column's pad, li1 loop round the X5 pad
        xmb = left(X5)
        dcon(xmb, "n")
        dcon(xmb, "p")
        dx = (X5 - end) - (PASS + sh + lh)                       # pad licon to the TG's ndiff corner
        y_pp = snap_up(ybot + W_N + math.sqrt(max(l14 ** 2 - dx ** 2, 0)) + lh)
        assert y_pp + hyn + p2 <= yt - hyw + 1e-9
        kp = c.poly_contact(PASS + sh, y_pp, horizontal_li=False)
        c.box("li1", kp[0], kp[1], xmb + lh, kp[3])             # solid bars: no li1 notches
        c.box("li1", xmb - lh, yn, xmb + lh, kp[3])
        c.box("li1", kp[0], y_pp, kp[2], ymp + lh)
        c.box("li1", kp[0], ymp - lh - k.li5, xmb + lh, ymp + lh + k.li5)
        # s between the clock columns: li1 n to p
        bs1, bs2 = dcon(xm, "n"), dcon(xm, "p")
        c.box("li1", xm - lh, bs1[1], xm + lh, bs2[3])
        label("s", xm, (yb + yt) / 2)
        # clock columns: X6t (ck) jogs to X5b; ckb pads X5t (above) and X6b (below), met1 between
        gate(X5, R("poly.edge"), jt)
        gate(X6, R("poly.edge"), yb)
        c.box("poly", X5 - gh, jb, X6 + gh, jt)
        c.poly_contact(x5p, yt, horizontal_li=False, wide=True)
        c.poly_contact(x6p, yb, horizontal_li=False, wide=True)
        y_ck = kp[3] + lisp + lh                                 # ckb met1 above the mb pad's li1
        c.box("li1", x5p - lh, y_ck - lh, x5p + lh, yt)
        c.box("li1", x6p - lh, yb, x6p + lh, y_ck + lh)
        # p12 (X6/C3 and the end), n12, n13, n14
        xp12, xend = cx(X6, C3), right(C6)
        dcon(xp12, "p")
        dcon(xp12, "n", li="h")
        label("p12", xp12, ymp)
        label("n12", xp12, yn)
        for name, x in (("n13", cx(C3, C4)), ("n14", cx(C5, C6))):
            dcon(x, "n")
            label(name, x, yn)
        sup(cx(C3, C4), "p")
        sup(cx(C4, C5), "n")
        sup(cx(C5, C6), "p")
        dcon(xend, "p")
        # C4: nMOS (SB) bridged to C5 above N18, pMOS (sn) bridged to C3 under P14
        gate(C4, R("poly.edge"), yB2)
        c.box("poly", C4 - gh, yB1, C5 + gh, yB2)
        gate(C4, yS1)
        c.box("poly", C3 - gh, yS1, C4 + gh, yS2)
        # C6: pMOS (SB) bridged to C5 under the pfets, nMOS (sn) on its own pad
        gate(C6, yH1)
        c.box("poly", C5 - gh, yH1, C6 + gh, yH2)
        y6 = yH1 - p2 - hyn
        assert y6 - lh >= ybot + W_OUT_N + l14 - 1e-9
        c.poly_contact(C6, y6, horizontal_li=True)
        gate(C6, R("poly.edge"), y6)
        # C3's sn pad left of C3, above the X6 pad's li1
        xc3 = C3 - c3s
        y3 = y_ck + lh + lisp + lh
        assert y3 + lh + l9 <= ytop - W_P + 1e-9
        c.poly_contact(xc3, y3, horizontal_li=True)
        xc3m = xc3 + (lh + k.li5) - lh                           # sn mcon at the pad li1's right end
        # Q: p contact (C4/C5) and n contact (end), li1 under the C6 pad
        xqp = cx(C4, C5)
        dcon(xqp, "p")
        dcon(xend, "n")
        y_q = y6 - lh - lisp - lh
        assert y_q - lh >= yn + lh + k.li5 + lisp - 1e-9
        c.box("li1", xqp - lh, y_q - lh, xend + lh, y_q + lh)
        c.box("li1", xend - lh, yn, xend + lh, y_q + lh)
        c.pin("Q", "li1", xqp - lh, y_q - lh, xqp + lh, ymp)
        # Q gate of the Q_N inverter (its pad sits over N11's wider diffusion)
        y_qn = ybot + W_NAND_N + l14 + lh
        c.poly_contact(U1 + sh, y_qn, horizontal_li=False)
        # met1: Q at the bottom; sn on the next track; ckb above the mb pad; s and p12 at the top
        mcon(xend, ymn)
        mcon(U1 + sh, y_qn)
        m1((xend, ymn), (U1 + sh, ymn), (U1 + sh, y_qn))
        mcon(nsn, y_sn)
        mcon(xc3m, y3, along="v")
        mcon(C6, y6, along="v")
        m1((nsn, y_sn), (C6, y_sn), (C6, y6))
        m1((xc3m, y_sn), (xc3m, y3))
        mcon(x5p, y_ck)
        mcon(x6p, y_ck)
        m1((x5p, y_ck), (x6p, y_ck))
        mcon(xm, ymp)
        mcon(U3 + dsp, y_s)
        m1((xm, ymp), (U3 + dsp, ymp), (U3 + dsp, y_s))
        mcon(xp12, ymp)
        mcon(xend, ymp)
        m1((xp12, ymp), (xend, ymp))

    # ====================== poly across the middle rail (cell coordinates) ==================
    j1 = ytop + p4                                  # RB jog in the middle, clear of both pMOS rows
    j2 = j1 + g
    assert 2 * H - (ptop2 + p8) - j2 >= p2 - 1e-9   # below the upper left strip's poly ends
    c.gate(L3, R("poly.edge"), j2)
    c.box("poly", U2 - gh, j1, L3 + gh, j2)
    c.gate(U2, j1, 2 * H - R("poly.edge"))
    c.gate(PASS, R("poly.edge"), 2 * H - (y_pp - hyn))              # mb: N7/P7, up to its pad
    c.gate(X5, jb, 2 * H - (yt - hyw))                              # ckb: P6 -> P9
    c.gate(X6, yt - hyw, 2 * H - jb)                                # ck: P4 -> P12
    c.gate(C5, R("poly.edge"), 2 * H - R("poly.edge"))              # SB: N16/P16 -> N18/P18
    return c


if __name__ == "__main__":
    main(build)
