"""Cell size in sites: ours from the GDS boundary (prBoundary) or a LEF,
the kit's from its LEF.

Sites are 0.46 um wide.  A cell's area is counted two ways (site_counts):
in single-height (unithd) sites, where a double-height cell of N sites
counts 2N, and in double-height equivalents, where a kit cell of M unithd
sites counts M/2.  kit_sites(macro) is the width in sites of a kit cell."""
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
    """Width in sites of a kit cell, from the kit LEF (all are one row tall)."""
    return sites(lef_size(kit().sc_lef, macro)[0])


def rows(height, where="cell"):
    """1 for a unithd cell (2.72 um), 2 for a double-height one (5.44 um)."""
    n = height / R("site.height")
    if abs(n - round(n)) > 1e-6 or round(n) not in (1, 2):
        raise AlderError(f"{where}: height {height:.3f} um is not 1 or 2 rows of {R('site.height')} um")
    return int(round(n))


def site_counts(width, height, where="cell"):
    """(single-height sites of area, double-height equivalents) of a cell."""
    try:
        single = sites(width) * rows(height, where)
    except AlderError as e:
        raise AlderError(str(e) if str(e).startswith(where) else f"{where}: {e}") from None
    return single, single / 2


def gds_counts(gds, top):
    return site_counts(*gds_size(gds, top), where=f"{gds}: cell {top}")


def kit_counts(macro):
    """site_counts of a kit cell from the kit LEF: dfrtp_1 -> (20, 10.0)."""
    k = kit()
    return site_counts(*lef_size(k.sc_lef, macro), where=f"{k.sc_lef}: MACRO {macro}")


def kit_peers(script):
    """KIT_PEERS = [...] from a reference layout script."""
    tree = ast.parse(open(script).read())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "KIT_PEERS" for t in node.targets):
            return list(ast.literal_eval(node.value))
    return []
