"""The freshness gate's bracket: each committed constraint of a flop checked
by two probes around it, not by searching again.

    core.characterise_many(cell, corners, netlist=None, committed=None) -> {corner: figures}

committed: {corner: that corner's committed Liberty path} (a file of several
cells, as the kit's, is read for cell.name).  For those corners every deck
but the constraint searches runs as in a characterisation; the searches are
replaced by probe decks built from the committed constraint tables.  `cell`:
any alder.cell.Cell-like object (alder.calib.KitCell too); a combinational
cell has no constraints and is characterised in full.  The figures hold the
committed values in every constraint table, each table point's verdict in
fig["bracket"] (entries), and no `searches`: the label check
(alder.char.seqlabels) needs a search's own values and stays in `make
views`; here a table under another kind's label is probed at that kind's
values and misses.  check.check_fresh reports every entry not good.

A committed f with tolerance t = max(1% of |f|, 0.5 ps) holds when the true
pass/fail boundary lies in [f - t, f + t].  The criterion is monotone (a
larger constraint is safer), so two probes decide it: at f + t it passes in
every state feeding the point (a race's CLK/D states, a pulse's captured
values or phases: the point is their worst, the largest, alder.char.flop.
checks), at f - t it fails in at least one.  A probe is a step of the search
(search.place) at that placement, with its plan (constraint._plan),
criterion and, for a delay criterion, its reference run at the bracket's
passing end (the 10% push-out limit); a glitch criterion (removal, non-seq)
has no reference delay and runs none.  A pulse is never narrower than its
full-swing ramp (its floor, constraint.result): a point on its floor holds
when the floor probe passes in every state; above it, f - t is probed only
where it lies above the floor (the boundary never lies under it); f + t
under the floor misses.

    entry: dict(pin, related, type, key, i, j, f, t, floor, states [search
           dicts], ok, why, probes [dict(search, tag hi / lo / floor, x ns,
           ok True / False / None (not run or not measured: why), ref (the
           reference delay, ns), dq, why)])
"""
import os
import tempfile
import re

from alder import AlderError
from alder.char import constraint, deck, flop as flopmod, search
from alder.char.libparse import read

TOL_REL = 0.01          # the specification's freshness gate: 1% ...
TOL_ABS = 0.0005        # ... or 0.5 ps (ns), whichever is larger
KEYS = ("rise_constraint", "fall_constraint")
FLOOR_EQ = 1e-8         # ns: a committed pulse width this close to its floor is on it


def tolerance(f):
    """t of a committed constraint f (ns)."""
    return max(TOL_REL * abs(f), TOL_ABS)


def _state(s):
    return " ".join(f"{k}={v}" for k, v in s.items() if k not in ("kind", "i", "j", "slews", "pin", "related"))


def _key(s):
    return tuple(sorted((k, v) for k, v in s.items() if k != "slews"))


def tables(cell, path):
    """{(pin, related, timing type, key): values rows} of the committed
    file's constraint tables (a pulse table: one row)."""
    cg = read(path).one("cell", cell.name)
    return {(pin.args[0], t.attrs.get("related_pin"), t.attrs.get("timing_type"), g.kind): g.nums("values")
            for pin in cg.all("pin") for t in pin.all("timing") for g in t.groups if g.kind in KEYS}


def entries(cell, grid, path, only=None):
    """Every constraint table point of the committed file at path that the
    flop's searches feed (alder.char.flop.checks maps them), with its
    committed value f; `only`: {(pin, related, type, key, i, j): f} to take
    those points alone, at those values.  AlderError when a table the
    searches feed is missing or of another shape."""
    members = _members(cell, grid)
    have = tables(cell, path) if only is None else {}
    out = []
    for p in cell.inputs:
        for ch in flopmod.checks(cell.flop, p, members):
            for key in KEYS:
                m = ch.get(key)
                if m is None:
                    continue
                label = (p, ch["related_pin"], ch["type"], key)
                pulse = ch["type"] == "min_pulse_width"
                pts = [(0, i, x) for i, x in enumerate(m)] if pulse else \
                    [(i, j, x) for i, r in enumerate(m) for j, x in enumerate(r)]
                for i, j, states in pts:
                    if only is not None:
                        if label + (i, j) not in only:
                            continue
                        f = only[label + (i, j)]
                    else:
                        vals = have.get(label)
                        if vals is None:
                            raise AlderError(f"{path}: no {ch['type']} {key} on pin {p} related to "
                                             f"{ch['related_pin']}: the bracket has no value to probe")
                        try:
                            f = vals[i][j]
                        except IndexError:
                            raise AlderError(f"{path}: pin {p} {ch['type']} {key} has no point [{i}][{j}]")
                    fl = states[0]["slews"][0] / deck.SLEW_FRAC if pulse else None
                    out.append(dict(pin=p, related=ch["related_pin"], type=ch["type"], key=key, i=i, j=j, f=f,
                                    t=tolerance(f), floor=fl, states=states, ok=None, why="not judged", probes=[]))
    return out


def _wanted(e):
    """[(search, tag, x)] the entry needs."""
    f, t, fl = e["f"], e["t"], e["floor"]
    out = []
    for s in e["states"]:
        if fl is not None and abs(f - fl) <= FLOOR_EQ:
            out.append((s, "floor", constraint.bracket("pulse", s["slews"])[0]))
            continue
        if fl is not None and f + t < fl:
            continue                                   # judged without a run: below the floor
        out.append((s, "hi", f + t))
        if fl is None or f - t > fl:
            out.append((s, "lo", f - t))
    return out


def jobs(cell, corner, net, grid, ents, prefix="probe"):
    """The probe decks of the entries: one per table of searches (as the
    search's decks), each state's probes one segment (each x once)."""
    segs = {}
    for e in ents:
        for s, _, x in _wanted(e):
            xs = segs.setdefault(_key(s), (s, []))[1]
            if not any(abs(x - y) < 1e-12 for y in xs):
                xs.append(x)
    fams = {}
    for s, xs in segs.values():
        fams.setdefault(search.family(s), []).append((s, xs))
    out = []
    for n, fam in enumerate(fams.values()):
        fam.sort(key=lambda sx: (sx[0]["i"], sx[0]["j"]))
        group = [s for s, _ in fam]
        probes = [[(f"x{m}", x) for m, x in enumerate(xs)] for _, xs in fam]
        refs = [constraint._plan(cell, cell.flop, s)["meas"]["ref"] for s in group]
        text = constraint.deck(cell, cell.flop, corner, net, grid, group, probes)
        nt = sum(len(xs) + r for (_, xs), r in zip(fam, refs))
        out.append((f"{corner}_{prefix}{n}", text, len(group), "probe", (group, probes, refs), flopmod.LOAD_S + flopmod.UNIT_S * nt))
    return out


_PROBE = re.compile(r"^PROBE (\d+) (\S+) (.*)$", re.M)


def _line(got, nab, name):
    """dict(ok, dq, why) of one probe's PROBE lines (one expected) after
    `nab` early-stopped transients; and the count after it."""
    r = dict(ok=None, dq=None, ref=None, why=None)
    if len(got) != 1:
        r["why"] = f"its PROBE line is {'missing' if not got else 'there %d times' % len(got)} in {name}.log"
        return r, nab
    try:
        ok, dq, nb = (float(v) for v in got[0].split())
    except ValueError:
        r["why"] = f"unreadable PROBE line {got[0]!r} in {name}.log"
        return r, nab
    if ok not in (0.0, 1.0):
        r["why"] = f"unreadable verdict {got[0]!r} in {name}.log"
    elif nb > nab:
        r["why"] = f"its transient stopped early ({name}.log)"
    else:
        r.update(ok=bool(ok), dq=dq * 1e9 if abs(dq) < 1e98 else None)
    return r, max(nab, nb)


def runs(job, log):
    """{(search key, x): dict(ok, dq, ref, why)} of one probe deck's log:
    ok True / False, or None with why (a line missing or unreadable, a
    transient stopped early, its reference run failed or not measured)."""
    group, probes, refs = job[4]
    lines = {}
    for n, tag, rest in _PROBE.findall(log):
        lines.setdefault((int(n), tag), []).append(rest)
    out = {}
    for n, (s, ps) in enumerate(zip(group, probes)):
        nab, refv = 0, None
        for tag, x in ([("ref", None)] if refs[n] else []) + list(ps):
            r, nab = _line(lines.get((n, tag), []), nab, job[0])
            if tag == "ref":
                refv = r["dq"] if r["ok"] and r["dq"] is not None else \
                    "reference run at the bracket's passing end: " + (r["why"] or (
                        "the reference run failed" if r["ok"] is False else "the reference delay was not measured"))
                continue
            if isinstance(refv, str) and r["ok"] is not None:
                r.update(ok=None, why=refv)
            r["ref"] = refv if isinstance(refv, float) else None
            out[(_key(s), x)] = r
    return out


def judge(ents, results, wd):
    """Each entry's verdict from the probe decks' results [(corner, job,
    rows)] (their logs in wd): ok, why, probes."""
    got = {}
    for _, job, _ in results:
        if job[3] == "probe":
            path = os.path.join(wd, job[0] + ".log")
            got.update(runs(job, open(path).read() if os.path.isfile(path) else ""))
    for e in ents:
        e["probes"], bad = [], []
        for s, tag, x in _wanted(e):
            r = next((v for (k, y), v in got.items() if k == _key(s) and abs(x - y) < 1e-12),
                     dict(ok=None, dq=None, ref=None, why="no probe deck ran it"))
            e["probes"].append(dict(search={k: v for k, v in s.items() if k != "slews"}, tag=tag, x=x, **r))
        e["ok"], e["why"] = _verdict(e)


def _ran(p):
    what = f"{p['tag']} probe at {p['x']:.6g} ns, state {_state(p['search']) or '-'}"
    if p["ok"] is None:
        return f"{what}: not judged ({p['why']})"
    ref = f", reference delay {p['ref']:.6g} ns" if p.get("ref") is not None else ""
    return f"{what}: {'passes' if p['ok'] else 'fails'}{ref}"


def _verdict(e):
    """(ok, why) of one entry from its probes."""
    f, t, fl = e["f"], e["t"], e["floor"]
    head = f"f {f:.6g} ns, t {t:.3g} ns"
    lost = [p for p in e["probes"] if p["ok"] is None]
    if lost:
        return False, f"{head}: a probe did not run or could not be measured: " + "; ".join(_ran(p) for p in lost)
    if fl is not None and abs(f - fl) <= FLOOR_EQ:
        bad = [p for p in (p for p in e["probes"] if p["tag"] == "floor") if not p["ok"]]
        if bad:
            return False, (f"{head}, on its floor (full-swing ramp {fl:.6g} ns): the floor probe fails "
                           f"(optimistic): " + "; ".join(_ran(p) for p in bad))
        return True, f"{head}: on its floor, the floor probe passes in every state"
    if fl is not None and f + t < fl:
        return False, f"{head}: f + t lies below the pulse's floor (full-swing ramp {fl:.6g} ns)"
    hi, lo = ([p for p in e["probes"] if p["tag"] == tag] for tag in ("hi", "lo"))
    hfail = [p for p in hi if not p["ok"]]
    if hfail:
        both = hfail + [p for p in lo if p["search"] == hfail[0]["search"]]
        return False, f"{head}: both fail (optimistic by more than t): " + "; ".join(map(_ran, both))
    if lo and all(p["ok"] for p in lo):
        return False, f"{head}: both pass (pessimistic by more than t): " + "; ".join(map(_ran, lo + hi[:1]))
    fails = ", ".join(_state(p["search"]) or "its state" for p in lo if not p["ok"])
    return True, f"{head}: f + t passes in every state, " + (f"f - t fails in {fails}" if lo else "f - t under the floor")


def where(e):
    """The entry's place in the Liberty, as check.compare names a table."""
    at = f"[{e['j']}]" if e["type"] == "min_pulse_width" else f"[{e['i']}][{e['j']}]"
    return f"pin({e['pin']}) {e['type']} related to {e['related']} {e['key']}{at}"


def misses(ents):
    """A reason per entry whose verdict is not good."""
    return [f"{where(e)}: {e['why']}" for e in ents if not e["ok"]]


def _members(cell, grid):
    """table(kind, **fields) -> each point's searches (its states)."""
    cons = [(s, s) for s in constraint.searches(cell, cell.flop, grid)]
    return flopmod.table_of(cons, grid, lambda pts: [s for s, _ in pts])


def apply(fig, cell, grid, ents):
    """The figures' constraint tables hold the entries' committed values;
    fig["bracket"] the entries (their verdicts)."""
    vals = {(e["pin"], e["related"], e["type"], e["key"], e["i"], e["j"]): e["f"] for e in ents}
    members = _members(cell, grid)
    for p, d in fig["pins"].items():
        d["checks"] = flopmod.checks(cell.flop, p, members)
        for ch in d["checks"]:
            for key in KEYS:
                m = ch.get(key)
                if m is None:
                    continue
                label = (p, ch["related_pin"], ch["type"], key)
                if ch["type"] == "min_pulse_width":
                    ch[key] = [vals[label + (0, j)] for j in range(len(m))]
                else:
                    ch[key] = [[vals[label + (i, j)] for j in range(len(r))] for i, r in enumerate(m)]
    fig.pop("searches", None)
    fig["bracket"] = ents


def recheck(cell, corner, grid, only, net=None):
    """The entries `only` {(pin, related, type, key, i, j): f} bracketed now
    (a few small decks in a folder of this call's own under
    build/<cell>/lib/bracket/recheck: several may run at once): judged entries."""
    net = net or deck.netlist(cell)
    ents = entries(cell, grid, None, only)
    wd = tempfile.mkdtemp(prefix=f"{corner}-", dir=cell.sub("lib", "bracket", "recheck"))
    results, _ = deck.run_all({corner: dict(jobs=jobs(cell, corner, net, grid, ents, "recheck"))}, wd)
    judge(ents, results, wd)
    return ents
