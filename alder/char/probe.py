"""The two edges of a constraint search and its pass criteria, shared by
alder.char.constraint (setup, hold, recovery, removal, pulse widths) and
alder.char.race (clear/preset release race):

    A, B          the reference edge and the moving one: t(B 50%) - t(A 50%)
                  = sign * mv at each step of the search
    each measure: its lines, `ok` (the step passes), `ref` (its limit comes
                  from the reference run: a delay's) and `g`, lines that
                  set its margin gk, which guides the search (alder.char.search):
                  <= 0 exactly when the step passes, +-1e99 where it says
                  nothing (the output never arrived; no push-out yet).  A
                  delay's margin is 1/(limit - ref) - 1/(delay - ref): the
                  push-out delay - ref grows as c/(t - t_cliff) near the
                  boundary, so this margin is nearly straight in t there
    delay(...)    the output reaches its new value no more than 10% later
                  than the reference run, and is still there at the end
    stays(...)    the output never leaves the value it holds by 10% of VDD
    settles(...)  the output comes within 10% of VDD of a new value and
                  never leaves it again (no glitch back)

The measure lines are text with {names} filled in by the deck
(alder.char.constraint._control, alder.char.search): {half}, {hi90}, {lo10} and the nodes.
"""


class Edge:
    """One of the two edges of a search: A (the reference) or B (moving):
    t(B 50%) - t(A 50%) = sign * mv.  Each step starts the earlier one's
    ramp so that its 50% point is at E ns; the transient ends SETTLE after
    the later one."""

    def __init__(self, name):
        self.name = name


A, B = Edge("A"), Edge("B")


def delay(trig_pin, trig_to, out, out_to):
    """Delay from trig_pin's edge towards trig_to (the first after the
    trigger edge starts) to out reaching out_to; pass: crossing, within the
    limit, and still there at the end."""
    ed = lambda v: "rise" if v else "fall"
    return dict(lines=["let dq = 1e99",
                       f"meas tran dq trig v({{{trig_pin}}}) val={{half}} {ed(trig_to)}=1 td=$&tdq "
                       f"targ v({{{out}}}) val={{half}} {ed(out_to)}=1 td=$&tdq",
                       f"meas tran qe find v({{{out}}}) at=$&tqe"],
                ok=f"(dq le lim) and (qe {'gt' if out_to else 'lt'} {{{'hi90' if out_to else 'lo10'}}})",
                g=[f"let qok = qe {'gt' if out_to else 'lt'} {{{'hi90' if out_to else 'lo10'}}}",
                   "let gk = 1e99", "if qok", "  let gk = -1e99", "  if dq gt ref * 1.000001",
                   "    let gk = 1 / (lim - ref) - 1 / (dq - ref)", "  end", "end"], ref=True)


def stays(out, f):
    """The output stays within 10% of VDD of the value f (from the trigger
    edge to the end)."""
    m = "max" if f == 0 else "min"
    return dict(lines=["let dq = 0", f"meas tran qx {m} v({{{out}}}) from=$&tdq to=$&tqe"],
                ok=f"qx {'lt' if f == 0 else 'gt'} {{{'lo10' if f == 0 else 'hi90'}}}", g=NO_MARGIN, ref=False)


def settles(out, to):
    """The output comes within 10% of VDD of the value `to` after the
    trigger edge and stays there to the end (measured from 1 ps after it
    enters the band, where it is strictly inside); never coming there
    fails (the window is then the whole one from the trigger)."""
    band = "lo10" if to == 0 else "hi90"
    return dict(lines=["let dq = 0", "let tin = tdq", f"let qx = {'1e99' if to == 0 else '-1e99'}",
                       f"meas tran tin when v({{{out}}})={{{band}}} {'fall' if to == 0 else 'rise'}=1 td=$&tdq",
                       "let tin = tin + 1e-12",
                       f"meas tran qx {'max' if to == 0 else 'min'} v({{{out}}}) from=$&tin to=$&tqe"],
                ok=f"qx {'lt' if to == 0 else 'gt'} {{{band}}}", g=NO_MARGIN, ref=False)


# A glitch criterion's margin: none.  Its excursion stays near the rail until
# the output flips, so it says nothing of the distance to the boundary
# (measured: secant steps on it crept one grid point at a time); the search bisects.
NO_MARGIN = ["let gk = 1e99", "if ok", "  let gk = -1e99", "end"]
