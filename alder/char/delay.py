"""Delay, transition and arc-energy decks.

Combinational (comb_deck): one tran per (slew, load) point; every
sensitising state of every arc is its own DUT with its own supply.
A flop: the sequence of windows that walks it through every state its
arcs need (flop_windows), run once per corner and its states saved
(alder.char.arcstate), each arc then simulated from its saved state.
"""
import itertools

from alder.char import states
from alder.char.deck import CORNERS, SLEW_FRAC, dut, head


def tstop_tw(slew, load, corner):
    """Drawn ramp, and the time allowed for each edge (input ramp + output settle)."""
    tr = slew / SLEW_FRAC
    k = 60.0 if CORNERS[corner]["section"] == "tt" else 90.0      # ns/pF, ~4x the output slew
    return tr, tr + 1.0 + k * load


_PWL = "PWL(0 0 {{t0}} 0 {{t0+tr}} {vdd} {{t0+tw}} {vdd} {{t0+tw+tr}} 0)"


def driven_dut(k, cell, ports, pin, state, vdd):
    """DUT k with its own supply p<k>, input pin driven by the ramp source
    i<k>, the other inputs tied per state, output on y<k>."""
    conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{k}", "VPB": f"p{k}", pin: f"i{k}", cell.outputs[0]: f"y{k}"}
    conn.update({q: f"p{k}" if b else "0" for q, b in state.items()})
    return f"Vp{k} p{k} 0 {vdd}\nVi{k} i{k} 0 {_PWL.format(vdd=vdd)}\n" + dut(k, cell, ports, conn)


def comb_deck(cell, corner, pex, ports, arcs, points):
    """One tran per (slew, load) point; every sensitising state of every arc is
    its own DUT with its own supply; the input rises at T0 and falls at T0+tw."""
    vdd = CORNERS[corner]["vdd"]
    t0 = 0.1
    s = head(cell, corner, pex) + f".param t0={t0}n tr=0.1n tw=2n cl=1f\n"
    duts = []
    for p, a in arcs.items():
        for st in a["sens"]:
            k = len(duts)
            duts.append((k, p, st, a["sense"]))
            s += driven_dut(k, cell, ports, p, st, vdd) + f"C{k} y{k} 0 {{cl}}\n"
    s += ".control\n"
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for n, (i, j, slew, load) in enumerate(points):
        tr, tw = tstop_tw(slew, load, corner)
        tstop = t0 + 2 * tw
        s += f"alterparam tr={tr:.6g}n\nalterparam tw={tw:.6g}n\nalterparam cl={load:.6g}p\nreset\n"
        tmax = min(10.0, max(1.0, 25 * slew + 200 * load))        # ps: fine steps on fast edges
        s += f"tran 1p {tstop:.6g}n 0 {tmax:.3g}p\n"
        s += "let tend = time[length(time)-1]\n"
        res = [f"{i} {j} $&tend"]
        for k, p, st, sense in duts:
            ed = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            ms = {  # name: meas text
                f"d{ed[0][0]}{k}": f"trig v(i{k}) val={half} rise=1 targ v(y{k}) val={half} {ed[0]}=1",
                f"d{ed[1][0]}{k}": f"trig v(i{k}) val={half} fall=1 targ v(y{k}) val={half} {ed[1]}=1",
                f"tr{k}": f"trig v(y{k}) val={lo} rise=1 targ v(y{k}) val={hi} rise=1",
                f"tf{k}": f"trig v(y{k}) val={hi} fall=1 targ v(y{k}) val={lo} fall=1",
                f"ea{k}": f"integ i(vp{k}) from={t0}n to={t0 + tw:.6g}n",
                f"eb{k}": f"integ i(vp{k}) from={t0 + tw:.6g}n to={tstop:.6g}n",
                f"qa{k}": f"integ i(vi{k}) from={t0}n to={t0 + tw:.6g}n",
                f"qb{k}": f"integ i(vi{k}) from={t0 + tw:.6g}n to={tstop:.6g}n",
            }
            for m, t in ms.items():
                s += f"let {m} = 1e99\nmeas tran {m} {t}\n"
            res.append(" ".join(f"{m}=$&{m}" for m in ms))
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", duts


# ---------------------------------------------------------------- a flop

T0 = 2.0     # ns: the first window (the state is set by then)
SETTLE = 1.0  # ns: a window's time after its input ramp (plus k*load when the output moves)
# Window kinds: (ramp param, window param).  "arc": a measured edge at the
# point's slew; "fast": an edge that only sets up the next state (FAST ramp,
# not measured); "rel": an async pin's release (outputs still), at the
# point's slew only at the mid slew (its charge gives the pin capacitance).
RAMP = {"arc": "trn", "fast": "trf", "rel": "trr"}


HELD = "held "     # history of an arc of a pin while another async pin is held asserted ("held RESET_B")


def held_release(flop, win):
    """Is window `win` an async pin's release under another pin held (an
    arc: the outputs move back)?"""
    pin, v, long_, arc, kind = win
    return bool(arc) and arc[0] != "clock" and arc[5].startswith(HELD) and \
        v != next(lvl for p, lvl, _ in flop.asyncs if p == pin)


def _sequence(flop, order):
    """Windows [(pin, value, long, arc, kind)] from the stored value 0 (asyncs
    inactive, clock inactive, data 0): the clock arc up, each async pin's arc
    in each clock/data state of `order`, its release; with two async pins
    each arc again in each state, the state before it set by a pulse of the
    other pin (its floating nodes keep the history: on al_dfbbp2h_1's
    extracted netlist at ss, RESET_B->Q fall_transition [5][1] is 2% slower
    after a SET_B pulse than with the 1 clocked in); then, in each state, with
    the other pin held the one that wins while both are active (Flop.both)
    asserted (its arc: the kit's dfbbp_1 takes its SET_B->Q_N cell_fall from
    this state at [6][5]) and released, which moves the outputs the other
    way (the kit's dfbbp_1 preset arc's cell_fall: SET_B released under
    RESET_B, Q falls), and the held pin released; the clock arc down."""
    a = states.active_clock(flop)
    st = dict(q=0, c=1 - a, d=0)
    wins, seen = [], set()

    def clock(v):
        if st["c"] == v:
            return
        moves = v == a and st["q"] != st["d"]
        arc = None
        if moves and ("clock", st["q"], st["d"]) not in seen:
            arc = ("clock", st["q"], st["d"])
            seen.add(arc)
        wins.append((flop.clock, v, moves, arc, "arc" if arc else "fast"))
        st["c"] = v
        if v == a:
            st["q"] = st["d"]

    def data(v):
        if st["d"] != v:
            wins.append((flop.data, v, False, None, "fast"))
            st["d"] = v

    def to_q(v):
        if st["q"] != v:
            clock(1 - a)
            data(v)
            clock(a)

    def arc(p, lvl, f, c, d, via):
        """The clock and data to (c, d) (an active clock edge storing the
        same value), then p's arc and its release."""
        if c == a and st["c"] != a:
            data(st["q"])
        clock(c)
        data(d)
        wins.append((p, lvl, True, (p, st["q"], f, c, d, via), "arc"))
        st["q"] = f
        wins.append((p, 1 - lvl, False, None, "rel"))

    to_q(1)
    for p, lvl, f in flop.asyncs:
        for c, d in order:
            to_q(1 - f)
            arc(p, lvl, f, c, d, "seq")
    for p, lvl, f in flop.asyncs:           # again, the state before each set by another pin's pulse
        for x, xl, xf in flop.asyncs:
            if x == p or xf == f:
                continue
            for c, d in order:
                wins.append((x, xl, st["q"] != xf, None, "fast"))
                st["q"] = xf
                wins.append((x, 1 - xl, False, None, "rel"))
                arc(p, lvl, f, c, d, x)
    for p, lvl, f in flop.asyncs:           # p released while another pin x is held: when p won, the output moves
        for x, xl, xf in states.held_releases(flop, p):
            for c, d in order:
                if c == a and st["c"] != a:
                    data(st["q"])
                clock(c)
                data(d)
                wins.append((x, xl, st["q"] != xf, None, "fast"))
                wins.append((p, lvl, True, (p, xf, f, c, d, HELD + x), "arc"))
                wins.append((p, 1 - lvl, True, (p, f, xf, c, d, HELD + x), "arc"))
                st["q"] = xf
                wins.append((x, 1 - xl, False, None, "rel"))
    for q0, q1 in ((0, 1), (1, 0)):
        if ("clock", q0, q1) not in seen:
            to_q(q0)
            to_q(q1)
    return wins


def flop_windows(flop):
    """The windows of the delay sequence, from the stored value 0:
    [(pin, value, long, arc, kind)], arc None or (kind, q before, q after)
    for the clock and (pin, q before, q after, clock, data, history: "seq",
    the pin whose pulse set the state, or HELD + the pin held asserted while
    this one is released) for an async pin;
    kind one of RAMP.  Every clock arc once; every async arc in every state
    of the clock and data pins (the states in the order that needs the
    fewest windows); every window fixed in order, so a new flop needs no code."""
    a = states.active_clock(flop)
    best = None
    for order in itertools.permutations([(c, d) for c in (a, 1 - a) for d in (1, 0)]):
        w = _sequence(flop, order)
        cost = (sum(x[2] for x in w), len(w))
        if best is None or cost < best[0]:
            best = (cost, w)
    return best[1]


def _wparam(kind, long_):
    return {("arc", True): "twn", ("arc", False): "tsn", ("fast", True): "tfl", ("fast", False): "tfs",
            ("rel", False): "trw", ("rel", True): "trl"}[(kind, long_)]


def window_starts(wins):
    """Text start of each window (ns) over the window .params; and the count of each."""
    out, n = [], {}
    for pin, v, long_, arc, kind in wins:
        out.append(f"{T0}" + "".join(f"+{c}*{p}" for p, c in sorted(n.items())))
        k = _wparam(kind, long_)
        n[k] = n.get(k, 0) + 1
    return out, n


def widths(slew, load, corner, mid):
    """{param: ns} of one point: ramps and window widths (mid: the point's
    slew is the mid slew, whose release edges are measured at that slew)."""
    tr, tw = tstop_tw(slew, load, corner)
    settle = tw - tr - 1.0                     # k * load
    trr = tr if mid else states.FAST
    return dict(trn=tr, trf=states.FAST, trr=trr, twn=tw, tsn=tr + SETTLE, tfl=states.FAST + SETTLE + settle,
                tfs=states.FAST + SETTLE, trw=trr + SETTLE, trl=trr + SETTLE + settle)
