"""A flip-flop as its own Liberty states it, and stimulus built from that
statement (nothing is taken from the cell's model or the characteriser):

    Flop(view)   .clock, .clock_level (1: the rising edge clocks), .data,
                 .data_level (1: IQ' = D), .asyncs [(pin, active level, IQ forced)],
                 .both (IQ, IQ_N) while a clear and a preset are both asserted
                 (clear_preset_var1/2: H 1, L 0), .pol {output: 1 for IQ, 0 for
                 IQ_N}, .watch (the output that follows IQ)
    Stim(flop, levels)   events on the input pins -> piecewise-linear drives,
                 each event timed at its 50% point; prepare(iq) first makes
                 the stored state definite (an asynchronous pin asserted at
                 t = 0, then, if needed, the value clocked in)

A state is the stored value IQ (IQ_N its inverse), or while clear and
preset are both asserted and clear_preset_var1/2 are not each other's
inverse, the pair (IQ, IQ_N).

Every event has a window, from just before its ramp starts to just before
the next event's ramp starts; energies and charges are integrated over it.
"""
import re

from alder import AlderError

FAST = 20e-12        # 0-100% ramp of the edges that only prepare a state
GUARD = 50e-12       # a window opens this long before its event's ramp


def literal(expr, what, path):
    """'X', '!X', "X'", '(X)' -> (pin, level at which the expression is true)."""
    e = expr.strip().replace(" ", "")
    while e.startswith("(") and e.endswith(")"):
        e = e[1:-1]
    m = re.fullmatch(r"(!?)([A-Za-z_]\w*)(')?", e)
    if not m:
        raise AlderError(f"xcheck: {path}: {what} {expr!r} is not one pin or its inverse (not supported)")
    return m.group(2), 0 if (m.group(1) or m.group(3)) else 1


class Flop:
    def __init__(self, view):
        ff = view.ff
        if ff is None:
            raise AlderError(f"xcheck: {view.path}: no ff group")
        self.view = view
        self.iq, self.iqn = ff["names"]
        self.clock, self.clock_level = literal(ff["clocked_on"], "clocked_on", view.path)
        self.data, self.data_level = literal(ff["next_state"], "next_state", view.path)
        self.asyncs = []
        for k, forced in (("clear", 0), ("preset", 1)):
            if ff[k]:
                p, lvl = literal(ff[k], k, view.path)
                self.asyncs.append((p, lvl, forced))
        self.both = None
        if len(self.asyncs) > 1:
            if self.asyncs[0][0] == self.asyncs[1][0]:
                raise AlderError(f"xcheck: {view.path}: clear and preset on one pin {self.asyncs[0][0]}")
            var = [ff.get(f"clear_preset_var{k}") for k in (1, 2)]
            if any(v not in ("H", "L") for v in var):
                raise AlderError(f"xcheck: {view.path}: clear and preset with clear_preset_var1/2 {var}: "
                                 "H or L each expected (N, T, X not supported)")
            self.both = tuple(1 if v == "H" else 0 for v in var)
        known = {self.clock, self.data} | {p for p, _, _ in self.asyncs}
        for p in view.inputs:
            if p not in known:
                raise AlderError(f"xcheck: {view.path}: input {p} has no part in the ff group (not supported)")
        for p in known:
            if p not in view.inputs:
                raise AlderError(f"xcheck: {view.path}: the ff group names {p}, which is no input pin")
        self.pol, self.src = {}, {}
        for o, e in view.outputs.items():
            p, lvl = literal(e["function"], f"function of {o}", view.path)
            if p not in (self.iq, self.iqn):
                raise AlderError(f"xcheck: {view.path}: function of {o} ({e['function']}) is not the ff's state")
            self.src[o] = (int(p == self.iqn), lvl)          # (0: IQ, 1: IQ_N), 1: not inverted
            self.pol[o] = lvl if p == self.iq else 1 - lvl
        watch = [o for o, pl in self.pol.items() if pl == 1]
        if not watch:
            raise AlderError(f"xcheck: {view.path}: no output follows {self.iq}")
        self.watch = watch[0]

    def out(self, o, iq):
        """Level of output o when the state is iq (or the pair (IQ, IQ_N))."""
        if isinstance(iq, tuple):
            k, lvl = self.src[o]
            return iq[k] if lvl else 1 - iq[k]
        return iq if self.pol[o] else 1 - iq

    def d_for(self, iq):
        """Data level that a clock edge stores as iq."""
        return iq if self.data_level else 1 - iq

    def rest(self):
        """Input levels at rest: clock before its active edge, asyncs inactive."""
        lv = {p: 0 for p in self.view.inputs}
        lv[self.clock] = 1 - self.clock_level
        for p, a, _ in self.asyncs:
            lv[p] = 1 - a
        return lv

    def forced(self, levels):
        """The state the asserted async pins force at these input levels, or
        None; clear and preset both asserted: clear_preset_var1 (a pair
        (IQ, IQ_N) when var2 is not its inverse)."""
        on = [f for p, a, f in self.asyncs if levels[p] == a]
        if len(on) > 1:
            return self.both[0] if self.both[1] == 1 - self.both[0] else self.both
        return on[0] if on else None

    def after(self, iq, levels, pin, level):
        """The state after `pin` goes to `level` from `levels` with state iq."""
        new = dict(levels, **{pin: level})
        f = self.forced(new)
        if f is not None:
            return f
        if pin == self.clock and level == self.clock_level:
            return new[self.data] if self.data_level else 1 - new[self.data]
        return iq


class Stim:
    """Events on the input pins, turned into drives for bench.Dut."""

    def __init__(self, flop, levels):
        self.flop = flop
        self.l0 = dict(levels)
        self.now = dict(levels)
        self.events = []          # (t50, pin, level, ramp, tag)

    def edge(self, pin, t50, level, ramp=FAST, tag=None):
        if self.now[pin] == level:
            return None
        self.now[pin] = level
        self.events.append((t50, pin, level, ramp, tag))
        return len(self.events) - 1

    def prepare(self, iq, settle=0.4e-9, t=0.1e-9, via=None):
        """Make the state iq definite: an async pin asserted at t = 0 (the
        operating point starts from it), released at t; if it does not force
        iq, the value is clocked in (the outputs given `settle` to follow).
        via: that async pin (it must force iq) instead of the first; or
        "clock": iq clocked in after a pulse of a pin forcing the other
        value (else the first).  Returns the time the cell is ready."""
        f = self.flop
        if via == "clock":
            pulse = [next((x for x in f.asyncs if x[2] != iq), f.asyncs[0])] if f.asyncs else []
        elif via is not None:
            pulse = [x for x in f.asyncs if x[0] == via and x[2] == iq]
            if not pulse:
                raise AlderError(f"{via} does not force {iq}")
        else:
            pulse = f.asyncs[:1]
        for p, a, forced in pulse:
            self.l0[p] = self.now[p] = a
            self.edge(p, t, 1 - a)
            if forced == iq and via != "clock":
                return t + 0.2e-9
        self.edge(f.data, t + 0.1e-9, f.d_for(iq))
        self.edge(f.clock, t + 0.3e-9, f.clock_level)
        self.edge(f.clock, t + 0.3e-9 + settle, 1 - f.clock_level)
        return t + 0.5e-9 + settle

    def settle_to(self, levels, iq, t, step=0.3e-9):
        """From a ready state iq: the data pin to the value iq (so that a clock
        edge stores iq again), then every input to `levels`, the data pin
        last, one FAST edge every `step`.  Returns the time they are done."""
        f = self.flop
        self.edge(f.data, t, f.d_for(iq))
        t += step
        for p in sorted(levels, key=lambda p: p == f.data):
            if self.now[p] != levels[p]:
                self.edge(p, t, levels[p])
                t += step
        return t

    def drives(self):
        """{pin: [(t, level), ...]}; overlapping edges of one pin are an error."""
        out = {p: [(0.0, lv)] for p, lv in self.l0.items()}
        for t50, p, lv, r, _ in sorted(self.events):
            a, b = t50 - r / 2, t50 + r / 2
            if a < out[p][-1][0] - 1e-15:
                raise AlderError(f"xcheck: stimulus: edges of {p} overlap at {t50 * 1e9:.3f} ns")
            if a > out[p][-1][0] + 1e-15:
                out[p].append((a, 1 - lv))
            out[p].append((b, lv))          # a triangle pulse: the two ramps meet
        return out

    def window(self, i, tstop):
        """(start, end) of event i's window."""
        starts = sorted(t - r / 2 for t, _, _, r, _ in self.events)
        t, _, _, r, _ = self.events[i]
        a = t - r / 2
        later = [s for s in starts if s > a]
        return a - GUARD, (later[0] - GUARD if later else tstop)

    def tagged(self, tag):
        return [i for i, e in enumerate(self.events) if e[4] == tag]
