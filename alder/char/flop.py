"""A flop at one corner (its description: alder.seq.Flop): its decks (jobs)
and its figures from their results, in the kit's dfrbp_1 conventions.

Decks: the delay sequence run once (alder.char.arcstate.prep_deck), then
one deck per arc from its saved state on the kit's slew x load grid of each
output (arcstate.arc_deck), the input pins in their quiet states (pins, a
deck per slew), the constraint searches (constraint, a deck per table:
search.guess starts each search from its neighbours' values), the leakage
states (leakage).

An asynchronous (clear/preset) arc is measured in every state of the clock
and data pins, with two async pins also after a pulse of the other one
(delay.flop_windows): its delay and transition are the worst
state's, its energy the mean (the library's rule).  The pin that wins
while both are active also moves the outputs the other way when released
with the other one held: those edges are the same arc's other tables (the
kit's dfbbp_1: SET_B's preset arc to Q has cell_fall too), each state
reached in two ways: through the sequence (the held pin, then this one,
asserted in the windows just before) and held long (the DC operating point with both asserted: no .ic; its
floating stack nodes differ, on al_dfbbp2h_1's extracted netlist at tt
SET_B's rising charge is 4.81 fF against 4.75 fF and Q's fall 2.8% slower).
Its forcing edge is also measured with the other pin held (its own tables:
the kit's dfbbp_1 SET_B->Q_N cell_fall [6][5] is that state's).
Internal energy of an arc = E(VPWR) in its window - the switching input's
own energy at that slew (its pin table, quiet states) - C_load*VDD^2/2.
Pin capacitance: the worst of the quiet states, the arc events and the
async pins' releases (outputs still), at the kit's mid slew (every load).
The figures keep every constraint search's own dict (its kind, pin, edge or
level, state, grid indices) with its value (`searches`): what
alder.char.seqlabels compares each written constraint table with.
"""
import os

from alder import AlderError
from alder.char import arcstate, constraint, delay, kitref, leakage, pins, race, search, states
from alder.char.deck import CORNERS
from alder.char.libtext import limit_load

# Decks: many small ones (each loads a model subset in about 0.1 s, alder.models)
# so that a pool of any size packs them.  Rough CPU seconds per deck, only to
# start the longest first: model load, per search transient (constraint.cost),
# every pin slew together, leakage, the sequence run once (first: the arc decks
# wait for it), per arc point.
LOAD_S, UNIT_S, PINS_S, LEAK_S, PREP_S, ARC_S = 0.1, 0.21, 36.6, 2.0, 1e6, 0.1
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def jobs(cell, corner, net, searches=True):
    """The decks of one corner; without `searches`, no constraint search
    decks (the bracket's probe decks stand in: alder.char.bracket)."""
    flop = cell.flop
    grid = kitref.flop_grid(corner, cell, flop)
    outs = [o for o in cell.outputs]
    slews = grid["outputs"][outs[0]][0]
    for o in outs:
        if len(grid["outputs"][o][0]) != len(slews) or any(abs(a - b) > 1e-6 * b for a, b in zip(grid["outputs"][o][0], slews)):
            raise AlderError(f"kit twin of {cell.name}: the outputs' slew grids differ; not supported")
    if len(grid["pslews"]) != len(slews) or any(abs(a - b) > 1e-4 * b for a, b in zip(grid["pslews"], slews)):
        raise AlderError(f"kit twin of {cell.name}: the input-power slews are not the delay slews; not supported")
    nload = len(grid["outputs"][outs[0]][1])
    points = [(i, j, s, {o: grid["outputs"][o][1][j] for o in outs}) for i, s in enumerate(slews) for j in range(nload)]
    wins = delay.flop_windows(flop)
    mid = len(slews) // 2
    text, raw, at = arcstate.prep_deck(cell, flop, corner, net, outs)

    def arcs(wd, rows):
        """After the sequence ran once: one deck per measured window."""
        saved = arcstate.saved_states(os.path.join(wd, raw), at, wins)
        os.remove(os.path.join(wd, raw))
        jobs = []
        for n, sub in arcstate.measured(wins):
            pts = [p for p in points if wins[n][3] or p[0] == mid]      # a release: the mid slew only
            for tag, state in [("", saved[n])] + ([("op", {})] if delay.held_release(flop, wins[n]) else []):
                jobs.append((f"{corner}_arc{n}{tag}", arcstate.arc_deck(cell, flop, corner, net, pts, outs, mid, wins,
                                                                        n, sub, state),
                             len(pts), "delay", (outs, wins, n, sub), ARC_S * len(pts)))
        return jobs
    nheld = sum(1 for w in wins if delay.held_release(flop, w))      # their second history: a deck each
    out = [(f"{corner}_prep", text, 1, "prep", None, PREP_S, arcs, len(arcstate.measured(wins)) + nheld)]
    ps = list(enumerate(grid["pslews"]))
    for n, part in enumerate([[p] for p in ps]):
        text, duts = pins.deck(cell, flop, corner, net, part)
        out.append((f"{corner}_pins{n}", text, len(part), "pins", duts, LOAD_S + PINS_S * len(part) / len(ps)))
    text, sts = leakage.flop_deck(cell, flop, corner, net)
    out.append((f"{corner}_leak", text, 1, "leak", sts, LOAD_S + LEAK_S))
    ccost = lambda s: constraint.cost(cell, flop, s)
    fams = {}
    for s in constraint.searches(cell, flop, grid) if searches else ():    # a table's searches in one deck, in grid order
        fams.setdefault(search.family(s), []).append(s)
    for n, fam in enumerate(fams.values()):
        group = sorted(fam, key=lambda s: (s["i"], s["j"]))
        text = constraint.deck(cell, flop, corner, net, grid, group)
        out.append((f"{corner}_constraint{n}", text, len(group), "constraint", group,
                    LOAD_S + UNIT_S * sum(ccost(s) for s in group)))
    return dict(flop=flop, grid=grid, slews=slews, outs=outs, jobs=out)


def figures(cell, corner, plan, results):
    flop, grid, slews, outs = plan["flop"], plan["grid"], plan["slews"], plan["outs"]
    vdd = CORNERS[corner]["vdd"]
    mid = len(slews) // 2
    by_kind = {}
    for _, job, rows in results:
        by_kind.setdefault(job[3], []).append((job, rows))
    pjobs = by_kind["pins"]
    pin = pins.figures(cell, flop, corner, pjobs[0][0][0], pjobs[0][0][4], [r for _, rows in pjobs for r in rows],
                       grid["pslews"], mid)
    (ljob, lrows), = by_kind["leak"]
    leak = leakage.flop_figures(cell, flop, corner, ljob[0], ljob[4], lrows[0][3])
    out = {o: dict(function=flop.outputs[o], slews=slews, loads=grid["outputs"][o][1], arcs={}) for o in outs}
    nl = len(grid["outputs"][outs[0]][1])
    for job, rows in by_kind["delay"]:
        _, wins, first, sub = job[4]
        for i, j, tend, d in rows:
            tstop = arcstate.arc_tstop(slews[i], max(grid["outputs"][o][1][j] for o in outs), corner, wins[first],
                                       len(sub) == 2, i == mid) * 1e-9
            if tend < tstop * (1 - 1e-4):
                raise AlderError(f"{job[0]}: transient stopped at {tend:g} s of {tstop:g} s (point {i},{j})")
            for n in sub:
                p, v, long_, arc, kind = wins[n]
                for k, o in enumerate(outs):          # DUT k carries the load on output k
                    if arc:
                        _arc_point(out[o], pin, flop, arc, p, v, i, j, n, k, d, vdd, (len(slews), nl), mid)
                    elif i == mid:                    # an async release: outputs still
                        pin[p].setdefault(f"active_{'rise' if v else 'fall'}", []).append(
                            (-1 if v else 1) * d[f"q{n}_{k}"] / vdd * 1e12)
    for o, od in out.items():
        for a in od["arcs"].values():
            for t in TABLES + ("rise_power", "fall_power"):       # several states: worst delay, mean energy
                if a.get(t):
                    red = max if t in TABLES else (lambda x: sum(x) / len(x))
                    a[t] = [[red(x) if x else None for x in r] for r in a[t]]
            if any(x is None for t in TABLES + ("rise_power", "fall_power") if a.get(t) for r in a[t] for x in r):
                raise AlderError(f"{cell.name} {corner}: missing points in {a['related_pin']} -> {o}")
        od["max_capacitance"] = limit_load(od["loads"], [a[t] for a in od["arcs"].values()
                                                         for t in ("rise_transition", "fall_transition") if a.get(t)])
    cons = []
    for job, rows in by_kind.get("constraint", []):
        got = {r[0]: r[3] for r in rows}
        cons += [(s, constraint.result(job[0], s, got[n])) for n, s in enumerate(job[4])]
    for p, e in pin.items():
        for n in ("rise", "fall"):
            e[f"{n}_capacitance"] = max(e[f"states_{n}_capacitance"] + e.pop(f"active_{n}", []))
        e["capacitance"] = (e["rise_capacitance"] + e["fall_capacitance"]) / 2
        e["clock"] = p == flop.clock
        e["checks"] = _checks(flop, p, cons, grid)
    whens = leak
    ff = dict(clocked_on=flop.clocked_on, next_state=flop.next_state, clear=flop.clear, preset=flop.preset)
    if flop.clear_preset_var:
        ff.update(zip(("clear_preset_var1", "clear_preset_var2"), flop.clear_preset_var))
    return dict(flop=ff, pslews=grid["pslews"], related=grid["related"],
                constrained=grid["constrained"], pulse=grid["pulse"], pins=pin, outputs=out,
                leakage=whens, cell_leakage_power=sum(w for _, w in whens) / len(whens),
                kit=dict(name=kitref.kit_twin(cell)),
                searches=[dict({k: x for k, x in s.items() if k != "slews"}, value=v) for s, v in cons])


def _arc_point(od, pin, flop, arc, p, v, i, j, n, k, d, vdd, shape, mid):
    """One arc window's figures of DUT k (loaded on output o) into its tables
    (a list per point: an async arc comes in several states)."""
    kind, q0, q1 = arc[:3]
    fn = od["function"]
    o_to = states.out_value(fn, q1)
    if p == flop.clock:
        key, ttype, sense = p, f"{flop.edge}_edge", "non_unate"
    else:                                     # typed by the value the pin forces (its release under
        lvl, f = next((l, f) for x, l, f in flop.asyncs if x == p)      # a held pin: the other edge)
        to = states.out_value(fn, f)
        key, ttype = p, ("clear" if to == 0 else "preset")
        sense = "positive_unate" if lvl == to else "negative_unate"
    blank = lambda: [[[] for _ in range(shape[1])] for _ in range(shape[0])]
    a = od["arcs"].setdefault(key, dict(related_pin=p, timing_type=ttype, timing_sense=sense))
    e = "rise" if o_to else "fall"
    for t in (f"cell_{e}", f"{e}_transition", f"{e}_power"):
        a.setdefault(t, blank())
    load = od["loads"][j]
    a[f"cell_{e}"][i][j].append(d[f"d{n}_{k}"] * 1e9)
    a[f"{e}_transition"][i][j].append(d[f"t{n}_{k}"] * 1e9)
    own = pin[p]["rise_power" if v else "fall_power"][i]
    a[f"{e}_power"][i][j].append(-d[f"e{n}_{k}"] * vdd * 1e12 - own - 0.5 * load * vdd ** 2)
    if i == mid:
        q = (-1 if v else 1) * d[f"q{n}_{k}"] / vdd * 1e12
        pin[p].setdefault(f"active_{'rise' if v else 'fall'}", []).append(q)


def _checks(flop, p, cons, grid):
    """The timing checks on pin p: [{type, related_pin, rise/fall_constraint}],
    each point the worst (largest) of its searches' values."""
    def worst(pts):
        return max(v for _, v in pts)
    return checks(flop, p, table_of(cons, grid, worst))


def table_of(cons, grid, reduce):
    """table(kind, **fields): the table of the searches of that kind and those
    fields in cons [(search, value)] (None when there are none), each point
    reduce([(search, value)]) of its searches (several states: a race's,
    a pulse's); a pulse table is one list over its slews."""
    def table(kind, **kw):
        pts = [(s, v) for s, v in cons if s["kind"] == kind and all(s.get(k) == x for k, x in kw.items())]
        if not pts:
            return None
        if kind == "pulse":
            return [reduce([(s, v) for s, v in pts if s["i"] == i]) for i in range(len(grid["pulse"]))]
        return [[reduce([(s, v) for s, v in pts if (s["i"], s["j"]) == (i, j)]) for j in range(len(grid["constrained"]))]
                for i in range(len(grid["related"]))]
    return table


def checks(flop, p, table):
    """The timing checks on pin p: [{type, related_pin, rise/fall_constraint}],
    each table table(kind, **fields) (table_of): which searches feed which
    table of the Liberty (the bracket, alder.char.bracket, maps them so too)."""
    out = []
    if p == flop.data:
        for kind in ("setup", "hold"):
            out.append(dict(type=f"{kind}_{flop.edge}", related_pin=flop.clock,
                            rise_constraint=table(kind, e=1), fall_constraint=table(kind, e=0)))
    for x, lvl, f in flop.asyncs:
        if x == p:
            rel = "rise_constraint" if lvl == 0 else "fall_constraint"
            for kind in ("recovery", "removal"):
                out.append({"type": f"{kind}_{flop.edge}", "related_pin": flop.clock, rel: table(kind, pin=p)})
            pul = "fall_constraint" if lvl == 0 else "rise_constraint"
            out.append({"type": "min_pulse_width", "related_pin": p, pul: table("pulse", pin=p)})
    out += race.checks(flop, p, table)
    if p == flop.clock:
        out.append(dict(type="min_pulse_width", related_pin=p, rise_constraint=table("pulse", pin=p, level=1),
                        fall_constraint=table("pulse", pin=p, level=0)))
    return out
