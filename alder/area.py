"""Cell size in sites: ours from the GDS boundary (prBoundary) or a LEF,
the kit's from its LEF."""
import ast
import re

import klayout.db as db

from alder import AlderError
from alder.kit import kit
from alder.rules import R, L


def gds_size(gds, top):
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(top)
    if c is None:
        raise AlderError(f"{gds}: no cell {top}")
    bb = db.Region(c.begin_shapes_rec(ly.layer(*L("prBoundary")))).bbox().to_dtype(ly.dbu)
    if bb.empty():
        raise AlderError(f"{gds}: cell {top} has no prBoundary")
    return bb.width(), bb.height()


def lef_size(path, macro):
    text = open(path).read()
    m = re.search(r"^MACRO\s+%s\s*$(.*?)^END\s+%s\s*$" % (re.escape(macro), re.escape(macro)), text, re.M | re.S)
    if not m:
        raise AlderError(f"{path}: no MACRO {macro}")
    s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    return float(s.group(1)), float(s.group(2))


def sites(width):
    n = width / R("site.width")
    if abs(n - round(n)) > 1e-6:
        raise AlderError(f"width {width} is not a whole number of {R('site.width')} um sites")
    return int(round(n))


def kit_sites(macro):
    return sites(lef_size(kit().sc_lef, macro)[0])


def kit_peers(script):
    """KIT_PEERS = [...] from a reference layout script."""
    tree = ast.parse(open(script).read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "KIT_PEERS" for t in node.targets):
            return list(ast.literal_eval(node.value))
    return []
