"""The non-sequential setup and hold between two asynchronous pins (the
kit's non_seq_setup_rising / non_seq_hold_rising of RESET_B related to
SET_B and back): which release wins.

Both pins asserted from the operating point (the state clear_preset_var
says), the clock and the data pin held at one of their four level pairs
(STATES; each pair a variant, the worst taken: the flop's other nodes
differ with them); then both
released, each ramp at its pin's slew, E's 50% point x after O's.  The
criterion is the final state after both releases: the watched output at
the value E forces (the pin released last wins), reached cleanly, in the
10%-of-VDD band of alder.xcheck.probe's removal: where the output already
holds that value it never leaves the band, else once in the band it never
leaves it again (no glitch back).  alder.xcheck.cons brackets the
committed figures on the largest excursion (it comes down slowly where
a slow ramp starts the output gate moving long before its 50% point: 0.1
to 0.095 VDD over 40 ps at ss with 2.5 ns slews, so a probe has the
allowance of a shallow push-out curve, cons.EPS).  One race per ending pin E, the other O,
serves two tables (transposes of each other: related and constrained slews
exchanged):

    E non_seq_hold  related O  = x*     E released at least x* after O
    O non_seq_setup related E  = x*     O released at least x* before E

so a pin's setup and hold come from two races, and setup + hold >= 0 (the
outcome in between is neither clean).

    Race(f, e, o, slew_e, slew_o, state)   the probes (cons runs them)
    Face(f, c, table, label, rs, cs, ij, state, races)   one table point of it
"""
import numpy as np

from alder import AlderError
from alder.xcheck import arcs, bench
from alder.xcheck.flop import Stim
from alder.xcheck.seqmeas import settle

SPAN = 1.0e-9           # s: the probes' span reaches this far beyond the ramps, both sides (its floor part of the tolerance)
DEV = 0.10              # the band around the winner's level (part of VDD)
KINDS = ("non_seq_setup", "non_seq_hold")
STATES = tuple((c, d) for c in (0, 1) for d in (0, 1))    # (clock: 0 its inactive level, 1 its active one;
                                                            # data pin level), the worst taken


class Race:
    kind = "race"

    def __init__(self, f, e, o, slew_e, slew_o, state):
        self.f, self.e, self.o, (self.clock, self.data) = f, e, o, state
        v = f.view
        self.re = arcs.ramp(v, slew_e, e[1] == 0)          # each pin's release ramp
        self.ro = arcs.ramp(v, slew_o, o[1] == 0)
        reach = (self.re + self.ro) / 2
        self.lo, self.hi = -reach - SPAN, reach + SPAN
        self.variant = state
        lv = self.levels()
        self.name = (f"{e[0]} released x after {o[0]} (slews {slew_e * 1e9:.4g}, {slew_o * 1e9:.4g} ns, "
                     f"{f.clock}={lv[f.clock]} {f.data}={lv[f.data]})")

    def levels(self):
        """The inputs' levels before the releases."""
        f, (pe, le, _), (po, lo, _) = self.f, self.e, self.o
        return dict(f.rest(), **{pe: le, po: lo, f.clock: f.clock_level if self.clock else 1 - f.clock_level,
                                 f.data: self.data})

    def probe(self, x):
        f, (pe, le, qe), (po, lo, _) = self.f, self.e, self.o
        st = Stim(f, self.levels())
        T = 0.2e-9 - min(-self.ro / 2, x - self.re / 2)
        i = st.edge(po, T, 1 - lo, self.ro)
        st.edge(pe, T + x, 1 - le, self.re)
        last = max(T + self.ro / 2, T + x + self.re / 2)
        return st, last + settle(f.view, 0.0), i, f.out(f.watch, qe)

    def measure(self, w, st, tstop, i, want):
        """{ok_end, dev}: the watched output's last level in the band of
        `want`, and its largest distance from `want` (part of VDD) from the
        first release's ramp on (the output already at `want`) or from its
        first entry into the band on (None if it never enters)."""
        memo = w.__dict__.setdefault("memo", {})
        key = ("race", i, want, tstop)
        if key not in memo:
            y = w[bench.vout(0, self.f.watch)] / self.f.view.vdd
            d = np.abs(y[w.t >= min(e[0] - e[3] / 2 for e in st.events)] - want)
            inside = np.nonzero(d < DEV)[0]
            dev = float(d[inside[0]:].max()) if len(inside) else None
            memo[key] = dict(ok_end=bool(abs(y[-1] - want) < DEV), dev=dev, delay=None)
        return memo[key]

    def metric(self, r, ref):
        """dev - DEV (<= 0 passes): continuous, so that a shallow boundary
        gets its allowance (cons.EPS); None: the output never settles."""
        return r["dev"] - DEV if r["ok_end"] and r["dev"] is not None else None


class Face:
    """A non_seq_setup / non_seq_hold table point: the race whose boundary
    is this table's value."""

    def __init__(self, f, c, table, label, rs, cs, ij, state, races):
        self.f, self.c, self.table, self.label, self.rs, self.cs, self.ij = f, c, table, label, rs, cs, ij
        self.variant = state
        self.kind = next(k for k in KINDS if c["type"].startswith(k))
        self.name = f"{c['pin']} {c['type']} {table} ({c['related']}) {label}"
        pin, rel = c["pin"], c["related"]
        asy = {x[0]: x for x in f.asyncs}
        if pin not in asy or rel not in asy or pin == rel:
            raise AlderError(f"xcheck: {f.view.path}: {self.name}: not two clear / preset pins of the ff group")
        lvl = 1 if table == "rise_constraint" else 0
        rel_lvl = 1 if c["type"].endswith("_rising") else 0
        if lvl == asy[pin][1] or rel_lvl == asy[rel][1]:
            raise AlderError(f"xcheck: {f.view.path}: {self.name}: an asserting edge (only the releases race)")
        if asy[pin][2] == asy[rel][2]:
            raise AlderError(f"xcheck: {f.view.path}: {self.name}: both pins force {asy[pin][2]}: nothing races")
        e, o = (pin, rel) if self.kind == "non_seq_hold" else (rel, pin)      # e: released last, wins
        slews = {pin: cs, rel: rs}
        key = (e, o, round(slews[e] * 1e15), round(slews[o] * 1e15), state)
        if key not in races:
            races[key] = Race(f, asy[e], asy[o], slews[e], slews[o], state)
        self.race = races[key]
        self.lo, self.hi = self.race.lo, self.race.hi


def faces(f, c, tname, pts, races):
    """[Face] of one table: every point, each clock / data state of STATES."""
    return [Face(f, c, tname, label, rs, cs, ij, state, races)
            for label, rs, cs, ij in pts for state in STATES]
