"""al_dfbbp2h_1: placeholder (template only) until the layout is drawn."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from alder.template import Cell, main    # noqa: E402

NAME = "al_dfbbp2h_1"
SITES = 12
KIT_PEERS = ["sky130_fd_sc_hd__dfbbp_1"]


def build():
    return Cell(NAME, SITES, rows=2)


if __name__ == "__main__":
    main(build)
