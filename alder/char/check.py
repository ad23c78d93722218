"""Checks of committed Liberty files:

    check_fresh     every figure within 1% of a fresh run, every text equal,
                    the same kind of netlist (product or development); a
                    file cut short fails as such; a flop's constraints, when
                    the fresh run is the bracket mode (alder.char.bracket), by
                    their bracket verdicts
    check_sta       OpenSTA reads each file with no warning
    check_offgrid   a combinational arc re-simulated off the grid
    check_labels    a flop's constraint tables hold the values of the searches
                    of the kind their labels name (alder.char.seqlabels)
    check(cell, views=None, figs=None) -> (ok, reasons)     all of them, alder.char.monotone
                    (every delay / transition row rises with load, or is a listed exception)
                    and, for a flop, alder.char.seqcheck: consistency with the model, STA paths
"""
import os
import re
import subprocess

from alder import AlderError, cores
from alder.char import bracket, core, kitref, monotone, seqcheck, seqlabels, writer
from alder.char.deck import CORNERS
from alder.char.libparse import cut_short, flatten, parse, read
from alder.tools import env


def _num(v):
    try:
        if isinstance(v, list):
            return [[float(x) for x in a.split(",")] for a in v]
        return float(v)
    except ValueError:
        return None


FRESH_REL = 0.01       # committed figure vs a fresh run (the runs are deterministic: equal to the digit)
FRESH_FLOOR = 1e-9     # in the file's units (ns, pF, pJ, nW): only for figures that are 0


def compare(ref, new):
    """Reasons why Liberty text `ref` (committed) differs from `new` (fresh):
    a key in one only, a text attribute not equal, a number off by more than
    FRESH_REL (every number: tables, capacitances, leakage, limits)."""
    a, b = flatten(parse(ref)), flatten(parse(new))
    bad = [f"only in committed: {'/'.join(k)}" for k in a.keys() - b.keys()]
    bad += [f"missing from committed: {'/'.join(k)}" for k in b.keys() - a.keys()]
    for k in sorted(a.keys() & b.keys()):
        x, y, where = _num(a[k]), _num(b[k]), "/".join(k[1:])
        if x is None or y is None:
            if a[k] != b[k]:
                bad.append(f"{where}: {a[k]!r} != fresh {b[k]!r}")
            continue
        xs = [v for r in x for v in r] if isinstance(x, list) else [x]
        ys = [v for r in y for v in r] if isinstance(y, list) else [y]
        if len(xs) != len(ys):
            bad.append(f"{where}: {len(xs)} numbers, fresh has {len(ys)}")
            continue
        ncol = len(x[0]) if isinstance(x, list) else 1
        for n, (u, v) in enumerate(zip(xs, ys)):
            if abs(u - v) > FRESH_REL * abs(v) + FRESH_FLOOR:
                pt = f"[{n // ncol}][{n % ncol}]" if isinstance(x, list) else ""
                bad.append(f"{where}{pt}: committed {u:.6g}, fresh {v:.6g} (limit {FRESH_REL:.0%})")
    return bad


def sta_read(path, wd):
    """Reasons from OpenSTA reading one Liberty file (any warning or error)."""
    tcl = os.path.join(wd, "read_lib.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_liberty {{{os.path.abspath(path)}}}\nputs STA_READ_OK\n")
    p = cores.run(["sta", "-no_splash", "-exit", tcl], cwd=wd, text=True, env=env(),
                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    lines = [l for l in p.stdout.splitlines() if re.search(r"warning|error", l, re.I)]
    if p.returncode or "STA_READ_OK" not in p.stdout and not lines:
        lines.append(f"sta exit {p.returncode}: {p.stdout.strip()[-300:]}")
    return [f"OpenSTA {os.path.basename(path)}: {l.strip()}" for l in lines]


def bilinear(xs, ys, table, x, y):
    i = max(0, min(len(xs) - 2, sum(v <= x for v in xs) - 1))
    j = max(0, min(len(ys) - 2, sum(v <= y for v in ys) - 1))
    u, w = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
            + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])


def committed(cell, corner, views=None):
    return writer.lib_path(cell, corner, views or cell.views)


def timing_table(libgroup, cell, pin, table):
    out = kitref.kit_output(libgroup.one("cell", cell.name))
    t = [g for g in out.all("timing") if g.attrs.get("related_pin") == pin]
    if len(t) != 1:
        raise AlderError(f"Liberty: no single timing arc {pin} -> {out.args[0]}")
    g = t[0].one(table)
    return g.nums("index_1"), g.nums("index_2"), g.nums("values")


def _cap(reasons, n=20):
    return reasons[:n] + ([f"... and {len(reasons) - n} more"] if len(reasons) > n else [])




def check_fresh(cell, paths, figs=None):
    """(a) every figure of the committed files {corner: path} against a
    fresh run: `figs` ({corner: figures}) when given (and the fresh Liberty
    is not written), else a characterisation of those corners now (its
    Liberty goes to build/<cell>/lib/).  Figures of the bracket mode judge
    a flop's constraints by their bracket verdicts: a point of the file at
    another value than the figures were bracketed at is bracketed now at
    the file's value (a few small decks); every point whose verdict is not
    good is a reason."""
    bad = []
    if figs is None:
        figs = core.characterise_many(cell, tuple(paths))
        for fig in figs.values():
            writer.save(cell, fig)
    for c, path in paths.items():
        if c not in figs:
            bad.append(f"{c}: no fresh figures of this corner to compare {path} with")
            continue
        if not os.path.isfile(path):
            bad.append(f"{c}: missing committed Liberty {path}")
            continue
        with open(path) as f:
            old = f.read()
        new = writer.liberty_text(figs[c])
        short = cut_short(old)
        if short:
            bad.append(f"{c}: committed file {path} is {short}")
            continue
        bad += [f"{c}: {r}" for r in provenance(old, new)]
        try:
            if "bracket" in figs[c]:
                new, miss = _bracketed(cell, c, path, figs[c])
                bad += [f"{c}: {r}" for r in miss]
            bad += _cap([f"{c}: {r}" for r in compare(old, new)])
        except AlderError as e:
            bad.append(f"{c}: committed file unreadable: {e}")
    return bad


def _bracketed(cell, corner, path, fig):
    """(the Liberty text of the figures with the file's constraint values,
    the bracket's misses): the points of the file at other values than the
    figures were bracketed at (a damaged copy) bracketed now."""
    have = bracket.tables(cell, path)
    ents, now = fig["bracket"], {}
    for e in ents:
        vals = have.get((e["pin"], e["related"], e["type"], e["key"]))
        try:
            v = vals[e["i"]][e["j"]]
        except (TypeError, IndexError):
            continue                   # no such table or point in the file: compare() names it
        if abs(v - e["f"]) > 1e-10:
            now[(e["pin"], e["related"], e["type"], e["key"], e["i"], e["j"])] = v
    if now:
        again = {bracket.where(e): e for e in bracket.recheck(cell, corner, kitref.flop_grid(corner, cell, cell.flop), now)}
        ents = [again.get(bracket.where(e), e) for e in ents]
    fig = dict(fig, pins={p: dict(d) for p, d in fig["pins"].items()})
    bracket.apply(fig, cell, fig, ents)
    return writer.liberty_text(fig), bracket.misses(ents)


def check_sta(cell, paths):
    """(b) OpenSTA reads every committed file without a warning or error."""
    wd = cell.sub("lib", "sta")
    return [r for p in paths.values() for r in _cap(sta_read(p, wd), 10)]

def provenance(old, new):
    """A development-netlist Liberty never passes for a product one (nor the
    other way round): the header comment says which netlist was characterised."""
    dev = lambda t: "development netlist" in t[:t.find("library (")]
    if dev(old) != dev(new):
        what = lambda t: "a development netlist" if dev(t) else "the parasitic netlist"
        return [f"committed file was characterised from {what(old)}, this run from {what(new)}"]
    return []


def check_offgrid(cell, path, corner="tt_025C_1v80", pin="A", table="cell_rise", i=3, j=3):
    """(c) one arc re-simulated at the geometric midpoint of grid cell
    (i-1..i, j-1..j) lands within 5% or 2 ps of the table's bilinear value."""
    try:
        xs, ys, vals = timing_table(read(path), cell, pin, table)
        x, y = (xs[i - 1] * xs[i]) ** 0.5, (ys[j - 1] * ys[j]) ** 0.5
        want = bilinear(xs, ys, vals, x, y)
        got = core.simulate_point(cell, corner, x, y)[pin][table]
    except AlderError as e:
        return [f"off-grid check: {e}"]
    msg = (f"{corner} {pin}->{cell.outputs[0]} {table} at slew {x:.4g} ns, load {y:.4g} pF: "
           f"simulated {got:.4f} ns, table interpolates {want:.4f} ns (limit 5% or 2 ps)")
    return [msg] if abs(got - want) > max(0.05 * abs(want), 0.002) else []


def check(cell, views=None, figs=None):
    """(ok, reasons): the committed Liberty files in `views` (default
    views/<cell>/) agree with a fresh run (a: `figs` when given, else one
    now), read cleanly in OpenSTA (b), every delay and transition row
    rises with load or is listed in cells/<cell>/<cell>.monotone (alder.char.monotone);
    a combinational cell's A->Y cell_rise re-simulated off the grid matches
    the table (c); a flop's files agree with its model and OpenSTA times
    setup, hold, recovery and removal paths through it (d), and each of its
    constraint tables holds the values of the searches of the kind its label
    names (e)."""
    cell = core.as_cell(cell)
    paths = {c: committed(cell, c, views) for c in CORNERS}
    missing = [p for p in paths.values() if not os.path.isfile(p)]
    if missing:
        return False, [f"missing committed Liberty {p}" for p in missing]
    short = [f"{c}: committed file {p} is {w}" for c, p in paths.items() for w in [cut_short(open(p).read())] if w]
    if short:
        return False, short
    if figs is None:            # one fresh run serves the comparison and the flop's labels
        figs = core.characterise_many(cell, tuple(paths))
        for fig in figs.values():
            writer.save(cell, fig)
    bad = check_fresh(cell, paths, figs) + check_sta(cell, paths) + monotone.check(cell, paths)
    if cell.flop is None:
        bad += check_offgrid(cell, paths["tt_025C_1v80"])
    else:
        bad += seqcheck.check(cell, paths)
        if not any("bracket" in f for f in figs.values()):       # the bracket probes each table at its label's values
            bad += check_labels(cell, paths, figs)
    return not bad, bad


def check_labels(cell, paths, figs):
    """(e) a flop: each constraint table holds the values of the searches of
    the kind its label names (alder.char.seqlabels), in every corner with
    fresh figures (check_fresh reports a corner without)."""
    return [f"{c}: {r}" for c, p in paths.items() if c in figs for r in _cap(seqlabels.check(cell, p, figs[c]))]
