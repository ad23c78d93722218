"""A flop's states and the input waveforms that reach them, from its
description (alder.seq.Flop) only, so a new flop needs no code here.

    Flop roles: the clock (active edge rising or falling), the data pin, the
    asynchronous pins [(pin, active level, value it forces)], the outputs
    {pin: "IQ" | "IQ_N"}.

    Waves(flop, inputs)          one PWL per input: edges appended in time order
    prepare(flop, waves, q)      the stored value q by READY ns, asyncs inactive,
                                 clock inactive, data = q
    leak_states(cell, flop)      the kit's leakage states and their `when` text
    quiet_states(flop, pin)      states in which toggling pin changes no output
"""
from alder import AlderError

READY = 1.5        # ns: the stored value is set and every input settled
FAST = 0.05        # ns: ramp of the preparing edges (not measured)


def active_clock(flop):
    """The clock level after its active edge."""
    return 1 if flop.edge == "rising" else 0


def forced(flop, levels):
    """The value the asynchronous pins force on the state, or None; with
    clear and preset both active, the one the model gives (Flop.both: the
    Liberty's clear_preset_var1)."""
    vals = {v for p, lvl, v in flop.asyncs if levels.get(p) == lvl}
    if len(vals) > 1:
        if flop.both is None:
            raise AlderError(f"{flop}: clear and preset both active, and the model says nothing of it")
        return flop.both
    return vals.pop() if vals else None


def race(flop):
    """With clear and preset (Flop.both set): (winner, loser), each (pin,
    active level, value it forces): the one whose value the state takes while
    both are active, and the other.  None without both."""
    if flop.both is None:
        return None
    w = next(x for x in flop.asyncs if x[2] == flop.both)
    return w, next(x for x in flop.asyncs if x is not w)


def held_releases(flop, pin):
    """[(pin x, active level, value it forces)]: the other asynchronous pins
    under which releasing `pin` (both active) moves the state: `pin` wins
    while both are active (Flop.both) and x forces the other value."""
    lvl, f = next((l, v) for p, l, v in flop.asyncs if p == pin)
    return [(x, xl, xf) for x, xl, xf in flop.asyncs
            if x != pin and xf != f and forced(flop, {pin: lvl, x: xl}) == f]


def out_value(fn, q):
    return q if fn == "IQ" else 1 - q


class Waves:
    """PWL sources of the inputs.  An edge is (start, value, ramp): start and
    ramp are ns as numbers or as text over .params in ns (`T-sk`)."""

    def __init__(self, flop, inputs, start):
        self.flop, self.inputs = flop, list(inputs)
        self.edges = {p: [] for p in inputs}
        self.start = dict(start)
        self.level = dict(start)

    def to(self, pin, t, v, ramp=FAST):
        if self.level[pin] != v:
            self.edges[pin].append((t, v, ramp))
            self.level[pin] = v

    def pwl(self, pin, vdd, unit=1e-9):
        """PWL text; times (ns, or other units of `unit` s) are written in s."""
        def t(x):
            return f"{x * unit:.6e}" if isinstance(x, (int, float)) else f"{{({x})*{unit:g}}}"
        v = self.start[pin] * vdd
        pts = [f"0 {v:g}"]
        for start, val, ramp in self.edges[pin]:
            end = start + ramp if isinstance(start, (int, float)) and isinstance(ramp, (int, float)) \
                else f"{start}+{ramp}"
            pts += [f"{t(start)} {v:g}", f"{t(end)} {val * vdd:g}"]
            v = val * vdd
        return "PWL(" + " ".join(pts) + ")"


def prepare(flop, inputs, q, clocked=False):
    """Waves that end (by READY ns) with stored value q, every async pin
    inactive, the clock at its inactive level and the data pin at q: the
    async pin that forces q is pulsed; otherwise one async pin (if any) is
    pulsed and q clocked in.  clocked: q is always clocked in, after a pulse
    of the async pin that forces the other value (else the first one)."""
    a = active_clock(flop)
    start = {p: 0 for p in inputs}
    for p, lvl, v in flop.asyncs:
        start[p] = 1 - lvl
    start[flop.clock], start[flop.data] = 1 - a, q
    pulse = [x for x in flop.asyncs if (x[2] != q if clocked else x[2] == q)] or flop.asyncs[:1]
    if pulse:
        start[pulse[0][0]] = pulse[0][1]
    w = Waves(flop, inputs, start)
    if pulse:
        w.to(pulse[0][0], 0.1, 1 - pulse[0][1])
    if clocked or not pulse or pulse[0][2] != q:
        w.to(flop.clock, 0.5, a)
        w.to(flop.clock, 1.0, 1 - a)
    return w


def pin_order(flop, inputs):
    """The kit's order in `when` texts: async pins (a preset before a clear,
    as dfbbp_1 writes SET_B&RESET_B), clock, data, the rest."""
    first = [p for p, _, _ in sorted(flop.asyncs, key=lambda x: -x[2])] + [flop.clock, flop.data]
    return first + [p for p in inputs if p not in first]


def when(flop, inputs, outputs, levels, q):
    terms = [("" if levels[p] else "!") + p for p in pin_order(flop, inputs)]
    terms += [("" if out_value(flop.outputs[o], q) else "!") + o for o in outputs]
    return "&".join(terms)


def leak_states(flop, inputs, outputs):
    """[(levels {pin: 0/1}, q, when)]: every input vector, and with no async
    pin active each stored value (the kit's 12 states of dfrbp_1, 20 of
    dfbbp_1)."""
    order = pin_order(flop, inputs)
    out = []
    for n in range(2 ** len(order)):
        levels = {p: (n >> (len(order) - 1 - k)) & 1 for k, p in enumerate(order)}
        f = forced(flop, levels)
        for q in ((f,) if f is not None else (1, 0)):
            out.append((levels, q, when(flop, inputs, outputs, levels, q)))
    return out


def quiet_states(flop, inputs, pin):
    """[(levels, q)] in which toggling `pin` (from levels[pin] and back)
    changes no output: the clock with data = stored value; the data pin in
    either clock phase; an async pin while the state already is its value.
    Async pins other than `pin` are inactive."""
    a = active_clock(flop)
    base = {p: 1 - lvl for p, lvl, v in flop.asyncs}
    out = []
    if pin == flop.clock:
        for q in (0, 1):
            out.append((dict(base, **{flop.clock: 1 - a, flop.data: q}), q))
    elif pin == flop.data:
        for c in (1 - a, a):
            for q in (0, 1):
                out.append((dict(base, **{flop.clock: c, flop.data: q}), q))
    else:
        lvl, v = next((lvl, v) for p, lvl, v in flop.asyncs if p == pin)
        for c in (1 - a, a):
            for d in (0, 1):
                out.append((dict(base, **{flop.clock: c, flop.data: d}), v))
    extra = [p for p in inputs if p not in base and p not in (flop.clock, flop.data)]
    if extra:
        raise AlderError(f"inputs {extra} have no role in the flop description; not supported")
    return out


def settle_to(w, flop, levels, t0):
    """Append edges that bring every input to `levels` (the data pin last,
    after the clock, so a clock edge never captures the final data); from t0
    ns, one FAST edge every 0.3 ns.  Returns the time they are all done."""
    t = t0
    for p in [p for p in w.inputs if p != flop.data] + [flop.data]:
        if w.level[p] != levels[p]:
            w.to(p, t, levels[p])
            t += 0.3
    return t
