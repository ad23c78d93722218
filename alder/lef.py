"""LEF view from Magic (`lef write -toplayer`), and its check.

The cell's rows (its prBoundary height) choose the SITE: one row unithd (the
platform's), two rows alder2h, 0.46 x 5.44, which the LEF itself declares
before the MACRO (SYMMETRY Y: a double-height row is only ever flipped about
the y axis; the cell's own SYMMETRY X Y lets the placer use R0 and MX rows,
since VGND-VPWR-VGND is symmetric about x).  Magic writes no SITE
declaration; write() adds it.

check(): the committed views/<cell>/<cell>.lef equals a fresh one; every
li1/met1 pin lies on the cell's own shapes of that net; the MACRO's SITE is
the site of its height and, double height, declared as above; the height is
rows x 2.72; VGND and VPWR are met1 rails (SHAPE ABUTMENT) across the cell on
the row edges: VGND at 0 (and 5.44), VPWR at 2.72.
"""
import os
import re

from alder import AlderError
from alder.tools import magic
from alder import area
from alder.rules import R
from alder.cell import SUPPLIES

SITE = {1: "unithd", 2: "alder2h"}
SYMMETRY = "X Y"


def rows_of(cell, gds=None):
    gds = os.path.abspath(gds or cell.gds)
    return area.rows(area.gds_size(gds, cell.name)[1], f"{gds}: cell {cell.name}")


def site_decl(rows):
    """The SITE declaration a cell of this many rows carries ('' for unithd,
    which the platform's tech LEF declares)."""
    if rows == 1:
        return ""
    name = SITE[rows]
    return (f"SITE {name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {R('site.width'):.2f} BY {rows * R('site.height'):.2f} ;\nEND {name}\n")


def write(cell, gds=None, out=None):
    gds = os.path.abspath(gds or cell.gds)
    rows = rows_of(cell, gds)
    wd = cell.sub("lef")
    out = os.path.abspath(out or os.path.join(wd, cell.name + ".lef"))
    if os.path.exists(out):
        os.remove(out)
    ins, outs = cell.inputs, cell.outputs
    lines = [f"gds read {gds}", f"load {cell.name}", "select top cell",
             "property LEFclass CORE", f"property LEFsite {SITE[rows]}", f'property LEFsymmetry "{SYMMETRY}"']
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
    decl = site_decl(rows)
    if decl:
        text = open(out).read()
        if not re.search(r"^MACRO ", text, re.M):
            raise AlderError(f"LEF: {out} has no MACRO, see {wd}/lef.log")
        with open(out, "w") as f:
            f.write(re.sub(r"^MACRO ", lambda m: decl + m.group(0), text, count=1, flags=re.M))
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


def pin_shape(text, pin):
    m = re.search(r"^\s*PIN\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(pin), re.escape(pin)), text, re.M | re.S)
    s = m and re.search(r"^\s*SHAPE\s+(\w+)", m.group(1), re.M)
    return s.group(1) if s else None


def sites(text):
    """{site: {'CLASS': .., 'SYMMETRY': .., 'SIZE': (w, h)}} declared in the LEF."""
    out = {}
    for m in re.finditer(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        d = {}
        for k, v in re.findall(r"^\s*(CLASS|SYMMETRY|SIZE)\s+(.*?)\s*;", m.group(2), re.M):
            d[k] = " ".join(v.split())
        if "SIZE" in d:
            s = re.match(r"([0-9.]+)\s+BY\s+([0-9.]+)$", d["SIZE"])
            d["SIZE"] = (float(s.group(1)), float(s.group(2))) if s else d["SIZE"]
        out[m.group(1)] = d
    return out


def macro(text, name):
    """{'SITE', 'SYMMETRY', 'SIZE': (w, h)} of MACRO name, or None."""
    m = re.search(r"^MACRO\s+%s\s*$(.*?)^END\s+%s\s*$" % (re.escape(name), re.escape(name)), text, re.M | re.S)
    if not m:
        return None
    head = m.group(1).split("PIN ")[0]
    d = {k: " ".join(v.split()) for k, v in re.findall(r"^\s*(SITE|SYMMETRY|SIZE|CLASS)\s+(.*?)\s*;", head, re.M)}
    s = re.match(r"([0-9.]+)\s+BY\s+([0-9.]+)$", d.get("SIZE", ""))
    d["SIZE"] = (float(s.group(1)), float(s.group(2))) if s else None
    return d


def frame_problems(text, name, width, rows):
    """What is wrong with the macro's frame: SITE, its declaration, SIZE,
    SYMMETRY and the rails for a cell of this width and number of rows."""
    bad, eps = [], 1e-6
    h = rows * R("site.height")
    m = macro(text, name)
    if m is None:
        return [f"no MACRO {name}"]
    want = SITE[rows]
    if m.get("SITE") != want:
        bad.append(f"MACRO SITE {m.get('SITE')}, not {want} (a {rows}-row cell)")
    if m.get("SYMMETRY") != SYMMETRY:
        bad.append(f"MACRO SYMMETRY {m.get('SYMMETRY')}, not {SYMMETRY}")
    if m["SIZE"] is None:
        bad.append("MACRO has no SIZE")
    else:
        w, mh = m["SIZE"]
        if abs(mh - h) > eps:
            bad.append(f"height {mh:.3f}, not {h:.2f} ({rows} rows)")
        if abs(w - width) > eps:
            bad.append(f"width {w:.3f}, not the cell's {width:.3f}")
    if rows > 1:
        d = sites(text).get(want)
        if d is None:
            bad.append(f"SITE {want} is not declared in the LEF")
        else:
            for k, v in (("CLASS", "CORE"), ("SYMMETRY", "Y"),
                         ("SIZE", (R("site.width"), h))):
                got = d.get(k)
                same = (isinstance(got, tuple) and all(abs(a - b) < eps for a, b in zip(got, v))) \
                    if isinstance(v, tuple) else got == v
                if not same:
                    bad.append(f"SITE {want} {k} {got}, not {v}")
        if text.find(f"SITE {want}\n") > text.find(f"MACRO {name}"):
            bad.append(f"SITE {want} is declared after MACRO {name}")
    pins = pin_rects(text)
    rw = R("rail.width") / 2
    for net, ys in (("VGND", [y for y in range(0, rows + 1, 2)]), ("VPWR", [y for y in range(1, rows + 1, 2)])):
        want_r = sorted((0.0, y * R("site.height") - rw, width, y * R("site.height") + rw) for y in ys)
        got = sorted(tuple(r[1:]) for r in pins.get(net, []) if r[0] == "met1")
        if len(got) != len(want_r) or any(abs(a - b) > eps for g, wr in zip(got, want_r) for a, b in zip(g, wr)):
            bad.append(f"{net} met1 rails {got}, not {want_r}")
        if pin_shape(text, net) != "ABUTMENT":
            bad.append(f"{net} SHAPE {pin_shape(text, net)}, not ABUTMENT")
    return bad


def check(cell, lef_path=None, gds=None):
    """(ok, reasons): the committed LEF equals a fresh one from the GDS, its
    frame is right for the cell's rows (frame_problems), and every li1/met1
    pin rectangle lies on the conductor of its own net."""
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
        bad.append(f"committed LEF {lef_path} differs from a fresh one: "
                   + ("; ".join(diff[:3]) or f"{len(a)} vs {len(b)} lines"))
    w, _ = area.gds_size(gds, cell.name)
    bad += frame_problems(committed, cell.name, w, rows_of(cell, gds))
    l2n, lay, nets = connectivity(gds, cell.name)
    dbu = 0.001
    for pin, rects in pin_rects(committed).items():
        for layer, x1, y1, x2, y2 in rects:
            if layer not in ("li1", "met1"):
                continue
            own = nets.get(pin) or []
            # a supply may be in pieces (a double-height cell's VGND rails,
            # joined by the row); a signal must be one piece
            if not own or None in own or (len(own) > 1 and pin not in SUPPLIES):
                bad.append(f"pin {pin}: no single labelled net in the layout")
                continue
            shapes = db.Region()
            for n in own:
                shapes += l2n.shapes_of_net(n, lay[layer], True)
            r = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            if not (r - shapes).is_empty():
                bad.append(f"pin {pin}: {layer} RECT {x1} {y1} {x2} {y2} is not on the shapes of net {pin}")
    return not bad, bad
