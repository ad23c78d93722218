"""The non-sequential constraints of a flop with both a clear and a preset
(alder.seq.Flop.both): which control's release wins when the two are
released close together.  While both are active the state holds the
winner's value (al_dfbbp2h_1, as the kit's dfbbp_1: set wins, IQ = 1);
released one after the other, the state ends at the value of the one
released last.  One physical boundary, searched by bisection inside the
deck as the other constraints (alder.char.constraint), in the loser's frame
(the kit's RESET_B tables): related pin the winner (SET_B), constrained pin
the loser (RESET_B), both on their release edges, from both active, in
every state of the clock and data pins (each level held throughout), the
table's value the worst state's:

    nonseq_setup   the loser released first: the state keeps the winner's
                   value, the IQ output never leaving it by 10% of VDD after
                   the winner's release (the removal criterion);
                   value = t(winner 50%) - t(loser 50%)
    nonseq_hold    the loser released last: the state goes to the loser's
                   value: after the winner's release IQ comes within 10% of
                   VDD of it and never leaves it again (no glitch back when
                   the loser lets go); value = t(loser 50%) - t(winner 50%)

Both criteria are on the final state and on a 10%-of-VDD band, not on the
10% push-out of a delay: in al_dfbbp2h_1 the winner's release -> output
delay is one gate (23 ps at tt and 0.01 ns slews on the schematic, below
zero at 1.5 ns slews, where the output gate switches before its input's
50% point), so a 10% push-out of it is a few picoseconds or less, near the
timestep's noise, or undefined.

The glitch-free band is the convention, settled on the kit's own flop
(issue 15).  A final-state criterion (the output at the winner's value at
the end, a glitch allowed) gives the same non_seq_hold (the loser's value
is reached once and kept either way) but a smaller non_seq_setup wherever
the output moves during the race.  On the kit's dfbbp_1 it does not: its Q
is two inverters behind the storage node, and on its extracted layout at tt
the two criteria give setup values within 10 ps of each other (worst of the
four CLK/D states), ours within 0.039 ns of the kit's non_seq_setup and
0.046 ns of its non_seq_hold at every point (views/calibration/
kit_calibration.md, `make calibrate`).
On al_dfbbp2h_1 SET_B drives the output NAND itself (Q = NAND2(sn,
SET_B)): released slowly while RESET_B's release has not yet turned sn
low, it pulls Q down long before its own 50% point, and Q glitches though
the state ends set.  There the criteria part by up to 0.83 ns at tt
(RESET_B non_seq_setup [2][0], SET_B slew 1.5 ns: 0.780 ns here, -0.046 ns
on the final state; [2][2] 0.177 against -0.024 ns); the Liberty keeps the
larger value, so that STA never passes a release order that puts a glitch
on Q (removal's criterion, the same band).

Between the two (-setup < t(loser) - t(winner) < hold) the outcome is
neither clean.  The winner's tables are the same boundary seen from the
other pin, measured once: its non_seq_setup (related: the loser) is the
loser's non_seq_hold transposed (rows: the related pin's slews), its
non_seq_hold the loser's non_seq_setup transposed, as in the kit.

    searches(flop, grid) -> [search]        none without both controls
    plan(cell, flop, s, ...) -> (waves, measure)
    checks(flop, pin, table) -> the pin's non-seq timing checks (Liberty)
    expected(flop) -> [(pin, related, setup type, hold type, table key)]
"""
from alder import AlderError
from alder.char import probe, states

KINDS = ("nonseq_setup", "nonseq_hold")
# What the non-seq tables follow, as the Liberty (a comment in each non_seq
# timing group, alder.char.seqwriter) and the datasheet (alder.datasheet_flop) say it
CRITERION = ("non-seq tables follow the band criterion of alder.char.race, not the 10% push-out of "
             "violation_delay_degrade_pct: setup, the output never leaves the value the winner forces by 10% of VDD; "
             "hold, it comes within 10% of VDD of the loser's value and never leaves it again")


def searches(flop, grid):
    rc = states.race(flop)
    if rc is None:
        return []
    rel, con = grid["related"], grid["constrained"]
    if len(rel) != len(con) or any(abs(a - b) > 1e-9 for a, b in zip(rel, con)):
        raise AlderError("the kit twin's constraint grid is not square in one set of slews: the clear/preset "
                         "race tables cannot be written from both pins (not supported)")
    (wp, _, _), (lp, _, _) = rc
    a = states.active_clock(flop)
    return [dict(kind=k, pin=lp, related=wp, phase=c, data=d, i=i, j=j, slews=(si, sj))
            for i, si in enumerate(rel) for j, sj in enumerate(con) for k in KINDS
            for c in (a, 1 - a) for d in (1, 0)]


def plan(cell, flop, s, q_out, tr1, tr2):
    """Waves with edges A (the winner's release, ramp tr1) and B (the
    loser's, tr2) and the measure of one search."""
    (wp, wl, wf), (lp, ll, lf) = states.race(flop)
    start = {p: 1 - lvl for p, lvl, _ in flop.asyncs}
    start.update({wp: wl, lp: ll, flop.clock: s["phase"], flop.data: s["data"]})
    w = states.Waves(flop, cell.inputs, start)
    w.to(wp, probe.A, 1 - wl, tr1)
    w.to(lp, probe.B, 1 - ll, tr2)
    meas = probe.stays(q_out, wf) if s["kind"] == "nonseq_setup" else probe.settles(q_out, lf)
    return w, meas


def _release(lvl):
    return "rising" if lvl == 0 else "falling"


def checks(flop, pin, table):
    """The non-seq checks on `pin` ([] unless it is the clear or the preset
    of a flop with both): [{type, related_pin, rise/fall_constraint}];
    table(kind) gives a search kind's table in the loser's frame."""
    rc = states.race(flop)
    if rc is None or pin not in (rc[0][0], rc[1][0]):
        return []
    (wp, wl, _), (lp, ll, _) = rc
    su, ho = table("nonseq_setup"), table("nonseq_hold")
    if pin == wp:
        su, ho = _t(ho), _t(su)
    other, olvl, lvl = (wp, wl, ll) if pin == lp else (lp, ll, wl)
    key = "rise_constraint" if lvl == 0 else "fall_constraint"
    return [{"type": f"non_seq_setup_{_release(olvl)}", "related_pin": other, key: su},
            {"type": f"non_seq_hold_{_release(olvl)}", "related_pin": other, key: ho}]


def expected(flop):
    """[(pin, related pin, setup type, hold type, table key)] the Liberty of
    a flop with both controls must hold (the loser's first)."""
    rc = states.race(flop)
    if rc is None:
        return []
    (wp, wl, _), (lp, ll, _) = rc
    key = lambda lvl: "rise_constraint" if lvl == 0 else "fall_constraint"
    return [(lp, wp, f"non_seq_setup_{_release(wl)}", f"non_seq_hold_{_release(wl)}", key(ll)),
            (wp, lp, f"non_seq_setup_{_release(ll)}", f"non_seq_hold_{_release(ll)}", key(wl))]


def _t(rows):
    return None if rows is None else [list(r) for r in zip(*rows)]
