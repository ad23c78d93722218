"""A flip-flop arc's off-grid point judged with the table's own
interpolation error allowed for (alder.xcheck.seqarcs): our values at the
four grid points around it, interpolated as the table is, against ours at
the point.  The allowance takes the table's grid values as right and
allows only its interpolation between them: where the table misses at a
checked grid point, its off-grid point is judged without it (and nothing
around it is simulated).

    cell_of(a, label) -> the four grid points around off-grid point `label`
    grid_pass(view, a, figure, res) -> the figure passes at every checked grid point
    allowance(a, figure, label, slew, load, sim, res) -> the table's own interpolation error
"""
import re

from alder.xcheck import arcs, libview

TIMING = arcs.TIMING


def table(a):
    return next(iter(a["tables"].values()), None)


def points(a):
    t = table(a)
    return arcs.points(t) if t is not None and t.loads else []


def cell_of(a, label):
    """The grid points [(label, slew, load, (i, j))] around off-grid point `label` of arc a."""
    t = table(a)
    i, j = (int(x) for x in re.findall(r"\[(\d+)\.5\]", label))
    return [(f"around {label}: grid[{x}][{y}]", t.slews[x], t.loads[y], (x, y)) for x in (i, i + 1) for y in (j, j + 1)]


def grid_pass(v, a, n, res):
    """Does figure n of arc a pass at every checked grid point (res: seqarcs.results)?"""
    from alder.xcheck.rows import Row
    tab = a["tables"].get(n) if n in TIMING else a["power"].get(n)
    if tab is None or (n in arcs.POWER and not tab.slews):
        return False
    for label, slew, load, ij in points(a):
        got = res.get((a["out"], a["pin"], a["type"], label), [])
        vals = [x[n] for x in got if not isinstance(x, str) and n in x]
        if ij is None:
            continue
        if not vals or any(isinstance(x, str) for x in got):
            return False
        sim = max(vals) if n in TIMING else sum(vals) / len(vals)
        if not Row(v.corner, n, "", tab.at(*ij), sim, True, scale=0.5 * load * v.vdd ** 2 if n in arcs.POWER
                   else None).ok:
            return False
    return True


def allowance(a, n, label, slew, load, sim, res):
    """|our own values at the four grid points around, interpolated as the
    table is, - ours at the point|: the table's own interpolation error (0
    when those points were not simulated)."""
    cell = cell_of(a, label)
    got = [[x[n] for x in res.get((a["out"], a["pin"], a["type"], lab), []) if not isinstance(x, str) and n in x]
           for lab, _, _, _ in cell]
    if not all(got):
        return 0.0
    red = max if n in TIMING else (lambda x: sum(x) / len(x))
    (i, j), (i1, j1) = cell[0][3], cell[3][3]
    t = table(a)                       # every table of an arc on one grid
    g = [red(x) for x in got]           # [i][j], [i][j+1], [i+1][j], [i+1][j+1]
    ours = libview.Table([t.slews[i], t.slews[i1]], [t.loads[j], t.loads[j1]], [g[:2], g[2:]])
    return abs(ours.interp(slew, load) - sim)
