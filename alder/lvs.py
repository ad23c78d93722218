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


def label_pieces(gds, top):
    """{label: number of separate conductor pieces carrying it} for li1/met1 labels."""
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def lyr(name):
        return l2n.make_layer(ly.layer(*L(name)), name)

    diff, poly, licon, li, mcon, m1 = (lyr(n) for n in ("diff", "poly", "licon", "li1", "mcon", "met1"))
    lil, m1l = (l2n.make_text_layer(ly.layer(*L(n)), n) for n in ("li1.label", "met1.label"))
    sd = diff - poly
    l2n.register(sd, "sd")
    for a, b in ((sd, licon), (poly, licon), (licon, li), (li, mcon), (mcon, m1)):
        l2n.connect(a, b)
    l2n.connect(li, lil)
    l2n.connect(m1, m1l)
    l2n.connect(li)
    l2n.connect(m1)
    l2n.extract_netlist()
    nets = {}
    for lname in ("li1.label", "met1.label"):
        for sh in cell.shapes(ly.layer(*L(lname))).each():
            if not sh.is_text():
                continue
            lay = li if lname == "li1.label" else m1
            n = l2n.probe_net(lay, db.DPoint(sh.text_dpos.x, sh.text_dpos.y))
            nets.setdefault(sh.text_string, set()).add(n.cluster_id if n else None)
    return {k: len(v) for k, v in nets.items()}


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
