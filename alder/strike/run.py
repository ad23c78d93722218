"""Running strike decks and reading them back, every probe checked.

    source(label, path, top, flop, schematic) -> Source   a netlist to strike, its flop, its nets
    kit_flop(name) -> alder.seq.Flop                      a kit flop's, from its Liberty
    sessions(src, nets, taus, mode, charges) -> [Session] one per (phase, stored value)
                                                          (charges: of every net, or {net: charges})
    run([(Source, Session)], wd) -> ([Result], stats)     one ngspice per session, ALDER_JOBS at once
                                                          (a scan's in forkhost.py: its probes forked)
    check(session, flop, output, where) -> (vpre, probes, brackets)

A session's output is accepted only if (else AlderError naming the deck):
  - the run reports the corner's temperature and supply (alder.sim's read-back);
  - the quiet run holds the stored value on Q at the strike and at the read;
  - every probe's injected charge (the ammeter's integral) lies within QTOL
    of the request, with the polarity the net's own value before the strike
    asks for (current out of a net at 1, into a net at 0, both ways for a net
    in between: deck.band), and every such polarity was struck;
  - every probe moves its net toward the other rail, by REACH_V at least,
    against the quiet run at the same time (deck.t_peak after the strike), and
    a hold at REACH_Q or more drives it past mid-rail (else the strike does
    not reach the net);
  - Q was read (a failed measure never counts as a hold), and the deck's
    flip flags and bisection agree with the probes' Q."""
import concurrent.futures as cf
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field

from alder import AlderError, cores
from alder.char.deck import pool_size
from alder.models import devices_of, library
from alder import sim
from alder.sim import CORNERS
from alder.strike import deck as dk
from alder.strike import nodes as nd
from alder.tools import env, spiceinit

QTOL = 0.01          # injected charge within 1% of the request (TD2 left at its default: +5%)
REACH_Q = 1e-12      # C: a hold at this charge or more must have driven the net past mid-rail
REACH_V = 1e-3       # V: every probe moves its net at least this far from the quiet run's value
UNREAD = -9.0        # the deck's value of a measure that failed (a clamped net may go below -1 V)


@dataclass
class Source:
    label: str
    netlist: nd.Netlist
    flop: object
    storage: list = field(default_factory=list)
    clock: list = field(default_factory=list)


def source(label, path, top, flop, schematic=None):
    """The netlist top in path, its nets named as in the schematic if one is given."""
    nl = nd.nets(path, top)
    if schematic:
        nl = nd.named(nl, schematic)
    st, ck = nd.classify(nl, flop)
    return Source(label, nl, flop, st, ck)


def kit_flop(name):
    """alder.seq.Flop of a kit flop, from its tt Liberty ff group."""
    from alder.char.kitref import kit_cell, kit_roles
    from alder.seq import Flop
    _, kc = kit_cell("tt_025C_1v80", name)
    r = kit_roles(kc)
    ff = kc.one("ff").attrs
    kw = dict(clock=r["clock"], edge="falling" if ff["clocked_on"].startswith("!") else "rising",
              data=r["data"], outputs=r["outputs"])
    for role in ("clear", "preset"):
        if r[role]:
            kw.update({f"{role}_pin": r[role], f"{role}_level": 0 if ff[role].startswith("!") else 1})
    return Flop(**kw)


def sessions(src, nets=None, taus=dk.TAUS, mode="bisect", charges=(), phases=("H", "L"), values=(0, 1)):
    """One session per (phase, value) over nets (default: every storage and clock net);
    charges: a scan's, of every net, or {net: its charges} (a net without any:
    in the deck, as in the suite's, but not struck)."""
    nets = list(nets or src.storage + src.clock)
    _, names = src.netlist.flat()
    pick = [(n, names[src.netlist.main[n]]) for n in nets]
    each = tuple(tuple(charges.get(n, ())) for n in nets) if isinstance(charges, dict) else ()
    return [dk.Session(p, v, pick, taus=taus, mode=mode, charges=() if each else tuple(charges), node_charges=each)
            for p in phases for v in values]


@dataclass
class Result:
    label: str
    session: dk.Session
    vpre: dict            # net -> volts before the strike
    probes: dict          # net -> [(q, flip, pol)]  pol +1: current out of the net
    brackets: dict        # net -> {pol: (lo, hi, holds above hi)}: Qcrit in (lo, hi]; (qmax, None, ()): no flip up to qmax
    deck: str

    @property
    def qcrit(self):
        """net -> (lo, hi, pol): the lower bracket of its polarities; (qmax, None, None) if none flipped."""
        out = {}
        for net, b in self.brackets.items():
            flips = [(lo, hi, pol) for pol, (lo, hi, _) in sorted(b.items()) if hi is not None]
            out[net] = min(flips, key=lambda x: x[0] * x[1]) if flips else (self.session.qmax, None, None)
        return out

    def holds_above(self, net):
        """The charges above the net's Qcrit (its polarity in qcrit) at which it held: a non-monotonic net."""
        lo, hi, pol = self.qcrit[net]
        return () if hi is None else self.brackets[net][pol][2]


def deck_text(src, s, fork=None):
    body, names = src.netlist.flat()
    return dk.deck(s, src.flop, body, {p: names[p] for p in src.netlist.ports},
                   library(CORNERS[s.corner][0], devices_of(body)), fork)


def _ngspice(wd, name, text, t_start=None):
    with open(os.path.join(wd, name + ".sp"), "w") as f:
        f.write(text)
    t0 = time.time()
    if t_start is not None:
        t_start[name] = t0
    with cores.slot():
        cmd = ["ngspice", "-b", name + ".sp"]
        if f"\n{dk.FORK}\n" in text:      # a scan: its probes forked from one run paused before the strike
            cmd = [sys.executable, os.path.join(os.path.dirname(__file__), "forkhost.py"), name + ".sp",
                   dk.FORK.split()[1], dk.FORK_CHILD]
        p = subprocess.Popen(cmd, cwd=wd, env=env(), text=True,
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        with cores.deadline(p, wd):
            out = p.stdout.read()
            p.stdout.close()
            _, status, ru = os.wait4(p.pid, 0)
    with open(os.path.join(wd, name + ".log"), "w") as f:
        f.write(out)
    return out, os.waitstatus_to_exitcode(status), time.time() - t0, ru.ru_utime + ru.ru_stime


def check(s, flop, out, where):
    """(vpre, probes, brackets) of one session's output; AlderError on any fault."""
    vdd = CORNERS[s.corner][1]
    half, (lo_v, hi_v) = vdd / 2, dk.band(vdd)
    _, want = dk.output(flop, s.value)
    rows = [l.split() for l in out.splitlines() if l.split()[:1] and l.split()[0] in ("QUIET", "VPRE", "PROBE", "QCRIT")]

    def num(x):
        try:
            return float(x)
        except ValueError:
            raise AlderError(f"{where}: unreadable value {x!r} (see the log)")
    wrong = sim.corner_faults(s.corner, sim.ran_corner(out, where), where, sim.kit_corner(s.corner))
    if wrong:
        raise AlderError("; ".join(wrong))
    quiet = [r for r in rows if r[0] == "QUIET"]
    if len(quiet) != 1:
        raise AlderError(f"{where}: no quiet run in the output (see the log)")
    qs, qf = num(quiet[0][1]), num(quiet[0][2])
    if any(abs(v - want * vdd) > 0.1 * vdd for v in (qs, qf)):
        raise AlderError(f"{where}: the quiet cell does not hold Q at {want}: {qs:.3f} V at the strike, "
                         f"{qf:.3f} V at the read")
    nets = [n for n, _ in s.nodes]
    if any(len(r) != 4 for r in rows if r[0] == "VPRE"):
        raise AlderError(f"{where}: unreadable VPRE line (see the log)")
    vpre = {nets[int(r[1])]: num(r[2]) for r in rows if r[0] == "VPRE"}
    vpk0 = {nets[int(r[1])]: num(r[3]) for r in rows if r[0] == "VPRE"}
    probes, said = {n: [] for n in nets}, {}
    for r in rows:
        if r[0] == "QCRIT":
            if len(r) != 5:
                raise AlderError(f"{where}: unreadable line {' '.join(r)!r} (see the log)")
            said[(nets[int(r[1])], int(r[2]))] = (num(r[3]), None if r[4] == "none" else num(r[4]))
        if r[0] != "PROBE":
            continue
        if len(r) != 13:
            raise AlderError(f"{where}: unreadable line {' '.join(r)!r} (see the log)")
        k, pol, q, fl, qi, qr, vlo, vhi, qc, tread, tries, vpk = int(r[1]), int(r[2]), *map(num, r[3:13])
        net = nets[k]
        what = f"{where}: net {net} at {q * 1e15:.4g} fC"
        if any(v == UNREAD for v in (qr, qc, vpk, vlo, vhi, vpre.get(net, UNREAD), vpk0.get(net, UNREAD))):
            raise AlderError(f"{what}: Q or the net was not read (a failed measure is no hold)")
        late = dk.read_time(s.taus, q, late=tries == 2)
        if tries not in (1, 2) or abs(tread / late - 1) > 1e-4:
            raise AlderError(f"{what}: Q read at {tread * 1e9:.4g} ns, not at {late * 1e9:.4g} ns (try {tries:g})")
        settled = [min(abs(v), abs(v - vdd)) <= dk.SETTLED * vdd for v in (qc, qr)]
        if not all(settled) or (qc < half) != (qr < half):
            raise AlderError(f"{what}: Q has not settled {dk.T_LONG * 1e9:g} ns after the first read: "
                             f"{qc:.3f} V, then {qr:.3f} V {dk.T_CHECK * 1e9:g} ns later (try {tries:g})")
        flip = (qr < half) if want else (qr > half)
        if flip != (fl == 1):
            raise AlderError(f"{what}: the deck's flip flag {fl:g} disagrees with Q = {qr:.3f} V")
        if (qi > 0 and vpre[net] <= lo_v) or (qi < 0 and vpre[net] >= hi_v) or pol * qi <= 0:
            raise AlderError(f"{what}: wrong polarity: {qi * 1e15:+.4g} fC out of a net at {vpre[net]:.3f} V "
                             f"(a net at 1 loses charge, a net at 0 gains it)")
        if abs(abs(qi) / q - 1) > QTOL:
            raise AlderError(f"{what}: injected charge {abs(qi) * 1e15:.4g} fC (ammeter) differs from the "
                             f"request by {(abs(qi) / q - 1) * 100:+.2f}% (limit {QTOL * 100:g}%)")
        toward = pol * (vpk0[net] - vpk)
        crossed = vlo < half if pol > 0 else vhi > half
        if toward < REACH_V or (not flip and q >= REACH_Q and not crossed):
            raise AlderError(f"{what}: the strike does not reach the net (it moved {toward * 1e3:.4g} mV toward "
                             f"the other rail against the quiet run, {dk.t_peak(s.taus) * 1e12:.3g} ps after the "
                             f"strike; between {vlo:.3f} and {vhi:.3f} V up to the read)")
        probes[net].append((q, flip, pol))
    brackets = {}
    for net in nets:
        pols = {p for p, ok in ((1, vpre.get(net, -9) > lo_v), (-1, vpre.get(net, -9) < hi_v)) if ok
                and s.charges_of(nets.index(net))}
        if net not in vpre or {p for _, _, p in probes[net]} != pols:
            raise AlderError(f"{where}: net {net} at {vpre.get(net, -9):.3f} V: struck with polarities "
                             f"{sorted({p for _, _, p in probes[net]})}, not {sorted(pols)} (see the log)")
        for pol in sorted(pols):
            pr = [(q, f) for q, f, p in probes[net] if p == pol]
            if s.mode == "bisect":
                brackets.setdefault(net, {})[pol] = _bracket(s, net, pr, said.get((net, pol), "missing"), where)
            elif len(pr) != len(s.charges_of(nets.index(net))) or \
                    any(abs(a / b - 1) > 1e-4 for (a, _), b in zip(pr, s.charges_of(nets.index(net)))):
                raise AlderError(f"{where}: net {net}: the scan's probes are not its charges (see the log)")
    return vpre, probes, brackets


def _bracket(s, net, pr, deck_says, where):
    """(lo, hi, holds above hi) from a bisection's probes: its scan grid, then
    its steps; (qmax, None, ()) if nothing on the grid flipped.  Qcrit lies in
    (lo, hi]: hi the lowest charge that flipped, lo the highest below it that held."""
    g = dk.grid(s.qlo, s.qmax)
    if len(pr) not in (len(g), len(g) + s.steps) or any(abs(a / b - 1) > 1e-4 for (a, _), b in zip(pr, g)):
        raise AlderError(f"{where}: net {net}: {len(pr)} probes, not the scan grid ({len(g)} charges "
                         f"{g[0] * 1e15:g} to {g[-1] * 1e15:g} fC) and a bisection of {s.steps} steps")
    flips = [q for q, f in pr if f]
    if not flips:
        if len(pr) != len(g) or deck_says == "missing" or deck_says[1] is not None:
            raise AlderError(f"{where}: net {net}: the deck's bracket {deck_says} says a flip the probes do not show")
        return s.qmax, None, ()
    hi = min(flips)
    holds = [q for q, f in pr if not f and q < hi]
    if not holds:
        raise AlderError(f"{where}: net {net}: flips at the lowest charge of the range, {hi * 1e15:.4g} fC "
                         f"(Qcrit below {s.qlo * 1e15:g} fC is not measured)")
    lo = max(holds)
    if len(pr) != len(g) + s.steps:
        raise AlderError(f"{where}: net {net}: flips on the grid but no bisection of {s.steps} steps followed")
    if deck_says == "missing" or deck_says[1] is None or any(abs(a / b - 1) > 1e-4 for a, b in zip(deck_says, (lo, hi))):
        raise AlderError(f"{where}: net {net}: the deck's bracket {deck_says} is not the probes' ({lo}, {hi})")
    return lo, hi, tuple(sorted(q for q, f in pr if not f and q > hi))


def run(jobs, wd):
    """jobs: [(Source, Session)], run in that order.  Returns ([Result], {wall_s, cpu_s,
    sessions, processes, each: [(label, deck, seconds from the start to its end, CPU s)]})."""
    os.makedirs(wd, exist_ok=True)
    spiceinit(wd)
    t0, n = time.time(), pool_size()
    todo, names = [], set()
    for src, s in jobs:
        name = base = re.sub(r"\W", "_", f"{src.label}_{s.name}")
        while name in names:
            name = f"{base}_{len(names)}"
        names.add(name)
        todo.append((src, s, name, deck_text(src, s)))
    each, started = [], {}
    with cf.ThreadPoolExecutor(n) as ex:
        futs = [(src, s, name, text, ex.submit(_ngspice, wd, name, text, started)) for src, s, name, text in todo]
        res = []
        for src, s, name, text, f in futs:
            out, rc, wall, cpu = f.result()
            each.append((src.label, name, started[name] + wall - t0, cpu))
            where = os.path.join(wd, name + ".sp")
            if rc:
                tail = "\n".join(out.splitlines()[-8:])
                raise AlderError(f"ngspice failed on {where} (exit {rc}), see {name}.log:\n{tail}")
            vpre, probes, brackets = check(s, src.flop, out, where)
            res.append(Result(src.label, s, vpre, probes, brackets, where))
    return res, dict(wall_s=round(time.time() - t0, 1), cpu_s=round(sum(t[3] for t in each), 1),
                     sessions=len(todo), processes=n, each=each)
