"""A combinational cell at one corner: its decks (jobs) and its figures
from their results.  Delays, transitions and pin capacitances take the worst
sensitising state, energies the mean (both kept in the JSON)."""
from alder import AlderError
from alder.char import delay, kitref, leakage, logic, power
from alder.char.deck import CORNERS, SLEW_FRAC

CHUNKS = 4           # delay decks per corner (points split between them)
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def jobs(cell, corner, net, points=None):
    """Decks for one corner: (name, deck, npoints, kind, meta)."""
    pex, ports = net[:2]
    fn, arcs, tt = logic.logic(cell)
    slews, loads, pslews = kitref.kit_grid(corner, cell)
    grid = points or [(i, j, s, l) for i, s in enumerate(slews) for j, l in enumerate(loads)]
    # balance the chunks by simulated time
    chunks = [[] for _ in range(min(CHUNKS, len(grid)))]
    for pt in sorted(grid, key=lambda p: -sum(delay.tstop_tw(p[2], p[3], corner))):
        min(chunks, key=lambda c: sum(sum(delay.tstop_tw(p[2], p[3], corner)) for p in c)).append(pt)
    out = []
    for n, ch in enumerate(chunks):
        deck, duts = delay.comb_deck(cell, corner, pex, ports, arcs, sorted(ch))
        out.append((f"{corner}_delay{n}", deck, len(ch), "delay", duts, len(ch)))
    if points is None:
        deck, duts = power.comb_deck(cell, corner, pex, ports, arcs, pslews)
        if duts:
            out.append((f"{corner}_pinpower", deck, len(pslews), "quiet", duts, len(pslews)))
        deck, vecs = leakage.comb_deck(cell, corner, pex, ports)
        out.append((f"{corner}_leak", deck, 1, "leak", vecs, 1))
    return dict(fn=fn, arcs=arcs, slews=slews, loads=loads, pslews=pslews, jobs=out)


def figures(cell, corner, plan, results):
    """Tables from the RESULT rows."""
    vdd = CORNERS[corner]["vdd"]
    slews, loads = plan["slews"], plan["loads"]
    ni, nj = len(slews), len(loads)
    arcs = {p: dict(sense=a["sense"], states=a["sens"], per_state=[]) for p, a in plan["arcs"].items()}
    pins = {p: {} for p in cell.inputs}
    blank = lambda: [[None] * nj for _ in range(ni)]
    per = {}  # (pin, state index) -> {table: grid}
    leak = None
    for _, (name, _, _, kind, meta, _), rows in results:
        for i, j, tend, d in rows:
            if kind == "leak":
                leak = leakage.comb_figures(name, meta, d, vdd)
                continue
            tstop = (0.1 + 2 * (delay.tstop_tw(slews[i], loads[j], corner)[1] if kind == "delay"
                                else plan["pslews"][i] / SLEW_FRAC + 1.0)) * 1e-9
            if tend < tstop * (1 - 1e-4):
                raise AlderError(f"{name}: transient stopped at {tend:g} s of {tstop:g} s (point {i},{j})")
            if kind == "quiet":
                for k, p, st in meta:
                    e = pins[p].setdefault("quiet", {}).setdefault(i, [])
                    e.append((-d[f"ea{k}"] * vdd * 1e12, -d[f"eb{k}"] * vdd * 1e12))
                continue
            half = 0.5 * loads[j] * 1e-12 * vdd ** 2
            for k, p, st, sense in meta:
                t = per.setdefault((p, k), {n: blank() for n in TIMING + POWER + ("qa", "qb")})
                rise_first = sense == "positive_unate"
                ea, eb = -d[f"ea{k}"] * vdd, -d[f"eb{k}"] * vdd        # J from VPWR per edge
                t["cell_rise"][i][j] = d[f"dr{k}"] * 1e9
                t["cell_fall"][i][j] = d[f"df{k}"] * 1e9
                t["rise_transition"][i][j] = d[f"tr{k}"] * 1e9
                t["fall_transition"][i][j] = d[f"tf{k}"] * 1e9
                t["rise_power"][i][j] = ((ea if rise_first else eb) - half) * 1e12
                t["fall_power"][i][j] = ((eb if rise_first else ea) - half) * 1e12
                t["qa"][i][j], t["qb"][i][j] = -d[f"qa{k}"] / vdd * 1e12, d[f"qb{k}"] / vdd * 1e12
    for (p, k), t in sorted(per.items()):
        if any(v is None for tab in t.values() for row in tab for v in row):
            raise AlderError(f"{cell.name} {corner}: missing points for arc {p}")
        arcs[p]["per_state"].append(t)
    for p, a in arcs.items():
        ts = a["per_state"]
        for n in TIMING:
            a[n] = [[max(t[n][i][j] for t in ts) for j in range(nj)] for i in range(ni)]
        for n in POWER:
            a[n] = [[sum(t[n][i][j] for t in ts) / len(ts) for j in range(nj)] for i in range(ni)]
        mi, mj = ni // 2, nj // 2          # input charge at the kit's mid slew / mid load
        pins[p]["states_rise_capacitance"] = [t["qa"][mi][mj] for t in ts]
        pins[p]["states_fall_capacitance"] = [t["qb"][mi][mj] for t in ts]
        pins[p]["rise_capacitance"] = max(pins[p]["states_rise_capacitance"])      # the worst state
        pins[p]["fall_capacitance"] = max(pins[p]["states_fall_capacitance"])
        pins[p]["capacitance"] = (pins[p]["rise_capacitance"] + pins[p]["fall_capacitance"]) / 2
        if "quiet" in pins[p]:
            q = pins[p].pop("quiet")
            pins[p]["rise_power"] = [sum(e[0] for e in q[i]) / len(q[i]) for i in range(len(plan["pslews"]))]
            pins[p]["fall_power"] = [sum(e[1] for e in q[i]) / len(q[i]) for i in range(len(plan["pslews"]))]
        for t in ts:
            t.pop("qa"), t.pop("qb")
    if leak is None:
        raise AlderError(f"{cell.name} {corner}: no leakage result")
    whens = [("&".join(("" if b else "!") + q for q, b in zip(cell.inputs, v)), w) for v, w in leak]
    return dict(slews=slews, loads=loads, pslews=plan["pslews"], arcs=arcs, pins=pins,
                leakage=whens, cell_leakage_power=sum(w for _, w in whens) / len(whens))
