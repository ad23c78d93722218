"""One probe of a constraint bracket (alder.xcheck.cons): the stimulus for
an offset or width x, and what the watched output did.

Definitions (the kit's rule: the output's delay pushed out by 10%; times
between 50% points; the constraint edge at the table's constrained slew,
the related (clock) edge at its related slew):

    setup      the data edge x before the active clock edge; the new value
               stored with the clock->output delay at most 1.1 x that of a
               data edge long before
    hold       the data edge x after the clock edge, the value before it
               stored (and kept) within 1.1 x the delay of an edge long after
    recovery   the asynchronous pin released x before the clock edge; the
               clocked value stored within 1.1 x the delay of a release long before
    removal    released x after the clock edge; the output stays within 10%
               of VDD of its forced level (the clock edge is ignored)
    min_pulse_width  the narrowest pulse (50% to 50%) of the pin after which
               the output is right, within 1.1 x the delay after a wide pulse;
               never narrower than the ramp of the table's slew (a full-swing
               pulse is no narrower), as in the kit's tables.  A pulse to the
               clock's active level stores at its first edge, one to the
               inactive level at its second; the worse of storing 1 and
               storing 0, the data at its level seqarcs.SD before the pulse.
               An asynchronous pin's pulse to its active level forces the
               state; the worse of the two clock levels, the clock at its
               level SP (2 ns) before the pulse (0.3 ns made the pulse at ss
               25 ps narrower than in the settled state, 1 ns 3 ps).

Every output carries the smallest load of its delay tables.  The state is
set before (alder.xcheck.flop) and the data pin brought to its level
seqarcs.SD (1 ns) before the first measured ramp: the master still draws
current 0.3 ns after a data edge, and a data edge 0.3 ns before the clock
moves a hold at the fastest slews by 6 ps (tt) to 50 ps (ss).  Recovery and
removal start from the operating point with the asynchronous pin asserted
and the data pin at its level (the cell's floating feedback nodes make the
removal depend on history: a clear pulse 1 ns earlier moves it by 11 ps).

"""
from alder import AlderError
from alder.xcheck import arcs, bench, seqarcs
from alder.xcheck.flop import Stim

PUSH = 0.10             # allowed push-out of the delay
DEV = 0.10              # removal: allowed output excursion (part of VDD)
KINDS = ("setup", "hold", "recovery", "removal", "min_pulse_width", "non_seq_setup", "non_seq_hold")  # the last two: alder.xcheck.nonseq
SP = 2.0e-9             # s: an asynchronous pin's pulse starts this long after the clock edge setting its phase
SPAN = (0.8e-9, 1.2e-9)  # s: the probes' span reaches this far beyond the ramps (before, after); hi: the reference


def kind_of(t):
    return next((k for k in KINDS if t.startswith(k)), None)


class Search:
    """One constraint at one point: probe(x) -> (Stim, tstop, ...); measure, metric."""

    def __init__(self, f, c, table, label, rs, cs, ij, variant=None):
        self.f, self.c, self.table, self.label, self.rs, self.cs, self.ij = f, c, table, label, rs, cs, ij
        self.kind = kind_of(c["type"])
        self.variant = variant         # min_pulse_width: the value stored (clock) or the clock level (async)
        self.name = f"{c['pin']} {c['type']} {table} ({c['related']}) {label}"
        v = f.view
        self.lvl = 1 if table == "rise_constraint" else 0          # constrained pin's level after its edge
        if self.kind == "min_pulse_width":
            self.rc = arcs.ramp(v, rs, self.lvl == 1)
            self.rc2 = arcs.ramp(v, rs, self.lvl == 0)
            self.lo, self.hi = max(self.rc, self.rc2), max(self.rc, self.rc2) + SPAN[0] + SPAN[1]
            return
        self.act = 1 if c["type"].endswith("_rising") else 0     # the related (clock) edge
        self.rc = arcs.ramp(v, rs, self.act == 1)
        self.rd = arcs.ramp(v, cs, self.lvl == 1)
        reach = (self.rc + self.rd) / 2
        self.lo, self.hi = -reach - SPAN[0], reach + SPAN[1]

    # ------------------------------------------------------------------ stimulus
    def probe(self, x):
        """Events for offset (or width) x; returns (Stim, tstop, event to
        measure from, output level wanted at the end)."""
        f, v = self.f, self.f.view
        if self.kind == "min_pulse_width":
            return self._pulse(x)
        pin, clk, act = self.c["pin"], self.c["related"], self.act
        if self.kind in ("setup", "hold"):
            d_new = self.lvl if self.kind == "setup" else 1 - self.lvl       # data level at the clock edge
            iq_new = d_new if f.data_level else 1 - d_new
            iq0, d0 = 1 - iq_new, (1 - d_new if self.kind == "setup" else d_new)
            forcing = None
        else:
            a = next((a for a in f.asyncs if a[0] == pin), None)
            if a is None:
                raise AlderError(f"{self.name}: {pin} is no clear or preset of the ff group")
            if self.lvl == a[1]:
                raise AlderError(f"{self.name}: the {self.table} of {pin} is its asserting edge")
            forcing, iq0 = a, a[2]
            iq_new = 1 - a[2]
            d0 = f.d_for(iq_new)
        if forcing:             # held asserted from the operating point on, the data pin at its level
            st = Stim(f, dict(f.rest(), **{pin: forcing[1], f.data: d0}))
            ready = 0.2e-9
        else:
            st = Stim(f, f.rest())
            ready = st.prepare(iq0)
            st.edge(f.data, ready, d0)
            ready += seqarcs.SD
        if st.now[clk] == act:
            st.edge(clk, ready, 1 - act)
            ready += seqarcs.SC
        # the related edge at T, the constrained edge at T -/+ x, the earlier ramp starting at `ready`
        sign = -1 if self.kind in ("setup", "recovery") else 1
        first = min(-self.rc / 2, sign * x - self.rd / 2)
        T = ready - first
        i = st.edge(clk, T, act, self.rc)
        st.edge(pin, T + sign * x, self.lvl, self.rd)
        last = max(T + self.rc / 2, T + sign * x + self.rd / 2)
        want = f.out(f.watch, iq0 if self.kind == "removal" else iq_new)
        return st, last + seqarcs.settle(v, 0.0), i, want

    def _pulse(self, x):
        f, v, pin = self.f, self.f.view, self.c["pin"]
        a = next((a for a in f.asyncs if a[0] == pin), None)
        st = Stim(f, f.rest())
        if pin == f.clock:
            iq_new = self.variant
            ready = st.prepare(1 - iq_new)
            base = 1 - self.lvl                                     # the level outside the pulse
            if st.now[pin] != base:
                st.edge(pin, ready, base)
            st.edge(f.data, ready + 0.3e-9, f.d_for(iq_new))
            ready += 0.3e-9 + seqarcs.SD                            # the data settled (0.3 ns: inside the setup)
            stores = 0 if self.lvl == f.clock_level else 1          # which pulse edge stores
        elif a is not None:
            if self.lvl != a[1]:
                raise AlderError(f"{self.name}: a pulse of {pin} to its inactive level moves nothing")
            iq0 = 1 - a[2]
            ready = st.prepare(iq0)
            st.edge(f.data, ready, f.d_for(iq0))
            st.edge(f.clock, ready + 0.3e-9, self.variant)
            ready += 0.3e-9 + SP                                    # the clock phase settled
            iq_new, stores = a[2], 0
        else:
            raise AlderError(f"{self.name}: min_pulse_width of {pin}, neither clock nor clear/preset")
        T = ready + self.rc / 2
        i0 = st.edge(pin, T, self.lvl, self.rc)
        i1 = st.edge(pin, T + x, 1 - self.lvl, self.rc2)
        return st, T + x + self.rc2 / 2 + seqarcs.settle(v, 0.0), (i0, i1)[stores], f.out(f.watch, iq_new)

    # ------------------------------------------------------------------ measurement
    def measure(self, w, st, tstop, i, want):
        """{delay (s) or None, ok_end, dev}: delay from event i's 50% to the
        watched output's, its level at the end, its largest excursion
        (remembered with the waveform: a cached deck is measured once)."""
        memo = w.__dict__.setdefault("memo", {})
        key = (i, want, self.kind, tstop)
        if key not in memo:
            memo[key] = self._measure(w, st, tstop, i, want)
        return memo[key]

    def _measure(self, w, st, tstop, i, want):
        v = self.f.view
        th, vdd = v.thresholds, v.vdd
        y = w[bench.vout(0, self.f.watch)]
        a, _ = st.window(i, tstop)
        t50, pin, lvl, _, _ = st.events[i]
        tin = bench.crossing(w.t, w[bench.vin(0, pin)[0]], vdd * th[f"input_threshold_pct_{'rise' if lvl else 'fall'}"] / 100,
                             lvl == 1, a)
        ed = "rise" if want else "fall"
        tout = bench.crossing(w.t, y, vdd * th[f"output_threshold_pct_{ed}"] / 100, want == 1, a)
        end = y[-1] / vdd
        after = y[w.t >= a] / vdd
        dev = float(abs(after - want).max()) if len(after) else 1.0
        ok_end = abs(end - want) < DEV
        return dict(delay=None if tin is None or tout is None else tout - tin, ok_end=ok_end, dev=dev)

    def metric(self, r, ref):
        """<= 0 passes; None: failed with no measurable output edge."""
        if self.kind == "removal":
            return r["dev"] - DEV if r["ok_end"] else 1.0
        if not r["ok_end"] or r["delay"] is None:
            return None
        return r["delay"] / ref - (1 + PUSH)
