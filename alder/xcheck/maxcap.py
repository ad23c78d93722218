"""max_capacitance bracketed on the load, for a gate (alder.xcheck.arcs)
and a flop's outputs (alder.xcheck.seqarcs): the figure holds when the
load at which the worst transition reaches max_transition lies within its
tolerance r (TOL, 2%) of it: at load x (1 - r) the transition of every
arc, state and checked slew is within max_transition, at x (1 + r) one is
past it.  A figure at the largest table load (the limit not reached
within the tables) has one run there, within max_transition everywhere.

    slews(table, arcs, load) -> the slews checked
    sides(load, top) -> [(side, load, must)]
    judge(row, out, load, limit, slews, sides, got)   records the row
"""


def slews(t0, arcs, load):
    """The table t0's smallest and largest slew, and the one whose transition
    interpolated at `load` is the worst of the arcs' (the characteriser's
    worst slew, if the tables are right)."""
    claimed = max(t0.slews, key=lambda x: max(a["tables"][n].interp(x, load) for a in arcs
                                              for n in ("rise_transition", "fall_transition") if n in a["tables"]))
    return sorted({t0.slews[0], t0.slews[-1], claimed})


def sides(load, top):
    from alder.xcheck.rows import TOL
    if load >= top * (1 - 1e-9):
        return [("at the largest table load", load, "pass")]
    r = TOL["max_capacitance"][0]
    return [("safe side", load * (1 - r), "pass"), ("other side", load * (1 + r), "fail")]


def judge(row, out, load, limit, slews, sides_, got):
    """got: per side, [(state label, [transitions (s)] or the text why none)]."""
    from alder.xcheck.rows import Run
    runs = []
    for (side, x, must), items in zip(sides_, got):
        outs, worst = {}, None
        for st, trs in items or [("", "no trial")]:
            if isinstance(trs, str) or not trs:
                outs[st] = trs or "no transition measured"
                continue
            worst = max(worst or 0.0, *trs)
            outs[st] = max(trs) <= limit
        runs.append(Run(side, x, must, outs, "" if worst is None else f"worst transition {worst * 1e9:.4g} ns"))
    where = (f"{out} max_capacitance {load * 1e12:.5g} pF: the transition of every arc and state at slews "
             f"{', '.join(f'{x * 1e9:.4g}' for x in slews)} ns against max_transition {limit * 1e9:.4g} ns")
    row("max_capacitance", where, load, None, True, key=(out, None), runs=runs)
