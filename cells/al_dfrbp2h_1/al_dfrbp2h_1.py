"""al_dfrbp2h_1: positive-edge D flip-flop with asynchronous active-low
RESET_B, outputs Q and Q_N; double height (5.44 um, SITE alder2h), 11 sites.

Two transistor strips, each drawn in its half's coordinates (nMOS at the
bottom, pMOS next to the shared VPWR rail; the upper half via c.upper()):

  lower  CLK  ckb  |  RB   mb   X5    X6    D    m        (gate columns)
    n    N1   N2   |  N8   N7   N6ck  N4ckb N3   N5
    p    P1   P2   |  P8   P7   P6ckb P4ck  P3   P5
  upper  Q    RB   s  mb  X5    X6    sn   sn
    n    N15  N11  N10 |  N9ck  N12ckb N13 N14
    p    P15  P11  P10 |  P9ckb P12ck  P13 P14

Nets that go from one half to the other are poly: RB (lower N8/P8 ->
upper P11/N11, with one jog in the middle), mb (N7/P7's gate, contacted in
the upper channel next to the transmission gate), ckb (column X5: P6 ->
P9) and ck (column X6: P4 -> P12).  In each half the clock columns swap
between pMOS and nMOS with one poly jog in the channel (lower: ckb X5->X6,
upper: ck X6->X5) and a contact pair for the other phase.

li1 carries the local wiring and the pins; met1 (never across a rail)
carries ckb, ck, mb and p6 in the lower half, Q, s, ckb and sn in the upper.
Every number comes from the rule table (alder.rules).
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from alder.rules import R                     # noqa: E402
from alder.strips import Strips                 # noqa: E402
from alder.template import Cell, main, snap_up    # noqa: E402

NAME = "al_dfrbp2h_1"
SITES = 11
KIT_PEERS = ["sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dfrtp_1"]

# device widths (um): must equal the schematic's
W_CLK_N, W_CLK_P = 0.42, 0.64          # N1 P1, N2 P2 (clock inverters)
W_FB_N, W_P = 0.36, 0.42               # N6 N7 N8, N12 N13 (special nfet); every 0.42 pfet
W_N = 0.42                             # N3 N4 N9 N15
W_N5, W_P5 = 0.64, 0.84                # master forward inverter
W_NAND_N = 0.64                        # N10 N11
W_N14, W_P14 = 0.65, 1.00              # Q inverter
W_P15 = 0.64                           # Q_N inverter pfet


def build():
    c = Cell(NAME, SITES, rows=2)
    k = Strips(c)                                # the shared numbers and helpers (alder.strips)
    H = k.H                                      # the middle rail; each half is H tall
    lic, g, lh, gh = k.lic, k.g, k.lh, k.gh
    li5, lisp = k.li5, k.lisp
    p2, p4, p8 = k.p2, k.p4, k.p8
    l11, l14, l9 = k.l11, k.l14, k.l9
    mh, m14, m15, m1sp = k.mh, k.m14, k.m15, k.m1sp
    rail_li, edge, end, cp = k.rail_li, k.edge, k.end, k.cp
    hxn, hyn, hxw, hyw = k.hxn, k.hyn, k.hxw, k.hyw
    sh, wp, ybot, ytop, pend = k.sh, k.wp, k.ybot, k.ytop, k.pend

    # ---- x: gate columns (see the docstring) ------------------------------------
    L1 = edge + end
    L2 = L1 + gh + p2 + hxn + sh                  # CLK pad shifted right, L2 pad left
    L3 = L2 + 2 * end + R("difftap.3")            # diffusion break
    L4 = L3 + cp
    X5 = L4 + hxn + p2 + hxw + sh                 # L4 pad beside the X5 pads (shifted left)
    X6 = X5 + wp                                  # N6/N4 (and N9/N12) differ in width
    xm = X5 + gh + l11 + lh                       # m (lower) / s (upper) contact, next to X5
    sh6 = (xm + lh + lisp + lh) - X6              # X6 pads clear that contact's li1
    L7 = X6 + sh6 + hxw + p2 + hxn                # X6 pad beside the D pad
    L8 = L7 + max(wp, 2 * hxn + p2)               # N3/N5, P3/P5 differ in width; D and L8 pads side by side
    assert L8 + end <= c.w - edge + 1e-9, f"{NAME}: lower strip {L8 + end:.3f} too wide"
    U7, U8 = L7, L8
    assert U7 - gh >= X6 + sh6 + hxw + p2 - 1e-9
    PASS = L4                                     # mb goes up straight
    U3 = PASS - gh - p2 - hxn - sh                # s pad (shifted right) clears the pass poly
    assert U3 + end + p4 <= PASS - gh + 1e-9
    U2 = U3 - cp
    U1 = U2 - gh - p2 - hxn - sh
    assert U1 - end >= edge - 1e-9
    cx, left, right = k.cx, k.left, k.right

    # ---- y: contact rows and channel tracks -------------------------------------------
    yn, ymn, ymp = k.yn, k.ymn, k.ymp
    assert ymp + lh + li5 <= H - rail_li - lisp + 1e-9
    yb = ybot + W_FB_N + l14 + lh                 # pad row just above a 0.36 nfet
    jb = yb + hyw + p2                            # clock jog between two rows of wide pads
    jt = jb + g
    yt = jt + p2 + hyw                            # pad row just below the pfets
    assert yt + lh + l9 <= ytop - W_P + 1e-9, f"{NAME}: clock crossover does not fit the channel"

    sup, dcon, mcon, m1, ndiff, pdiff, gate = k.sup, k.dcon, k.mcon, k.m1, k.ndiff, k.pdiff, k.gate

    step = k.step                                 # a width step sits this far from a gate centre

    # =============================== lower half ================================
    # clock inverters: ckb | N1 CLK | VGND | N2 ckb | ck
    ndiff([(L1 - end, L2 + end, W_CLK_N)])
    pdiff([(L1 - end, L2 + end, W_CLK_P)])
    # master: VGND | N8 RB | n7 | N7 mb | n6 | N6 ck | m | N4 ckb | n3 | N3 D | VGND | N5 m | mb
    ndiff([(L3 - end, X5 + step, W_FB_N), (X5 + step, L7 + step, W_N), (L7 + step, L8 + end, W_N5)])
    assert X6 - gh - (X5 + step) >= R("poly.7") - 1e-9 and L8 - gh - (L7 + step) >= R("poly.7") - 1e-9
    pdiff([(L3 - end, L7 + step, W_P), (L7 + step, L8 + end, W_P5)])
    for x in (L1, L2, L7, L8):
        gate(x)
    ckbL, ckR = left(L1), right(L2)
    for x in (ckbL, ckR):                         # inverter outputs: li1 n to p
        b1, b2 = dcon(x, "n"), dcon(x, "p")
        c.box("li1", x - lh, b1[1], x + lh, b2[3])
    sup(cx(L1, L2), "n")
    sup(cx(L1, L2), "p")
    sup(left(L3), "n", end_contact=True)
    sup(cx(L3, L4), "p")
    sup(cx(L7, L8), "n")
    sup(cx(L7, L8), "p")
    dcon(left(L3), "p")                           # p6, joined by met1 below
    dcon(right(L4), "p")
    bm1, bm2 = dcon(xm, "n"), dcon(xm, "p")       # m: li1 n to p between the clock columns
    c.box("li1", xm - lh, bm1[1], xm + lh, bm2[3])
    mbR = right(L8)
    dcon(mbR, "n")                                # mb, joined by met1 below
    dcon(mbR, "p")
    # clock columns: X5b (ck, pad below the jog), jog X5 -> X6 (ckb), X6t (ck, pad above)
    gate(X5, R("poly.edge"), yb)
    gate(X6, R("poly.edge"), jt)
    c.box("poly", X5 - gh, jb, X6 + gh, jt)
    x5p, x6p = X5 - sh, X6 + sh6
    c.poly_contact(x5p, yb, horizontal_li=False, wide=True)    # ck
    c.poly_contact(x5p, yt, horizontal_li=False, wide=True)    # ckb (on the jog's column)
    c.poly_contact(x6p, yt, horizontal_li=False, wide=True)    # ck
    # pads: CLK, ckb (L2), RB, mb (L4), D, m (L8)
    y_clk = ybot + W_CLK_N + l14 + lh
    kclk = c.poly_contact(L1 + sh, y_clk, horizontal_li=False)
    y_l2 = y_clk + 2 * hyn + p2
    assert y_l2 + lh + l9 <= ytop - W_CLK_P + 1e-9
    kl2 = c.poly_contact(L2 - sh, y_l2, horizontal_li=False)
    c.box("li1", kl2[0], kl2[1], kl2[2], ymp - (2 * (mh + m14) + m1sp) + mh)   # up to the ckb met1
    kl4 = c.poly_contact(L4, yb, horizontal_li=False)
    c.box("li1", kl4[0], ymn - mh, kl4[2], kl4[3])              # down to the mb met1
    y_rb = yb + 2 * hyn + p2                                     # RB pad above the mb pad
    krb = c.poly_contact(L3, y_rb, horizontal_li=False)
    y_acc = (yb + yt) / 2                                        # router's mcon on RB between ck and ckb met1
    c.pin("RESET_B", "li1", krb[0], y_acc - mh, krb[2], krb[3])
    c.pin("CLK", "li1", *kclk)
    # D between N5's and P5's wider diffusions (their width steps are next to L7)
    dx = step - lh
    d_lo = ybot + W_N5 + math.sqrt(l14 ** 2 - dx ** 2) + lh
    d_hi = ytop - W_P5 - math.sqrt(l9 ** 2 - dx ** 2) - lh
    assert d_lo <= d_hi, f"{NAME}: no room for the D contact"
    y_d = snap_up((d_lo + d_hi) / 2)
    kd = c.poly_contact(L7, y_d, horizontal_li=True)
    c.pin("D", "li1", *kd)
    y_mt = y_d - lh - lisp - lh                                  # the m track below D
    y_m8 = y_d
    assert y_m8 - lh - l14 >= ybot + W_N5 - 1e-9 and y_m8 + lh + l9 <= ytop - W_P5 + 1e-9
    k8 = c.poly_contact(L8, y_m8, horizontal_li=False)
    c.box("li1", xm - lh, y_mt - lh, k8[2], y_mt + lh)           # m to the L8 gate
    c.box("li1", k8[0], y_mt - lh, k8[2], k8[3])
    # met1: ckb, ck, mb, p6
    y_ckb = ymp - (2 * (mh + m14) + m1sp)        # ckb met1 as high as the p6 met1 allows:
    for x, y in ((ckbL, y_ckb), (L2 - sh, y_ckb), (x5p, yt)):   # room for the router on RESET_B
        mcon(x, y)
    m1((ckbL, y_ckb), (x5p, y_ckb), (x5p, yt))
    for x, y in ((ckR, yb), (x5p, yb), (x6p, yt)):
        mcon(x, y)
    m1((ckR, yb), (x6p, yb), (x6p, yt))
    mcon(L4, ymn)
    mcon(mbR, ymn)
    mcon(mbR, ymp)
    m1((L4, ymn), (mbR, ymn), (mbR, ymp))
    mcon(left(L3), ymp)
    mcon(right(L4), ymp)
    m1((left(L3), ymp), (right(L4), ymp))

    # =============================== upper half ================================
    ptop2 = 2 * H - (ytop + p4 + g + p2) - p8     # left strip's pfets end lower: room for the RB jog
    with c.upper():
        # Q_N inverter | NAND(s, RB): Q_N | N15 Q | VGND | N11 RB | n10 | N10 s | sn
        ndiff([(U1 - end, U1 + step, W_N), (U1 + step, U3 + end, W_NAND_N)])
        pdiff([(U1 - end, U2 - step, W_P15), (U2 - step, U3 + end, W_P)], top=ptop2)
        # TG, clocked feedback, Q inverter: mb | N9 ck | s | N12 ckb | n12 | N13 sn | VGND | N14 sn | Q
        ndiff([(X5 - end, X6 - step, W_N), (X6 - step, U7 + step, W_FB_N), (U7 + step, U8 + end, W_N14)])
        assert X6 - step - (X5 + gh) >= R("poly.7") - 1e-9 and U8 - gh - (U7 + step) >= R("poly.7") - 1e-9
        pdiff([(X5 - end, U7 + step, W_P), (U7 + step, U8 + end, W_P14)])
        for x in (U1, U3):
            gate(x, R("poly.edge"), ptop2 + p8)
        for x in (U7, U8):
            gate(x)
        xq_n = left(U1)
        b1, b2 = dcon(xq_n, "n"), dcon(xq_n, "p")
        c.pin("Q_N", "li1", xq_n - lh, b1[1], xq_n + lh, b2[3])
        sup(cx(U1, U2), "n")
        sup(cx(U1, U2), "p", top=ptop2)
        sup(right(U3), "p", end_contact=True, top=ptop2)
        sup(cx(U7, U8), "n")
        sup(cx(U7, U8), "p")
        xq = right(U8)
        b1 = dcon(xq, "n")
        b2 = dcon(xq, "p")
        c.licon(xq, ymp - lic - R("licon.2"))                   # a second licon on the wide pfet
        c.pin("Q", "li1", xq - lh, b1[1], xq + lh, b2[3])
        # sn: p contact (met1 to the sn gates), n contact, li1 loop below the s pad
        psn, nsn = cx(U2, U3), right(U3)
        dcon(psn, "p")
        dcon(nsn, "n")
        y_s = yt - (2 * (mh + m14) + m1sp)                       # s met1 just below the ckb met1
        ks = c.poly_contact(U3 + sh, y_s, horizontal_li=False)
        ysn = ks[1] - lisp - lh                                  # sn li1 track under the s pad
        c.box("li1", psn - lh, ysn - lh, nsn + lh, ysn + lh)
        c.box("li1", psn - lh, ysn - lh, psn + lh, ymp)
        c.box("li1", nsn - lh, yn, nsn + lh, ysn + lh)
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
        c.box("li1", kp[0], ymp - lh - li5, xmb + lh, ymp + lh + li5)
        # s between the clock columns: li1 n to p
        bs1, bs2 = dcon(xm, "n"), dcon(xm, "p")
        c.box("li1", xm - lh, bs1[1], xm + lh, bs2[3])
        # clock columns: X6t (ck) jogs to X5b; ckb pads X5t (above) and X6b (below)
        gate(X5, R("poly.edge"), jt)
        gate(X6, R("poly.edge"), yb)
        c.box("poly", X5 - gh, jb, X6 + gh, jt)
        c.poly_contact(x5p, yt, horizontal_li=False, wide=True)
        k6b_u = c.poly_contact(x6p, yb, horizontal_li=False, wide=True)
        xv = xm + (mh + m15) + m1sp + (mh + m14)                 # ckb met1 down beside the s mcon
        c.box("li1", k6b_u[0], yb - lh, xv + mh, yb + lh)
        # sn gates: U7/U8 bridged, one pad between them
        y_sn = ybot + W_N14 + l14 + lh
        assert y_sn + lh + l9 <= ytop - W_P14 + 1e-9
        c.box("poly", U7 - gh, y_sn - hyn, U8 + gh, y_sn + hyn)
        c.poly_contact(cx(U7, U8), y_sn, horizontal_li=False)
        # Q gate of the Q_N inverter (its pad sits over N11's wider diffusion)
        y_q = ybot + W_NAND_N + l14 + lh
        c.poly_contact(U1 + sh, y_q, horizontal_li=False)
        # met1
        mcon(xq, ymn)
        mcon(U1 + sh, y_q)
        m1((xq, ymn), (U1 + sh, ymn), (U1 + sh, y_q))
        mcon(xm, y_s)
        mcon(U3 + sh, y_s)
        m1((xm, y_s), (U3 + sh, y_s))
        mcon(x5p, yt)
        mcon(xv, yb)
        m1((x5p, yt), (xv, yt), (xv, yb))
        mcon(psn, ymp)
        mcon(cx(U7, U8), y_sn)
        m1((psn, ymp), (cx(U7, U8), ymp), (cx(U7, U8), y_sn))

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
    return c


if __name__ == "__main__":
    main(build)
