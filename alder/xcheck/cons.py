"""Setup, hold, recovery, removal, minimum pulse width and the
non-sequential setup / hold of two asynchronous pins: each committed
figure f bracketed at f +- t (t: its tolerance, alder.xcheck.tolerance)
instead of being searched again.  The definitions and the stimulus of one
probe: alder.xcheck.probe (alder.xcheck.nonseq: one release race serves
two of the non_seq tables of a pin pair).

A larger constraint is safer for every kind, so the figure holds when the
true boundary lies in [f - t, f + t]: the probe at f + t passes in every
state (variant) that feeds the point (the point's figure is its worst
state's) and the probe at f - t fails in at least one.  A probe passes
when its metric (probe.Search.metric, nonseq.Race.metric: the push-out
past 10%, or the excursion past the band) is at most EPS on the safe side
and at most -EPS on the other: the allowance of the search this replaced
(a value whose push-out is within 10% +- EPS passed it; where the push-out
curve is shallow the boundary is ill-conditioned), always in the figure's
favour; removal (a jump) has none.  The push-out is measured against a
relaxed reference probe at the far end of the probes' span (hi).

A pulse width never goes under the narrowest drawable pulse (lo): a
figure at it (f - t < lo, f no wider than lo) brackets with the floor
probe, which must pass in every state (the figure claims it); a figure
above it whose f - t lies under it has its safe probe only (the width
cannot be under lo > f - t); a figure whose f + t lies under it fails.

Off the grid the table's own interpolated value is bracketed at the
off-grid tolerance.  Every probe of a corner is one trial of one sweep
(bench.sweep, cached per trial: a damaged figure reruns only its probes).
"""
from alder import AlderError
from alder.xcheck import bench, nonseq
from alder.xcheck.flop import Flop
from alder.xcheck.probe import Search, kind_of

TMAX = 20e-12           # s, largest time step: with OPTIONS within 1-2.5 ps of runs with 2 ps steps
OPTIONS = "chgtol=1e-17"  # (bench.SWEEP_OPTIONS's reltol=1e-4 adds a quarter to the run time, not accuracy)
EPS = 0.005             # the metric's allowance around probe.PUSH (or nonseq.DEV) of a probe
NOREF = ("removal", "race")     # no reference delay (their metric is an excursion)
FLOOR = 1e-6            # a pulse figure within this part of the floor is at it


def points(tab):
    """[(label, related slew, constrained slew or None, index or None)]: the
    middle grid point, the corner of the fastest slews, the other corners
    of that first grid cell and one point off the grid (geometric middle of
    the first cell)."""
    n1 = len(tab.slews)
    if tab.loads is None:
        ij = dict.fromkeys([(n1 // 2,), (0,), (1,)])
        return [(f"grid[{i}]", tab.slews[i], None, (i,)) for i, in ij] + \
            [("off[0.5]", (tab.slews[0] * tab.slews[1]) ** 0.5, None, None)]
    n2 = len(tab.loads)
    ij = dict.fromkeys([(n1 // 2, n2 // 2), (0, 0), (0, 1), (1, 0), (1, 1)])
    return [(f"grid[{i}][{j}]", tab.slews[i], tab.loads[j], (i, j)) for i, j in ij] + \
        [("off[0.5][0.5]", (tab.slews[0] * tab.slews[1]) ** 0.5, (tab.loads[0] * tab.loads[1]) ** 0.5, None)]


def searches(view):
    """Every table point's probe source: a Search, or a nonseq.Face (which
    probes through its .race, shared by two tables); the same objects on
    every call for one view."""
    if "_searches" not in view.__dict__:
        view._searches = _searches(view)
    return view._searches


def _searches(view):
    f = Flop(view)
    out, races = [], {}
    for c in sorted(view.constraints, key=lambda c: (c["pin"], c["type"], c["related"])):
        kind = kind_of(c["type"])
        if kind is None:
            continue
        for tname in ("rise_constraint", "fall_constraint"):
            tab = c["tables"].get(tname)
            if tab is None:
                continue
            if kind in nonseq.KINDS:
                out += nonseq.faces(f, c, tname, points(tab), races)
                continue
            for label, rs, cs, ij in points(tab):
                for var in ((1, 0) if kind == "min_pulse_width" else (None,)):
                    out.append(Search(f, c, tname, label, rs, cs, ij, var))
    return out


def prober(s):
    """What runs a point's probes: the Search itself, or a Face's race."""
    return getattr(s, "race", s)


def state(s):
    """The state (variant) a member of a point stands for, as text."""
    f, p = s.f, prober(s)
    if p.kind == "race":
        lv = p.levels()
        return f"{f.clock}={lv[f.clock]} {f.data}={lv[f.data]}"
    if s.variant is None:
        return ""
    return f"storing {s.variant}" if s.c["pin"] == f.clock else f"{f.clock}={s.variant}"


def figure(s):
    """(the file's figure at s's point, its tolerance t)."""
    from alder.xcheck.rows import tolerance
    tab = s.c["tables"][s.table]
    f = tab.at(*s.ij) if s.ij else tab.interp(s.rs, s.cs)
    return f, tolerance(s.c["type"], s.ij is not None, f, s.hi - s.lo)


def sides(s, f, t):
    """[(side, x, must)] of a point's bracket, or the text why it has none."""
    if s.kind == "min_pulse_width" and f - t < s.lo:
        if f + t < s.lo:
            return (f"{(f + t) * 1e9:.5g} ns (figure + tolerance) is narrower than the narrowest drawable "
                    f"pulse {s.lo * 1e9:.5g} ns")
        if f <= s.lo * (1 + FLOOR):
            return [("safe side", f + t, "pass"), ("floor", s.lo, "pass")]
        return [("safe side", f + t, "pass")]
    return [("safe side", f + t, "pass"), ("other side", f - t, "fail")]


def groups(view):
    """{(pin, type, related, table, label): [member]} (members: the point's variants)."""
    out = {}
    for s in searches(view):
        out.setdefault((s.c["pin"], s.c["type"], s.c["related"], s.table, s.label), []).append(s)
    return out


def _plan(ctx):
    """Once per corner of a run: ([(key, members, f, t, sides)], [(prober, x, Stim, tstop, event, want)],
    {(prober, x): error text}, requests)."""
    if "_cons" in ctx.__dict__:
        return ctx._cons
    v = ctx.view
    pts, xs = [], {}
    for key, ms in groups(v).items():
        f, t = figure(ms[0])
        sd = sides(ms[0], f, t)
        pts.append((key, ms, f, t, sd))
        for m in ms:
            p = prober(m)
            for x in ([] if isinstance(sd, str) else [x for _, x, _ in sd]) + ([] if p.kind in NOREF else [p.hi]):
                xs.setdefault((p, x), None)
    items, errs = [], {}
    for p, x in xs:
        try:
            items.append((p, x, *p.probe(x)))
        except AlderError as e:
            errs[(p, x)] = str(e)
    reqs = [bench.sweep(ctx, "cons", bench.Dut({}), [(st.drives(), loads(v), tstop, TMAX)
                                                     for p, x, st, tstop, i, want in items], OPTIONS)] if items else []
    ctx._cons = (pts, items, errs, reqs)
    return ctx._cons


def requests(ctx, waves=None):
    return _plan(ctx)[3]


def loads(view):
    """Every output's smallest table load."""
    return {o: min(a["tables"][n].loads[0] for a in view.arcs if a["out"] == o for n in a["tables"]
                   if a["tables"][n].loads) for o in view.outputs}


def results(ctx, waves):
    """{(prober, x): measured dict or the text why there is none}."""
    v = ctx.view
    _, items, errs, _ = _plan(ctx)
    ws = waves.get((v.corner, "cons")) or []
    out = dict(errs)
    for n, (p, x, st, tstop, i, want) in enumerate(items):
        if n >= len(ws):
            out[(p, x)] = "no waveform"
            continue
        try:
            out[(p, x)] = p.measure(ws[n], st, tstop, i, want)
        except (AlderError, KeyError, IndexError, ValueError) as e:
            out[(p, x)] = f"not measured: {type(e).__name__} {e}"
    return out


def metric(m, x, res):
    """The metric of member m's probe at x (<= 0 passes; None: failed with no
    measurable output edge), or the text why it has none."""
    p = prober(m)
    r = res.get((p, x), "not planned")
    if isinstance(r, str):
        return r
    ref = 1.0
    if p.kind not in NOREF:
        rr = res.get((p, p.hi), "not planned")
        if isinstance(rr, str) or rr["delay"] is None:
            return f"the relaxed reference probe at {p.hi * 1e9:.5g} ns " + \
                (rr if isinstance(rr, str) else "has no output edge")
        ref = rr["delay"]
    return p.metric(r, ref)


def rows(ctx, waves, row):
    """One bracket row per constraint and point, its runs' outcomes per state."""
    from alder.xcheck.rows import Run
    pts = _plan(ctx)[0]
    res = results(ctx, waves)
    for key, ms, f, t, sd in pts:
        s = ms[0]
        where = (f"{s.name}: related slew {s.rs * 1e9:.4g} ns" +
                 (f", constrained slew {s.cs * 1e9:.4g} ns" if s.cs is not None else ""))
        rkey = (s.c["pin"], s.table, s.label)
        if isinstance(sd, str):
            row(s.c["type"], where, f, None, s.ij is not None, sd, scale=s.hi - s.lo, key=rkey, runs=[])
            continue
        runs = []
        for side, x, must in sd:
            outs = {}
            for m in ms:
                a = 0.0 if prober(m).kind == "removal" else EPS
                mt = metric(m, x, res)
                outs[state(m)] = mt if isinstance(mt, str) else (mt is not None and mt <= (a if must == "pass" else -a))
            runs.append(Run(side, x, must, outs))
        row(s.c["type"], where, f, None, s.ij is not None, scale=s.hi - s.lo, key=rkey, runs=runs)
