"""Stand-in views of the double-height flop al_dfrbp2h_1, a development aid
for the block ONLY (alder.block.run(standin=True)); never committed, never
sign-off: a block run on them FAILS its 'views' check.

    write(outdir) -> {"lef": ..., "lib": ..., "gds": ..., "spice": ...}

  lef    SITE alder2h (0.46 x 5.44, SYMMETRY Y) and MACRO al_dfrbp2h_1 5.06 x 5.44:
         met1 rails VGND at y = 0 and 5.44, VPWR at 2.72 (0.48 wide, ABUTMENT),
         nwell centred on 2.72, li1 signal pins 0.17 wide on x = 0.23 + 0.46k
  lib    the kit's sky130_fd_sc_hd__dfrbp_1 tt group (ff, setup/hold,
         recovery/removal, rising_edge/clear arcs) as placeholder values,
         renamed, in a library named like our tt view
  gds    boundary, rails, nwell, pwell/nwell pins, li1 pins with labels; no devices
  spice  an empty subcircuit: the layout has no devices, so LVS sees a black
         box, which alder.block.lvs reports as a failure
"""
import os
import re

from alder import AlderError
from alder.kit import kit
from alder.rules import R, L

CELL = "al_dfrbp2h_1"
SITE = "alder2h"
SITES = 11
KIT_PEER = "sky130_fd_sc_hd__dfrbp_1"
# signal pins: (name, direction, site column k (x = 0.23 + 0.46k), y range)
PINS = [("CLK", "INPUT", 1, (0.85, 1.55)), ("D", "INPUT", 3, (0.85, 1.55)),
        ("RESET_B", "INPUT", 5, (0.85, 1.55)), ("Q", "OUTPUT", 7, (3.89, 4.59)),
        ("Q_N", "OUTPUT", 9, (3.89, 4.59))]
SPICE_PINS = "CLK D RESET_B VGND VNB VPB VPWR Q Q_N"


def _geom():
    sw, sh = R("site.width"), R("site.height")
    w, h = round(SITES * sw, 3), round(2 * sh, 3)
    rw, li = R("rail.width") / 2, R("rail.li") / 2
    nb, ext = R("nwell.bottom"), R("nwell.ext")
    rails = [("VGND", 0.0), ("VPWR", sh), ("VGND", h)]
    pins = [(n, d, round(sw / 2 + k * sw - li, 3), y0, round(sw / 2 + k * sw + li, 3), y1)
            for n, d, k, (y0, y1) in PINS]
    return dict(w=w, h=h, sw=sw, rw=rw, rails=rails, pins=pins,
                nwell=(-ext, nb, w + ext, round(h - nb, 3)), pwell_top=round(nb - R("difftap.9"), 3))


def lef(path):
    g = _geom()
    f = lambda *v: " ".join(f"{x:.3f}" for x in v)
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
           f"SITE {SITE}", "  SYMMETRY Y ;", "  CLASS CORE ;", f"  SIZE {g['sw']:.3f} BY {g['h']:.3f} ;",
           f"END {SITE}", f"MACRO {CELL}", "  CLASS CORE ;", f"  FOREIGN {CELL} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {g['w']:.3f} BY {g['h']:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for n, d, x0, y0, x1, y1 in g["pins"]:
        out += [f"  PIN {n}", f"    DIRECTION {d} ;", "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;",
                f"        RECT {f(x0, y0, x1, y1)} ;", "    END", f"  END {n}"]
    for net, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        out += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;",
                "    PORT", "      LAYER met1 ;"]
        out += [f"        RECT {f(0, y - g['rw'], g['w'], y + g['rw'])} ;" for n, y in g["rails"] if n == net]
        out += ["    END", f"  END {net}"]
    out += ["  PIN VPB", "    DIRECTION INOUT ;", "    USE POWER ;", "    PORT", "      LAYER nwell ;",
            f"        RECT {f(*g['nwell'])} ;", "    END", "  END VPB",
            "  PIN VNB", "    DIRECTION INOUT ;", "    USE GROUND ;", "    PORT", "      LAYER pwell ;",
            f"        RECT {f(0, 0, g['w'], g['pwell_top'])} ;",
            f"        RECT {f(0, g['h'] - g['pwell_top'], g['w'], g['h'])} ;", "    END", "  END VNB",
            f"END {CELL}", "END LIBRARY", ""]
    open(path, "w").write("\n".join(out))
    return path


def liberty(path, corner_lib=None, lib_name=f"{CELL}__tt_025C_1v80"):
    """The kit's dfrbp_1 group of corner_lib (default the kit's tt) renamed to CELL."""
    src = corner_lib or kit().sc_lib_tt
    text = open(src).read()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    m = re.search(r'^([ \t]*)cell\s*\("%s"\)\s*\{' % KIT_PEER, text, re.M)
    if not first or not m:
        raise AlderError(f"{src}: no cell {KIT_PEER}")
    end = re.search(r"^%s\}" % m.group(1), text[m.end():], re.M)
    body = text[m.start():m.end() + end.end()]
    g = _geom()
    body = body.replace(f'"{KIT_PEER}"', f'"{CELL}"', 1)
    body = re.sub(r"\barea : [\d.]+;", f"area : {g['w'] * g['h']:.6f};", body, count=1)
    body = re.sub(r'cell_footprint : "[^"]*";', f'cell_footprint : "{CELL}";', body, count=1)
    head = re.sub(r'^library\s*\("[^"]*"\)', f'library ("{lib_name}")', text[:first.start()], count=1)
    note = f"/* STAND-IN for {CELL}: the values of the kit's {KIT_PEER} ({os.path.basename(src)}); not sign-off. */\n"
    open(path, "w").write(note + head + body + "\n}\n")
    return path


def gds(path):
    import klayout.db as db
    g = _geom()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)

    def box(name, *b):
        top.shapes(ly.layer(*L(name))).insert(db.DBox(*b))

    def text(name, s, x, y):
        top.shapes(ly.layer(*L(name))).insert(db.DText(s, db.DTrans(db.DVector(x, y))))

    box("prBoundary", 0, 0, g["w"], g["h"])
    for net, y in g["rails"]:
        for lname in ("met1", "met1.pin"):
            box(lname, 0, y - g["rw"], g["w"], y + g["rw"])
        text("met1.label", net, g["w"] / 2, y)
    box("nwell", *g["nwell"])
    box("nwell.pin", 0, g["nwell"][1], g["w"], g["nwell"][3])
    text("nwell.label", "VPB", g["w"] / 2, g["h"] / 2)
    for y0, y1 in ((0, g["pwell_top"]), (g["h"] - g["pwell_top"], g["h"])):
        box("pwell.pin", 0, y0, g["w"], y1)
    text("pwell.label", "VNB", g["w"] / 2, 0.0)
    for n, _, x0, y0, x1, y1 in g["pins"]:
        for lname in ("li1", "li1.pin"):
            box(lname, x0, y0, x1, y1)
        text("li1.label", n, (x0 + x1) / 2, (y0 + y1) / 2)
    ly.write(path)
    return path


def spice(path):
    open(path, "w").write(f"* STAND-IN: no devices (a black box for LVS)\n.subckt {CELL} {SPICE_PINS}\n.ends\n")
    return path


def write(outdir):
    os.makedirs(outdir, exist_ok=True)
    p = lambda ext: os.path.join(outdir, CELL + ext)
    return {"lef": lef(p(".lef")), "lib": liberty(p("__tt_025C_1v80.lib")), "gds": gds(p(".gds")),
            "spice": spice(p(".spice"))}
