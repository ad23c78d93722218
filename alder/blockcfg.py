"""Where the al_tmr_reg block's files are, which views of our cells a run
uses, and the report every block check writes into (shared by alder.block,
alder.blocksta and alder.rails; imports none of them).

Our cells in the block and their views (the default, the only sign-off ones):

  al_maj3_1     8 voters   views/al_maj3_1/al_maj3_1.lef, ..__tt_025C_1v80.lib,
                           build/al_maj3_1/al_maj3_1.gds, cells/al_maj3_1/al_maj3_1.spice
  al_dfrbp2h_1  24 flops   views/al_dfrbp2h_1/..., build/al_dfrbp2h_1/al_dfrbp2h_1.gds,
                           cells/al_dfrbp2h_1/al_dfrbp2h_1.spice   (vote[i].u_r0..2)
  al_dfbbp2h_1   8 flops   views/al_dfbbp2h_1/..., likewise           (shadow[i].u_p)

A run records the views it used in build/block/views.json; the checks read
them from there (views()), so a stand-in or experimental run is checked with
the files it really used, and its 'views' check FAILS.
"""
import json
import os

from alder import ROOT, AlderError

DESIGN = "al_tmr_reg"
BLOCK = os.path.join(ROOT, "block")
CONFIG = os.path.join(BLOCK, "config.mk")
SPEC = os.path.join(BLOCK, "spec.json")
RAILS_TCL = os.path.join(BLOCK, "rails.tcl")
RUN = os.path.join(ROOT, "build", "block")
RESULTS = os.path.join(RUN, "results", "sky130hd", DESIGN, "base")
LOGS = os.path.join(RUN, "logs", "sky130hd", DESIGN, "base")
REPORTS = os.path.join(RUN, "reports", "sky130hd", DESIGN, "base")
SIGNOFF = os.path.join(RUN, "signoff")
USED = os.path.join(RUN, "views.json")
MAJ, FLOP, BBFLOP = "al_maj3_1", "al_dfrbp2h_1", "al_dfbbp2h_1"
FLOPS = (FLOP, BBFLOP)                     # our double-height flops
# the hand instances of our cells (names as in 6_final.v, unescaped)
INSTANCES = {MAJ: [f"vote[{i}].u_maj" for i in range(8)],
             FLOP: [f"vote[{i}].u_r{k}" for i in range(8) for k in range(3)],
             BBFLOP: [f"shadow[{i}].u_p" for i in range(8)]}
COUNT = {c: len(n) for c, n in INSTANCES.items()}
# each flop's asynchronous controls: the pins of its recovery and removal checks
ASYNC = {FLOP: ("RESET_B",), BBFLOP: ("SET_B", "RESET_B")}
# config.mk variables that carry each cell's views (make variables; see config.mk)
MAKEVARS = {(MAJ, "lib"): "ALDER_MAJ3_LIB", (FLOP, "lef"): "ALDER_DFF_LEF",
            (FLOP, "lib"): "ALDER_DFF_LIB", (FLOP, "gds"): "ALDER_DFF_GDS",
            (BBFLOP, "lef"): "ALDER_DFBB_LEF", (BBFLOP, "lib"): "ALDER_DFBB_LIB",
            (BBFLOP, "gds"): "ALDER_DFBB_GDS"}


def res(name):
    return os.path.join(RESULTS, name)


def committed(cell):
    """The sign-off views of one of our cells."""
    return {"lef": os.path.join(ROOT, "views", cell, cell + ".lef"),
            "lib": os.path.join(ROOT, "views", cell, cell + "__tt_025C_1v80.lib"),
            "gds": os.path.join(ROOT, "build", cell, cell + ".gds"),
            "spice": os.path.join(ROOT, "cells", cell, cell + ".spice")}


def default_views():
    return {c: committed(c) for c in COUNT}


def views():
    """The views the last run used (build/block/views.json), else the committed ones."""
    if os.path.isfile(USED):
        try:
            v = json.load(open(USED))
        except ValueError as e:
            raise AlderError(f"{USED}:{getattr(e, 'lineno', 1)}: {e}") from None
        if sorted(v) != sorted(COUNT) or any(sorted(v[c]) != ["gds", "lef", "lib", "spice"] for c in v):
            raise AlderError(f"{USED}:1: not a views record of {sorted(COUNT)}")
        return v
    return default_views()


def record(v):
    os.makedirs(RUN, exist_ok=True)
    json.dump(v, open(USED, "w"), indent=1)


def spec():
    """block/spec.json: the constraints' specification (the one place of its values);
    text that is not JSON stops with AlderError naming the file and line."""
    try:
        return json.load(open(SPEC))
    except ValueError as e:
        raise AlderError(f"{SPEC}:{getattr(e, 'lineno', 1)}: not JSON ({e})") from None


class Report:
    def __init__(self):
        self.lines, self.ok = [], True

    def check(self, name, ok, detail=""):
        self.ok &= bool(ok)
        self.lines.append(f"[{'PASS' if ok else 'FAIL'}] {name}" + (f": {detail}" if detail else ""))
        return ok

    def note(self, text):
        self.lines.append(f"       {text}")
