"""LEF view from Magic (`lef write -toplayer`), and its check: the committed
views/<cell>/<cell>.lef equals a fresh one, and every pin of the LEF lies on
the cell's own shapes of that net."""
import os
import re

from alder import AlderError
from alder.tools import magic

SITE = {1: "unithd"}


def write(cell, gds=None, out=None):
    gds = os.path.abspath(gds or cell.gds)
    wd = cell.sub("lef")
    out = os.path.abspath(out or os.path.join(wd, cell.name + ".lef"))
    if os.path.exists(out):
        os.remove(out)
    ins, outs = cell.inputs, cell.outputs
    lines = [f"gds read {gds}", f"load {cell.name}", "select top cell",
             "property LEFclass CORE", "property LEFsite unithd", 'property LEFsymmetry "X Y"']
    for p in ins:
        lines += [f"port {p} class input", f"port {p} use signal"]
    for p in outs:
        lines += [f"port {p} class output", f"port {p} use signal"]
    lines += ["port VPWR class inout", "port VPWR use power", "port VPWR shape abutment",
              "port VGND class inout", "port VGND use ground", "port VGND shape abutment",
              "port VPB class inout", "port VPB use power",
              "port VNB class inout", "port VNB use ground",
              f"lef write {out} -toplayer"]
    magic("\n".join(lines), wd, "lef.log")
    if not os.path.isfile(out):
        raise AlderError(f"LEF: Magic wrote no {out}, see {wd}/lef.log")
    return out


def normalise(text):
    return [l.rstrip() for l in text.splitlines() if l.strip()]
