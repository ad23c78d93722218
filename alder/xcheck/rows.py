"""The cross-check's verdicts: the tolerance per entry type (TOL,
tolerance()), a bracket's run (Run) and a checked figure (Row).  Below every
other module of alder.xcheck (they import these from here, the package
re-exports them), so the package and its modules import in one direction."""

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
