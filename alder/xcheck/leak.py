"""Leakage per state and the cell's function, from one long transient:
every input vector a DUT, all nodes starting at 0 V (uic) with the supply
ramped up in 1 us, then held for TSTOP (gmin and abstol far below the
pA currents).  The supply current is read at
TSTOP/2 and TSTOP; the two must agree within SETTLED (the state has
settled), and the later one is the leakage.  The output at TSTOP must be the
Liberty `function` of the vector (above 90% / below 10% of VDD).

    leakage_power (when)   VDD x supply current in the `when` state
    cell_leakage_power     mean over all states
    function               output level of every vector
"""
import itertools

from alder.xcheck import arcs, bench

TSTOP = 2.0          # s
SETTLED = 0.01       # relative difference allowed between TSTOP/2 and TSTOP


def _vectors(view):
    pins = list(view.inputs)
    return pins, list(itertools.product((0, 1), repeat=len(pins)))


def requests(ctx, waves=None):
    v = ctx.view
    pins, vecs = _vectors(v)
    ramp = f"PWL(0 0 1e-6 {v.vdd:.6g})"
    duts = [bench.Dut(dict(zip(pins, vec)), supply=ramp) for vec in vecs]
    return [bench.transient(ctx, "leak", duts, TSTOP, TSTOP / 200, uic=True,
                            options="gmin=1e-18 abstol=1e-18 reltol=1e-5")]


def rows(ctx, waves, row):
    v = ctx.view
    w = waves[(v.corner, "leak")]
    pins, vecs = _vectors(v)
    meas = {}
    for k, vec in enumerate(vecs):
        st = dict(zip(pins, vec))
        i1, i2 = (-bench.value_at(w.t, w[f"i(vdd{k})"], t) for t in (TSTOP / 2, TSTOP))
        vout = bench.value_at(w.t, w[bench.vout(k, v.output["name"])], TSTOP) / v.vdd
        want = arcs.function_value(v.output["function"], st)
        level = 1 if vout > 0.9 else 0 if vout < 0.1 else None
        name = "&".join(("" if b else "!") + p for p, b in st.items())
        row("function", f"{v.output['name']} for {name}", want, level, True,
            None if level == want else f"output at {vout:.2f} VDD, function says {want}")
        note = None if abs(i1 - i2) <= SETTLED * max(abs(i2), 1e-30) else \
            f"not settled: {i1 * v.vdd:.4g} W at {TSTOP / 2:g} s, {i2 * v.vdd:.4g} W at {TSTOP:g} s"
        meas[frozenset(st.items())] = (i2 * v.vdd, note)
    for when, val in v.leakage:
        st = _parse_when(when, pins)
        if st is None:
            row("leakage", f"when {when}", val, None, True, "`when` is not one full input vector")
            continue
        sim, note = meas[frozenset(st.items())]
        row("leakage", f"when {when}", val, None if note else sim, True, note, key=(when, None))
    whens = {frozenset(_parse_when(w_, pins).items()) for w_, _ in v.leakage if _parse_when(w_, pins)}
    if len(whens) != len(vecs):
        row("leakage", "states covered", len(vecs), len(whens), True, "not every input vector has its leakage_power")
    mean = sum(x for x, _ in meas.values()) / len(meas)
    row("cell_leakage_power", "mean over all states", v.cell_leakage_power, mean, True, key=(None, None))


def _parse_when(when, pins):
    st = {}
    for lit in when.replace(" ", "").split("&"):
        neg = lit.startswith("!")
        p = lit.lstrip("!")
        if p not in pins or p in st:
            return None
        st[p] = 0 if neg else 1
    return st if len(st) == len(pins) else None
