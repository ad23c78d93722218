"""al_dfrbp2h_1: positive-edge D flip-flop with asynchronous active-low
RESET_B, outputs Q and Q_N; double height (5.44 um), SITE alder2h.

PLACEHOLDER until the reference layout lands: draws the template only.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from alder.template import Cell, main    # noqa: E402

NAME = "al_dfrbp2h_1"
SITES = 11
KIT_PEERS = ["sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dfrtp_1"]


def build():
    return Cell(NAME, SITES, rows=2)


if __name__ == "__main__":
    main(build)
