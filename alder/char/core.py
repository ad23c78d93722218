"""Characterisation of one cell: every deck of every corner on one pool of
ngspice processes, the figures of each corner (kept as JSON beside the
Liberty in build/<cell>/lib/), and the Liberty files.

    characterise_many(cell, corners, netlist=None, committed=None) -> {corner: figures}
        committed {corner: path}: the bracket mode of those corners (a flop's
        committed constraints probed, not searched: alder.char.bracket, where
        its semantics are); its decks run in build/<cell>/lib/bracket/<corners>
    write_all(cell, netlist=None) -> [paths]
    simulate_point(cell, corner, slew, load)    one off-grid delay point
"""
import ast
import json
import os
import re
import sys

from alder import AlderError
from alder.cell import Cell
from alder.char import bracket, comb, deck, flop, kitref, progress, writer
from alder.char.deck import CORNERS
from alder.rules import R


def as_cell(cell):
    return cell if isinstance(cell, Cell) else Cell(cell)


def area(cell, development=False):
    """um^2 from the cell's LEF (views, else build).  Only for a development
    run (no layout yet) the layout script's declared SITES and rows stand in."""
    for p in (os.path.join(cell.views, cell.name + ".lef"), os.path.join(cell.build, "lef", cell.name + ".lef")):
        if os.path.isfile(p):
            m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(p).read(), re.M)
            if m:
                return round(float(m.group(1)) * float(m.group(2)), 6)
    if development:
        sites, rows = declared_size(cell.script)
        if sites:
            return round(sites * R("site.width") * rows * R("site.height"), 6)
    raise AlderError(f"{cell.name}: no LEF (views or build) to take the cell size from; run `make lef` first")


def declared_size(script):
    """(SITES, rows) of a layout script: its SITES constant and the rows=
    keyword of its template call (rows 1 when absent)."""
    tree = ast.parse(open(script).read())
    sites = next((n.value.value for n in tree.body if isinstance(n, ast.Assign)
                  and any(getattr(t, "id", "") == "SITES" for t in n.targets) and isinstance(n.value, ast.Constant)), None)
    rows = next((k.value.value for n in ast.walk(tree) if isinstance(n, ast.Call) for k in n.keywords
                 if k.arg == "rows" and isinstance(k.value, ast.Constant)), 1)
    return sites, rows


def comb_kit_figures(corner, cell, fig):
    """The kit twin's figures at its mid slew / mid load, for the report."""
    _, kc = kitref.kit_cell(corner, kitref.kit_twin(cell))
    kout = kitref.kit_output(kc)
    mi, mj = len(fig["slews"]) // 2, len(fig["loads"]) // 2
    k = {"name": kitref.kit_twin(cell), "point": dict(slew=fig["slews"][mi], load=fig["loads"][mj]), "arcs": {}, "pins": {},
         "cell_leakage_power": float(kc.attrs["cell_leakage_power"])}
    for t in kout.all("timing"):
        p = t.attrs["related_pin"]
        k["arcs"][p] = {n: t.one(n).nums("values")[mi][mj] for n in comb.TIMING}
    for ip in kout.all("internal_power"):
        k["arcs"][ip.attrs["related_pin"]].update({n: ip.one(n).nums("values")[mi][mj] for n in comb.POWER})
    for p in kc.all("pin"):
        if p.attrs.get("direction") == "input":
            k["pins"][p.args[0]] = {n: float(p.attrs[n]) for n in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return k


def _kind(cell):
    """The module that characterises this cell: comb, or flop for a cell
    whose model holds a flop (alder.seq)."""
    return comb if cell.flop is None else flop


def characterise_many(cell, corners=tuple(CORNERS), netlist=None, committed=None):
    """{corner: figures} for several corners, all decks on one pool; with
    `committed` ({corner: committed Liberty path}), those corners of a flop
    in the bracket mode (alder.char.bracket)."""
    cell = as_cell(cell)
    for c in corners:
        if c not in CORNERS:
            raise AlderError(f"unknown corner {c}; corners: {' '.join(CORNERS)}")
    committed = {c: p for c, p in (committed or {}).items() if c in corners}
    net = deck.netlist(cell, netlist)
    kind = _kind(cell)
    probe = bool(committed) and kind is flop
    # the bracket mode's folder per corner set: each corner's fresh run may run beside the other's (CI)
    wd = cell.sub("lib", "bracket", "-".join(sorted(committed))) if committed else cell.sub("lib", "run")
    plans = {}
    for c in corners:
        if probe and c in committed:
            plans[c] = flop.jobs(cell, c, net, searches=False)
            plans[c]["bracket"] = bracket.entries(cell, plans[c]["grid"], committed[c])
            plans[c]["jobs"] += bracket.jobs(cell, c, net, plans[c]["grid"], plans[c]["bracket"])
        else:
            plans[c] = kind.jobs(cell, c, net)
    bar = progress.Progress(f"lib {cell.name} ({' '.join(corners)})")
    try:
        results, timing = deck.run_all(plans, wd, bar)
    finally:
        bar.close()
    timing["profile"] = profile(results, timing)
    print(f"lib {cell.name}: {timing['cpu_s']:.0f} CPU-s in {timing['jobs']} ngspice processes "
          f"({timing['wall_s']:.0f} s wall, {timing['processes']} at once)", file=sys.stderr, flush=True)
    out = {}
    for c in corners:
        fig = kind.figures(cell, c, plans[c], [r for r in results if r[0] == c])
        if "bracket" in plans[c]:
            bracket.judge(plans[c]["bracket"], [r for r in results if r[0] == c], wd)
            bracket.apply(fig, cell, plans[c]["grid"], plans[c]["bracket"])
        fig.update(cell=cell.name, corner=c, vdd=CORNERS[c]["vdd"], temp=CORNERS[c]["temp"],
                   area=area(cell, development=net[2].startswith("development")),
                   source=net[2], run=timing)
        if kind is comb:
            fig.update(function=plans[c]["fn"], output=cell.outputs[0], kit=comb_kit_figures(c, cell, fig))
        with open(os.path.join(wd if committed else cell.sub("lib"), f"{cell.name}__{c}.json"), "w") as f:
            json.dump(fig, f, indent=1)
        out[c] = fig
    return out


def profile(results, timing):
    """{quantity: {decks, transients, cpu_s}} of a run: its cost (the CPU of
    its ngspice processes) per measured quantity.  A constraint deck holds
    one table (one search kind); its transients are its searches' own count."""
    out = {}
    seen = set()
    for c, job, rows in results:
        kind = job[3]
        if kind in ("constraint", "probe"):
            kind = job[4][0]["kind"] if kind == "constraint" else job[4][0][0]["kind"] + " probe"
            n = sum(int(d["nt"]) for _, _, _, d in rows)
        else:
            n = 1 if kind == "leak" else len(rows)
        e = out.setdefault(kind, dict(decks=0, transients=0, cpu_s=0.0))
        e["decks"] += 1
        e["transients"] += n
        e["cpu_s"] = round(e["cpu_s"] + timing["deck_cpu_s"][job[0]], 1)
        seen.add(job[0])
    for name, cpu in timing["deck_cpu_s"].items():      # decks with no figures of their own (a flop's sequence)
        if name not in seen:
            e = out.setdefault(name.split("_")[-1].rstrip("0123456789"), dict(decks=0, transients=0, cpu_s=0.0))
            e["decks"] += 1
            e["transients"] += 1
            e["cpu_s"] = round(e["cpu_s"] + cpu, 1)
    return out


def characterise(cell, corner, netlist=None):
    return characterise_many(cell, (corner,), netlist)[corner]


def write_all(cell, netlist=None):
    cell = as_cell(cell)
    return [writer.save(cell, fig) for fig in characterise_many(cell, netlist=netlist).values()]


def write(cell, corner, netlist=None):
    cell = as_cell(cell)
    return writer.save(cell, characterise(cell, corner, netlist))


def simulate_point(cell, corner, slew, load):
    """cell_rise/... of every arc at one (off-grid) point: {pin: {table: value}}."""
    cell = as_cell(cell)
    plan = comb.jobs(cell, corner, deck.netlist(cell), points=[(0, 0, slew, load)])
    wd = cell.sub("lib", "point")
    res, _ = deck.run_all({corner: plan}, wd)
    out = {}
    for _, (name, _, _, _, duts, _), rows in res:
        for _, _, _, d in rows:
            for k, p, st, sense in duts:
                v = {"cell_rise": d[f"dr{k}"] * 1e9, "cell_fall": d[f"df{k}"] * 1e9,
                     "rise_transition": d[f"tr{k}"] * 1e9, "fall_transition": d[f"tf{k}"] * 1e9}
                o = out.setdefault(p, {})
                for n, x in v.items():
                    o[n] = max(o.get(n, x), x)
    return out
