"""Stand-in views of our double-height flops, a development aid for the
block ONLY (alder.block.run(standin=...)); never committed, never sign-off:
a block run on them FAILS its 'views' check.

    write(outdir, cell) -> {"lef": ..., "lib": ..., "gds": ..., "spice": ...}
    views(choice)       -> the block's views with the chosen ones replaced
    choice(text)        -> {cell: kinds} from ALDER_BLOCK_STANDIN

  al_dfrbp2h_1  the kit's dfrbp_1 values (clear RESET_B)
  al_dfbbp2h_1  the kit's dfbbp_1 values (clear RESET_B, preset SET_B, both
                low: IQ = 1, IQ_N = 0, set wins as in our model)
  each as wide as its layout script's SITES (cells/<cell>/<cell>.py; the
  table's width if the script names none)

  lef    SITE alder2h (0.46 x 5.44, SYMMETRY Y) and the MACRO, sites x 0.46 by 5.44:
         met1 rails VGND at y = 0 and 5.44, VPWR at 2.72 (0.48 wide, ABUTMENT),
         nwell centred on 2.72, li1 signal pins 0.17 wide on x = 0.23 + 0.46k
  lib    the kit's peer tt group (ff with its clear / preset, setup/hold,
         recovery/removal at each control, rising_edge/clear/preset arcs)
         as placeholder values, renamed, in a library named like our tt view
  gds    boundary, rails, nwell, pwell/nwell pins, li1 pins with labels; no devices
  spice  an empty subcircuit with the ports of the cell's hand schematic: the
         layout has no devices, so LVS sees a black box, which
         alder.block.lvs reports as a failure
"""
import os
import re

from alder import ROOT, AlderError
from alder.kit import kit
from alder.rules import R, L

SITE = "alder2h"
LOW, HIGH = (0.85, 1.55), (3.89, 4.59)          # pin y ranges: lower and upper half
# cell: (sites if the layout script names none, the kit's peer, signal pins (name, direction, site column k: x = 0.23 + 0.46k, y range))
CELLS = {
    "al_dfrbp2h_1": (11, "sky130_fd_sc_hd__dfrbp_1",
                     [("CLK", "INPUT", 1, LOW), ("D", "INPUT", 3, LOW), ("RESET_B", "INPUT", 5, LOW),
                      ("Q", "OUTPUT", 7, HIGH), ("Q_N", "OUTPUT", 9, HIGH)]),
    "al_dfbbp2h_1": (12, "sky130_fd_sc_hd__dfbbp_1",
                     [("CLK", "INPUT", 1, LOW), ("D", "INPUT", 3, LOW), ("SET_B", "INPUT", 5, LOW),
                      ("RESET_B", "INPUT", 7, LOW), ("Q", "OUTPUT", 7, HIGH), ("Q_N", "OUTPUT", 9, HIGH)]),
}
CELL = "al_dfrbp2h_1"                           # the default (the block's first flop)
KINDS = ("gds", "lef", "lib", "spice")
OUT = os.path.join(ROOT, "build", "standin")


def _cell(cell):
    if cell not in CELLS:
        raise AlderError(f"no stand-in for cell {cell!r}; stand-ins: {', '.join(sorted(CELLS))}")
    return CELLS[cell]


def sites(cell):
    """The cell's width in sites: SITES of its layout script, else the table's."""
    path = os.path.join(ROOT, "cells", cell, cell + ".py")
    text = open(path).read() if os.path.isfile(path) else ""
    m = re.search(r"^SITES\s*=\s*(\d+)\s*$", text, re.M)
    n = int(m.group(1)) if m else _cell(cell)[0]
    if n <= max(k for _, _, k, _ in _cell(cell)[2]):
        line = text[:m.start()].count("\n") + 1 if m else 1
        raise AlderError(f"{path}:{line}: SITES = {n} leaves no room for the stand-in's pins")
    return n


def _geom(cell):
    _, _, pins = _cell(cell)
    sites_ = sites(cell)
    sw, sh = R("site.width"), R("site.height")
    w, h = round(sites_ * sw, 3), round(2 * sh, 3)
    rw, li = R("rail.width") / 2, R("rail.li") / 2
    nb, ext = R("nwell.bottom"), R("nwell.ext")
    rails = [("VGND", 0.0), ("VPWR", sh), ("VGND", h)]
    pins = [(n, d, round(sw / 2 + k * sw - li, 3), y0, round(sw / 2 + k * sw + li, 3), y1)
            for n, d, k, (y0, y1) in pins]
    return dict(w=w, h=h, sw=sw, rw=rw, rails=rails, pins=pins,
                nwell=(-ext, nb, w + ext, round(h - nb, 3)), pwell_top=round(nb - R("difftap.9"), 3))


def lef(path, cell=CELL):
    g = _geom(cell)
    f = lambda *v: " ".join(f"{x:.3f}" for x in v)
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
           f"SITE {SITE}", "  SYMMETRY Y ;", "  CLASS CORE ;", f"  SIZE {g['sw']:.3f} BY {g['h']:.3f} ;",
           f"END {SITE}", f"MACRO {cell}", "  CLASS CORE ;", f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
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
            f"END {cell}", "END LIBRARY", ""]
    open(path, "w").write("\n".join(out))
    return path


def liberty(path, corner_lib=None, cell=CELL, lib_name=None):
    """The kit's peer group of corner_lib (default the kit's tt) renamed to cell."""
    _, peer, _ = _cell(cell)
    lib_name = lib_name or f"{cell}__tt_025C_1v80"
    src = corner_lib or kit().sc_lib_tt
    text = open(src).read()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    m = re.search(r'^([ \t]*)cell\s*\("%s"\)\s*\{' % peer, text, re.M)
    if not first or not m:
        raise AlderError(f"{src}: no cell {peer}")
    end = re.search(r"^%s\}" % m.group(1), text[m.end():], re.M)
    body = text[m.start():m.end() + end.end()]
    g = _geom(cell)
    body = body.replace(f'"{peer}"', f'"{cell}"', 1)
    body = re.sub(r"\barea : [\d.]+;", f"area : {g['w'] * g['h']:.6f};", body, count=1)
    body = re.sub(r'cell_footprint : "[^"]*";', f'cell_footprint : "{cell}";', body, count=1)
    head = re.sub(r'^library\s*\("[^"]*"\)', f'library ("{lib_name}")', text[:first.start()], count=1)
    note = f"/* STAND-IN for {cell}: the values of the kit's {peer} ({os.path.basename(src)}); not sign-off. */\n"
    open(path, "w").write(note + head + body + "\n}\n")
    return path


def gds(path, cell=CELL):
    import klayout.db as db
    g = _geom(cell)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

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


def ports(cell, path=None):
    """The ports of the cell's hand schematic (default cells/<cell>/<cell>.spice), in its order."""
    path = path or os.path.join(ROOT, "cells", cell, cell + ".spice")
    try:
        text = open(path).read()
    except OSError as e:
        raise AlderError(f"{path}: cannot read ({e.strerror})") from None
    m = re.search(r"^\.subckt\s+%s\s+(.*(?:\n\+.*)*)" % re.escape(cell), text, re.M | re.I)
    if not m:
        raise AlderError(f"{path}:1: no .subckt {cell}")
    got = m.group(1).replace("\n+", " ").split()
    want = {p[0] for p in _cell(cell)[2]} | {"VGND", "VNB", "VPB", "VPWR"}
    if set(got) != want:
        line = text[:m.start()].count("\n") + 1
        raise AlderError(f"{path}:{line}: ports {got}, the stand-in has {sorted(want)}")
    return got


def spice(path, cell=CELL):
    open(path, "w").write(f"* STAND-IN: no devices (a black box for LVS)\n"
                          f".subckt {cell} {' '.join(ports(cell))}\n.ends\n")
    return path


def write(outdir, cell=CELL):
    _cell(cell)
    os.makedirs(outdir, exist_ok=True)
    p = lambda ext: os.path.join(outdir, cell + ext)
    return {"lef": lef(p(".lef"), cell), "lib": liberty(p("__tt_025C_1v80.lib"), cell=cell),
            "gds": gds(p(".gds"), cell), "spice": spice(p(".spice"), cell)}


# ---------------------------------------------------------------- the block's choice
def choice(text, cells=tuple(CELLS)):
    """ALDER_BLOCK_STANDIN -> {cell: kinds}: '' or '0' none; '1' every kind of
    every flop; else words separated by commas, each a kind (of every flop),
    a cell (all its kinds) or cell:kind, e.g. 'al_dfbbp2h_1' or 'lib'."""
    text = (text or "").strip()
    if text in ("", "0"):
        return {}
    out = {}
    words = [w.strip() for w in text.split(",") if w.strip()] if text != "1" else list(cells)
    for w in words:
        if ":" in w:
            cell, _, kind = w.partition(":")
        else:
            cell, kind = (w, "") if w in CELLS else ("", w)
        targets = [cell] if cell else list(cells)
        kinds = KINDS if not kind else (kind,)
        bad = [c for c in targets if c not in cells] + [k for k in kinds if k not in KINDS]
        if bad or not targets:
            raise AlderError(f"ALDER_BLOCK_STANDIN={text!r}: {w!r} is not a kind ({', '.join(KINDS)}), "
                             f"a cell ({', '.join(cells)}) or cell:kind")
        for c in targets:
            out[c] = tuple(sorted(set(out.get(c, ())) | set(kinds)))
    return out


def views(v, chosen, outdir=OUT):
    """The views v (cell -> kind -> path) with the chosen {cell: kinds} replaced
    by stand-ins written to outdir/<cell>/."""
    for cell, kinds in chosen.items():
        bad = sorted(set(kinds) - set(KINDS))
        if cell not in v or bad or not kinds:
            raise AlderError(f"stand-in {cell} {sorted(kinds)}: the cell must be in the block and each kind "
                             f"one of {', '.join(KINDS)}")
        s = write(os.path.join(outdir, cell), cell)
        v[cell].update({k: s[k] for k in kinds})
    return v
