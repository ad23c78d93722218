"""LVS: Magic extraction against the hand-written schematic with netgen,
judged on the whole report, never on the exit code:

  * "Final result: Circuits match uniquely." present,
  * no "property errors", no "Netlists do not match",
  * the JSON's last circuit: no badnets/badelements/properties, and equal
    net, pin and device counts;

and, since Magic joins pieces of wire that carry the same label, an own
connectivity check (klayout.db) that no signal label sits on two pieces.

Two checks netgen does not make:

  * the schematic's .subckt port list must be the project's order: the
    Verilog model's inputs in declaration order, the supplies in the kit's
    SPICE order (VGND VNB VPB VPWR), the model's outputs in order.  netgen
    matches top-level pins by name, so a schematic with two ports swapped
    still "matches uniquely";
  * every device model of the schematic must have a W and an L tolerance in
    the kit's netgen setup file (read there, never retyped: tolerances());
    without one netgen would compare with whatever default it has.

check() = compare(extract()): one extraction can serve several schematics.
"""
import json
import os
import re
from collections import namedtuple

import klayout.db as db

from alder import AlderError
from alder.kit import kit
from alder.rules import L
from alder.tools import run
from alder.extract import lvs_netlist
from alder.cell import SUPPLIES, subckt_pins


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


def netgen(layout_sp, schem_sp, top, workdir, setup=None):
    setup = setup or kit().netgen_setup
    if not os.path.isfile(setup):
        raise AlderError(f"{setup}: no such netgen setup file")
    out = os.path.join(workdir, "lvs.out")
    js = os.path.join(workdir, "lvs.json")
    for p in (out, js):
        if os.path.exists(p):
            os.remove(p)
    run(["netgen", "-batch", "lvs", f"{layout_sp} {top}", f"{schem_sp} {top}", setup, out, "-json"],
        workdir, "netgen.log", check_rc=False)
    if not os.path.isfile(out):
        raise AlderError(f"netgen wrote no report in {workdir}")
    return out, js


def _names(groups):
    """'circuit1 a, b; circuit2 c' from the JSON's badnets or badelements:
    groups of [circuit1 items, circuit2 items], each item [name, ...] ('' if
    the JSON holds them otherwise)."""
    sides = ([], [])
    try:
        for g in groups:
            for k in (0, 1):
                sides[k].extend(i[0] for i in g[k] if isinstance(i[0], str) and not i[0].startswith("(no matching"))
    except (TypeError, IndexError, KeyError):
        return ""
    return "; ".join(f"circuit{k + 1} {', '.join(s)}" for k, s in enumerate(sides) if s)


def judge(out, js):
    """Return a list of reasons the LVS report is not a clean match (empty =
    pass); a missing report is an error naming it, a JSON report that does
    not read (or holds no circuit) a reason naming it."""
    if not os.path.isfile(out):
        raise AlderError(f"{out}: no netgen report")
    text = open(out, errors="replace").read()
    bad = []
    if "Final result: Circuits match uniquely." not in text:
        bad.append("no 'Final result: Circuits match uniquely.'")
    if "property errors" in text:
        bad.append("property errors")
    if "Netlists do not match" in text:
        bad.append("netlists do not match")
    if not os.path.isfile(js):
        bad.append(f"no JSON report {js}")
        return bad
    try:
        data = json.load(open(js))
    except (ValueError, UnicodeDecodeError) as e:
        bad.append(f"JSON report {js} does not read: {e}")
        return bad
    if not isinstance(data, list) or not data or not isinstance(data[-1], dict):
        bad.append(f"JSON report {js} holds no circuit")
        return bad
    last = data[-1]
    for key in ("badnets", "badelements"):
        if last.get(key):
            names = _names(last[key])
            bad.append(f"{key}: {len(last[key])}" + (f" ({names})" if names else ""))
    if "properties" in last:
        bad.append("property mismatches in JSON")
    for key in ("nets", "pins", "devices"):
        v = last.get(key)
        # in order: the pins are paired by position (layout pin i with schematic pin i)
        if not v or len(v) != 2 or v[0] != v[1]:
            bad.append(f"{key} differ: {v}")
    return bad


# ---------------------------------------------------------------- the kit's tolerances

_TOL = re.compile(r'^property\s+"-circuit([12])\s+(\S+)"\s+tolerance\b(.*)$')
_PAIR = re.compile(r"\{\s*([A-Za-z_]\w*)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*\}")


def tolerances(setup=None):
    """{device: {property: tolerance}} as the netgen setup file sets them:
    the device lists built by `set devices {...}` and `lappend devices ...`,
    and the `property "-circuitN $dev" tolerance {p t} ...` lines of the
    `foreach dev $devices {...}` block that follows each list (a line that
    names a device instead of $dev sets that device).  circuit1 and circuit2
    must agree, and a device set twice must be set alike; anything else, or a
    tolerance line that does not read, is an error naming the file."""
    setup = setup or kit().netgen_setup
    if not os.path.isfile(setup):
        raise AlderError(f"{setup}: no such netgen setup file")
    dlist, block, depth = [], None, 0
    got = {}                                    # (circuit, device) -> {prop: tol}
    for n, raw in enumerate(open(setup), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        t = line.split()
        if block is None:
            if t[:2] == ["set", "devices"]:
                m = re.fullmatch(r"set\s+devices\s+\{([^{}]*)\}", line)
                if not m:
                    raise AlderError(f"{setup}:{n}: unreadable device list {line!r}")
                dlist = m.group(1).split()
            elif t[:2] == ["lappend", "devices"]:
                dlist += t[2:]
            elif t[:3] == ["foreach", "dev", "$devices"]:
                block, depth = list(dlist), line.count("{") - line.count("}")
                continue
        else:
            depth += line.count("{") - line.count("}")
        m = _TOL.match(line)
        if m:
            circ, who, rest = m.groups()
            if who == "$dev":
                if block is None:
                    raise AlderError(f"{setup}:{n}: a $dev tolerance outside a device loop")
                names = block
            elif who.startswith("$"):
                raise AlderError(f"{setup}:{n}: a tolerance for {who}, which this reader does not follow")
            else:
                names = [who]
            pairs = _PAIR.findall(rest)
            if not pairs or _PAIR.sub("", rest).strip():
                raise AlderError(f"{setup}:{n}: unreadable tolerance line {line!r}")
            for d in names:
                cur = got.setdefault((circ, d), {})
                for k, v in pairs:
                    if k in cur and cur[k] != float(v):
                        raise AlderError(f"{setup}:{n}: {d} tolerance {k} set twice ({cur[k]} and {v})")
                    cur[k] = float(v)
        if block is not None and depth <= 0:
            block = None
    out = {}
    for d in sorted({d for _, d in got}):
        one, two = got.get(("1", d)), got.get(("2", d))
        if one != two:
            raise AlderError(f"{setup}: {d} has circuit1 tolerance {one} but circuit2 tolerance {two}")
        out[d] = one
    return out


def device_tolerances(models, setup=None):
    """{model: {"w": tol, "l": tol}} for each model; an error naming the setup
    file for a model that has no W or no L tolerance there."""
    setup = setup or kit().netgen_setup
    tol = tolerances(setup)
    out, missing = {}, []
    for m in sorted(set(models)):
        t = tol.get(m, {})
        if "w" not in t or "l" not in t:
            missing.append(f"{m} ({', '.join(k for k in ('w', 'l') if k not in t)})")
        else:
            out[m] = {"w": t["w"], "l": t["l"]}
    if missing:
        raise AlderError(f"{setup}: no netgen tolerance for {'; '.join(missing)}")
    return out


# ---------------------------------------------------------------- netlists and ports

Device = namedtuple("Device", "name nets model params")


def devices(path, name):
    """The X devices of .subckt name in a SPICE file: [Device(inst, nets,
    model, {param: text})] in file order; an error naming the file if there
    is no such .subckt or it has no .ends."""
    if not os.path.isfile(path):
        raise AlderError(f"{path}: no such netlist")
    text = re.sub(r"\n\+", " ", open(path).read())
    out, inside = [], False
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = len(t) >= 2 and t[1] == name
            continue
        if t[0].lower() == ".ends":
            if inside:
                return out
            continue
        if inside and t[0][0] in "xX":
            pos = [x for x in t[1:] if "=" not in x]
            params = dict(x.split("=", 1) for x in t[1:] if "=" in x)
            if len(pos) < 2:
                raise AlderError(f"{path}: unreadable device line {line!r}")
            out.append(Device(t[0], pos[:-1], pos[-1], params))
    raise AlderError(f"{path}: no .subckt {name} ... .ends")


def port_order(cell):
    """The project's port order: model inputs, SUPPLIES, model outputs."""
    return list(cell.inputs) + list(SUPPLIES) + list(cell.outputs)


def port_reasons(cell):
    """[] if the schematic's .subckt port list is the project's order, else a
    reason naming both orders; an error naming the file without .subckt."""
    if not os.path.isfile(cell.schematic):
        raise AlderError(f"{cell.schematic}: no such schematic")
    have, want = subckt_pins(cell.schematic, cell.name), port_order(cell)
    if have == want:
        return []
    return [f"schematic port order {' '.join(have)} is not the project's {' '.join(want)} "
            f"(model inputs, {' '.join(SUPPLIES)}, model outputs)"]


# ---------------------------------------------------------------- the check

Extracted = namedtuple("Extracted", "gds netlist pieces")


def extract(cell, gds=None, workdir=None):
    """Magic's LVS netlist of the cell's GDS and its label pieces (one
    extraction, for any number of compare() runs)."""
    gds = os.path.abspath(gds or cell.gds)
    wd = workdir or cell.sub("lvs")
    return Extracted(gds, lvs_netlist(gds, cell.name, wd), label_pieces(gds, cell.name))


def compare(cell, ext, workdir=None, setup=None):
    """The extracted layout against cell.schematic (port order, the kit's
    tolerances for every device model, netgen, label pieces).  Returns
    (ok, reasons, report path)."""
    setup = setup or kit().netgen_setup
    wd = workdir or cell.sub("lvs")
    bad = port_reasons(cell)
    device_tolerances([d.model for d in devices(cell.schematic, cell.name)], setup)
    out, js = netgen(ext.netlist, cell.schematic, cell.name, wd, setup)
    bad += judge(out, js)
    for lab, n in sorted(ext.pieces.items()):
        if lab not in SUPPLIES and n > 1:
            bad.append(f"label {lab} on {n} unconnected pieces")
    for p in cell.pins:
        if p not in SUPPLIES and p not in ext.pieces:
            bad.append(f"pin {p} has no label")
    return (not bad), bad, out


def check(cell, gds=None):
    """LVS of the cell's GDS against its schematic.  Returns (ok, reasons, report path)."""
    return compare(cell, extract(cell, gds))
