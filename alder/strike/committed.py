"""A committed strike report checked by strikes at its own figures, never by
searching for them again (CI: tests/test_strike.py; the search itself, the
grid scan and the bisection, is `make CELL=<flop> views`):

    entries([Committed], labels) -> [Entry]   the committed figures of those netlists
    verify(entries, srcs, wd, charge) -> [miss]   srcs {label: Source}, charge in C
    faults(rep) -> [fault]                  the report against itself (no strike)
    charge_faults(rep, charge) -> [fault]   the test charge file against the report

  - a Qcrit q (a table's entry, or the pulse-shape section's at another pulse):
    struck at (1 - BRACKET) q, which must hold in every polarity the deck
    strikes, and at (1 + BRACKET) q, which must flip (in the polarity the
    report names, where it names one: the worst nets and the pulse shapes;
    elsewhere in one at least: a net struck both ways shows its lower Qcrit);
  - a `-` (no flip up to QMAX): struck at each charge of the scan grid from the
    test charge to QMAX, each must hold (suite.hold_scan);
  - a `*` (non-monotonic): its bracket, and each charge of the grid besides:
    below q each holds, above it each flips but the ones the report lists,
    which hold (in one polarity at least).
The same decks, polarities and read-outs as the suite's (deck.Session in scan
mode, every probe checked by run.check)."""
import os
from dataclasses import dataclass, field

from alder import AlderError
from alder.strike import deck as dk
from alder.strike import report, run, suite

BRACKET = 0.01          # a committed Qcrit q: (1 - BRACKET) q holds, (1 + BRACKET) q flips
_AT = 1e-4              # charges this close (relative) are one (the deck echoes 7 digits)
_FC = 0.005             # fC: a committed figure is written to 2 decimals


@dataclass
class Entry:
    label: str           # the netlist (the report's table heading)
    net: str
    phase: str
    value: int
    fc: float            # committed Qcrit in fC; None: `-`
    taus: tuple = dk.TAUS
    pol: int = None      # +1 current out, -1 in: where the report names it
    star: bool = False
    above: tuple = ()    # fC: where a `*` entry holds again
    reports: set = field(default_factory=set)

    def __str__(self):
        t = "" if self.taus == dk.TAUS else f", tau {self.taus[0] * 1e12:g}/{self.taus[1] * 1e12:g} ps"
        return f"{self.label}: net {self.net} ({self.phase}, stores {self.value}{t})"


def entries(reps, labels):
    """Each committed figure of the netlists labels in the reports reps (one
    Entry for a figure several reports, or a table and a worst-nets row, give
    alike; the worst nets' and pulse shapes' polarity on it)."""
    out = {}

    def add(rep, label, net, ph, v, fc, taus=dk.TAUS, pol=None, star=False, above=()):
        e = out.setdefault((label, taus, net, ph, v, fc, star, above), Entry(label, net, ph, v, fc, taus, None, star, above))
        e.pol = pol or e.pol
        e.reports.add(rep.path)
    for rep in reps:
        for label in labels:
            if label not in rep.tables:
                raise AlderError(f"{rep.path}: no table '## {label}'")
            for net, (_, cells) in rep.tables[label].items():
                for (ph, v), (fc, star) in cells.items():
                    add(rep, label, net, ph, v, fc, star=star, above=rep.above[label].get((net, ph, v), ()))
            for w in rep.worst.get(label, {}).values():
                if w:
                    cell = rep.tables[label].get(w[0], (None, {}))[1].get((w[1], w[2]), (None, False))
                    add(rep, label, w[0], w[1], w[2], w[4], pol=POL[w[3]], star=cell[1],
                        above=rep.above[label].get(w[:3], ()))
            for lb, net, _, ph, v, cur, qs in rep.pulse:
                cell = rep.tables[label].get(net, (None, {}))[1].get((ph, v), (None, False))
                for taus, fc in qs.items():
                    if lb == label:       # at TAUS: the table's entry, if the two agree
                        star = cell[1] and taus == dk.TAUS
                        add(rep, label, net, ph, v, fc, taus, POL[cur], star, rep.above[label].get((net, ph, v), ()) if star else ())
    return list(out.values())


POL = {v: k for k, v in report.POL.items()}


def _at(pr, q):
    """{pol: flipped} of the probes pr [(q, flip, pol)] at charge q."""
    return {p: f for x, f, p in pr if abs(x / q - 1) < _AT}


def _said(d):
    return ", ".join(f"{report.POL[p]} {'flips' if f else 'holds'}" for p, f in sorted(d.items(), reverse=True))


def _flips(e, d):
    return d.get(e.pol, False) if e.pol else any(d.values())


def judge(e, pr):
    """Misses of a committed Qcrit e against its probes pr [(q, flip, pol)]."""
    q = e.fc * 1e-15
    lo, hi = _at(pr, q * (1 - BRACKET)), _at(pr, q * (1 + BRACKET))
    pols = "/".join(report.POL[p] for p in sorted({p for _, _, p in pr}, reverse=True))
    out = []
    if any(lo.values()) or not _flips(e, hi):
        out.append(f"{e}, current {pols}{'' if not e.pol else ' (the report: ' + report.POL[e.pol] + ')'}: "
                   f"committed Qcrit {e.fc:.2f} fC, but at {q * (1 - BRACKET) * 1e15:.4g} fC {_said(lo)} and at "
                   f"{q * (1 + BRACKET) * 1e15:.4g} fC {_said(hi)} (must hold, then flip)")
    if e.star:
        g = dk.grid()
        for x in e.above:
            if not any(abs(x * 1e-15 / y - 1) < 5e-4 for y in g):
                out.append(f"{e}: holds again at {x:g} fC, the report says, which is no charge of the scan grid")
        for y in g:
            d, listed = _at(pr, y), any(abs(x * 1e-15 / y - 1) < 5e-4 for x in e.above)
            bad = ((y < q * (1 - BRACKET) and any(d.values())) or (y > q * (1 + BRACKET) and listed and all(d.values()))
                   or (y > q * (1 + BRACKET) and not listed and not _flips(e, d)))
            if bad:
                out.append(f"{e}: non-monotonic, committed Qcrit {e.fc:.2f} fC, holds again at "
                           f"{', '.join(f'{x:g}' for x in e.above)} fC, but at {y * 1e15:.4g} fC {_said(d)}")
    return out


def verify(es, srcs, wd, charge):
    """Misses (text) of the entries es on the sources srcs {label: Source};
    charge: the test charge in C, where the `-` entries' scans start.
    AlderError if a strike cannot run or a result is missing."""
    want = {}
    for e in es:
        if e.fc is not None:
            q = e.fc * 1e-15
            qs = {q * (1 - BRACKET), q * (1 + BRACKET)} | (set(dk.grid()) if e.star else set())
            want.setdefault((e.label, e.taus, e.phase, e.value), {}).setdefault(e.net, set()).update(qs)
    jobs = []       # each deck as the suite's: a table's with every net (all struck or not), a pulse shape's with its own
    for (label, taus, ph, v), d in sorted(want.items()):
        for nets in ([None] if taus == dk.TAUS else [[n] for n in sorted(d)]):
            jobs += [(srcs[label], x) for x in run.sessions(srcs[label], nets, taus=taus, mode="scan", phases=(ph,),
                                                            values=(v,), charges={n: sorted(d[n]) for n in d})]
    res = suite.covered(jobs, run.run(jobs, os.path.join(wd, "brackets"))[0] if jobs else [])
    pr = {(r.label, r.session.taus, r.session.phase, r.session.value, n): p for r in res for n, p in r.probes.items() if p}
    misses = [m for e in es if e.fc is not None for m in judge(e, pr[(e.label, e.taus, e.phase, e.value, e.net)])]
    for taus in sorted({e.taus for e in es if e.fc is None}):
        only = {}
        for e in es:
            if e.fc is None and e.taus == taus:
                only.setdefault(e.label, {}).setdefault((e.phase, e.value), []).append(e.net)
        qs = [q for q in dk.grid() if q >= charge * (1 - _AT)]
        flips = suite.hold_scan([srcs[label] for label in only], os.path.join(wd, f"holds_{taus[0]:g}"),
                                charges=qs, only=only, taus=taus)
        misses += [f"{suite.flip_text(f)}: committed `-` (no flip up to {dk.QMAX * 1e15:g} fC)" for f in flips]
    return misses


def faults(rep):
    """The report against itself: each worst-nets row names a committed entry
    of its table with its figure, and no entry of that class is lower; each
    `*` has its list and each list its `*`; our two extractions' comparison is
    what their tables give."""
    out = []
    if set(rep.worst) != set(rep.tables):
        out.append(f"{rep.path}: worst-nets rows {sorted(rep.worst)}, tables {sorted(rep.tables)}")
    for label, t in rep.tables.items():
        for kind in ("storage", "clock"):
            figs = [(fc, net, ph, v) for net, (k, cells) in t.items() if k == kind
                    for (ph, v), (fc, _) in cells.items() if fc is not None]
            w = rep.worst.get(label, {}).get(kind)
            least = min(figs) if figs else None
            named = w and t.get(w[0], (None, {}))[1].get((w[1], w[2]), (None,))[0]
            if (w is None) != (least is None) or (w and (named is None or abs(named - w[4]) > 1e-9
                                                         or w[4] > least[0] + 1e-9)):
                out.append(f"{rep.path}: {label}: worst {kind} net {w and w[:3]} at {w and w[4]} fC "
                           f"(its table: {named}), but the least {kind} Qcrit of the table is "
                           + ("none" if least is None else f"{least[0]:.2f} fC ({least[1]}, {least[2]}, stores {least[3]})"))
        stars = {(net, ph, v) for net, (_, cells) in t.items() for (ph, v), (_, s) in cells.items() if s}
        if stars != set(rep.above.get(label, {})):
            out.append(f"{rep.path}: {label}: `*` on {sorted(stars)}, holds-again lists for {sorted(rep.above[label])}")
    for label in rep.tables:
        if label + suite.C_ONLY in rep.tables:
            q = {lb: {net: {pv: (fc * 1e-15, fc * 1e-15) if fc is not None else (None, None)
                            for pv, (fc, _) in cells.items()} for net, (_, cells) in rep.tables[lb].items()}
                 for lb in (label, label + suite.C_ONLY)}
            want = "\n".join(report.extractions(q[label], q[label + suite.C_ONLY], label)[3:])
            if rep.text.get("Our two extractions", "").strip() != want.strip():
                out.append(f"{rep.path}: section '## Our two extractions' is not what the tables of {label} "
                           f"and its C-only extraction give:\n{want.strip()}")
    return out


def charge_faults(rep, charge):
    """The test charge file against its cell's committed report: it names the
    worst storage net of the cell's R+C table (net, phase, value, current), its
    qcrit_fC is that figure, charge_fC is CHARGE_FACTOR x qcrit_fC, and the
    report's test-charge section states the file."""
    w = rep.worst.get(charge["cell"], {}).get("storage")
    got = (charge["net"], charge["phase"], charge["value"], charge["current"])
    out = []
    if w is None or w[:4] != got or abs(charge["qcrit_fC"] - w[4]) > _FC + 1e-9:
        out.append(f"{report.CHARGE_FILE}: {got} at {charge['qcrit_fC']:g} fC, but {rep.path} gives "
                   f"{charge['cell']}'s worst storage net as {w}")
    if abs(charge["charge_fC"] / (report.CHARGE_FACTOR * charge["qcrit_fC"]) - 1) > 1e-3:
        out.append(f"{report.CHARGE_FILE}: charge_fC {charge['charge_fC']:g} is not "
                   f"{report.CHARGE_FACTOR} x qcrit_fC {charge['qcrit_fC']:g}")
    if rep.text.get("Test charge", "").strip() != report.charge_line(charge):
        out.append(f"{rep.path}: section '## Test charge' does not state {report.CHARGE_FILE}: "
                   f"{report.charge_line(charge)}")
    return out
