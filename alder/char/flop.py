"""A flop at one corner (its description: alder.seq.Flop): its decks (jobs)
and its figures from their results, in the kit's dfrbp_1 conventions.

Decks: the delay sequence on the kit's slew x load grid of each output
(delay.flop_deck), the input pins in their quiet states (pins), the
constraint searches (constraint), the leakage states (leakage).

An asynchronous (clear/preset) arc is measured in every state of the clock
and data pins, with two async pins also after a pulse of the other one
(delay.flop_windows): its delay and transition are the worst
state's, its energy the mean (the library's rule).
Internal energy of an arc = E(VPWR) in its window - the switching input's
own energy at that slew (its pin table, quiet states) - C_load*VDD^2/2.
Pin capacitance: the worst of the quiet states, the arc events and the
async pins' releases (outputs still), at the kit's mid slew (every load).
"""
from alder import AlderError
from alder.char import constraint, delay, kitref, leakage, pins, race, states
from alder.char.deck import CORNERS
from alder.char.libtext import limit_load

# Decks per corner: few (each loads the models: about 4 s of CPU), each short
# enough that 8 processes pack the 16 decks of tt and ss well (about 40-50 s each).
DELAY_DECKS = 3
PIN_DECKS = 1
CONSTRAINT_DECKS = 4
# rough CPU seconds per deck (extracted netlist, this machine: run.deck_cpu_s),
# only to start the longest decks first: model load, per delay point, per
# search transient (constraint.cost), every pin slew together, leakage
LOAD_S, POINT_S, UNIT_S, PINS_S, LEAK_S = 3.9, 2.4, 0.21, 36.6, 2.0
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _chunks(items, n, cost):
    """items split into at most n lists of about equal total cost (costliest first)."""
    out = [[] for _ in range(min(n, len(items)))]
    for it in sorted(items, key=lambda x: -cost(x)):
        min(out, key=lambda c: sum(cost(x) for x in c)).append(it)
    return [c for c in out if c]


def jobs(cell, corner, net):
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
    dcost = lambda p: delay.flop_tstop(p[2], max(p[3].values()), corner, wins, p[0] == mid)
    out = []
    for n, ch in enumerate(_chunks(points, DELAY_DECKS, dcost)):
        text, _ = delay.flop_deck(cell, flop, corner, net, sorted(ch, key=lambda p: p[:2]), outs, mid)
        out.append((f"{corner}_delay{n}", text, len(ch), "delay", (outs, wins), LOAD_S + POINT_S * len(ch)))
    ps = list(enumerate(grid["pslews"]))
    for n in range(min(PIN_DECKS, len(ps))):
        part = ps[n * len(ps) // PIN_DECKS:(n + 1) * len(ps) // PIN_DECKS]
        text, duts = pins.deck(cell, flop, corner, net, part)
        out.append((f"{corner}_pins{n}", text, len(part), "pins", duts, LOAD_S + PINS_S * len(part) / len(ps)))
    text, sts = leakage.flop_deck(cell, flop, corner, net)
    out.append((f"{corner}_leak", text, 1, "leak", sts, LOAD_S + LEAK_S))
    ccost = lambda s: constraint.cost(cell, flop, s)
    for n, group in enumerate(_chunks(constraint.searches(cell, flop, grid), CONSTRAINT_DECKS, ccost)):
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
        _, wins = job[4]
        for i, j, tend, d in rows:
            tstop = delay.flop_tstop(slews[i], max(grid["outputs"][o][1][j] for o in outs), corner, wins,
                                     i == mid) * 1e-9
            if tend < tstop * (1 - 1e-4):
                raise AlderError(f"{job[0]}: transient stopped at {tend:g} s of {tstop:g} s (point {i},{j})")
            for n, (p, v, long_, arc, kind) in enumerate(wins):
                for k, o in enumerate(outs):          # DUT k carries the load on output k
                    if arc:
                        _arc_point(out[o], pin, flop, arc, p, v, i, j, n, k, d, vdd, (len(slews), nl), mid)
                    elif kind == "rel" and i == mid:  # an async release: outputs still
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
    for job, rows in by_kind["constraint"]:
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
                kit=dict(name=kitref.kit_twin(cell)))


def _arc_point(od, pin, flop, arc, p, v, i, j, n, k, d, vdd, shape, mid):
    """One arc window's figures of DUT k (loaded on output o) into its tables
    (a list per point: an async arc comes in several states)."""
    kind, q0, q1 = arc[:3]
    fn = od["function"]
    o_to = states.out_value(fn, q1)
    if p == flop.clock:
        key, ttype, sense = p, f"{flop.edge}_edge", "non_unate"
    else:
        lvl = next(l for x, l, _ in flop.asyncs if x == p)
        key, ttype = p, ("clear" if o_to == 0 else "preset")
        sense = "positive_unate" if lvl == o_to else "negative_unate"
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
    """The timing checks on pin p: [{type, related_pin, rise/fall_constraint}]."""
    def table(kind, **kw):
        pts = [(s, v) for s, v in cons if s["kind"] == kind and all(s.get(k) == x for k, x in kw.items())]
        if not pts:
            return None
        if kind == "pulse":
            vals = [max(v for s, v in pts if s["i"] == i) for i in range(len(grid["pulse"]))]
            return vals
        return [[next(v for s, v in pts if (s["i"], s["j"]) == (i, j)) for j in range(len(grid["constrained"]))]
                for i in range(len(grid["related"]))]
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
