"""The figure rows of a flop's datasheet, ours beside the kit peer's (both
read from Liberty, pins matched by role: clock, data, async pin, outputs by
IQ / IQ_N), at each corner:

    clock -> output delays and transitions, async -> output delays, at the
    tables' middle point (kit grid: slew index 3, load index 3);
    setup, hold (data rising and falling), recovery, removal (and, with a
    clear and a preset, each one's non-seq setup and hold related to the
    other) at the constraint grid's points [0][0] and [1][1]; min pulse widths at [0] and
    [1]; input capacitances; clock-arc and clock-pin energy; leakage;
    max_capacitance.

    rows(cell, corner, lib_group, kit_cell_group, peer) -> markdown lines
    source(cell, corner) -> the sentence naming where a corner's figures come
        from (the committed Liberty and the `make` commands that write and
        check it; the kit's Liberty file); ours_from(cell, corner) its first half
    strike(cell, views) -> markdown lines: the worst storage and clock nets'
        Qcrit beside the kit dfrtp_1's, from the committed strike report
        (alder.strike; none without one)
    kit_leakage(peer, corner) -> markdown lines: what the kit peer's own
        netlists give beside its Liberty leakage, from the committed report
        views/calibration/kit_leakage__<corner>.md (alder.calib; none without one)
"""
import os
import re

from alder import ROOT, AlderError
from alder.char import kitref, race
from alder.char.deck import CORNERS
from alder.kit import kit

KIT_LEAKAGE = os.path.join(ROOT, "views", "calibration", "kit_leakage__{corner}.md")


def roles(cellgroup):
    """{clock, data, asyncs [(pin, timing types it has)], outputs {fn: pin}}
    of a flop's Liberty cell, from its ff group and pin functions."""
    r = kitref.kit_roles(cellgroup)
    return dict(clock=r["clock"], data=r["data"], asyncs=[p for p in (r["clear"], r["preset"]) if p],
                outputs={fn: o for o, fn in r["outputs"].items()})


def _timing(cellgroup, pin, related, ttype):
    p = cellgroup.one("pin", pin)
    t = [g for g in p.all("timing") if g.attrs.get("related_pin") == related and g.attrs.get("timing_type") == ttype]
    return {g.kind: g for g in t[0].groups} if len(t) == 1 else {}


def _at(g, i, j=None):
    v = g.nums("values")
    return v[i][j] if j is not None and "index_2" in g.complex else v[0][i]


def _mid(g):
    return _at(g, len(g.nums("index_1")) // 2, len(g.nums("index_2")) // 2 if "index_2" in g.complex else None)


def figures(cg, names=None):
    """[(row label, unit, value or None)] of one flop's Liberty cell; labels
    name the pins by names[role] (default: the cell's own pin names)."""
    r = roles(cg)
    ck, d = r["clock"], r["data"]
    nm = dict(clock=ck, data=d, asyncs=r["asyncs"], outputs=r["outputs"])
    nm.update(names or {})
    N = {ck: nm["clock"], d: nm["data"], **dict(zip(r["asyncs"], nm["asyncs"])),
         **{o: nm["outputs"][fn] for fn, o in r["outputs"].items()}}
    edge = "rising" if not cg.one("ff").attrs["clocked_on"].startswith("!") else "falling"
    out = []
    for fn in ("IQ", "IQ_N"):
        o = r["outputs"].get(fn)
        if not o:
            continue
        t = _timing(cg, o, ck, f"{edge}_edge")
        for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            out.append((f"{N[ck]}->{N[o]} {n}", "ns", _mid(t[n]) if n in t else None))
        for a in r["asyncs"]:
            for ttype in ("clear", "preset"):
                t = _timing(cg, o, a, ttype)
                for n in ("cell_rise", "cell_fall"):
                    if n in t:
                        out.append((f"{N[a]}->{N[o]} {n} ({ttype})", "ns", _mid(t[n])))
    for kind in ("setup", "hold"):
        t = _timing(cg, d, ck, f"{kind}_{edge}")
        for e in ("rise", "fall"):
            for ij in ((0, 0), (1, 1)):
                g = t.get(f"{e}_constraint")
                out.append((f"{kind} {N[d]} {e} [{ij[0]}][{ij[1]}]", "ns", _at(g, *ij) if g else None))
    for a in r["asyncs"]:
        for kind in ("recovery", "removal"):
            t = _timing(cg, a, ck, f"{kind}_{edge}")
            g = t.get("rise_constraint") or t.get("fall_constraint")
            for ij in ((0, 0), (1, 1)):
                out.append((f"{kind} {N[a]} [{ij[0]}][{ij[1]}]", "ns", _at(g, *ij) if g else None))
    for a in r["asyncs"]:                       # with a clear and a preset: which release wins
        for t in cg.one("pin", a).all("timing"):
            kind = t.attrs.get("timing_type", "")
            if kind.startswith("non_seq_"):
                g = t.all("rise_constraint") + t.all("fall_constraint")
                for ij in ((0, 0), (1, 1)):
                    out.append((f"non-seq {kind.split('_')[2]} {N[a]} vs {N.get(t.attrs['related_pin'])} "
                                f"[{ij[0]}][{ij[1]}]", "ns", _at(g[0], *ij)))
    for pin in [ck] + r["asyncs"]:
        t = _timing(cg, pin, pin, "min_pulse_width")
        for n, lvl in (("rise_constraint", "high"), ("fall_constraint", "low")):
            if n in t:
                for i in (0, 1):
                    out.append((f"min pulse width {N[pin]} {lvl} [{i}]", "ns", _at(t[n], i)))
    for p in cg.all("pin"):
        if p.attrs.get("direction") == "input":
            out.append((f"{N.get(p.args[0], p.args[0])} capacitance", "pF", float(p.attrs["capacitance"])))
    for ip in cg.one("pin", ck).all("internal_power"):
        for n in ("rise_power", "fall_power"):
            out.append((f"{N[ck]} pin {n} (output still)", "pJ", _mid(ip.one(n))))
    q = r["outputs"]["IQ"]
    for ip in cg.one("pin", q).all("internal_power"):
        if ip.attrs.get("related_pin") == ck:
            for n in ("rise_power", "fall_power"):
                out.append((f"{N[ck]}->{N[q]} {n}", "pJ", _mid(ip.one(n))))
    for fn, o in sorted(r["outputs"].items()):
        out.append((f"{N[o]} max_capacitance", "pF", float(cg.one("pin", o).attrs["max_capacitance"])))
    out.append(("cell_leakage_power", "nW", float(cg.attrs["cell_leakage_power"])))
    return out


def rows(cell, corner, ours, kitcg, peer, label):
    """Markdown lines of one corner: ours beside the kit peer's."""
    pins = roles(ours.one("cell", cell.name))
    mine = figures(ours.one("cell", cell.name))
    theirs = dict((k, v) for k, _, v in figures(kitcg, pins))
    cg = ours.one("cell", cell.name)
    g = _timing(cg, pins["data"], pins["clock"], next(t.attrs["timing_type"] for t in cg.one("pin", pins["data"]).all("timing")))
    sl = g["rise_constraint"].nums("index_1")
    L = ["", f"## Timing, energy and leakage, {label}", "",
         "Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);",
         f"constraints at the constraint grid's [0][0] ({sl[0]:g} ns slews) and [1][1] ({sl[1]:g} ns); pulse widths",
         "at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6)."]
    if any(t.attrs.get("timing_type", "").startswith("non_seq_") for p in cg.all("pin") for t in p.all("timing")):
        L += [f"The {race.CRITERION} (as the Liberty says at those tables)."]
    L += ["", source(cell, corner), "",
          f"| figure | unit | {cell.name} | {peer} | ours/kit |", "|---|---|---|---|---|"]
    for k, unit, v in mine:
        kv = theirs.get(k)
        ratio = f"{v / kv:.2f}" if v is not None and kv and unit not in ("pJ",) and v * kv > 0 else "-"
        f = lambda x: "-" if x is None else f"{x:.4f}"
        L.append(f"| {k} | {unit} | {f(v)} | {f(kv)} | {ratio} |")
    return L + kit_leakage(peer, corner)


def ours_from(cell, corner):
    """'from the committed Liberty ... (written by `make CELL=<cell> views`;
    `make CELL=<cell> lib` compares it with a fresh run)': where our figures
    of a corner come from."""
    return (f"from the committed Liberty `views/{cell.name}/{cell.name}__{corner}.lib` (written by "
            f"`make CELL={cell.name} views`; `make CELL={cell.name} lib` compares it with a fresh run)")


def source(cell, corner):
    """The sentence naming where a corner section's figures come from: ours
    (ours_from), the kit's from its Liberty file."""
    return f"Ours {ours_from(cell, corner)}; the kit's from its Liberty `{os.path.basename(getattr(kit(), CORNERS[corner]['kitlib']))}`."


def read_kit_leakage(path):
    """(command, {kit twin: (our cell, kit Liberty, schematic, extracted,
    ours)}) of a kit-leakage report (alder.calib.write_leakage), the figures
    as printed (nW); an error naming the file when its command line or its
    table is missing."""
    text = open(path).read()
    cmd = re.search(r"^- Command: `([^`]+)`", text, re.M)
    rows = re.findall(r"^\| (\w+) \| (\w+) \| ([\d.]+) \| ([\d.]+) \(.*?\) \| ([\d.]+) \(.*?\) \| ([\d.]+) \|$", text, re.M)
    if not cmd or not rows:
        raise AlderError(f"{path}: no command line or no table rows")
    return cmd.group(1), {r[1]: (r[0],) + r[2:] for r in rows}


def kit_leakage(peer, corner):
    """The kit peer's cell_leakage_power at `corner` from its own schematic
    and extracted netlists (our leakage deck), beside its Liberty's: the
    committed report's row, as a sentence; [] without a report."""
    p = KIT_LEAKAGE.format(corner=corner)
    if not os.path.isfile(p):
        return []
    cmd, rows = read_kit_leakage(p)
    if peer not in rows:
        raise AlderError(f"{p}: no row of {peer}")
    _, k, sch, ext, _ = rows[peer]
    return ["", f"The kit's {corner} cell_leakage_power of {peer} ({k} nW) is not what the kit's own netlist and "
                f"models give at this corner: our leakage deck gives {sch} nW on its schematic netlist and {ext} nW "
                f"on its layout extracted (`{cmd}`, views/calibration/{os.path.basename(p)}); ours sits "
                "beside those, not beside the kit Liberty's."]


def strike(cell, views):
    """The single-event section: worst storage and clock nets, ours and the
    kit dfrtp_1's (both bases), read from views/<cell>/<cell>.strike.md."""
    from alder.strike.report import summary
    from alder.strike.suite import KIT_REFS
    path = os.path.join(views, cell.name + ".strike.md")
    if not os.path.isfile(path):
        return []
    rows = summary(path)
    L = ["", "## Single-event upset, tt, 1.80 V, 25 C", "",
         "Critical charge of the weakest storage net and the weakest clock net, double-exponential strike 5/100 ps",
         f"(every net, both clock phases and stored values: `{cell.name}.strike.md`, `make CELL={cell.name} strike`);",
         "phase H: clock held after its edge, L: clock back; in/out: the strike's current into or out of the net.",
         "", "| netlist | worst storage net | Qcrit (fC) | worst clock net | Qcrit (fC) |", "|---|---|---|---|---|"]
    for label, w in rows.items():
        if label == cell.name or label.startswith(KIT_REFS[0]):
            c = [x for k in ("storage", "clock") for x in
                 ((f"{w[k][0]} ({w[k][1]}, stores {w[k][2]}, {w[k][3]})", f"{w[k][4]:.2f}") if w[k] else ("-", "-"))]
            L.append(f"| {label} | " + " | ".join(c) + " |")
    return L
