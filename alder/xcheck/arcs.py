"""Timing arcs and output internal energy, re-simulated as the Liberty
states them: for each timing group (related_pin, timing_sense) and each
state of the other inputs in which the Liberty's own `function` makes the
output follow that pin, a DUT whose input makes the output RISE first
(input rising where the function makes the output rise with it, falling
where it falls) and then fall; the arc's timing_sense is judged against the
function (a `function` row), so a wrong sense changes nothing simulated.

    cell_rise / cell_fall            input threshold -> output threshold (worst state)
    rise_transition / fall_transition output lower -> upper slew threshold (worst state)
    rise_power / fall_power          E(VPWR) over the edge - C_load VDD^2 / 2 (mean of the states)
    max_capacitance                  bracketed on the load (alder.xcheck.maxcap)

Points: two grid points of each table (the middle one, which the datasheet
quotes, and one at a slow input and light load) and one point off the grid
(geometric middle of a grid cell), compared with the table's interpolation.
"""
import itertools
import re

from alder import AlderError
from alder.xcheck import bench, maxcap

T0 = 0.2e-9            # first input edge
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def function_value(expr, values):
    """Evaluate a Liberty function (! ' & * | + ^, parentheses) for {pin: 0/1}."""
    py = re.sub(r"([A-Za-z_]\w*)\s*'", r"!\1", expr)
    py = re.sub(r"[A-Za-z_]\w*", lambda m: str(int(values[m.group(0)])), py)
    py = py.replace("!", " 1^ ").replace("&", " & ").replace("*", " & ").replace("+", " | ")
    if not re.fullmatch(r"[01&|^() ]*", py):
        raise AlderError(f"xcheck: cannot evaluate function {expr!r}")
    return int(eval(py, {"__builtins__": {}})) & 1


def states(view, pin):
    """[(state {other pin: 0/1}, output rises with pin)] where pin toggles the output."""
    others = [p for p in view.inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        lo, hi = function_value(view.output["function"], {**st, pin: 0}), \
            function_value(view.output["function"], {**st, pin: 1})
        if lo != hi:
            out.append((st, hi > lo))
    return out


def points(table):
    """[(label, slew, load, (i, j) or None)] checked on a 2-D table."""
    n1, n2 = len(table.slews), len(table.loads)
    grid = [(n1 // 2, n2 // 2), (n1 - 2, 1)]
    pts = [(f"grid[{i}][{j}]", table.slews[i], table.loads[j], (i, j)) for i, j in grid]
    i, j = n1 // 2 - 1, n2 // 2 + 1
    pts.append((f"off[{i}.5][{j}.5]", (table.slews[i] * table.slews[i + 1]) ** 0.5,
                (table.loads[j] * table.loads[j + 1]) ** 0.5, None))
    return pts


def grid(view):
    """The table whose index_1 / index_2 pick the points every deck
    simulates: one on the grid most of the arcs' 2-D tables share (the first
    arc's cell_rise when it is); a table on another grid fails as such
    (rows), so a wrong index moves no simulation."""
    tabs = [t for a in view.arcs for t in list(a["tables"].values()) + list(a["power"].values()) if t.loads]
    n = {}
    for t in tabs:
        n[(tuple(t.slews), tuple(t.loads))] = n.get((tuple(t.slews), tuple(t.loads)), 0) + 1
    first = view.arcs[0]["tables"]["cell_rise"]
    return max([first] + tabs, key=lambda t: n.get((tuple(t.slews), tuple(t.loads or ())), 0))


def ramp(view, slew, rising):
    th = view.thresholds
    if th["slew_derate_from_library"] != 1.0:
        raise AlderError("xcheck: slew_derate_from_library other than 1 is not supported")
    lo, hi = (th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]) if rising else \
        (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"])
    return slew / ((hi - lo) / 100.0)


def settle(view, load):
    """Time allowed after an input edge for the output to settle (s)."""
    k = 120e-9 / 1e-12 if view.section == "tt" else 200e-9 / 1e-12      # s per F: 120 (200) ns/pF
    return 2e-9 + k * load


def edge_duts(view, slew, load, arcs):
    """DUTs and their meta for one (slew, load): every arc x state; the input
    goes to the level that makes the output rise at T0 and back at T0 + tw,
    as the Liberty's function says (the arc's timing_sense is judged against
    it, sense_row: a wrong sense changes nothing simulated)."""
    duts, meta = [], []
    for a in arcs:
        if a["sense"] not in ("positive_unate", "negative_unate"):
            raise AlderError(f"xcheck: timing_sense {a['sense']} of {a['pin']} not supported")
        for st, rises in states(view, a["pin"]):
            first = 1 if rises else 0                    # input level after the first edge
            r1, r2 = ramp(view, slew, first == 1), ramp(view, slew, first == 0)
            tw = r1 + settle(view, load)
            pts = [(0, 1 - first), (T0, 1 - first), (T0 + r1, first), (T0 + tw, first),
                   (T0 + tw + r2, 1 - first)]
            tstop = T0 + tw + r2 + settle(view, load)
            duts.append(bench.Dut(st, drives={a["pin"]: pts}, load=load))
            meta.append(dict(arc=a, state=st, first=first, t1=T0 + tw, tstop=tstop))
    return duts, meta


def measure_edges(view, w, k, m, load):
    """Figures of DUT k from its waveforms: {cell_rise: s, ..., rise_power: J,
    qrise/qfall: input charge (C)}; a missing crossing is a failure."""
    th, vdd = view.thresholds, view.vdd
    vname, iname = bench.vin(k, m["arc"]["pin"])
    t, vin, vout = w.t, w[vname], w[bench.vout(k, view.output["name"])]
    t1, tstop, first = m["t1"], m["tstop"], m["first"]
    res = {}
    for name_d, name_t, a, b, out_rising in (("cell_rise", "rise_transition", 0, t1, True),
                                            ("cell_fall", "fall_transition", t1, tstop, False)):
        in_rising = (first == 1) == out_rising
        tin = bench.crossing(t, vin, vdd * th["input_threshold_pct_" + ("rise" if in_rising else "fall")] / 100,
                             in_rising, a)
        ed = "rise" if out_rising else "fall"
        tout = bench.crossing(t, vout, vdd * th[f"output_threshold_pct_{ed}"] / 100, out_rising, a)
        lo = bench.crossing(t, vout, vdd * th[f"slew_lower_threshold_pct_{ed}"] / 100, out_rising, a)
        hi = bench.crossing(t, vout, vdd * th[f"slew_upper_threshold_pct_{ed}"] / 100, out_rising, a)
        if None in (tin, tout, lo, hi) or tout > b:
            raise AlderError(f"output did not {ed} after the input edge at {a * 1e9:.3f} ns")
        res[name_d] = tout - tin
        res[name_t] = abs(hi - lo) * th["slew_derate_from_library"]
        s = T0 / 2
        e = -vdd * bench.integral(t, w[f"i(vdd{k})"], a - s if a else 0.0, b - s if b < tstop else tstop)
        res[f"{ed}_power"] = e - 0.5 * load * vdd ** 2
        q = bench.integral(t, w[iname], a - s if a else 0.0, b - s if b < tstop else tstop)
        res["q" + ("rise" if in_rising else "fall")] = -q if in_rising else q
    return res


def maxcap_slews(view):
    return maxcap.slews(grid(view), view.arcs, view.output["max_capacitance"])


def _maxcap_sides(view):
    return maxcap.sides(view.output["max_capacitance"], grid(view).loads[-1])


def maxcap_duts(view):
    """DUTs and meta (with "side": its index in _maxcap_sides) of every bracket load."""
    duts, meta = [], []
    for k, (_, load, _) in enumerate(_maxcap_sides(view)):
        for slew in maxcap_slews(view):
            d, m = edge_duts(view, slew, load, view.arcs)
            duts += d
            meta += [dict(x, side=k, slew=slew, load=load) for x in m]
    return duts, meta


def requests(ctx, waves=None):
    """Decks: one per checked (slew, load) of the first arc's grid, and one
    at max_capacitance."""
    v = ctx.view
    if not v.arcs:
        return []
    reqs = []
    for label, slew, load, _ in points(grid(v)):
        duts, meta = edge_duts(v, slew, load, v.arcs)
        reqs.append(bench.transient(ctx, f"arcs_{label}", duts, max(m["tstop"] for m in meta), tmax(slew, load)))
    duts, meta = maxcap_duts(v)
    reqs.append(bench.transient(ctx, "maxcap", duts, max(m["tstop"] for m in meta),
                                tmax(min(maxcap_slews(v)), min(m["load"] for m in meta))))
    return reqs


def tmax(slew, load):
    """Largest time step: about 1/60 of the input ramp or 1/120 of the output
    edge (about 12 ns/pF), whichever is longer, within 1 to 10 ps (ngspice
    still shortens steps on a fast ramp by itself: PWL breakpoints, LTE)."""
    return min(10e-12, max(1e-12, slew / 60, load / 1e-12 * 100e-12))


def figures(ctx, waves, label, slew, load):
    """{(arc key, figure): [per-state values]} for one point; errors as text."""
    v = ctx.view
    w = waves[(v.corner, f"arcs_{label}")] if label else None
    _, meta = edge_duts(v, slew, load, v.arcs)
    out = {}
    for k, m in enumerate(meta):
        key = m["arc"]["pin"]
        try:
            r = measure_edges(v, w, k, m, load)
        except AlderError as e:
            r = {n: str(e) for n in TIMING + POWER + ("qrise", "qfall")}
        for n, x in r.items():
            out.setdefault((key, n), []).append(x)
    return out


def sense_row(view, a):
    """(where, disagreement or None): the arc's timing_sense against the
    direction the function gives the output with the pin, in each state."""
    o, dirs = view.output["name"], {r for _, r in states(view, a["pin"])}
    bad = None if dirs == {a["sense"] == "positive_unate"} else \
        f"the function {view.output['function']} makes {o} " + \
        " or ".join("rise" if r else "fall" for r in sorted(dirs, reverse=True)) + f" as {a['pin']} rises" \
        if dirs else f"{o} does not depend on {a['pin']} in the function {view.output['function']}"
    return f"{a['pin']}->{o} timing_sense {a['sense']} against the function", bad


def rows(ctx, waves, row):
    """Compare every arc's tables at every checked point; row(...) records one."""
    v = ctx.view
    if not v.arcs:
        return
    for a in v.arcs:
        where, bad = sense_row(v, a)
        row("function", where, 0, 1 if bad else 0, True, bad)
    g = grid(v)
    for label, slew, load, ij in points(g):
        fig = figures(ctx, waves, label, slew, load)
        for a in v.arcs:
            where = f"{a['pin']}->{v.output['name']} ({a['sense']}) {label} slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF"
            for n in TIMING + POWER:
                tab = a["tables"].get(n) if n in TIMING else a["power"].get(n)
                vals = fig.get((a["pin"], n), [])
                bad = [x for x in vals if isinstance(x, str)]
                key = (a["pin"], label)
                if tab is None:
                    row(n, where, None, None, ij is not None, "missing from the Liberty", key=key)
                    continue
                lib = tab.at(*ij) if ij else tab.interp(slew, load)
                if tab.loads and (tab.slews, tab.loads) != (g.slews, g.loads):
                    row(n, where, lib, None, ij is not None, "index_1 / index_2 not the grid the cell's other "
                        "tables share (the points simulated)", key=key)
                    continue
                if bad or not vals:
                    row(n, where, lib, None, ij is not None, bad[0] if bad else "no sensitising state", key=key)
                    continue
                sim = max(vals) if n in TIMING else sum(vals) / len(vals)
                row(n, where, lib, sim, ij is not None, scale=0.5 * load * v.vdd ** 2 if n in POWER else None,
                    key=key)
    _maxcap(ctx, waves, row)


def _maxcap(ctx, waves, row):
    """The max_capacitance bracket (alder.xcheck.maxcap): per side, each arc,
    state and slew's transitions, or why they were not measured."""
    v = ctx.view
    w = waves.get((v.corner, "maxcap"))
    sides = _maxcap_sides(v)
    got = [[] for _ in sides]
    for k, m in enumerate(maxcap_duts(v)[1]):
        st = f"{m['arc']['pin']} {''.join(f'{p}={b}' for p, b in sorted(m['state'].items()))} slew {m['slew'] * 1e9:.4g} ns"
        try:
            if w is None:
                raise AlderError("no waveform")
            r = measure_edges(v, w, k, m, m["load"])
            got[m["side"]].append((st, [r["rise_transition"], r["fall_transition"]]))
        except (AlderError, KeyError, IndexError, ValueError) as e:
            got[m["side"]].append((st, f"not measured: {type(e).__name__} {e}"))
    maxcap.judge(row, v.output["name"], v.output["max_capacitance"], v.output["max_transition"], maxcap_slews(v),
                 sides, got)
