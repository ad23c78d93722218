"""Each constraint table of a flop's Liberty against the searches that found
its values: the figures' `searches` (alder.char.flop keeps every search's
own dict, its `kind` among them, with its value).  The table is matched to
searches by what its label says, read here from the Liberty alone (not by
the mapping alder.char.flop._checks or alder.char.race.checks makes, nor
the writer's), so a table written under another kind's label (recovery
values labelled removal, setup labelled hold, a non-seq setup labelled
hold, a rise table keyed fall) disagrees with its searches:

    timing_type (pin / related)          searches                 table
    setup_<E>, hold_<E> (data / clock)   setup, hold: e=1 / e=0   rise_constraint / fall_constraint
    recovery_<E>, removal_<E>            recovery, removal of     the pin's release edge (rise for
        (async pin / clock)              that pin                 an active-low pin)
    min_pulse_width (clock / clock)      pulse of the clock:      rise_constraint / fall_constraint
                                         level=1 / level=0        (high / low pulse)
    min_pulse_width (async / itself)     pulse of that pin        its active level (fall if active low)
    non_seq_setup_<R>, non_seq_hold_<R>  nonseq_setup, nonseq_hold  [i][j]
        (the race's loser / winner)      (pin=loser, related=winner)
    non_seq_setup_<R>, non_seq_hold_<R>  nonseq_hold, nonseq_setup  transposed: [i][j] is the
        (the winner / loser)             (the same boundary)         search at [j][i]

<E>: the flop's clock edge (rising / falling); <R>: the related pin's
release edge (rising for an active-low pin).  The winner and loser are
the model's (alder.char.states.race: which value holds while both are
active).  A table point is the worst (largest) of its searches' values
(several states: the race's clock/data states, a pulse's states) within
REL * |value| + FLOOR, the allowance of the fresh comparison
(alder.char.check.FRESH_REL, FRESH_FLOOR: a committed file may lie that far
from this run).  Every search must be some table's; a label naming no
search, a table with no searches, figures without search results (a run
from before they were kept) and a missing, unreadable or cut-short file
fail with their reason.

    check(cell, path, fig) -> reasons
"""
import os

from alder import AlderError
from alder.char import states
from alder.char.libparse import cut_short, read

REL = 0.01          # as alder.char.check.FRESH_REL (tests/test_holes_labels.py holds them equal)
FLOOR = 1e-9        # ns, as alder.char.check.FRESH_FLOOR
KEYS = ("rise_constraint", "fall_constraint")


def _edge(lvl):
    """The release edge of a pin active at level lvl."""
    return "rising" if lvl == 0 else "falling"


def expected(flop):
    """{(pin, related, timing_type, table key): (kind, {search field: value}, transposed)}
    for every constraint table the labels can name."""
    E = flop.edge
    key = lambda lvl: "rise_constraint" if lvl == 0 else "fall_constraint"
    out = {}
    for t in ("setup", "hold"):
        for k, e in zip(KEYS, (1, 0)):
            out[(flop.data, flop.clock, f"{t}_{E}", k)] = (t, dict(e=e), False)
    for k, level in zip(KEYS, (1, 0)):
        out[(flop.clock, flop.clock, "min_pulse_width", k)] = ("pulse", dict(pin=flop.clock, level=level), False)
    for p, lvl, _ in flop.asyncs:
        for t in ("recovery", "removal"):
            out[(p, flop.clock, f"{t}_{E}", key(lvl))] = (t, dict(pin=p), False)
        out[(p, p, "min_pulse_width", "fall_constraint" if lvl == 0 else "rise_constraint")] = \
            ("pulse", dict(pin=p), False)
    rc = states.race(flop)
    if rc:
        (wp, wl, _), (lp, ll, _) = rc
        sel = dict(pin=lp, related=wp)
        for t in ("setup", "hold"):
            other = "hold" if t == "setup" else "setup"
            out[(lp, wp, f"non_seq_{t}_{_edge(wl)}", key(ll))] = (f"nonseq_{t}", sel, False)
            out[(wp, lp, f"non_seq_{t}_{_edge(ll)}", key(wl))] = (f"nonseq_{other}", sel, True)
    return out


CONSTRAINT_TYPES = ("setup_", "hold_", "recovery_", "removal_", "non_seq_", "min_pulse_width")


def check(cell, path, fig):
    """Reasons why a constraint table of the Liberty file at path does not
    hold the values of the searches of the kind its label names."""
    name = os.path.basename(path)
    flop = cell.flop
    found = fig.get("searches")
    if not found:
        return [f"{name}: the figures hold no constraint search results to check the tables' labels against "
                f"(a characterisation from before they were kept?)"]
    try:
        with open(path) as f:
            short = cut_short(f.read())
        if short:
            return [f"{name}: {short}"]
        c = read(path).one("cell", cell.name)
    except (AlderError, OSError) as e:
        return [f"{name}: {e}"]
    want = expected(flop)
    used, seen, bad = set(), set(), []
    for pin in c.all("pin"):
        p = pin.args[0]
        for t in pin.all("timing"):
            ttype, rel = t.attrs.get("timing_type", ""), t.attrs.get("related_pin")
            if not ttype.startswith(CONSTRAINT_TYPES):
                continue
            for g in t.groups:
                where = f"{name}: pin {p} {ttype} related to {rel} {g.kind}"
                w = want.get((p, rel, ttype, g.kind))
                if w is None:
                    bad.append(f"{where}: its label names no constraint search of {cell.name}")
                    continue
                seen.add((p, rel, ttype, g.kind))
                bad += _table(where, g, w, found, used)
    for k in sorted(set(want) - seen):
        kind, sel, _ = want[k]
        if any(_match(s, kind, sel) for s in found):
            bad.append(f"{name}: pin {k[0]} has no {k[2]} {k[3]} related to {k[1]}: its {kind} searches "
                       f"({_sel(sel)}) are in no table")
    lost = [s for n, s in enumerate(found) if n not in used]
    kinds = sorted({(s.get("kind"), s.get("pin")) for s in lost}, key=str)
    if lost:
        bad.append(f"{name}: {len(lost)} search results are in no table: "
                   + ", ".join(f"{k} of {p}" if p else str(k) for k, p in kinds))
    return bad


def _match(s, kind, sel):
    return s.get("kind") == kind and all(s.get(k) == v for k, v in sel.items())


def _sel(sel):
    return " ".join(f"{k}={v}" for k, v in sel.items())


def _table(where, g, w, found, used):
    """One table against its searches: each point the worst of its states."""
    kind, sel, transposed = w
    pts = {}
    for n, s in enumerate(found):
        if _match(s, kind, sel):
            pts.setdefault((s["i"], s["j"]), []).append((n, s["value"]))
    if not pts:
        return [f"{where}: no {kind} search ({_sel(sel)}) found these values"]
    try:
        vals = g.nums("values")
    except (AlderError, ValueError, KeyError) as e:
        return [f"{where}: values unreadable: {e}"]
    if kind == "pulse":
        vals = [[x] for x in vals[0]]          # one row of pulse widths: point (i, 0)
    elif transposed:
        vals = [list(r) for r in zip(*vals)]
    out = []
    have = {(i, j) for i, r in enumerate(vals) for j in range(len(r))}
    if have != set(pts):
        return [f"{where}: {len(have)} points, the {kind} searches ({_sel(sel)}) found {len(pts)}"]
    for (i, j), got in sorted(pts.items()):
        used.update(n for n, _ in got)
        v = max(x for _, x in got)
        lib = vals[i][j]
        if abs(lib - v) > REL * abs(v) + FLOOR:
            at = f"[{j}][{i}]" if transposed else (f"[{i}]" if kind == "pulse" else f"[{i}][{j}]")
            out.append(f"{where}{at} is {lib:.6g} ns; its label's searches ({kind} {_sel(sel)}) found "
                       f"{v:.6g} ns (limit {REL:.0%}): a table of another kind under this label?")
    return out
