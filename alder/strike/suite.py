"""A cell's strike suite: its extracted netlists (R+C and C-only) and the kit references, every
storage and clock net in both hold phases with both stored values, the
pulse-shape sensitivity of the worst nets, the figure against the kit's
dfrtp_1 and the test charge.

    sources(cell, pex, wd) -> [Source]      ours first, then the kit references
    run_suite(cell, pex, wd) -> Suite
    ours(cell, pex) -> [Source]              our R+C and C-only extractions
    kit_sources(wd) -> [Source]              the kit references
    hold_scan(srcs, wd, nets, charges, only) -> [(label, net, phase, value, q)]   flips (empty: holds everywhere)

The kit references are read at run time, never copied: each kit flop's
schematic netlist (no parasitics, as the kit writes it) and, for the like-for-
like figure, the kit dfrtp_1's GDS cell extracted by our own R+C step."""
import os
from dataclasses import dataclass

from alder import AlderError, extract
from alder.kit import cell_gds, kit
from alder.strike import deck as dk
from alder.strike import run

KIT_REFS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1")
FIGURE_REF = "sky130_fd_sc_hd__dfrtp_1 (our R+C extraction)"     # the gate's basis: like for like
FIGURE_RATIO = 0.9
C_ONLY = " (C-only extraction)"
PHASES = (("H", 1), ("H", 0), ("L", 1), ("L", 0))


@dataclass
class Worst:
    net: str
    phase: str
    value: int
    lo: float
    hi: float
    pol: int             # +1: current out of the net, -1: into it

    @property
    def q(self):
        return (self.lo * self.hi) ** 0.5


@dataclass
class Suite:
    sources: list        # [Source]
    table: dict          # label -> {net: {(phase, value): (lo, hi | None, pol | None, holds above hi)}}
    worst: dict          # label -> {"storage": Worst | None, "clock": Worst | None}
    sens: dict           # label -> {kind: {taus: Worst}}
    stats: dict


def ours(cell, pex):
    """Our cell as the suite strikes it: its R+C extraction (the figures' and
    the test charge's basis) and the plain C-only extraction beside it (no
    wiring resistance: a fight between two drivers can end the other way,
    as on al_dfbbp2h_1's ck, issue 16), each net named as in the schematic."""
    return [run.source(cell.name, pex, cell.name, cell.flop, cell.schematic),
            run.source(cell.name + C_ONLY, extract.plain_of(pex, cell.name), cell.name, cell.flop, cell.schematic)]


def sources(cell, pex, wd):
    return ours(cell, pex) + kit_sources(wd)


def kit_sources(wd):
    """The kit references: each kit flop's netlist, then the kit dfrtp_1's GDS cell
    extracted by our R+C step (into wd/kit)."""
    out = [run.source(name + " (kit netlist)", kit().sc_spice, name, run.kit_flop(name)) for name in KIT_REFS]
    name = KIT_REFS[0]
    kwd = os.path.join(wd, "kit", name)
    kpex = extract.pex_netlist(cell_gds(name, kwd), name, os.path.join(kwd, "pex"))
    return out + [run.source(FIGURE_REF, kpex, name, run.kit_flop(name))]


def tabulate(results):
    """label -> {net: {(phase, value): (lo, hi | None, pol | None, holds above hi)}} of bisection
    results (holds above hi: the charges above the net's Qcrit at which it held, a non-monotonic net)."""
    t = {}
    for r in results:
        for net, b in r.qcrit.items():
            t.setdefault(r.label, {}).setdefault(net, {})[(r.session.phase, r.session.value)] = \
                b + (r.holds_above(net),)
    return t


def worst(table, nets):
    """The lowest Qcrit among nets over every phase and value (None: no flip anywhere)."""
    best = None
    for net in nets:
        for (ph, v), (lo, hi, pol, _) in sorted(table.get(net, {}).items()):
            if hi is not None and (best is None or lo * hi < best.lo * best.hi):
                best = Worst(net, ph, v, lo, hi, pol)
    return best


def run_suite(cell, pex, wd, srcs=None):
    srcs = srcs or sources(cell, pex, wd)
    res, stats = run.run([(s, x) for s in srcs for x in run.sessions(s)], os.path.join(wd, "decks"))
    table = tabulate(res)
    wst = {s.label: {"storage": worst(table[s.label], s.storage), "clock": worst(table[s.label], s.clock)}
           for s in srcs}
    jobs, keys = [], []
    for s in srcs:
        for kind, w in wst[s.label].items():
            if w is None:
                continue
            for taus in dk.SENSITIVITY:
                (x,) = run.sessions(s, [w.net], taus=taus, phases=(w.phase,), values=(w.value,))
                jobs.append((s, x))
                keys.append((s.label, kind, taus, w))
    sres, sstats = run.run(jobs, os.path.join(wd, "sensitivity"))
    sens = {}
    for (label, kind, taus, w), r in zip(keys, sres):
        lo, hi, pol = r.qcrit[w.net]
        d = sens.setdefault(label, {}).setdefault(kind, {dk.TAUS: w})
        d[taus] = Worst(w.net, w.phase, w.value, lo, hi, pol) if hi is not None else None
    mine = [t for t in stats["each"] if t[0] == srcs[0].label]
    stats = dict(wall_s=round(stats["wall_s"] + sstats["wall_s"], 1), cpu_s=round(stats["cpu_s"] + sstats["cpu_s"], 1),
                 sessions=stats["sessions"] + sstats["sessions"], processes=stats["processes"],
                 own_wall_s=round(max(t[2] for t in mine), 1), own_cpu_s=round(sum(t[3] for t in mine), 1),
                 own_sessions=len(mine))
    return Suite(srcs, table, wst, sens, stats)


def figure(ours, ref, ratio=FIGURE_RATIO):
    """(ok, text): our worst storage-net Qcrit against ratio x the reference's."""
    if ours is None or ref is None:
        return False, "no worst storage net on one side (no flip up to qmax): figure not measured"
    ok = ours >= ratio * ref
    return ok, (f"worst storage-net Qcrit {ours * 1e15:.3f} fC {'>=' if ok else '<'} {ratio:g} x "
                f"{ref * 1e15:.3f} fC = {ratio * ref * 1e15:.3f} fC (ratio {ours / ref:.3f})")


def hold_scan(srcs, wd, nets=None, charges=None, only=None, taus=dk.TAUS):
    """Every net (default: storage and clock) of each source (ours(): both
    extractions), both phases and values (only: {label: {(phase, value): nets}}
    instead), each charge (default: the scan grid, QLO to QMAX with neighbours
    at most GRID apart, deck.grid): [(label, net, phase, value, q)] of the
    strikes that flip the cell (empty: it holds at every one).  AlderError if
    a session, a net or a charge of the scan has no result."""
    qs = tuple(dk.grid() if charges is None else charges)
    jobs = []
    for s in srcs:          # each deck as the suite's: every net's source and clamps, the chosen ones struck
        todo = only[s.label].items() if only is not None else ((pv, nets or s.storage + s.clock) for pv in PHASES)
        for (ph, v), ns in todo:
            jobs += [(s, x) for x in run.sessions(s, None, taus=taus, mode="scan", charges={n: qs for n in ns},
                                                  phases=(ph,), values=(v,))]
    res, _ = run.run(jobs, wd)
    return [(r.label, net, r.session.phase, r.session.value, q)
            for r in covered(jobs, res) for net, pr in r.probes.items() for q, f, _ in pr if f]


def covered(jobs, res):
    """res, if it holds a result of each (Source, Session) of jobs, in order,
    with a strike of each of its nets at each of its charges (in each polarity
    struck); else AlderError naming what is missing."""
    if len(res) != len(jobs):
        raise AlderError(f"{len(jobs)} strike sessions run, {len(res)} results: no result is no hold")
    for (src, s), r in zip(jobs, res):
        where = f"{src.label}, {s.phase}, stores {s.value}"
        if r.label != src.label or r.session is not s:
            raise AlderError(f"{where}: the result is {r.label}'s {r.session.name}, not this session's")
        for k, (net, _) in enumerate(s.nodes):
            if not s.charges_of(k):
                continue
            pr = r.probes.get(net) or []
            if not pr:
                raise AlderError(f"{where}: net {net} was not struck (no result is no hold)")
            for pol in sorted({p for _, _, p in pr}):
                got = [q for q, _, p in pr if p == pol]
                lost = [q for q in s.charges_of(k) if not any(abs(x / q - 1) < 1e-4 for x in got)]
                if lost or len(got) != len(s.charges_of(k)):
                    raise AlderError(f"{where}: net {net}: {len(got)} strikes, not one at each of its "
                                     f"{len(s.charges_of(k))} charges (missing: "
                                     f"{', '.join(f'{q * 1e15:.4g}' for q in lost) or 'none'} fC)")
    return res


def flip_text(f):
    """A hold scan's flip (label, net, phase, value, q) in words."""
    label, net, phase, value, q = f
    return f"{label}: net {net} ({phase}, stores {value}) flips at {q * 1e15:.4g} fC"
