"""LVS: Magic extraction against the hand-written schematic with netgen,
judged on the whole report, never on the exit code:

  * "Final result: Circuits match uniquely." present,
  * no "property errors", no "Netlists do not match",
  * the JSON's last circuit: no badnets/badelements/properties, and equal
    net, pin and device counts;

and, since Magic joins pieces of wire that carry the same label, an own
connectivity check (klayout.db) that no signal label sits on two pieces.
"""
import json
import os

import klayout.db as db

from alder import AlderError
from alder.kit import kit
from alder.rules import L
from alder.tools import run
from alder.extract import lvs_netlist
from alder.cell import SUPPLIES


def connectivity(gds, top):
    """klayout.db connectivity of the cell's conductors (sd, poly, licon, li1,
    mcon, met1), with its li1/met1 labels.  Returns (l2n, layers, {label: [nets]})."""
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise AlderError(f"{gds}: no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_layer(ly.layer(*L(n)), n) for n in ("diff", "poly", "licon", "li1", "mcon", "met1")}
    lab = {n: l2n.make_text_layer(ly.layer(*L(n + ".label")), n + "_label") for n in ("li1", "met1")}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    for a, b in ((sd, lay["licon"]), (lay["poly"], lay["licon"]), (lay["licon"], lay["li1"]),
                 (lay["li1"], lay["mcon"]), (lay["mcon"], lay["met1"])):
        l2n.connect(a, b)
    for n in ("li1", "met1"):
        l2n.connect(lay[n])
        l2n.connect(lay[n], lab[n])
    l2n.extract_netlist()
    nets = {}
    for n in ("li1", "met1"):
        for sh in cell.shapes(ly.layer(*L(n + ".label"))).each():
            if sh.is_text():
                net = l2n.probe_net(lay[n], db.DPoint(sh.text_dpos.x, sh.text_dpos.y))
                lst = nets.setdefault(sh.text_string, [])
                if net is not None and all(net.cluster_id != m.cluster_id for m in lst):
                    lst.append(net)
                elif net is None:
                    lst.append(None)
    return l2n, lay, nets


def label_pieces(gds, top):
    """{label: number of separate conductor pieces carrying it} for li1/met1 labels."""
    return {k: len(v) for k, v in connectivity(gds, top)[2].items()}


def netgen(layout_sp, schem_sp, top, workdir):
    k = kit()
    out = os.path.join(workdir, "lvs.out")
    js = os.path.join(workdir, "lvs.json")
    for p in (out, js):
        if os.path.exists(p):
            os.remove(p)
    run(["netgen", "-batch", "lvs", f"{layout_sp} {top}", f"{schem_sp} {top}", k.netgen_setup, out, "-json"],
        workdir, "netgen.log", check_rc=False)
    if not os.path.isfile(out):
        raise AlderError(f"netgen wrote no report in {workdir}")
    return out, js


def judge(out, js):
    """Return a list of reasons the LVS report is not a clean match (empty = pass)."""
    text = open(out).read()
    bad = []
    if "Final result: Circuits match uniquely." not in text:
        bad.append("no 'Final result: Circuits match uniquely.'")
    if "property errors" in text:
        bad.append("property errors")
    if "Netlists do not match" in text:
        bad.append("netlists do not match")
    if not os.path.isfile(js):
        bad.append("no JSON report")
        return bad
    data = json.load(open(js))
    last = data[-1] if isinstance(data, list) and data else {}
    for key in ("badnets", "badelements"):
        if last.get(key):
            bad.append(f"{key}: {len(last[key])}")
    if "properties" in last:
        bad.append("property mismatches in JSON")
    for key in ("nets", "pins", "devices"):
        v = last.get(key)
        if not v or len(v) != 2 or v[0] != v[1]:
            bad.append(f"{key} differ: {v}")
    return bad


def check(cell, gds=None):
    """LVS of the cell's GDS against its schematic.  Returns (ok, reasons, report path)."""
    gds = os.path.abspath(gds or cell.gds)
    wd = cell.sub("lvs")
    lay = lvs_netlist(gds, cell.name, wd)
    out, js = netgen(lay, cell.schematic, cell.name, wd)
    bad = judge(out, js)
    pieces = label_pieces(gds, cell.name)
    for lab, n in sorted(pieces.items()):
        if lab not in SUPPLIES and n > 1:
            bad.append(f"label {lab} on {n} unconnected pieces")
    for p in cell.pins:
        if p not in SUPPLIES and p not in pieces:
            bad.append(f"pin {p} has no label")
    return (not bad), bad, out
