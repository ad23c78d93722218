"""The cross-check's own ngspice benches: a deck of DUTs (each with its own
supply), one plain transient, every waveform written with `wrdata` and
measured here in Python.  Nothing is shared with alder.liberty's decks or
its `.meas` lines.

    Dut(levels, drives={pin: pwl}, load, loads={output: C})   one instance of the cell
    transient(ctx, name, duts, tstop, tmax)    a deck to run (results cached per deck text)
    sweep(ctx, name, dut, trials)              one DUT, many transients in one deck
                                               (`alter` of its sources and loads between runs)
    run_all(requests), run_stream(ask)         run decks on a pool
"""
import concurrent.futures as cf
import hashlib
import os
import subprocess
import time

import numpy as np

from alder import AlderError, cores
from alder.cell import subckt_pins
from alder.models import devices_of, library
from alder.tools import env, spiceinit
from alder.xcheck.wave import crossing, integral, value_at  # noqa: F401 (measuring a waveform; their home was here)

POOL = int(os.environ.get("ALDER_XCHECK_POOL") or cores.pool(8))   # ngspice at once (one per usable core up to 8, as the characteriser)
TSTEP = 1e-12        # s: a sweep's print step
CHUNK = 12           # trials: the fewest a sweep's deck runs when its missing trials are dealt out
                     # (each deck loads the models: about 4 s on an extracted flop)
# A sweep's truncation-error control: the default charge tolerance (1e-14 C)
# is larger than a cell node's whole charge, so only the largest step would
# limit the error; with these, 10-20 ps steps give delays, transitions and
# constraints within ~1% (1-2 ps) of runs with 1-2 ps fixed steps.
SWEEP_OPTIONS = "chgtol=1e-17 reltol=1e-4"
MIN_LOAD = 1e-18     # F: the load of an output nobody loads (a capacitor must exist to be altered)
_CACHE = {}          # sha1 of deck text -> Waves (one pytest session, one `make xcheck`)
_TRIALS = {}         # sha1 of a sweep's one-trial deck -> Waves: a sweep runs only its new trials
TIMES = {}           # (corner, deck) -> ngspice wall time (s) of the decks actually run


class Ctx:
    """What every bench of one corner needs: the extracted netlist, its
    port order, the corner's model section, VDD and temperature."""

    def __init__(self, cell, pex, view, workdir):
        self.cell, self.pex, self.view, self.wd = cell, os.path.abspath(pex), view, workdir
        self.ports = subckt_pins(self.pex, cell)
        with open(self.pex, "rb") as f:
            self.pex_sha = hashlib.sha1(f.read()).hexdigest()       # part of every deck's cache key
        spiceinit(workdir)


class Dut:
    """levels: {pin: 0/1} for tied inputs; drives: {pin: [(t, 0..1), ...]}
    piecewise-linear inputs (a flop's CLK and D, or one pin of a gate);
    load: capacitance on the output of a one-output cell, loads: {output: F}
    (a flop's Q, Q_N); supply: VPWR source text (default DC)."""

    def __init__(self, levels, drives=None, load=0.0, supply=None, loads=None):
        self.levels, self.drives, self.supply = levels, drives or {}, supply
        self.loads = dict(loads or {})
        self.load = load
        if load and not loads:
            self.loads = {None: load}            # the one output, named when the deck is written


def vin(k, pin):
    """Waveform names of DUT k's driven pin: its voltage and its source's current."""
    return f"v(in{k}_{pin.lower()})", f"i(vin{k}_{pin.lower()})"


def vout(k, pin):
    """Waveform name of DUT k's output pin."""
    return f"v(out{k}_{pin.lower()})"


def _pwl(pts, vdd):
    return " ".join(f"{t:.6e} {b * vdd:.6g}" for t, b in pts)


def _netlist(ctx, name, duts, options):
    v = ctx.view
    lines = [f"* xcheck {ctx.cell} {v.corner} {name}",
             f'.lib "{library(v.section, devices_of(ctx.pex))}" {v.section}', f'.include "{ctx.pex}"', f".temp {v.temp:g}",
             ".options method=gear " + options]
    probes = []
    for k, d in enumerate(duts):
        sup = d.supply or f"{v.vdd:.6g}"
        lines.append(f"Vdd{k} vdd{k} 0 {sup}")
        conn = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "0", "VNB": "0"}
        for o in v.outputs:
            conn[o] = vout(k, o)[2:-1]
            probes.append(vout(k, o))
        for p, b in d.levels.items():
            conn[p] = f"vdd{k}" if b else "0"
        probes.append(f"i(vdd{k})")
        for p, pts in d.drives.items():
            n = f"in{k}_{p.lower()}"
            conn[p] = n
            lines.append(f"V{n} {n} 0 PWL({_pwl(pts, v.vdd)})")
            probes += list(vin(k, p))
        missing = [p for p in ctx.ports if p not in conn]
        if missing:
            raise AlderError(f"xcheck {name}: DUT {k} leaves {missing} unconnected")
        lines.append(f"X{k} " + " ".join(conn[p] for p in ctx.ports) + f" {ctx.cell}")
        for o, c in d.loads.items():
            o = o or v.output["name"]
            if c:
                lines.append(f"Cl{k}_{o.lower()} {conn[o]} 0 {c:.6e}")
    return lines, probes


def _deck(ctx, name, duts, tstop, tmax, out, uic=False, options="", tstep=None):
    lines, probes = _netlist(ctx, name, duts, options)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tstep or tmax:.4e} {tstop:.6e} 0 {tmax:.4e}" + (" uic" if uic else ""),
              f"wrdata {out} " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sweep_deck(ctx, name, dut, trials, options="", body=True):
    """One DUT (loads on every output, so that each can be altered); per
    trial: its sources' PWL and its loads altered, one transient, one file
    (body=False: the netlist and control header only)."""
    v = ctx.view
    base = Dut(dut.levels, trials[0][0], loads={o: max(trials[0][1].get(o, 0.0), MIN_LOAD) for o in v.outputs})
    lines, _ = _netlist(ctx, name, [base], options)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for n, t in enumerate(trials if body else []):
        if set(t[0]) != set(base.drives):
            raise AlderError(f"xcheck {name}: trial {n} drives {sorted(t[0])}, the deck {sorted(base.drives)}")
        lines += _trial_lines(ctx, name, n, t)
    lines += [".endc", ".end"] if body else []
    return "\n".join(lines) + "\n", [f"{name}_{n}.txt" for n in range(len(trials))]


def _trial_lines(ctx, name, n, trial):
    v = ctx.view
    drives, loads, tstop, tmax = trial
    probes = [vout(0, o) for o in v.outputs] + ["i(vdd0)"] + [x for p in drives for x in vin(0, p)]
    return ([f"alter @vin0_{p.lower()}[pwl] = [ {_pwl(pts, v.vdd)} ]" for p, pts in drives.items()] +
            [f"alter cl0_{o.lower()} = {max(loads.get(o, 0.0), MIN_LOAD):.6e}" for o in v.outputs] +
            [f"tran {TSTEP:.4e} {tstop:.6e} 0 {tmax:.4e}", f"wrdata {name}_{n}.txt " + " ".join(probes),
             "destroy all"])


class Waves:
    def __init__(self, path, name):
        with open(path) as f:
            head = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 3:
            raise AlderError(f"xcheck {name}: ngspice wrote no waveform ({path})")
        self.t = data[:, 0]
        self.cols = {h: data[:, n] for n, h in enumerate(head) if n}

    def __getitem__(self, name):
        return self.cols[name]


def _key(ctx, deck):
    return hashlib.sha1((deck + ctx.pex_sha).encode()).hexdigest()


def _run(ctx, name, deck, outs=None):
    key = _key(ctx, deck)
    if key in _CACHE:
        return _CACHE[key]
    sp = os.path.join(ctx.wd, name + ".sp")
    with open(sp, "w") as f:
        f.write(deck)
    for o in outs or [name + ".txt"]:
        if os.path.isfile(os.path.join(ctx.wd, o)):
            os.remove(os.path.join(ctx.wd, o))
    t0 = time.monotonic()
    p = cores.run(["ngspice", "-b", name + ".sp"], cwd=ctx.wd, env=env(), text=True,
                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    TIMES[(ctx.view.corner, name)] = time.monotonic() - t0
    with open(os.path.join(ctx.wd, name + ".log"), "w") as f:
        f.write(p.stdout)
    paths = [os.path.join(ctx.wd, o) for o in outs or [name + ".txt"]]
    if p.returncode or not all(os.path.isfile(x) for x in paths):
        tail = "\n".join(p.stdout.splitlines()[-8:])
        raise AlderError(f"xcheck: ngspice failed on {sp} (exit {p.returncode}):\n{tail}")
    w = [Waves(x, name) for x in paths] if outs else Waves(paths[0], name)
    _CACHE[key] = w
    return w


def transient(ctx, name, duts, tstop, tmax, uic=False, options="", tstep=None):
    """A request: (ctx, name, deck text); run with run_all.  uic: start
    from all nodes at 0 V instead of an operating point; tstep: the first
    step (default tmax)."""
    return (ctx, name, _deck(ctx, name, duts, tstop, tmax, name + ".txt", uic, options, tstep))


def sweep(ctx, name, dut, trials, options=SWEEP_OPTIONS):
    """A request of many transients of one DUT: trials [(drives {pin: pts},
    loads {output: F}, tstop, tmax)]; its result is a list of Waves.  Each
    trial is cached on its own (a transient starts from its own operating
    point, whatever ran before it in the deck), so a sweep that differs
    from an earlier one in a few trials runs only those."""
    deck, outs = _sweep_deck(ctx, name, dut, trials, options)
    head = _sweep_deck(ctx, "trial", dut, [({p: [(0.0, 0)] for p in trials[0][0]}, {}, 0.0, 0.0)], options,
                       body=False)[0]                   # what every trial of the deck shares
    keys = [_key(ctx, head + "\n".join(_trial_lines(ctx, "trial", 0, t))) for t in trials]
    return (ctx, name, deck, outs, (dut, trials, options, keys))


def _missing(r):
    """A sweep request reduced to its trials not yet cached: [(run, their
    indices)], the trials dealt out to up to POOL decks of at least CHUNK
    trials each (a sweep's trials are independent: its missing ones run on
    as many cores as they fill), each distinct trial once (two probes of
    al_dfbbp2h_1's constraints at tt are one transient); [] when every
    trial is cached."""
    ctx, name, _, _, (dut, trials, options, keys) = r
    first = {}
    miss = [n for n, k in enumerate(keys) if k not in _TRIALS and first.setdefault(k, n) == n]
    parts = max(1, min(POOL, len(miss) // CHUNK))
    out = []
    for c in range(parts if miss else 0):
        ch = miss[c::parts]
        nm = name if parts == 1 else f"{name}.{c}"
        deck, outs = _sweep_deck(ctx, nm, dut, [trials[n] for n in ch], options)
        out.append(((ctx, nm, deck, outs), ch))
    return out


def _assemble(r, miss, got):
    keys = r[4][3]
    for n, w in zip(miss, got):
        _TRIALS[keys[n]] = w
    return [_TRIALS[k] for k in keys]


def run_all(requests):
    """{(corner, name): Waves (or [Waves] for a sweep)}; at most POOL ngspice at once."""
    return run_stream(lambda waves: requests)


def run_stream(ask):
    """Run decks as they become known, at most POOL at once: ask(waves) ->
    the requests needed given the waveforms so far (a search asks for its
    next round when the last one is in); asked again whenever a deck ends.
    Requests that became known later start first (they continue a chain of
    rounds), then in the order asked."""
    waves, ready, running, pend, gen = {}, {}, {}, {}, 0
    with cf.ThreadPoolExecutor(POOL) as ex:
        while True:
            more = True
            while more:                  # decks (or every trial of a sweep) already in the cache need no thread
                more = False
                for n, r in enumerate(ask(waves)):
                    k = (r[0].view.corner, r[1])
                    if k in waves or k in pend:
                        continue
                    if len(r) > 4:
                        parts = _missing(r)
                        if not parts:
                            waves[k], more = _assemble(r, [], []), True
                            continue
                        pend[k] = [r, len(parts), [], []]        # request, decks left, trial indices, waves
                        for c, (run, ch) in enumerate(parts):
                            ready[(k, c)] = ((-gen, n, c), run, ch)
                        continue
                    hit = _CACHE.get(_key(r[0], r[2]))
                    if hit is not None:
                        waves[k], more = hit, True
                    else:
                        pend[k] = [None, 1, None, None]
                        ready[(k, 0)] = ((-gen, n, 0), r, None)
            gen += 1
            while ready and len(running) < POOL:
                kc = min(ready, key=lambda x: ready[x][0])
                _, run, ch = ready.pop(kc)
                running[kc] = (ex.submit(_run, *run), ch)
            if not running:
                return waves
            done, _ = cf.wait([f for f, _ in running.values()], return_when=cf.FIRST_COMPLETED)
            for kc in [x for x, (f, _) in running.items() if f in done]:
                f, ch = running.pop(kc)
                p = pend[kc[0]]
                if p[0] is None:
                    waves[kc[0]] = f.result()
                else:
                    p[1], p[2], p[3] = p[1] - 1, p[2] + ch, p[3] + f.result()
                    if p[1]:
                        continue
                    waves[kc[0]] = _assemble(p[0], p[2], p[3])
                del pend[kc[0]]
