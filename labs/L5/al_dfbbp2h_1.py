"""Lab L5 -- al_dfbbp2h_1: positive-edge D flip-flop with asynchronous
active-low SET_B and RESET_B (set wins while both are low), outputs Q and
Q_N; double height (5.44 um, SITE alder2h).

Student stub.  It runs and draws the template only: boundary, areaid.sc, the
VGND rails at the bottom and the top and the shared VPWR rail in the middle,
the nwell over both pMOS halves, the implants and the supply labels.  Your
job is the rest: the thirty-six transistors of cells/al_dfbbp2h_1/al_dfbbp2h_1.spice,
their contacts and wiring, and the pins CLK, D, SET_B, RESET_B, Q and Q_N on
li1 (c.pin(...)).

The upper half is the lower half mirrored: draw it inside `with c.upper():`
in lower-half coordinates (nMOS near y=0, pMOS near the middle rail).  met1
and li1 cannot cross the middle rail; poly can (no diffusion there), so a net
needed in both halves travels as a gate column shared by a device in each half.
An nFET is at most 0.655 um wide: the nsdm band ends at the library's split.

Rules: every number from the rule table (R("poly.2"), ...), never a literal
design rule; no PCells and no kit geometry.  The helpers of
alder/template.py (diff, gate, licon, diff_contact, poly_contact, mcon, box,
pin, upper) and alder/strips.py (Strips: the two strips' numbers, supply and
signal contacts, met1 wires) draw from the table.

Grade it:   make grade LAB=L5 SRC=labs/L5/al_dfbbp2h_1.py   (or your copy)
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from alder.rules import R                     # noqa: E402,F401
from alder.strips import Strips               # noqa: E402,F401
from alder.template import Cell, main, snap    # noqa: E402,F401

NAME = "al_dfbbp2h_1"
SITES = 13
KIT_PEERS = ["sky130_fd_sc_hd__dfbbp_1", "sky130_fd_sc_hd__dfrbp_1"]


def build():
    c = Cell(NAME, SITES, rows=2)
    # TODO lower half: diffusion strips (c.diff), gates (c.gate), contacts, li1/met1 wiring
    # TODO upper half:  with c.upper(): ... the same helpers, mirrored
    # TODO pins CLK, D, SET_B, RESET_B, Q, Q_N on li1 (c.pin(name, "li1", x1, y1, x2, y2))
    return c


if __name__ == "__main__":
    main(build)
