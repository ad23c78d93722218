"""A flip-flop's leakage per state and its outputs in each state, from one
long transient per state (a trial of one sweep, bench.sweep: every
reachable state, input levels and, where no asynchronous pin forces it,
each stored value), started from the operating point with an asynchronous
pin asserted, brought to its state by a few edges in the first nanoseconds
(alder.xcheck.flop), then held for TSTOP.  The supply current is read at
TSTOP/2 and TSTOP (they must agree within leak.SETTLED); the later reading
is the leakage.  (All states as DUTs of one transient cost al_dfrbp2h_1 at
tt 24 CPU-s, the sweep 3.1, the currents within 0.03% of each other.)

    leakage_power (when)   VDD x supply current in the `when` state; `when`
                           names every input and the stored value (through
                           the outputs, as the kit writes it: ...&Q&!Q_N, or
                           the ff's own names)
    cell_leakage_power     mean over the reachable states
    function               each output's level at TSTOP is its function of the state
"""
import itertools
import re

from alder.xcheck import bench, leak
from alder.xcheck.flop import Flop, Stim

# abstol 1e-14 A (1e-3 of the 10 pA leakage): with 1e-18 ngspice stops at the
# first edge ("timestep too small" on an input source's branch current), and
# with 1e-15 at its first step on al_dfbbp2h_1's R+C netlist at ss
OPTIONS = "gmin=1e-18 abstol=1e-14 reltol=1e-5"


def states(f):
    """[(levels, iq)]: every input vector; the stored value forced or both."""
    pins = sorted(f.view.inputs)
    out = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        lv = dict(zip(pins, bits))
        forced = f.forced(lv)
        out += [(lv, q) for q in ((forced,) if forced is not None else (0, 1))]
    return out


def parse_when(f, when):
    """(levels, iq) of a `when` text, or an error text."""
    lv, iq = {}, set()
    for lit in when.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_]\w*)", lit)
        if not m:
            return f"`{lit}` is not a pin or its inverse"
        val, p = 0 if m.group(1) else 1, m.group(2)
        if p in f.view.inputs:
            if p in lv:
                return f"{p} named twice"
            lv[p] = val
        elif p in f.pol:
            iq.add(val if f.pol[p] else 1 - val)
        elif p in (f.iq, f.iqn):
            iq.add(val if p == f.iq else 1 - val)
        else:
            return f"{p} is no pin of the cell"
    if set(lv) != set(f.view.inputs):
        return f"does not name every input ({', '.join(sorted(set(f.view.inputs) - set(lv)))} missing)"
    forced = f.forced(lv)
    if len(iq) > 1:
        return "names contradicting outputs"
    if forced is not None and iq and iq != {forced}:
        return f"an asserted asynchronous pin forces {f.iq}={forced}"
    if not iq and forced is None:
        return "leaves the stored value open"
    return lv, (forced if forced is not None else iq.pop())


def _plan(view):
    f = Flop(view)
    duts, meta = [], []
    for lv, iq in states(f):
        st = Stim(f, f.rest())
        q = iq if f.forced(lv) is None else 0        # a forced state: the stored value before does not matter
        st.settle_to(lv, q, st.prepare(q))
        duts.append(bench.Dut({}, drives=st.drives()))
        meta.append((lv, iq))
    return f, duts, meta


def requests(ctx, waves=None):
    _, duts, _ = _plan(ctx.view)
    return [bench.sweep(ctx, "seqleak", bench.Dut({}), [(d.drives, {}, leak.TSTOP, leak.TSTOP / 200) for d in duts],
                        OPTIONS)]


def both_wrong(ctx, waves):
    """None when in every state with more than one asynchronous pin
    asserted the outputs are at the levels the ff group (clear_preset_var)
    gives them at TSTOP, else the first one that is not, as text (its
    function row fails too)."""
    v = ctx.view
    f, _, meta = _plan(v)
    try:
        ws = waves[(v.corner, "seqleak")]
        for k, (lv, iq) in enumerate(meta):
            if sum(lv[p] == a for p, a, _ in f.asyncs) < 2:
                continue
            for o in v.outputs:
                y = bench.value_at(ws[k].t, ws[k][bench.vout(0, o)], leak.TSTOP) / v.vdd
                if not (y > 0.9 if f.out(o, iq) else y < 0.1):
                    return (f"with {' and '.join(p for p, _, _ in f.asyncs)} asserted ({_name(f, lv, iq)}) {o} is at "
                            f"{y:.2f} VDD, the ff group's clear_preset_var gives {f.out(o, iq)}")
    except (KeyError, IndexError, ValueError) as e:
        return f"the leakage deck not measured: {type(e).__name__} {e}"
    return None


def _name(f, lv, iq):
    return "&".join(("" if b else "!") + p for p, b in sorted(lv.items())) + f" {f.iq}={iq}"


def rows(ctx, waves, row):
    v = ctx.view
    f, duts, meta = _plan(v)
    ws = waves[(v.corner, "seqleak")]
    meas = {}
    for k, (lv, iq) in enumerate(meta):
        name, w = _name(f, lv, iq), ws[k]
        for o in v.outputs:
            y = bench.value_at(w.t, w[bench.vout(0, o)], leak.TSTOP) / v.vdd
            want = f.out(o, iq)
            level = 1 if y > 0.9 else 0 if y < 0.1 else None
            row("function", f"{o} for {name}", want, level, True,
                None if level == want else f"{o} at {y:.2f} VDD, the Liberty says {want}")
        i1, i2 = (-bench.value_at(w.t, w["i(vdd0)"], t) for t in (leak.TSTOP / 2, leak.TSTOP))
        note = None if abs(i1 - i2) <= leak.SETTLED * max(abs(i2), 1e-30) else \
            f"not settled: {i1 * v.vdd:.4g} W at {leak.TSTOP / 2:g} s, {i2 * v.vdd:.4g} W at {leak.TSTOP:g} s"
        meas[(tuple(sorted(lv.items())), iq)] = (i2 * v.vdd, note)
    seen = set()
    for when, val in v.leakage:
        st = parse_when(f, when)
        if isinstance(st, str):
            row("leakage", f"when {when}", val, None, True, f"`when` {st}")
            continue
        key = (tuple(sorted(st[0].items())), st[1])
        seen.add(key)
        sim, note = meas[key]
        row("leakage", f"when {when}", val, None if note else sim, True, note, key=(when, None))
    if len(seen) != len(meas):
        row("leakage", "states covered", len(meas), len(seen), True, "not every reachable state has its leakage_power")
    mean = sum(x for x, _ in meas.values()) / len(meas)
    row("cell_leakage_power", "mean over the reachable states", v.cell_leakage_power, mean, True, key=(None, None))
