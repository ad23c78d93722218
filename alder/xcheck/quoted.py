"""Figures the other views quote, against the cross-check's own simulations:

    specify    views/<cell>/<cell>.v path delays (ns) = cell_rise, cell_fall at
               the middle point of the tt tables
    datasheet  views/<cell>/<cell>.md: pin capacitance (tt), every delay,
               transition and energy row, max_capacitance and leakage, per corner

Each within its entry type's tolerance plus half a unit of the last digit
printed; max_capacitance, which the cross-check brackets instead of
simulating (no simulated value), equal to the Liberty's own figure within
half a unit of the last digit printed (its bracket row judges that figure).
A quoted figure whose simulation is missing fails.
"""
import os
import re

from alder.xcheck import arcs


def _sim(rows, corner, kind, key):
    hit = [r for r in rows if r.corner == corner and r.kind == kind and r.key == key
           and (r.sim is not None or r.runs is not None)]
    return hit[0] if hit else None


def _half_digit(text):
    d = text.split(".")[1] if "." in text else ""
    return 0.5 * 10 ** -len(d)


def rows(cell, views, by_section, sim_rows):
    from alder.xcheck.rows import Row
    out = []

    def add(view, kind, where, quoted_text, unit, key):
        r = _sim(sim_rows, view.corner, kind, key)
        exact = r is not None and r.runs is not None          # a bracketed figure: the Liberty's own
        sim = None if r is None else r.lib if exact else r.sim
        out.append(Row(view.corner, kind, where, float(quoted_text) * unit, sim, True,
                       None if sim is not None else "no simulation",
                       _scale(view) if kind.endswith("power") else None, key,
                       slack=_half_digit(quoted_text) * unit, tol=0.0 if exact else None))

    def mid(view):
        return arcs.points(arcs.grid(view))[0][0]

    def missing(view, where, why):
        out.append(Row(view.corner, "function", where, 0, 1, True, why))

    tt = by_section.get("tt")
    vfile = os.path.join(views, cell.name + ".v")
    if tt and not os.path.isfile(vfile):
        missing(tt, "specify", f"no {vfile}: its figures cannot be checked")
    elif tt:
        text = open(vfile).read()
        ts = re.search(r"`timescale\s+1ns\b", text)
        paths = re.findall(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([\d.]+)\s*,\s*([\d.]+)\s*\)", text)
        if not paths:
            missing(tt, "specify", f"{vfile} has no specify path delay to check")
        for p, o, r, f in paths:
            for kind, val in (("cell_rise", r), ("cell_fall", f)):
                add(tt, kind, f"specify ({p} => {o}) {kind}" + ("" if ts else " (no 1ns timescale)"),
                    val if ts else "nan", 1e-9, (p, mid(tt)))
    md = os.path.join(views, cell.name + ".md")
    if not os.path.isfile(md):
        for v in list(by_section.values())[:1]:
            missing(v, "datasheet", f"no {md}: its figures cannot be checked")
        return out
    text = open(md).read()
    if tt:
        for p, c in re.findall(r"^\| (\w+) \| input \| ([\d.]+) \|", text, re.M):
            add(tt, "capacitance", f"datasheet pin {p} capacitance", c, 1e-12, (p, mid(tt)))
    for sec, body in re.findall(r"^## Delay and energy, (\w+),.*?\n(.*?)(?=^## |\Z)", text, re.M | re.S):
        v = by_section.get(sec)
        if v is None:
            continue
        for p, o, kind, unit, ours in re.findall(r"^\| (\w+)->(\w+) \| (\w+) \((ns|pJ)\) \| (-?[\d.]+) \|", body, re.M):
            add(v, kind, f"datasheet {p}->{o} {kind}", ours, 1e-9 if unit == "ns" else 1e-12, (p, mid(v)))
        m = re.search(r"max_capacitance.*?\): ([\d.]+) pF", body)
        if m:
            add(v, "max_capacitance", "datasheet max_capacitance", m.group(1), 1e-12, (v.output["name"], None))
        m = re.search(r"Leakage \(cell_leakage_power\): ([\d.]+) nW", body)
        if m:
            add(v, "cell_leakage_power", "datasheet cell_leakage_power", m.group(1), 1e-9, (None, None))
    return out


def _scale(view):
    """Energy scale of an output edge at the middle load: C VDD^2 / 2."""
    t = arcs.grid(view)
    return 0.5 * t.loads[len(t.loads) // 2] * view.vdd ** 2
