"""A flop's timing constraints by bisection with a fixed number of steps,
inside the deck, in the kit's rule (violation_delay_degrade_pct 10):

    setup      data edge before the active clock edge: the new value is
               captured with clock->output no more than 10% over the
               reference (data long before), and held to the end
    hold       data edge after the clock edge: the old value is captured
               (same 10% rule) and is still there at the end
               (setup and hold: the old value was clocked in, after a pulse
               of the async pin forcing the other value: a clocked history.
               On al_dfbbp2h_1's extracted netlist a SET_B pulse instead
               left D fall setup 11-22 ps smaller, [0][0] and [1][0], tt
               and ss: optimistic for a flop in clocked use)
    recovery   async release before the clock edge: as setup
    removal    async release after the clock edge: the output never leaves
               the forced value by 10% of VDD
    nonseq_setup, nonseq_hold   with a clear and a preset: which release
               wins when both are released close together (alder.char.race)
    pulse      min pulse width of the clock (each level, each captured
               value) and of each async pin (each clock level, each data
               value; the clock phase set 2 ns before, settled): the output
               reaches its new value no more than 10% late and keeps it; a
               pulse is never narrower than its full-swing ramp (the kit's
               floor: slew / 0.6)

Each search is one DUT in its own deck segment; step 0 runs at the passing
end of the bracket and gives the reference delay; then the search on the
grid of a STEPS-step bisection of the bracket (alder.char.search); the
result is the passing grid point whose neighbour below failed.  A pulse
first tries its floor (the bracket's low end): if that passes, the search
ends there (the kit grid's slow pulses all do).  A search that never
fails (except a pulse, which then sits on its floor) or never passes is an
error.  Values: setup = t(clock 50%) - t(data 50%), hold = t(data 50%) -
t(clock 50%), recovery / removal likewise with the async pin, all in ns.
"""
from alder import AlderError
from alder.char import kitref, race, search, states
from alder.char.deck import CORNERS, KLU, SLEW_FRAC, head, node
from alder.char.probe import A, B, Edge, delay as _delay, stays as _stays

STEPS = 17          # the search's grid: 2**STEPS steps over the bracket (a 17-step bisection's): at most
                    # 0.087 ps over the widest bracket (11.4 ns, the 5 ns constraint slews), under a fifth of the
                    # freshness gate's tolerance (1% or 0.5 ps, alder.char.bracket), so a committed value lies
                    # within 0.2 t of its boundary (12 steps, 2.8 ps, left 23 committed values outside t: issue 25)
DEGRADE = 0.10      # violation_delay_degrade_pct / 100
PREP = 2.5          # ns: every search's state is set by then
DATA_AT = 1.3       # ns: data for the capturing edge of a hold or active-pulse search is set here,
                    # after the preparing clock pulse (states.prepare: ends 1.0 ns) and 1.2 ns
                    # before the edge (0.3 ns failed the ss reference run on the extracted flop)
PHASE_AT = 0.5      # ns: an async pulse's clock phase is set here (or kept from the preparing
                    # clock pulse): 2 ns before the pulse, within 1 ps of 3.5 ns (1 ns: 3 ps narrower at ss)
SETTLE = 1.5        # ns after the later of the two edges
LOAD = 0            # index of the load (of each output's grid) the outputs carry
# A pass/fail needs less accuracy than an energy: these steps change no
# searched value by more than 0.6 ps against 1 ps steps (deck.OPTIONS with
# 20 ps: by none), and take a third less time.
OPTIONS = "chgtol=1e-17 reltol=3e-4 " + KLU      # KLU: the same searched values, a fifth faster
TMAX = 50           # ps


def searches(cell, flop, grid):
    """Every search of one corner: dicts with kind, tables key, indices."""
    out = []
    rel, con, pul = grid["related"], grid["constrained"], grid["pulse"]
    for i, sc in enumerate(rel):
        for j, sx in enumerate(con):
            for e in (1, 0):
                out.append(dict(kind="setup", e=e, i=i, j=j, slews=(sc, sx)))
                out.append(dict(kind="hold", e=e, i=i, j=j, slews=(sc, sx)))
            for p, lvl, f in flop.asyncs:
                out.append(dict(kind="recovery", pin=p, i=i, j=j, slews=(sc, sx)))
                out.append(dict(kind="removal", pin=p, i=i, j=j, slews=(sc, sx)))
    a = states.active_clock(flop)
    for i, s in enumerate(pul):
        for level in (a, 1 - a):
            for e in (1, 0):
                out.append(dict(kind="pulse", pin=flop.clock, level=level, e=e, i=i, j=0, slews=(s, s)))
        for p, lvl, f in flop.asyncs:
            for c in (a, 1 - a):
                for dv in (1, 0):
                    out.append(dict(kind="pulse", pin=p, level=lvl, phase=c, data=dv, i=i, j=0, slews=(s, s)))
    return out + race.searches(flop, grid)


def _f(x):
    return f"{x:.6g}"


def bracket(kind, slews):
    """(lo, hi) ns searched: a pulse from its full-swing ramp up; the others
    around 0 (the kit's and ours lie within about (tr1 + tr2) / 4 of it;
    result() fails a search whose answer is outside)."""
    tr1, tr2 = slews[0] / SLEW_FRAC, slews[1] / SLEW_FRAC
    if kind == "pulse":
        return tr1, tr1 + 2.0
    return -(0.5 + max(tr1, tr2) / 2), 0.5 + (tr1 + tr2) / 2


def resolution(kind, slews):
    """The width (ns) of the last bracket: how far a searched value may lie
    above the true boundary."""
    lo, hi = bracket(kind, slews)
    return (hi - lo) / 2 ** STEPS


def _plan(cell, flop, s):
    """Waves (edges A and B placed per step), the bracket, the measure lines
    and which edge triggers the measured delay, for one search."""
    a = states.active_clock(flop)
    c, d = flop.clock, flop.data
    q_out = next(o for o, fn in flop.outputs.items() if fn == "IQ")
    tr1, tr2 = s["slews"][0] / SLEW_FRAC, s["slews"][1] / SLEW_FRAC
    kind = s["kind"]
    lo, hi = bracket(kind, s["slews"])
    floor = kind == "pulse"
    sign = -1 if kind in ("setup", "recovery", "nonseq_setup") else 1
    trig = A
    if kind in race.KINDS:
        w, meas = race.plan(cell, flop, s, q_out, tr1, tr2)
    elif kind in ("setup", "hold"):
        e = s["e"]
        q0, new = (1 - e, e) if kind == "setup" else (e, 1 - e)
        w = states.prepare(flop, cell.inputs, q0, clocked=True)
        if kind == "hold":
            w.to(d, DATA_AT, 1 - e)
        w.to(c, A, a, tr1)
        w.to(d, B, e, tr2)
        meas = _delay(c, a, q_out, new)
    elif kind in ("recovery", "removal"):
        p = s["pin"]
        lvl, f = next((lvl, f) for x, lvl, f in flop.asyncs if x == p)
        start = {x: 1 - l for x, l, _ in flop.asyncs}
        start.update({p: lvl, c: 1 - a, d: 1 - f})
        w = states.Waves(flop, cell.inputs, start)
        w.to(c, A, a, tr1)
        w.to(p, B, 1 - lvl, tr2)
        meas = _delay(c, a, q_out, 1 - f) if kind == "recovery" else _stays(q_out, f)
    elif s["pin"] == c:
        e, level = s["e"], s["level"]
        w = states.prepare(flop, cell.inputs, 1 - e)
        if level == a:                       # active pulse: captures at its first edge
            w.to(d, DATA_AT, e)
            w.to(c, A, a, tr1)
            w.to(c, B, 1 - a, tr1)
        else:                                # inactive pulse: captures at its second edge
            w.to(c, PREP - 1.0, a)
            w.to(d, PREP - 0.5, e)
            w.to(c, A, 1 - a, tr1)
            w.to(c, B, a, tr1)
            trig = B
        meas = _delay(c, a, q_out, e)
    else:
        p = s["pin"]
        lvl, f = next((lvl, f) for x, lvl, f in flop.asyncs if x == p)
        w = states.prepare(flop, cell.inputs, 1 - f)
        if s["phase"] == a:                  # the clock at its active level from the preparing pulse on
            ce = w.edges[c]
            if ce and ce[-1][1] == 1 - a:
                ce.pop()
                w.level[c] = a
            else:
                w.to(c, PHASE_AT, a)
        w.to(d, DATA_AT, s["data"])
        w.to(p, A, lvl, tr1)
        w.to(p, B, 1 - lvl, tr1)
        meas = _delay(p, lvl, q_out, f)
    tra, trb = (tr1, tr1) if kind == "pulse" else (tr1, tr2)
    E = PREP + max(tra, trb) / 2
    return dict(waves=w, lo=lo, hi=hi, floor=floor, sign=sign, E=E, tr=dict(A=tra, B=trb), trig=trig,
                meas=meas, out=q_out)


FAR = 1000.0        # ns: where the template's unused edges sit (after every tstop)


def deck(cell, flop, corner, net, grid, group, probes=None):
    """One deck running the searches in `group` one after another on one DUT
    whose every input edge (start, ramp, value) is a .param: each search sets
    them all, then moves its searched edge at each step.  With `probes` (a
    list beside `group`: each search's [(tag, x ns)], alder.char.bracket)
    each segment runs those probes instead of the search (search.probe_control)."""
    pex, ports = net[:2]
    vdd = CORNERS[corner]["vdd"]
    plans = [_plan(cell, flop, srch) for srch in group]
    earlier = {}
    nedge = {p: max(len(pl["waves"].edges[p]) for pl in plans) for p in cell.inputs}
    par = lambda p, x, k: f"{p.lower()}_{x}{k}"
    s = head(cell, corner, pex, OPTIONS)
    s += ".param " + " ".join(f"{par(p, x, k)}=0" for p in cell.inputs for k in range(nedge[p] + 1)
                              for x in ("t", "r", "v")) + "\n"
    s += f"Vp0 p0 0 {vdd}\n"
    for p in cell.inputs:
        pts = [f"0 {{{par(p, 'v', 0)}}}"]
        for k in range(1, nedge[p] + 1):
            t, r, v0, v1 = par(p, "t", k), par(p, "r", k), par(p, "v", k - 1), par(p, "v", k)
            pts += [f"{{{t}*1e-9}} {{{v0}}}", f"{{({t}+{r})*1e-9}} {{{v1}}}"]
        s += f"V{node(p, 0)} {node(p, 0)} 0 PWL({' '.join(pts)})\n"
    conn = {"VGND": "0", "VNB": "0", "VPWR": "p0", "VPB": "p0"}
    conn.update({p: node(p, 0) for p in cell.inputs + cell.outputs})
    s += "".join(f"C{node(o, 0)} {node(o, 0)} 0 {grid['outputs'][o][1][LOAD]:g}p\n" for o in cell.outputs)
    s += "X0 " + " ".join(conn[p] for p in ports) + f" {cell.name}\n.control\n"
    for n, (srch, pl) in enumerate(zip(group, plans)):
        w, sets, alters = pl["waves"], [], []
        for p in cell.inputs:
            edges = list(w.edges[p]) + [(FAR + k, w.level[p], states.FAST) for k in range(nedge[p] - len(w.edges[p]))]
            sets.append((par(p, "v", 0), w.start[p] * vdd))
            pts, last = [f"0 {w.start[p] * vdd:g}"], w.start[p] * vdd
            for k, (t, v, r) in enumerate(edges, 1):
                if isinstance(t, Edge):        # the moving edge: its times set at each step (search.control)
                    a, b = f"$&t{t.name.lower()}_s", f"$&t{t.name.lower()}_e"
                    pl.setdefault("ramps", {})[t.name] = r
                    t = 0.0
                else:
                    a, b = f"{t * 1e-9:.9g}", f"{(t + r) * 1e-9:.9g}"
                pts += [f"{a} {last:g}", f"{b} {v * vdd:g}"]
                last = v * vdd
                sets += [(par(p, "t", k), t), (par(p, "r", k), r), (par(p, "v", k), v * vdd)]
            if any("$&" in x for x in pts):
                alters.append(f"alter @v{node(p, 0)}[pwl] = [ {' '.join(pts)} ]")
        ctl = "".join(f"alterparam {k} = {_f(v)}\n" for k, v in sets) + "reset\n"
        pl["alters"] = alters
        if probes is not None:
            s += _control(n, srch, pl, cell, vdd, ctl, None, probes[n])
            continue
        gexpr = search.guess(srch, earlier, kitref.constraint_table(corner, cell, flop, srch))
        s += _control(n, srch, pl, cell, vdd, ctl, gexpr)
        earlier[(search.family(srch), srch["i"], srch["j"])] = n
    return s + ".endc\n.end\n"


def _control(n, srch, pl, cell, vdd, sets, gexpr, probes=None):
    """The search's control lines (alder.char.search): each step places
    edges A and B (the earlier one's 50% point at E), runs to SETTLE after
    the later one; with `probes`, the bracket's probes of it instead."""
    sub = dict(half=f"{vdd / 2:g}", hi90=f"{0.9 * vdd:g}", lo10=f"{0.1 * vdd:g}")
    sub.update({p: node(p, 0) for p in cell.inputs + cell.outputs})
    lines = [l.format(**sub) for l in pl["meas"]["lines"]]
    label = " ".join(f"{k}={v}" for k, v in srch.items() if k not in ("slews",))
    if probes is not None:
        return search.probe_control(n, f"* probes {n}: {label}\n" + sets, lines, pl["meas"]["ok"].format(**sub), pl,
                                    STEPS, DEGRADE, SETTLE, TMAX, probes, pl["meas"]["ref"])
    return search.control(n, f"* search {n}: {label}\n" + sets, lines, pl["meas"]["ok"].format(**sub),
                          [l.format(**sub) for l in pl["meas"]["g"]], pl, STEPS, DEGRADE, SETTLE, TMAX, gexpr)


def result(name, srch, d):
    """The searched value (ns) after checking the search was sound."""
    what = f"{name}: {srch['kind']} " + " ".join(f"{k}={v}" for k, v in srch.items() if k not in ("kind", "slews"))
    if d["nab"]:
        raise AlderError(f"{what}: {int(d['nab'])} transients stopped early")
    if not d["ok0"]:
        raise AlderError(f"{what}: fails even at the end of its bracket (the reference run)")
    if d["np"] == 0:
        raise AlderError(f"{what}: no bisection step passed")
    if d["nf"] == 0:
        if srch["kind"] != "pulse":
            raise AlderError(f"{what}: every step passed; the bracket's low end is not low enough")
        return srch["slews"][0] / SLEW_FRAC         # the full-swing floor
    return d["v"]


def cost(cell, flop, srch):
    """Relative cost of a search, only to start the costliest decks first:
    a bisection's transients (the search runs 6 to 8 of them on average, alder.char.search;
    a slow pulse most likely 2, on its floor).  Each costs about the same on
    the extracted flop whatever its slews (an operating point and the
    transient's edges; its quiet ns are cheap)."""
    pl = _plan(cell, flop, srch)
    return 2 if pl["floor"] and pl["lo"] > 1.0 else STEPS + 1      # a slow pulse: most likely its floor
