"""LEF view from Magic (`lef write -toplayer`), and its check: the committed
views/<cell>/<cell>.lef equals a fresh one, and every pin of the LEF lies on
the cell's own shapes of that net."""
import os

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


def pin_rects(text):
    """{pin: [(layer, x1, y1, x2, y2)]} from a LEF macro."""
    pins, cur, layer = {}, None, None
    for line in text.splitlines():
        t = line.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "PIN":
            cur = t[1]
            pins[cur] = []
        elif t[0] == "END" and cur and len(t) > 1 and t[1] == cur:
            cur = None
        elif cur and t[0] == "LAYER":
            layer = t[1]
        elif cur and t[0] == "RECT":
            pins[cur].append((layer, *map(float, t[1:5])))
    return pins


def check(cell, lef_path=None, gds=None):
    """(ok, reasons): the committed LEF equals a fresh one from the GDS, and
    every li1/met1 pin rectangle lies on the conductor of its own net."""
    import klayout.db as db
    from alder.lvs import connectivity
    lef_path = lef_path or os.path.join(cell.views, cell.name + ".lef")
    gds = os.path.abspath(gds or cell.gds)
    bad = []
    if not os.path.isfile(lef_path):
        return False, [f"no committed LEF {lef_path}"]
    committed = open(lef_path).read()
    fresh = open(write(cell, gds)).read()
    a, b = normalise(committed), normalise(fresh)
    if a != b:
        diff = [f"line {i + 1}: committed '{x}' fresh '{y}'" for i, (x, y) in enumerate(zip(a, b)) if x != y]
        bad.append("committed LEF differs from a fresh one: " + ("; ".join(diff[:3]) or f"{len(a)} vs {len(b)} lines"))
    l2n, lay, nets = connectivity(gds, cell.name)
    dbu = 0.001
    for pin, rects in pin_rects(committed).items():
        for layer, x1, y1, x2, y2 in rects:
            if layer not in ("li1", "met1"):
                continue
            own = nets.get(pin) or []
            if len(own) != 1 or own[0] is None:
                bad.append(f"pin {pin}: no single labelled net in the layout")
                continue
            shapes = l2n.shapes_of_net(own[0], lay[layer], True)
            r = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            if not (r - shapes).is_empty():
                bad.append(f"pin {pin}: {layer} RECT {x1} {y1} {x2} {y2} is not on the shapes of net {pin}")
    return not bad, bad
