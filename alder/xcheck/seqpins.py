"""A flip-flop's input pins: capacitance and internal energy, each pin
toggled (to the other level and back, at the slew of its power table) in
every quiet state, that is every state in which the ff group says the edge
moves no output, the other asynchronous pins inactive:

    clock            data = stored value, both stored values
    data             both clock levels, both stored values
    clear / preset   both clock levels, both data levels, the state already forced

    pin rise_power / fall_power   E(VPWR) over the edge, mean of the quiet states
    rise_ / fall_capacitance      charge the source delivers over the edge / VDD,
                                  worst (largest) of the quiet states and of the
                                  pin's edges in the arc trials (alder.xcheck.seqarcs)
                                  at the same slew (the middle one and the one off
                                  the grid); capacitance = their mean

Each trial also checks that no output moved (a state the Liberty calls quiet
that is not fails as `function`).
"""
import itertools

import numpy as np

from alder import AlderError
from alder.xcheck import arcs, bench, seqarcs
from alder.xcheck.flop import Flop, Stim


def quiet_states(f, pin):
    """[(levels, iq)] with `pin` at its resting level; the edge away and back is quiet."""
    out = []
    others = [p for p in f.view.inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        lv = dict(zip(others, bits))
        if any(lv[p] == a for p, a, _ in f.asyncs if p != pin):
            continue
        lv[pin] = f.rest()[pin]
        for iq in (0, 1):
            if f.forced(lv) not in (None, iq):
                continue
            flipped = 1 - lv[pin]
            if f.after(iq, lv, pin, flipped) == iq and f.after(iq, dict(lv, **{pin: flipped}), pin, lv[pin]) == iq:
                out.append((lv, iq))
    return out


def slews(view, pin):
    """[(label, slew, index or None)]: the middle index of the pin's power
    table (or of the first arc table) and one point off the grid."""
    e = view.inputs[pin]
    tab = e["power"].get("rise_power") or e["power"].get("fall_power")
    if tab is None or tab.slews is None:
        tab = seqarcs._table(view.arcs[0])
    n = len(tab.slews)
    i = n // 2 - 1
    return [(f"grid[{n // 2}]", tab.slews[n // 2], n // 2),
            (f"off[{i}.5]", (tab.slews[i] * tab.slews[i + 1]) ** 0.5, None)]


def trial(f, pin, lv, iq, slew):
    st = Stim(f, f.rest())
    t = st.settle_to(lv, iq, st.prepare(iq)) + seqarcs.SD          # the last (data) edge has settled
    s = seqarcs.settle(f.view, 0.0) - 0.5e-9            # no load: 1 ns
    for lvl in (1 - lv[pin], lv[pin]):
        r = arcs.ramp(f.view, slew, lvl == 1)
        st.edge(pin, t + r / 2, lvl, r, tag=lvl)
        t += r + s
    return st, t


def _plan(view):
    f = Flop(view)
    items = []
    for pin in sorted(view.inputs):
        for label, slew, i in slews(view, pin):
            for lv, iq in quiet_states(f, pin):
                st, t = trial(f, pin, lv, iq, slew)
                items.append((pin, label, slew, i, lv, iq, st, t))
    return f, items


def requests(ctx, waves=None):
    _, items = _plan(ctx.view)
    tr = [(st.drives(), {}, t, seqarcs.tmax(0.0)) for _, _, slew, _, _, _, st, t in items]
    return [bench.sweep(ctx, "seqpins", bench.Dut({}), tr)] if tr else []


def arc_charges(ctx, waves, slew):
    """{(pin, "rise"|"fall"): [charge / VDD]} of the arc trials at points of
    the delay tables whose slew is `slew`."""
    out = {}
    _, res = seqarcs.results(ctx, waves)
    for (o, p, t, label), got in res.items():
        a = next(a for a in ctx.view.arcs if (a["out"], a["pin"], a["type"]) == (o, p, t))
        pt = next((p for p in seqarcs._points(a) if p[0] == label), None)
        if pt is None or abs(pt[1] - slew) > 1e-6 * slew:
            continue
        for r in got:
            for pin, lvl, q in ([] if isinstance(r, str) else r.get("charges", [])):
                out.setdefault((pin, "rise" if lvl else "fall"), []).append(q)
    return out


def rows(ctx, waves, row):
    v = ctx.view
    f, items = _plan(v)
    ws = waves[(v.corner, "seqpins")] if items else []
    per = {}
    for (pin, label, slew, i, lv, iq, st, t), w in zip(items, ws):
        state = " ".join(f"{p}={b}" for p, b in sorted(lv.items())) + f" {f.iq}={iq}"
        for o in v.outputs:
            y = w[bench.vout(0, o)] / v.vdd
            want = f.out(o, iq)
            if np.abs(y[w.t > st.window(st.tagged(1 - lv[pin])[0], t)[0]] - want).max() > 0.2:
                row("function", f"{o} still while {pin} toggles in {state}", want, None, True,
                    f"{o} moved: the Liberty's ff calls this state quiet")
        for lvl in (1, 0):
            k = st.tagged(lvl)[0]
            ed = "rise" if lvl else "fall"
            per.setdefault((pin, label, ed), []).append((seqarcs.energy(v, w, st, k, t),
                                                         seqarcs.charge(w, st, k, t) / v.vdd, state))
    for pin, e in v.inputs.items():
        cap = {}
        for label, slew, i in slews(v, pin):
            got = {ed: per.get((pin, label, ed), []) for ed in ("rise", "fall")}
            where = f"{pin} at slew {slew * 1e9:.4g} ns ({label}), quiet states"
            if not all(got.values()):
                row("capacitance", where, e["capacitance"], None, i is not None, "no quiet state", key=(pin, label))
                continue
            extra = arc_charges(ctx, waves, slew)
            c = {ed: max([x[1] for x in got[ed]] + extra.get((pin, ed), [])) for ed in got}
            for ed in ("rise", "fall"):
                row(f"{ed}_capacitance", where, e[f"{ed}_capacitance"], c[ed], i is not None, key=(pin, label))
            row("capacitance", where, e["capacitance"], (c["rise"] + c["fall"]) / 2, i is not None, key=(pin, label))
            cap = cap or c
            for ed in ("rise", "fall"):
                tab = e["power"].get(f"{ed}_power")
                w_ = f"pin {pin} {ed}_power (outputs still) slew {slew * 1e9:.4g} ns ({label})"
                if tab is None:
                    if e["power"]:
                        row(f"pin_{ed}_power", w_, None, None, i is not None, "missing from the Liberty")
                    continue
                lib = tab.at(i) if i is not None else tab.interp(slew)
                sim = sum(x[0] for x in got[ed]) / len(got[ed])
                row(f"pin_{ed}_power", w_, lib, sim, i is not None, scale=max(cap.values()) * v.vdd ** 2,
                    key=(pin, label), group="clock" if pin == f.clock else None)
    if not v.inputs:
        raise AlderError(f"xcheck: {v.path}: no input pins")
