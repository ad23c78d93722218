"""Setup, hold, recovery, removal, minimum pulse width and the
non-sequential setup / hold of two asynchronous pins, found again by a
search of our own: no bisection, but rounds of evenly spaced probes (a
sweep) that narrow the bracket around the pass/fail boundary, the last
round's probes interpolated on the push-out curve.  The definitions and
the stimulus of one probe: alder.xcheck.probe (alder.xcheck.nonseq: one
release race serves two of the non_seq tables of a pin pair).

Each search runs in ROUNDS; a round's probes of all searches of a corner
share a few decks (bench.sweep, GROUPS of them); the first round spans
[lo, hi] (hi: the relaxed reference), later ones the last bracket.
"""
import numpy as np

from alder import AlderError
from alder.xcheck import bench, nonseq
from alder.xcheck.flop import Flop
from alder.xcheck.probe import Search, kind_of

ROUNDS = (6, 5, 5, 5)   # probes per round: the bracket shrinks to 1/1080 of [lo, hi] (three rounds,
                        # 1/180 and the interpolation, missed by up to 7 ps)
GROUPS = 2              # decks per corner and round (bench deals a deck's trials out to the pool)
TMAX = 20e-12           # s, largest time step: with OPTIONS within 1-2.5 ps of runs with 2 ps steps
OPTIONS = "chgtol=1e-17"  # (bench.SWEEP_OPTIONS's reltol=1e-4 adds a quarter to the run time, not accuracy)
EPS = 0.005             # push-out allowance around probe.PUSH of a value under test (see value)
NOREF = ("removal", "race")     # searches with no reference delay (their metric is an excursion)


def points(tab):
    """[(label, related slew, constrained slew or None, index or None)]: the
    middle grid point, the corner of the fastest slews, one point off the
    grid (geometric middle of the first cell) and the other corners of that
    cell, whose values (ours) interpolated give the off-grid point's
    allowance (see rows)."""
    n1 = len(tab.slews)
    if tab.loads is None:
        ij = dict.fromkeys([(n1 // 2,), (0,), (1,)])
        return [(f"grid[{i}]", tab.slews[i], None, (i,)) for i, in ij] + \
            [("off[0.5]", (tab.slews[0] * tab.slews[1]) ** 0.5, None, None)]
    n2 = len(tab.loads)
    ij = dict.fromkeys([(n1 // 2, n2 // 2), (0, 0), (0, 1), (1, 0), (1, 1)])
    return [(f"grid[{i}][{j}]", tab.slews[i], tab.loads[j], (i, j)) for i, j in ij] + \
        [("off[0.5][0.5]", (tab.slews[0] * tab.slews[1]) ** 0.5, (tab.loads[0] * tab.loads[1]) ** 0.5, None)]


def cell_of(tab, rs, cs):
    """The grid points around an off-grid point: [(i, j)] (j None for 1-D)."""
    seg = lambda xs, x: max(0, min(len(xs) - 2, sum(1 for v in xs if v <= x) - 1))
    i = seg(tab.slews, rs)
    if tab.loads is None:
        return [(i,), (i + 1,)]
    j = seg(tab.loads, cs)
    return [(i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)]


def searches(view):
    """Every table point's search: a Search, or a nonseq.Face (which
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


def _prober(s):
    return getattr(s, "race", s)


def _xs(s, rnd, hist):
    """Probe offsets of round rnd given earlier rounds' (x, metric) pairs."""
    n = ROUNDS[rnd]
    if rnd == 0:
        return [s.lo + (s.hi - s.lo) * k / (n - 1) for k in range(n)]
    b = bracket(hist)
    if b is None:
        return []
    xf, xp = b
    return [xf + (xp - xf) * (k + 1) / (n + 1) for k in range(n)]


def bracket(hist):
    """(largest failing x below the smallest passing x, that passing x), or None."""
    xs = sorted(hist)
    passing = [x for x in xs if hist[x] is not None and hist[x] <= 0]
    if not passing:
        return None
    xp = passing[0]
    fails = [x for x in xs if x < xp]
    return (fails[-1], xp) if fails else None


def _walk(ctx, waves):
    """Advance the rounds that have waveforms: ({search: history}, refs,
    errors, next round's requests).  The state lives on ctx (one corner of
    one run), so each round is planned and measured once however often the
    pool asks."""
    v = ctx.view
    st = ctx.__dict__.get("_cons")
    if st is None:
        ss = list(dict.fromkeys(_prober(s) for s in searches(v)))
        st = ctx._cons = dict(rnd=0, ss=ss, hist={s: {} for s in ss}, refs={}, errs={}, plan=None, reqs=None)
    hist, refs, errs = st["hist"], st["refs"], st["errs"]
    while st["rnd"] < len(ROUNDS):
        rnd = st["rnd"]
        if st["plan"] is None:
            st["plan"], st["reqs"] = _round(ctx, rnd, st["ss"], hist, refs, errs)
        plan = st["plan"]
        names = {g: f"cons_{rnd}_{g}" for g in plan if plan[g]}
        if any((v.corner, nm) not in waves for nm in names.values()):
            return hist, refs, errs, st["reqs"]
        for g, nm in names.items():
            meas = [(s, x, s.measure(w, stim, tstop, i, want))
                    for (s, x, stim, tstop, i, want), w in zip(plan[g], waves[(v.corner, nm)])]
            if rnd == 0:                       # the widest probe is the relaxed reference
                for s, x, r in meas:
                    if x == max(p[1] for p in plan[g] if p[0] is s):
                        refs[s] = r["delay"] if s.kind not in NOREF else 1.0
            for s, x, r in meas:
                if refs.get(s):
                    hist[s][x] = s.metric(r, refs[s])
        st["rnd"], st["plan"] = rnd + 1, None
    return hist, refs, errs, []


def _round(ctx, rnd, ss, hist, refs, errs):
    """({group: [(search, x, Stim, tstop, event, level wanted)]}, requests) of round rnd."""
    v = ctx.view
    plan = {g: [] for g in range(GROUPS)}
    for n, s in enumerate(ss):
        if s in errs or (rnd and s in refs and refs[s] is None):
            continue
        try:
            xs = _xs(s, rnd, hist[s])
            plan[n % GROUPS] += [(s, x, *s.probe(x)) for x in xs]
        except AlderError as e:
            errs[s] = str(e)
    reqs = [bench.sweep(ctx, f"cons_{rnd}_{g}", bench.Dut({}), [(st.drives(), loads(v), tstop, TMAX)
                                                                 for s, x, st, tstop, i, want in plan[g]], OPTIONS)
            for g in plan if plan[g]]
    return plan, reqs


def requests(ctx, waves=None):
    return _walk(ctx, waves or {})[3]


def value(s, hist):
    """(boundary, error text, allowance): the root of the metric between the
    last failing and the first passing probe (a parabola through them and
    the nearer neighbour with a metric, else a line), with the allowance
    EPS / |slope| there (where the push-out curve is shallow the boundary is
    ill-conditioned: a value whose push-out is within 10% +- EPS passes); the
    middle of the bracket (allowance: its half width) when the failing probe
    has no metric or for removal (a jump); the narrowest drawable pulse."""
    xs = sorted(hist)
    if not xs:
        return None, "no probe", 0.0
    if hist[xs[0]] is not None and hist[xs[0]] <= 0 and xs[0] == s.lo:
        if s.kind == "min_pulse_width":
            return s.lo, None, 0.0
        return None, f"passes already at {s.lo * 1e9:.4g} ns (search range too small)", 0.0
    b = bracket(hist)
    if b is None:
        return None, f"no passing probe up to {s.hi * 1e9:.4g} ns", 0.0
    xf, xp = b
    mf, mp = hist[xf], hist[xp]
    if s.kind == "removal" or mf is None or mf <= mp:
        return (xf + xp) / 2, None, (xp - xf) / 2
    k = xs.index(xp)
    side = [x for x in (xs[k - 2] if k >= 2 else None, xs[k + 1] if k + 1 < len(xs) else None)
            if x is not None and hist[x] is not None]
    x0, slope = xp - mp * (xp - xf) / (mp - mf), (mp - mf) / (xp - xf)
    if side:
        x3 = min(side, key=lambda x: abs(x - xp))
        c = np.polyfit([xf, xp, x3], [mf, mp, hist[x3]], 2)
        roots = [r.real for r in np.roots(c) if abs(r.imag) < 1e-30 and xf <= r.real <= xp]
        if len(roots) == 1:
            x0, slope = float(roots[0]), float(np.polyval(np.polyder(c), roots[0]))
    return x0, None, EPS / abs(slope) if slope else xp - xf


def loads(view):
    """Every output's smallest table load."""
    return {o: min(a["tables"][n].loads[0] for a in view.arcs if a["out"] == o for n in a["tables"]
                   if a["tables"][n].loads) for o in view.outputs}


def rows(ctx, waves, row):
    """One row per constraint and point: the worst (largest) variant; off the
    grid the allowance adds how far the table's own interpolation of OUR
    values at the surrounding grid points misses our value there (a table
    cannot be closer than its grid allows; the kit's 3 x 3 constraint grids
    are coarse)."""
    v = ctx.view
    hist, refs, errs, _ = _walk(ctx, waves)
    groups = {}
    for s in searches(v):                 # variants of one point: the worst (largest) value
        groups.setdefault((s.c["pin"], s.c["type"], s.c["related"], s.table, s.label), []).append(s)
    got = {}
    for key, ss in groups.items():
        vals, err = [], None
        for face in ss:
            x = _prober(face)
            if x in errs:
                err = errs[x]
            elif not refs.get(x):
                err = f"the relaxed probe ({x.hi * 1e9:.4g} ns) fails" + (f" ({x.variant})" if x.variant is not None else "")
            else:
                val, e, extra = value(x, hist[x])
                err = err or e
                vals.append((val, extra))
        got[key] = (None, 0.0, err) if err or not vals else (*max(vals, key=lambda t: t[0]), None)
    for key, ss in groups.items():
        s = ss[0]
        lib = s.c["tables"][s.table]
        libv = lib.at(*s.ij) if s.ij else lib.interp(s.rs, s.cs)
        where = (f"{s.name}: related slew {s.rs * 1e9:.4g} ns" +
                 (f", constrained slew {s.cs * 1e9:.4g} ns" if s.cs is not None else ""))
        val, extra, err = got[key]
        slack = extra
        if s.ij is None and not err:
            ours = _ours(lib, got, key[:4], s)
            if ours is None:
                err = "a grid point around it has no value"
            else:
                slack += abs(ours - val)
                where += f" [our grid interpolated: {ours * 1e9:.4g} ns]"
        row(s.c["type"], where + (f" [allowance {slack * 1e12:.2g} ps]" if slack else ""), libv, val,
            s.ij is not None, err, scale=s.hi - s.lo, key=(s.c["pin"], s.table, s.label),
            slack=slack)


def _ours(lib, got, key, s):
    """Our values at the grid points around s, interpolated as the table is."""
    from alder.xcheck.libview import Table
    corners = cell_of(lib, s.rs, s.cs)
    vals = {}
    for ij in corners:
        label = f"grid[{ij[0]}]" if len(ij) == 1 else f"grid[{ij[0]}][{ij[1]}]"
        v = got.get(key + (label,))
        if v is None or v[0] is None:
            return None
        vals[ij] = v[0]
    if lib.loads is None:
        t = Table(lib.slews, None, [vals.get((i,), 0.0) for i in range(len(lib.slews))])
        return t.interp(s.rs)
    t = Table(lib.slews, lib.loads, [[vals.get((i, j), 0.0) for j in range(len(lib.loads))]
                                     for i in range(len(lib.slews))])
    return t.interp(s.rs, s.cs)
