"""A flip-flop's timing arcs and their internal energy, re-simulated as the
Liberty states them (alder.xcheck.flop reads the ff group; nothing else).

Clock arcs (timing_type rising_edge / falling_edge), one transient per
output and checked point: the state made 0, then four active clock edges
storing 0 (output still), 1, 1 (still), 0, the clock ramp at the table's
slew, the load on that output only:

    cell_rise / cell_fall, transitions   clock threshold -> output threshold
    rise_power / fall_power              E(VPWR) over the switching edge - the
                                         mean of the two still edges - C VDD^2 / 2

Asynchronous arcs (clear / preset): their own edge in every clock / data
state with the other asynchronous pins inactive, and the opposite edge
where the ff group says the pin's release moves the output while another
asynchronous pin is held (alder.xcheck.seqasync: delays and transitions
the worst state's, energies the mean).  Every edge the ff group shows must
have its delay, transition and energy tables: one missing (or an energy
left scalar) fails as missing from the Liberty.  Where the ff group
disagrees with the arc's statement, a `function` row fails as well.

An off-grid point whose figure misses its tolerance, where the table passes
at its grid points, is judged again with the table's own interpolation
error allowed for (alder.xcheck.seqinterp; the grid points around it
simulated then; al_dfbbp2h_1's SET_B->Q rise_transition follows SET_B's ramp).

max_capacitance: bracketed on the load (alder.xcheck.maxcap): every arc into
the output, at the table's smallest and largest slew and the one whose
interpolated transition is the worst, each state of its trials, within
max_transition at the figure x (1 - 0.02), one past it at x (1 + 0.02).
"""

from alder import AlderError
from alder.xcheck import arcs, bench, maxcap, seqasync, seqleak
from alder.xcheck.flop import FAST, Flop, Stim
from alder.xcheck.seqinterp import allowance as _allowance, cell_of as _cell_of, grid_pass as _grid_pass
from alder.xcheck.seqinterp import points as _points, table as _table  # noqa: F401 (seqpins, seqquoted)
from alder.xcheck.seqmeas import ASYNC, CLOCKED, SC, SD, charge, edge, energy, settle, tmax  # noqa: F401 (their home was here)

TIMING = arcs.TIMING
UNIT = dict({n: 1e-12 for n in TIMING}, **{n: 1e-15 for n in arcs.POWER})




def _clock_trial(f, a, slew, load, values=(0, 1, 1, 0)):
    """Events: state 0, then active edges storing `values`."""
    act = CLOCKED[a["type"]]
    r, s = arcs.ramp(f.view, slew, act == 1), settle(f.view, load)
    st = Stim(f, f.rest())
    t = st.prepare(0, s)
    if st.now[a["pin"]] == act:
        st.edge(a["pin"], t, 1 - act)
        t += SC
    for k, v in enumerate(values):
        st.edge(f.data, t + FAST / 2, f.d_for(v))
        ta = t + FAST + SD + r / 2
        st.edge(a["pin"], ta, act, r, tag=("act", k))
        ti = ta + r + s
        st.edge(a["pin"], ti, 1 - act, arcs.ramp(f.view, slew, act == 0), tag=("inact", k))
        t = ti + r / 2 + SC
    return st, t


def trials(f, a, slew, load, full=True):
    """[(label, Stim, tstop)] for one arc at one point; full=False: only the
    edges that move the output (for max_capacitance)."""
    if a["type"] in CLOCKED:
        st, t = _clock_trial(f, a, slew, load, (0, 1, 1, 0) if full else (1, 0))
        return [("clock" if full else "clock2", st, t)]
    if a["type"] in ASYNC:
        return seqasync.trials(f, a, slew, load, full)
    raise AlderError(f"{a['pin']}->{a['out']}: timing_type {a['type']} not supported for a flip-flop")


def measure(view, f, a, label, st, tstop, w, load):
    """{figure: value} of one trial, and "charges": [(pin, level after the
    edge, charge / VDD)] of its measured edges; AlderError if the output does
    not move as stated."""
    half = 0.5 * load * view.vdd ** 2
    res = {"charges": [(st.events[i][1], st.events[i][2], charge(w, st, i, tstop) / view.vdd)
                       for i, e in enumerate(st.events) if e[4] is not None]}
    if label == "clock2":
        for k, iq in ((0, 1), (1, 0)):
            rising = f.out(a["out"], iq) == 1
            d, tr, e, _ = edge(view, w, st, st.tagged(("act", k))[0], a["out"], rising, tstop)
            res[f"{'rise' if rising else 'fall'}_transition"] = tr
        return {"rise_transition": res.get("rise_transition"), "fall_transition": res.get("fall_transition")}
    if label == "clock":
        act = {k: st.tagged(("act", k))[0] for k in range(4)}
        still = (energy(view, w, st, act[0], tstop) + energy(view, w, st, act[2], tstop)) / 2
        for k in (1, 3):
            rising = f.out(a["out"], 1 if k == 1 else 0) == 1
            d, tr, e, _ = edge(view, w, st, act[k], a["out"], rising, tstop)
            ed = "rise" if rising else "fall"
            res.update({f"cell_{ed}": d, f"{ed}_transition": tr, f"{ed}_power": e - still - half})
        return res
    m = seqasync.measure(view, f, a, label, st, tstop, w, load)
    return dict(res, **m) if any(k.startswith("cell_") for k in m) else m      # a max_capacitance trial: transitions


def consistency(f, a):
    """What the ff group says against the arc's statement: None or the disagreement."""
    if a["type"] in CLOCKED:
        if a["pin"] != f.clock or CLOCKED[a["type"]] != f.clock_level:
            return f"{a['type']} from {a['pin']}, but the ff is clocked_on {f.view.ff['clocked_on']}"
        return None
    return seqasync.consistency(f, a)




def _plan(view):
    """{deck name: [(arc, point label, slew, load, trial label, Stim, tstop)]} (once per view)."""
    if "_seqarcs" not in view.__dict__:
        view._seqarcs = _plan_of(view)
    return view._seqarcs


def _rel(name):
    """Is deck `name` one of the releases under a held pin?"""
    return "_rel_" in name


def _plan_of(view):
    f = Flop(view)
    decks = {}
    for a in sorted(view.arcs, key=lambda x: (x["out"], x["pin"], x["type"])):
        for label, slew, load, _ in _points(a):
            for tl, st, t in trials(f, a, slew, load):
                decks.setdefault(f"seq_{'rel_' * tl.startswith(seqasync.RELEASE)}{a['out']}", []).append(
                    (a, label, slew, load, tl, st, t))
        for k, (_, load, _) in enumerate(_maxcap_sides(view, a["out"])):
            for slew in _maxcap_slews(view, a["out"]):
                for tl, st, t in trials(f, a, slew, load, full=False):
                    decks.setdefault(f"seqmax_{'rel_' * tl.startswith(seqasync.RELEASE)}{a['out']}", []).append(
                        (a, f"maxcap {k} {slew:.6e}", slew, load, tl, st, t))
    return f, decks


def _maxcap_slews(view, out):
    ours = [a for a in view.arcs if a["out"] == out and _points(a)]
    return maxcap.slews(_table(ours[0]), ours, view.outputs[out]["max_capacitance"]) if ours else []


def _maxcap_sides(view, out):
    tabs = [_table(a) for a in view.arcs if a["out"] == out and _points(a)]
    return maxcap.sides(view.outputs[out]["max_capacitance"], max(t.loads[-1] for t in tabs)) if tabs else []


def _sweeps(ctx, decks):
    return [bench.sweep(ctx, name, bench.Dut({}), [(st.drives(), {a["out"]: load}, t, tmax(load))
                                                   for a, _, slew, load, _, st, t in items])
            for name, items in decks.items()]


def requests(ctx, waves=None):
    """The arcs' sweeps but the releases under a held pin; those once the
    leakage deck (seqleak) shows the outputs the ff group's clear_preset_var
    gives while both are asserted (else they are not run: their figures
    fail, naming why; the leakage rows fail too); once all are in, those of
    the four grid points around each off-grid point whose figure misses its
    tolerance (_around)."""
    if "_seqarcs" not in ctx.__dict__:            # planned once per corner of a run
        decks = _plan(ctx.view)[1]
        ctx._seqarcs = _sweeps(ctx, {n: it for n, it in decks.items() if not _rel(n)})
        ctx._seqrel = _sweeps(ctx, {n: it for n, it in decks.items() if _rel(n)})
    waves = waves or {}
    if ctx._seqrel and "_relwhy" not in ctx.__dict__:
        if (ctx.view.corner, "seqleak") not in waves:
            return ctx._seqarcs + seqleak.requests(ctx)
        ctx._relwhy = seqleak.both_wrong(ctx, waves)
    reqs = ctx._seqarcs + ([] if ctx.__dict__.get("_relwhy") else ctx._seqrel)
    if "_seqcell" not in ctx.__dict__:
        if not all((ctx.view.corner, r[1]) in waves for r in reqs):
            return reqs
        ctx._seqcell = _around(ctx, waves)
    return reqs + _sweeps(ctx, ctx._seqcell)


def _around(ctx, waves):
    """{deck: items} of the grid points around each off-grid point where a
    figure misses its tolerance before the table's own interpolation error
    is allowed for (rows: the interpolation of our own values there)."""
    from alder.xcheck.rows import Row
    v = ctx.view
    f, res = results(ctx, waves, cell=False)
    decks = {}
    for a in v.arcs:
        for label, slew, load, ij in _points(a):
            got = [x for x in res.get((a["out"], a["pin"], a["type"], label), []) if not isinstance(x, str)]
            if ij is not None or not got:
                continue
            miss = any(not Row(v.corner, n, "", a["tables"][n].interp(slew, load), max(x[n] for x in got if n in x),
                               False).ok
                       for n in TIMING if n in a["tables"] and any(n in x for x in got) and not _no_allowance(ctx, a, n, res))
            for lab, s, ld, _ in _cell_of(a, label) if miss else []:
                for tl, st, t in trials(f, a, s, ld):
                    decks.setdefault(f"seqcell_{a['out']}", []).append((a, lab, s, ld, tl, st, t))
    return decks






def _no_allowance(ctx, a, n, res):
    """Why figure n of arc a has no off-grid interpolation allowance, or None (seqinterp;
    a clear / preset arc's states under a clear_preset_var the leakage deck contradicts)."""
    if a["type"] in ASYNC and ctx.__dict__.get("_relwhy"):
        return "the ff group's clear_preset_var is not the cell's"
    return None if _grid_pass(ctx.view, a, n, res) else "the table misses at a grid point"


def results(ctx, waves, cell=True):
    """{(out, pin, type, point label): [{figure: value} or error text per trial]}, the
    max_capacitance trials labelled 'maxcap <side> <slew>'; cell: with the grid points
    around off-grid points (_around), where simulated."""
    v = ctx.view
    f, decks = _plan(v)
    if cell and ctx.__dict__.get("_seqcell"):
        decks = dict(decks, **ctx._seqcell)
    out = {}
    for name, items in decks.items():
        ws = waves.get((v.corner, name)) or []
        for n, (a, label, slew, load, tl, st, t) in enumerate(items):
            key = (a["out"], a["pin"], a["type"], label)
            if n >= len(ws):
                why = _rel(name) and ctx.__dict__.get("_relwhy")
                out.setdefault(key, []).append(f"not simulated: {why}" if why else "no waveform")
                continue
            memo = ws[n].__dict__.setdefault("memo", {})       # a cached waveform is measured once per statement
            mk = ("arc", a["out"], a["pin"], a["type"], a["sense"], tl, t, load)
            if mk not in memo:
                try:
                    memo[mk] = measure(v, f, a, tl, st, t, ws[n], load)
                except AlderError as e:
                    memo[mk] = str(e)
                except (KeyError, IndexError, ValueError) as e:
                    memo[mk] = f"not measured: {type(e).__name__} {e}"
            out.setdefault(key, []).append(memo[mk])
    return f, out


def rows(ctx, waves, row):
    v = ctx.view
    f, res = results(ctx, waves)
    for a in v.arcs:
        bad = consistency(f, a)
        row("function", f"{a['pin']}->{a['out']} {a['type']} ({a['sense']}) against the ff group",
            0, 1 if bad else 0, True, bad)
        group = "clock" if a["type"] in CLOCKED else "async"
        for label, slew, load, ij in _points(a):
            where = (f"{a['pin']}->{a['out']} {a['type']} ({a['sense']}) {label} slew {slew * 1e9:.4g} ns "
                     f"load {load * 1e12:.4g} pF")
            got = res.get((a["out"], a["pin"], a["type"], label), [])
            err = next((x for x in got if isinstance(x, str)), None)
            names = [n for n in TIMING + arcs.POWER
                     if n in a["tables"] or (n in arcs.POWER and n in a["power"] and a["power"][n].slews)]
            if a["type"] in ASYNC:      # every output edge the ff group's walk shows (seqasync.edges)
                eds = seqasync.edges(f, a)
                names = sorted(set(names) | {n for ed in eds for n in (f"cell_{ed}", f"{ed}_transition", f"{ed}_power")})
            for n in names:
                tab = a["tables"].get(n) if n in TIMING else a["power"].get(n)
                if tab is not None and n in arcs.POWER and not tab.slews:
                    tab = None                  # a scalar: no table of that edge's energy
                key = (f"{a['pin']}->{a['out']}", label)
                if tab is None:
                    row(n, where, None, None, ij is not None, "missing from the Liberty", key=key, group=group)
                    continue
                lib = tab.at(*ij) if ij else tab.interp(slew, load)
                vals = [x[n] for x in got if not isinstance(x, str) and n in x]
                if err or not vals:
                    row(n, where, lib, None, ij is not None, err or "not measured", key=key, group=group)
                    continue
                sim = max(vals) if n in TIMING else sum(vals) / len(vals)
                why = None if ij else _no_allowance(ctx, a, n, res)
                allow = 0.0 if ij or why else _allowance(a, n, label, slew, load, sim, res)
                row(n, where + (f" [allowance {allow / UNIT[n]:.3g} {'ps' if n in TIMING else 'fJ'}: the table's own "
                                f"interpolation error, our values at the four grid points around]" if allow else
                                f" [no interpolation allowance: {why}]" if why else ""),
                    lib, sim, ij is not None, scale=0.5 * load * v.vdd ** 2 if n in arcs.POWER else None,
                    key=key, group=group, slack=allow)
    for o, e in v.outputs.items():
        _maxcap(v, o, e, res, row)


def _maxcap(v, o, e, res, row):
    """The max_capacitance bracket of output o (alder.xcheck.maxcap): per
    side, each arc, slew and trial's transitions, or why none."""
    sides = _maxcap_sides(v, o)
    got = [[] for _ in sides]
    for k in range(len(sides)):
        for a in [a for a in v.arcs if a["out"] == o]:
            for slew in _maxcap_slews(v, o):
                for n, r in enumerate(res.get((o, a["pin"], a["type"], f"maxcap {k} {slew:.6e}")) or ["no trial"]):
                    got[k].append((f"{a['pin']} {a['type']} slew {slew * 1e9:.4g} ns trial {n}", r if isinstance(r, str)
                                   else [r[t] for t in ("rise_transition", "fall_transition") if r.get(t) is not None]))
    maxcap.judge(row, o, e["max_capacitance"], e["max_transition"], _maxcap_slews(v, o), sides, got)
