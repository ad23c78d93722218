"""Lab L1 -- al_maj3_1: Y = majority(A, B, C), single height (unithd).

Student stub.  It runs and draws the template only: boundary, areaid.sc,
VGND/VPWR rails, nwell, implants and the supply labels.  Your job is the rest:
the twelve transistors of cells/al_maj3_1/al_maj3_1.spice, their contacts
and the li1 wiring, and the pins A, B, C and Y on li1 (c.pin(...)).

Rules: every number from the rule table (R("poly.2"), ...), never a literal
design rule; no PCells and no kit geometry.  The helpers of
alder/template.py (diff, gate, licon, diff_contact, poly_contact, mcon, box,
pin) draw from the table.

Grade it:   make grade LAB=L1 SRC=labs/L1/al_maj3_1.py   (or your copy)
The grader runs DRC (Magic and KLayout, beside the kit's tap cells and in a
two-row array), LVS against the schematic, the extracted netlist in ngspice
against the Verilog model at tt and ss, an XOR against every kit cell, and
the area in sites against the reference (the kit's maj3_1 is 8 sites).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from alder.rules import R                     # noqa: E402,F401
from alder.template import Cell, main, snap    # noqa: E402,F401

NAME = "al_maj3_1"
SITES = 8
KIT_PEERS = ["sky130_fd_sc_hd__maj3_1"]

# device widths (um): must equal the schematic's
WN1, WP1 = 0.36, 0.42          # majority stage
WN2, WP2 = 0.65, 1.00          # output inverter


def build():
    c = Cell(NAME, SITES)
    # TODO: diffusion strips (c.diff), gates (c.gate), contacts, li1 wiring
    # TODO: pins A, B, C, Y on li1 (c.pin(name, "li1", x1, y1, x2, y2))
    return c


if __name__ == "__main__":
    main(build)
