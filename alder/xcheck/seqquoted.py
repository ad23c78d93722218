"""What a flip-flop's other views quote, against the cross-check's own
simulations (the rows of seqarcs, seqpins, cons and seqleak, found by entry
type and point; nothing is re-measured here and nothing read from the
characteriser):

    specify    views/<cell>/<cell>.v (tt, `timescale 1ns): each path delay
               (clock -> output: cell_rise, cell_fall; an asynchronous pin ->
               output: the edge the ff group says it forces, or its release
               where the ff group moves it back under a held pin) at the middle
               point of the arc's tables; $setuphold, $recrem, $width at the
               middle index of their own tables ($setuphold between the
               releases of a clear and a preset: their non-seq setup / hold)
    datasheet  views/<cell>/<cell>.md: the pins' tt capacitance, the state
               while clear and preset are both active (the ff group's
               clear_preset_var), and every row of "Timing, energy and
               leakage, <corner>" (delays, transitions, energies, setup /
               hold / recovery / removal and non-seq setup / hold at the
               points it names, min pulse widths, capacitances,
               max_capacitance, leakage)

Each within the tolerance of the simulated row it is compared with (the
entry type's TOL and that row's own absolute allowance, an energy's floor)
plus half a unit of the last digit printed.  A figure the cross-check
brackets instead of simulating (constraints, max_capacitance: no simulated
value) must equal the Liberty's own figure at its point within half a unit
of the last digit printed (tolerance 0): that figure's bracket row judges
it against the simulation.  A quoted figure with no row at its point fails;
so does a specify line whose edges or polarity the Liberty's ff group
contradicts (`function`), and a view missing or a .v without its specify block.

    rows(cell, views, by_section, sim_rows) -> [Row]   group "specify" or "datasheet"
"""
import os
import re

from alder.xcheck import cons, seqarcs, seqasync, seqpins
from alder.xcheck.flop import Flop

UNIT = {"ns": 1e-9, "pF": 1e-12, "pJ": 1e-12, "nW": 1e-9}
NUM = r"(-?\d+(?:\.\d*)?)"
PATH = re.compile(r"\(\s*(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*([+-]?)\s*:\s*(\w+)\s*\)\s*\)\s*=\s*"
                  r"\(\s*" + NUM + r"\s*(?:,\s*" + NUM + r"\s*)?\)\s*;")
CHECK = re.compile(r"\$(setuphold|recrem|width)\s*\((.*)\)\s*;")
EVENT = re.compile(r"(posedge|negedge)\s+(\w+)")


def _half_digit(text):
    d = text.split(".")[1] if "." in text else ""
    return 0.5 * 10 ** -len(d)


def _mid_arc(view, pin, out, types):
    a = next((a for a in view.arcs if a["pin"] == pin and a["out"] == out and a["type"] in types), None)
    pts = seqarcs._points(a) if a else []
    return (a, pts[0][0]) if pts else (a, None)


def _constraint(view, pin, prefix, table=None):
    """(timing type, table name, Table) of pin's constraint of that kind."""
    for c in view.constraints:
        if c["pin"] == pin and c["type"].startswith(prefix):
            names = [table] if table else ["rise_constraint", "fall_constraint"]
            for n in names:
                if n in c["tables"]:
                    return c["type"], n, c["tables"][n]
    return None, table, None


def _mid_label(tab):
    return cons.points(tab)[0][0] if tab is not None and tab.slews else None


class _Out:
    def __init__(self, sim_rows, group):
        self.rows, self.sims, self.group = [], {}, group
        for r in sim_rows:
            if (r.sim is not None or r.runs is not None) and r.group not in ("specify", "datasheet"):
                self.sims.setdefault((r.corner, r.kind, r.key), r)

    def add(self, view, kind, where, text, unit, key, note=None):
        from alder.xcheck.rows import Row, TOL
        if kind not in TOL:
            note, kind, key = f"{kind}: an entry type the cross-check does not simulate", "function", None
        r = self.sims.get((view.corner, kind, key))
        exact = r is not None and r.runs is not None          # a bracketed figure: the Liberty's own
        sim = None if r is None or note is not None else r.lib if exact else r.sim
        if sim is None and note is None:
            note = "no simulation at this point"
        slack = (r.slack if r is not None and not exact else 0.0) + _half_digit(text) * unit
        try:
            lib = float(text) * unit
        except ValueError:
            lib, note = None, note or f"not a number: {text!r}"
        self.rows.append(Row(view.corner, kind, f"{self.group} {where}", lib, sim, True, note, key=key,
                             slack=slack, group=self.group, tol=0.0 if exact else None))

    def bad(self, view, where, why):          # a failing row (why); returns the rows so far
        from alder.xcheck.rows import Row
        self.rows.append(Row(view.corner, "function", f"{self.group} {where}", 0, 1, True, why, group=self.group))
        return self.rows


# ---------------------------------------------------------------- specify

def specify_rows(cell, views, tt, sim_rows):
    out = _Out(sim_rows, "specify")
    vfile = os.path.join(views, cell.name + ".v")
    if tt is None or not os.path.isfile(vfile):
        return out.rows if tt is None else out.bad(tt, "file", f"no {vfile}: its figures cannot be checked")
    text = open(vfile).read()
    f = Flop(tt)
    if not re.search(r"`timescale\s+1\s*ns\b", text):
        out.bad(tt, "`timescale", "not 1ns: the specify values cannot be read as ns")
        return out.rows
    m = re.search(r"^\s*specify\b(.*?)^\s*endspecify\b", text, re.M | re.S)
    if not m:
        return out.bad(tt, "block", f"{vfile} has no specify block")
    for line in m.group(1).splitlines():
        line = line.split("//")[0].strip()
        if line:
            _specify_line(out, tt, f, line)
    return out.rows


def _edge_ok(f, edge, pin, level):
    return (edge == "posedge") == (level == 1)


def _specify_line(out, v, f, line):
    p = PATH.fullmatch(line)
    if p:
        edge, src, o, pol, dsrc, a, b = p.groups()
        if o not in f.pol:
            return out.bad(v, line, f"{o} is no output of the Liberty")
        if src == f.clock:
            if not _edge_ok(f, edge, src, f.clock_level) or dsrc != f.data or \
                    pol != ("+" if f.pol[o] == f.data_level else "-"):
                want = "+" if f.pol[o] == f.data_level else "-"
                return out.bad(v, line, f"the ff group gives ({'posedge' if f.clock_level else 'negedge'} {f.clock}"
                                        f" => ({o} {want}: {f.data}))")
            arc, label = _mid_arc(v, src, o, seqarcs.CLOCKED)
            for kind, val in (("cell_rise", a), ("cell_fall", b or a)):
                out.add(v, kind, f"({edge} {src} => {o}) {kind}", val, 1e-9, (f"{src}->{o}", label))
            return
        asy = next((x for x in f.asyncs if x[0] == src), None)
        if asy is None:
            return out.bad(v, line, f"{src} is neither the clock nor a clear / preset of the ff group")
        pin, lvl, forced = asy
        to = f.out(o, forced)
        types = [t for t, lv in seqarcs.ASYNC.items() if lv == to]
        # its release edge: a path only where the ff group moves o back (the pin released under a held one)
        sense = "positive_unate" if to == lvl else "negative_unate"
        back = not _edge_ok(f, edge, src, lvl) and b is None and \
            any(seqasync.release_states(f, dict(pin=src, out=o, type=t, sense=sense)) for t in types)
        if (not _edge_ok(f, edge, src, lvl) and not back) or dsrc != src or pol != ("+" if to == lvl else "-"):
            return out.bad(v, line, f"the ff group gives ({'posedge' if lvl else 'negedge'} {src} => "
                                    f"({o} {'+' if to == lvl else '-'}: {src}))")
        kind = "cell_rise" if to != back else "cell_fall"
        arc, label = _mid_arc(v, src, o, types)
        val = a if b is None else (a if to else b)
        return out.add(v, kind, f"({edge} {src} => {o}) {kind}", val, 1e-9, (f"{src}->{o}", label))
    c = CHECK.fullmatch(line)
    if not c:
        return out.bad(v, line, "not a path delay, $setuphold, $recrem or $width the cross-check knows")
    what, args = c.group(1), [x.strip() for x in c.group(2).split(",")]
    evs = [EVENT.fullmatch(x) for x in args]
    suffix = "_rising" if f.clock_level else "_falling"
    ck = f"{'posedge' if f.clock_level else 'negedge'} {f.clock}"
    pair = {"setuphold": (0, 1, ("setup", "hold")), "recrem": (1, 0, ("recovery", "removal"))}.get(what)
    if pair and len(args) == 4 and evs[0] and evs[1]:
        ref, data, kinds = pair              # which event is the clock, which the constrained pin
        if args[ref] != ck:
            if what == "setuphold" and _nonseq(out, v, f, line, evs[ref], evs[data], args[2:]):
                return
            return out.bad(v, line, f"the reference event is not the active clock edge ({ck})")
        ev = evs[data]
        pin, table = ev.group(2), ("rise_constraint" if ev.group(1) == "posedge" else "fall_constraint")
        for kind, val in zip(kinds, args[2:]):
            ttype, _, tab = _constraint(v, pin, kind + suffix, table)
            out.add(v, ttype or kind + suffix, f"${what} {ev.group(0)} {kind}", val, 1e-9,
                    (pin, table, _mid_label(tab)))
        return
    if what == "width" and len(args) == 2 and evs[0]:
        pin, table = evs[0].group(2), ("rise_constraint" if evs[0].group(1) == "posedge" else "fall_constraint")
        _, _, tab = _constraint(v, pin, "min_pulse_width", table)
        return out.add(v, "min_pulse_width", f"$width {evs[0].group(0)}", args[1], 1e-9,
                       (pin, table, _mid_label(tab)))
    return out.bad(v, line, f"${what}: arguments not understood")


def _nonseq(out, v, f, line, ref, ev, vals):
    """$setuphold(release of one clear / preset, release of the other, setup,
    hold): the non-seq pair of the second related to the first; False if
    the events are not two asynchronous pins' releases."""
    asy = {p: lvl for p, lvl, _ in f.asyncs}
    (re_, rp), (de, dp) = ref.groups(), ev.groups()
    if rp not in asy or dp not in asy or rp == dp:
        return False
    if (re_ == "posedge") != (asy[rp] == 0) or (de == "posedge") != (asy[dp] == 0):
        out.bad(v, line, "non-seq check on an asserting edge (only the releases race)")
        return True
    table = "rise_constraint" if de == "posedge" else "fall_constraint"
    for kind, val in zip(("setup", "hold"), vals):
        ttype = f"non_seq_{kind}_{'rising' if re_ == 'posedge' else 'falling'}"
        tab = next((c["tables"].get(table) for c in v.constraints if c["pin"] == dp and c["related"] == rp
                    and c["type"] == ttype), None)
        out.add(v, ttype, f"$setuphold {ref.group(0)} {ev.group(0)} non-seq {kind}", val, 1e-9,
                (dp, table, _mid_label(tab)))
    return True


# ---------------------------------------------------------------- datasheet

def datasheet_rows(cell, views, by_section, sim_rows):
    out = _Out(sim_rows, "datasheet")
    md = os.path.join(views, cell.name + ".md")
    if not os.path.isfile(md):
        return out.bad(next(iter(by_section.values())), "file", f"no {md}: its figures cannot be checked")
    text = open(md).read()
    tt = by_section.get("tt")
    if tt is not None:
        _both(out, tt, text)
        for p, c in re.findall(r"^\| (\w+) \| input \| " + NUM + r" \|", text, re.M):
            label = seqpins.slews(tt, p)[0][0] if p in tt.inputs else None
            out.add(tt, "capacitance", f"pin {p} capacitance (pins table)", c, 1e-12, (p, label))
    for sec, body in re.findall(r"^## Timing, energy and leakage, (\w+),.*?\n(.*?)(?=^## |\Z)", text, re.M | re.S):
        v = by_section.get(sec)
        if v is None:
            continue
        f = Flop(v)
        for label, unit, val in re.findall(r"^\| ([^|]+?) \| (\w+) \| (\S+) \|", body, re.M):
            if label == "figure" or set(label) <= {"-"}:
                continue
            if unit not in UNIT:
                out.bad(v, label, f"unit {unit} unknown")
                continue
            _datasheet_row(out, v, f, label, unit, val)
    return out.rows


def _both(out, v, text):
    """The Function section's "both active: IQ = a, IQ_N = b" against the
    ff group's clear_preset_var1/2 (whose outputs seqleak simulates)."""
    from alder.xcheck.rows import Row
    f = Flop(v)
    m = re.search(r"both active: IQ = (\d), IQ_N = (\d)", text)
    if f.both is None and m is None:
        return
    where = "datasheet Function: the state while clear and preset are both active"
    if m is None or f.both is None:
        return out.bad(v, where, "quoted without clear_preset_var in the Liberty" if m else "not quoted")
    for k, name in enumerate(("IQ", "IQ_N")):
        got = int(m.group(k + 1))
        out.rows.append(Row(v.corner, "function", f"{where}: {name}", f.both[k], got, True,
                            None if got == f.both[k] else f"the Liberty's clear_preset_var{k + 1} gives "
                                                          f"{f.both[k]}", group="datasheet"))


def _datasheet_row(out, v, f, label, unit, val):
    u = UNIT[unit]
    m = re.fullmatch(r"(\w+)->(\w+) (\w+)(?: \((\w+)\))?", label)
    if m:
        pin, o, kind, ttype = m.groups()
        types = [ttype] if ttype else list(seqarcs.CLOCKED if pin == f.clock else seqarcs.ASYNC)
        _, pt = _mid_arc(v, pin, o, types)
        return out.add(v, kind, label, val, u, (f"{pin}->{o}", pt))
    m = re.fullmatch(r"(setup|hold|recovery|removal) (\w+)(?: (rise|fall))? \[(\d+)\]\[(\d+)\]", label)
    if m:
        kind, pin, e, i, j = m.groups()
        ttype, table, _ = _constraint(v, pin, kind, f"{e}_constraint" if e else None)
        return out.add(v, ttype or kind, label, val, u, (pin, table, f"grid[{i}][{j}]"))
    m = re.fullmatch(r"non-seq (setup|hold) (\w+) vs (\w+) \[(\d+)\]\[(\d+)\]", label)
    if m:
        kind, pin, rel, i, j = m.groups()
        c = next((c for c in v.constraints if c["pin"] == pin and c["related"] == rel
                  and c["type"].startswith(f"non_seq_{kind}_")), None)
        return out.add(v, c["type"] if c else f"non_seq_{kind}_rising", label, val, u,
                       (pin, next(iter(c["tables"]), None) if c else None, f"grid[{i}][{j}]"))
    m = re.fullmatch(r"min pulse width (\w+) (high|low) \[(\d+)\]", label)
    if m:
        pin, lvl, i = m.groups()
        table = "rise_constraint" if lvl == "high" else "fall_constraint"
        return out.add(v, "min_pulse_width", label, val, u, (pin, table, f"grid[{i}]"))
    m = re.fullmatch(r"(\w+) capacitance", label)
    if m and m.group(1) in v.inputs:
        return out.add(v, "capacitance", label, val, u, (m.group(1), seqpins.slews(v, m.group(1))[0][0]))
    m = re.fullmatch(r"(\w+) pin (rise_power|fall_power) \(output still\)", label)
    if m and m.group(1) in v.inputs:
        return out.add(v, f"pin_{m.group(2)}", label, val, u, (m.group(1), seqpins.slews(v, m.group(1))[0][0]))
    m = re.fullmatch(r"(\w+) max_capacitance", label)
    if m and m.group(1) in v.outputs:
        return out.add(v, "max_capacitance", label, val, u, (m.group(1), None))
    if label == "cell_leakage_power":
        return out.add(v, "cell_leakage_power", label, val, u, (None, None))
    out.add(v, "function", label, val, u, None, note="a quoted figure the cross-check does not simulate")


def rows(cell, views, by_section, sim_rows):
    return by_section and specify_rows(cell, views, by_section.get("tt"), sim_rows) + \
        datasheet_rows(cell, views, by_section, sim_rows) or []
