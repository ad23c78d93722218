"""Independent cross-check of every committed Liberty file: each entry type
re-simulated at tt and ss by benches of its own (alder.xcheck.bench: own
decks, plain transients, waveforms measured in Python), reading the file
under test with liberty-parser.  It shares no code with the characteriser
(alder.liberty, alder.char, alder.sim, alder.specify, alder.seq), so a bug
in the characteriser or the writer shows up as a disagreement even after
`make views` has refreshed the committed files.

    run(cell, views=None, netlist=None) -> (ok, rows)   rows: Row per checked figure
    make CELL=<cell> xcheck

`netlist`: what to simulate (default the cell's R+C netlist; the hand
schematic while a new cell has no layout, see tests/test_xcheck_seq.py).

A combinational cell: arcs (delay, transition, output energy,
max_capacitance), pins (pin capacitance and energy), leak (leakage per
vector and the function), quoted (specify and datasheet figures).

A flip-flop (the Liberty has an ff group; its behaviour is taken from that
group, alder.xcheck.flop, never from the model): seqarcs (clock and clear /
preset arcs, their energy, max_capacitance), seqpins (pin capacitance and
energy in quiet states), cons (setup, hold, recovery, removal, minimum
pulse width and, with a clear and a preset, the non-sequential setup and
hold of their releases: each committed figure bracketed, two runs at the
figure plus and minus its tolerance instead of a search; Run, below),
seqleak (leakage per state, `when` with the outputs), seqquoted (the specify
block's and the datasheet's figures against those rows' simulations).  Its decks are sweeps:
one DUT, many transients (bench.sweep), run as they become known
(bench.run_stream).

Tolerances (TOL), per entry type: `grid` on a table point, `off` between
points (the table's own interpolation error comes on top), `floor` a part of
the figure's natural scale under which differences do not count (energies,
which cross zero; constraints: a part of the probes' span, as an absolute
time).  A bracketed figure (constraints, max_capacitance) holds when the
true boundary lies within its tolerance of it: the run on its safe side
passes in every state that feeds the point, the run on the other side
fails in at least one (the point's figure is its worst state's).  Each is far below the 50% that a factor of 2 makes, and below the
smallest difference between a rise and a fall figure (or two states) that
the checked points show; see views/<cell>/ and the issue note for the
measured worst ratio per type.
"""
import glob
import os
import re

from alder import AlderError
from alder.kit import kit

# entry type: (grid, off grid) relative tolerance, floor as a part of `scale`
TOL = {
    "cell_rise": (0.02, 0.04, 0), "cell_fall": (0.02, 0.04, 0),
    "rise_transition": (0.02, 0.04, 0), "fall_transition": (0.02, 0.04, 0),
    "rise_power": (0.03, 0.06, 0.02), "fall_power": (0.03, 0.06, 0.02),
    "pin_rise_power": (0.03, 0.05, 0.02), "pin_fall_power": (0.03, 0.05, 0.02),
    "capacitance": (0.01, 0.02, 0), "rise_capacitance": (0.01, 0.02, 0), "fall_capacitance": (0.01, 0.02, 0),
    "leakage": (0.02, 0.02, 0), "cell_leakage_power": (0.02, 0.02, 0),
    "max_capacitance": (0.02, 0.02, 0),
    "function": (0, 0, 0),
    # constraints: floor a part of the probes' span (an absolute time, about four
    # steps of a 12-step bisection over it); the push-out allowance is the
    # probes' own (alder.xcheck.cons EPS)
    "setup_rising": (0.03, 0.03, 0.001), "hold_rising": (0.03, 0.03, 0.001),
    "setup_falling": (0.03, 0.03, 0.001), "hold_falling": (0.03, 0.03, 0.001),
    "recovery_rising": (0.03, 0.03, 0.001), "removal_rising": (0.03, 0.03, 0.001),
    "recovery_falling": (0.03, 0.03, 0.001), "removal_falling": (0.03, 0.03, 0.001),
    "min_pulse_width": (0.03, 0.03, 0.001),
    "non_seq_setup_rising": (0.03, 0.03, 0.001), "non_seq_hold_rising": (0.03, 0.03, 0.001),
    "non_seq_setup_falling": (0.03, 0.03, 0.001), "non_seq_hold_falling": (0.03, 0.03, 0.001),
}
KIT_THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                  "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def tolerance(kind, grid, lib, scale=None):
    """The absolute tolerance of a figure `lib` of entry type `kind`."""
    g, o, floor = TOL[kind]
    return (g if grid else o) * abs(lib) + floor * abs(scale or 0.0)


class Run:
    """One run of a bracket: at x (s, or F for max_capacitance) the figure's
    probe in every state that feeds it; outcomes {state: True (passes),
    False (fails) or the text why it could not be run or measured}.  must
    "pass": it passes in every state; "fail": it fails in at least one."""

    def __init__(self, side, x, must, outcomes, info=""):
        self.side, self.x, self.must, self.info = side, x, must, info
        self.outcomes = {k: o if isinstance(o, str) else bool(o) for k, o in outcomes.items()}

    def errors(self):
        return [(st, o) for st, o in self.outcomes.items() if isinstance(o, str)]

    def met(self):
        vals = list(self.outcomes.values())
        return bool(vals) and (all(v is True for v in vals) if self.must == "pass" else any(v is False for v in vals))

    def text(self, unit):
        vals = self.outcomes
        fail = [st for st, o in vals.items() if o is False]
        how = ("passes" if not fail else "fails") if len(vals) < 2 else \
            ("passes in every state" if not fail else "fails in every state" if len(fail) == len(vals) else
             "fails in " + ", ".join(fail[:3]) + (f" and {len(fail) - 3} more" if len(fail) > 3 else "") +
             ", passes in the others")
        return f"{self.side} {self.x / unit[0]:.5g} {unit[1]} {how}" + (f" ({self.info})" if self.info else "")


class Row:
    """One checked figure: the file's value (lib) against the simulated one
    (sim), both SI; key = (pin, point label) to find it again.  With runs
    ([Run]) the figure is bracketed instead: sim None, ok when every run
    meets its side's rule (tolerance: tolerance()); tol replaces the entry
    type's relative tolerance (a quoted figure against the file's own)."""

    def __init__(self, corner, kind, where, lib, sim, grid, note=None, scale=None, key=None, slack=0.0, group=None,
                 runs=None, tol=None):
        self.corner, self.kind, self.where, self.lib, self.sim, self.grid = corner, kind, where, lib, sim, grid
        self.key, self.group, self.runs = key, group, runs
        g, o, floor = TOL[kind]
        self.tol = (g if grid else o) if tol is None else tol
        self.note = note
        self.slack = slack + floor * abs(scale or 0.0)        # absolute part of the tolerance
        if runs is not None:
            self.ok = note is None and lib is not None
            if self.ok:
                self.ok, self.note = self._judge()
            return
        if note is None and (lib is None or sim is None):
            self.note = "no value"
        if self.note is None:
            self.ok = self.passes(lib)
            if not self.ok:
                self.note = f"differs by {self.ratio - 1:+.2%} (tolerance {self.tol:.0%}" + \
                            (f" + {self.slack:.3g})" if self.slack else ")")
        else:
            self.ok = False

    def unit(self):
        return (1e-12, "pF") if self.kind == "max_capacitance" else (1e-9, "ns")

    def _judge(self):
        """(ok, note) of a bracket: a run that could not be run or measured
        fails, named; then which side missed."""
        u = self.unit()
        errs = [(r, st, o) for r in self.runs for st, o in r.errors()]
        if errs:
            r, st, o = errs[0]
            return False, f"{r.side} run at {r.x / u[0]:.5g} {u[1]}{' (' + st + ')' if st else ''}: {o}" + \
                (f" (and {len(errs) - 1} more)" if len(errs) > 1 else "")
        if not self.runs:
            return False, "no run"
        miss = [r for r in self.runs if not r.met()]
        if not miss:
            return True, None
        passing = [r for r in miss if r.must == "pass"]
        why = ("not monotone: the safe side fails, the other side passes" if passing and len(miss) > len(passing)
               else "both fail: the figure is optimistic by more than its tolerance" if passing
               else "both pass: the figure is pessimistic by more than its tolerance")
        if not any(r.must == "fail" for r in self.runs):
            why = "fails"
        t = self.tol * abs(self.lib) + self.slack
        return False, f"{why} (+-{t / u[0]:.3g} {u[1]}): " + "; ".join(r.text(u) for r in self.runs)

    def passes(self, lib):
        """Would a file value `lib` pass against this simulation?"""
        return abs(self.sim - lib) <= self.tol * abs(lib) + self.slack

    def band(self):
        """(lowest, highest) file value that passes."""
        s, t, f = abs(self.sim), self.tol, self.slack
        lo, hi = (s - f) / (1 + t), (s + f) / (1 - t)
        return (lo, hi) if self.sim >= 0 else (-hi, -lo)

    @property
    def ratio(self):
        try:
            return self.sim / self.lib
        except (TypeError, ZeroDivisionError):
            return float("nan")

    def text(self):
        f = lambda x: "-" if x is None else f"{x:.5g}"
        if self.runs is not None:
            t = "-" if self.lib is None else f"+-{(self.tol * abs(self.lib) + self.slack):.3g}"
            sim = f"runs {len(self.runs)} {t:>8s}"
        else:
            sim = f"sim {f(self.sim):>11s}"
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.corner} {self.kind:18s} lib {f(self.lib):>11s} "
                f"{sim}  {self.where}" + (f"  [{self.note}]" if self.note else ""))


def liberty_files(cell, views=None):
    files = sorted(glob.glob(os.path.join(views or cell.views, cell.name + "__*.lib")))
    if not files:
        raise AlderError(f"xcheck: no Liberty files {cell.name}__*.lib in {views or cell.views}")
    return files


def _kit_thresholds(view):
    lib = kit().sc_lib_tt if view.section == "tt" else kit().sc_lib_ss
    with open(lib) as f:
        head = f.read(200000)
    return {k: float(re.search(rf"^\s*{k}\s*:\s*([-\d.]+)", head, re.M).group(1)) for k in KIT_THRESHOLDS}


def run(cell, views=None, pex=None, netlist=None):
    """(ok, rows) for every committed Liberty file of the cell (views: the
    folder holding them), simulating `netlist` (default: the cell's R+C
    netlist build/<cell>/pex/<cell>.pex.spice; `pex` is the older name)."""
    from alder.xcheck import arcs, bench, cons, leak, libview, pins, quoted, seqarcs, seqleak, seqpins, seqquoted
    pex = netlist or pex or os.path.join(cell.build, "pex", cell.name + ".pex.spice")
    if not os.path.isfile(pex):
        raise AlderError(f"xcheck: no netlist {pex}; run `make CELL={cell.name} pex` first")
    rows, plans = [], []
    for path in liberty_files(cell, views):
        v = libview.View(path)
        if v.cell != cell.name:
            raise AlderError(f"xcheck: {path} describes {v.cell}, not {cell.name}")
        conv = _kit_thresholds(v)
        for k, want in conv.items():
            if v.thresholds[k] != want:
                rows.append(Row(v.corner, "function", f"header {k}", want, v.thresholds[k], True,
                                "differs from the kit's convention"))
        ctx = bench.Ctx(cell.name, pex, v, os.path.join(cell.build, "xcheck", v.corner))
        plans.append(ctx)
    def mods(ctx):
        return (cons, seqarcs, seqpins, seqleak) if ctx.view.ff else (arcs, pins, leak)
    # asked first, started first: the leakage decks (a gate's: one long transient; a
    # flop's: one per state), then the constraints' brackets, then the rest
    waves = bench.run_stream(lambda w: [r for m in (seqleak, leak, cons, seqarcs, seqpins, arcs, pins)
                                        for ctx in plans if m in mods(ctx) for r in m.requests(ctx, w)])
    for ctx in plans:
        def row(kind, where, lib, sim, grid, note=None, scale=None, key=None, slack=0.0, group=None, runs=None,
                _c=ctx.view.corner):
            rows.append(Row(_c, kind, where, lib, sim, grid, note, scale, key, slack, group, runs))
        for m in mods(ctx):
            m.rows(ctx, waves, row)
    rows += quoted.rows(cell, views or cell.views, {c.view.section: c.view for c in plans if c.view.ff is None}, rows)
    rows += seqquoted.rows(cell, views or cell.views, {c.view.section: c.view for c in plans if c.view.ff}, rows)
    return all(r.ok for r in rows), rows


def worst(rows):
    """{(corner, kind): (worst |sim/lib - 1|, worst part of the tolerance used)}
    of the rows with a simulated value (a bracket has none: verdicts)."""
    out = {}
    for r in rows:
        if r.lib and r.sim is not None and r.kind != "function":
            k = (r.corner, r.kind if r.group is None else f"{r.kind} [{r.group}]")
            used = abs(r.sim - r.lib) / (r.tol * abs(r.lib) + r.slack)
            a, b = out.get(k, (0.0, 0.0))
            out[k] = (max(a, abs(r.ratio - 1)), max(b, used))
    return out


def verdicts(rows):
    """{(corner, kind): (brackets met, brackets)} of the bracketed rows."""
    out = {}
    for r in rows:
        if r.runs is not None:
            k = (r.corner, r.kind if r.group is None else f"{r.kind} [{r.group}]")
            a, b = out.get(k, (0, 0))
            out[k] = (a + bool(r.ok), b + 1)
    return out


def write_report(cell, rows):
    """build/<cell>/xcheck/report.txt: every row, then the worst ratio per
    type and the brackets met per type."""
    path = os.path.join(cell.build, "xcheck", "report.txt")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(r.text() for r in rows) + "\n\nworst |sim/lib - 1| per corner and entry type:\n")
        f.write("".join(f"  {c} {k}: {w:.3%} ({u:.0%} of the tolerance)\n"
                        for (c, k), (w, u) in sorted(worst(rows).items())))
        f.write("\nbrackets met (the figure within its tolerance of the runs' boundary) per corner and entry type:\n")
        f.write("".join(f"  {c} {k}: {a} of {b}\n" for (c, k), (a, b) in sorted(verdicts(rows).items())))
    return path
