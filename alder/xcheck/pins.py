"""Input pins: capacitance and internal energy.

    rise_capacitance / fall_capacitance   charge the input source delivers over
        a rising (falling) input edge / VDD, in the worst (largest) state that
        makes the output follow the pin, at the middle point of that pin's
        delay table (and, looser, off the grid); capacitance = their mean
    rise_power / fall_power (pin)         E(VPWR) over an input edge that does
        NOT move the output (mean of those states), at the middle index and
        off the grid of the pin's power table
"""
import itertools

from alder.xcheck import arcs, bench


def quiet_states(view, pin):
    others = [p for p in view.inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        if arcs.function_value(view.output["function"], {**st, pin: 0}) == \
                arcs.function_value(view.output["function"], {**st, pin: 1}):
            out.append(st)
    return out


def _slews(table):
    n = len(table.slews)
    i = n // 2 - 1
    return [(f"grid[{n // 2}]", table.slews[n // 2], n // 2),
            (f"off[{i}.5]", (table.slews[i] * table.slews[i + 1]) ** 0.5, None)]


def _quiet(view, slew):
    duts, meta = [], []
    load = arcs.grid(view).loads[len(arcs.grid(view).loads) // 2]
    for pin, e in view.inputs.items():
        if not e["power"]:
            continue
        for st in quiet_states(view, pin):
            r = arcs.ramp(view, slew, True)
            tw = r + arcs.settle(view, 0.0)
            pts = [(0, 0), (arcs.T0, 0), (arcs.T0 + r, 1), (arcs.T0 + tw, 1), (arcs.T0 + tw + r, 0)]
            duts.append(bench.Dut(st, drives={pin: pts}, load=load))
            meta.append((pin, arcs.T0 + tw, arcs.T0 + tw + r + arcs.settle(view, 0.0)))
    return duts, meta


def _power_table(view):
    return next((e["power"]["rise_power"] for e in view.inputs.values() if "rise_power" in e["power"]), None)


def requests(ctx, waves=None):
    v = ctx.view
    tab = _power_table(v)
    if tab is None:
        return []
    reqs = []
    for label, slew, _ in _slews(tab):
        duts, meta = _quiet(v, slew)
        reqs.append(bench.transient(ctx, f"pins_{label}", duts, max(m[2] for m in meta), arcs.tmax(slew, 0.0)))
    return reqs


def rows(ctx, waves, row):
    v = ctx.view
    # capacitance: from the arc decks (same DUTs, input source charge)
    pts = arcs.points(arcs.grid(v)) if v.arcs else []
    cap = {}          # measured pin capacitance: the energy scale of an input edge
    for label, slew, load, ij in (pts[0], pts[-1]) if pts else ():   # the middle grid point, the off-grid one
        fig = arcs.figures(ctx, waves, label, slew, load)
        for pin, e in v.inputs.items():
            where = f"{pin} at slew {slew * 1e9:.4g} ns load {load * 1e12:.4g} pF ({label})"
            got = {}
            for n, q in (("rise_capacitance", "qrise"), ("fall_capacitance", "qfall")):
                vals = fig.get((pin, q), [])
                bad = [x for x in vals if isinstance(x, str)]
                if bad or not vals:
                    row(n, where, e[n], None, ij is not None, bad[0] if bad else "pin drives no arc", key=(pin, label))
                    continue
                got[n] = max(vals) / v.vdd
                row(n, where, e[n], got[n], ij is not None, key=(pin, label))
            if len(got) == 2:
                row("capacitance", where, e["capacitance"], sum(got.values()) / 2, ij is not None, key=(pin, label))
                cap[pin] = max(got.values())
    tab = _power_table(v)
    if tab is None:
        return
    for label, slew, i in _slews(tab):
        w = waves[(v.corner, f"pins_{label}")]
        duts, meta = _quiet(v, slew)
        per = {}
        for k, (pin, t1, tstop) in enumerate(meta):
            s = arcs.T0 / 2
            for n, a, b in (("rise_power", 0.0, t1 - s), ("fall_power", t1 - s, tstop)):
                per.setdefault((pin, n), []).append(-v.vdd * bench.integral(w.t, w[f"i(vdd{k})"], a, b))
        for (pin, n), vals in sorted(per.items()):
            t = v.inputs[pin]["power"].get(n)
            where = f"pin {pin} {n} (output still) slew {slew * 1e9:.4g} ns ({label})"
            if t is None:
                row("pin_" + n, where, None, None, i is not None, "missing from the Liberty")
                continue
            lib = t.at(i) if i is not None else t.interp(slew)
            row("pin_" + n, where, lib, sum(vals) / len(vals), i is not None, scale=cap.get(pin, 0.0) * v.vdd ** 2,
                key=(pin, label))
