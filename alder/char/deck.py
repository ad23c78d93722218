"""ngspice decks: corners, the netlist characterised, the deck head, DUT
lines, and run_all: every deck on one pool of `ngspice -b` processes
(alder.char.pool: local, or a Dask cluster), parsing its `RESULT` lines.

Every deck loads the models once and loops over its points in `.control`
(alterparam + reset + tran); each point echoes one line
`RESULT i j tend name=value ...`.
"""
import os
import re
import time

from alder import AlderError, ROOT, cores
from alder.cell import SUPPLIES, subckt_pins
from alder.char import pool
from alder.models import devices_of, library
from alder.sim import CORNERS as SIM_CORNERS
from alder.tools import spiceinit

# Liberty corner name -> the function check's corner (alder.sim: section, VDD, C) and the kit Liberty
CORNERS = {name: dict(zip(("section", "vdd", "temp"), SIM_CORNERS[sec]), kitlib=kitlib)
           for name, sec, kitlib in (("tt_025C_1v80", "tt", "sc_lib_tt"), ("ss_100C_1v60", "ss", "sc_lib_ss"))}
SLEW_FRAC = 0.6      # 20%-80% of a linear ramp
# A flop's decks: time steps set by tight charge and relative tolerances, not
# by a small largest step: as accurate (energy, charge, delay) as 1 ps steps
# and about three times faster.  KLU (ngspice's other sparse solver) gives
# the same figures (within 0.07%, the rounding of a different pivot order)
# in about two thirds of the time on the extracted flop; flop decks only
# (the combinational decks keep their figures bit for bit).
KLU = "klu"
OPTIONS = "chgtol=1e-17 reltol=1e-4 " + KLU
# The delay sequence: reltol 3e-4 moves no delay by more than 0.5 ps, no
# transition by more than 0.9 ps, no energy by more than 0.07% and no
# mid-slew charge by more than 0.15% against 1e-4, in four fifths of the time.
DELAY_OPTIONS = "chgtol=1e-17 reltol=3e-4 " + KLU
TMAX = 20            # ps: largest time step of those decks
TMAX_SLOW = 80       # ps: ... at a point whose input ramp or output edge is slow (tmax)


def tmax(tr, load=0.0):
    """Largest time step (ps) of a flop deck's point with input ramp tr (ns)
    and load (pF): TMAX, growing with slow ramps (40 ps per ns) and large
    loads (2 ps per fF) up to TMAX_SLOW.  At the kit grid's slowest points
    80 ps moves no delay, transition, energy or charge by more than 0.2%
    against 20 ps and takes a third less time."""
    return min(TMAX_SLOW, max(TMAX, 40 * tr, 2000 * load))
NETLIST_ENV = "ALDER_CHAR_NETLIST"   # development only: characterise this netlist instead of the PEX one


def pool_size():
    """ngspice processes at once: ALDER_JOBS, else one per usable core
    (alder.cores.usable: the cores this process may run on) up to 8."""
    v = os.environ.get("ALDER_JOBS", "")
    if v:
        if not v.isdigit() or int(v) < 1:
            raise AlderError(f"ALDER_JOBS={v!r}: give a whole number of processes (1 or more)")
        return int(v)
    return cores.pool(8)


def pex_netlist(cell):
    p = os.path.join(cell.build, "pex", cell.name + ".pex.spice")
    if not os.path.isfile(p):
        raise AlderError(f"no parasitic netlist {p}; run `make CELL={cell.name} pex` first")
    return p, _ports(cell, p)


def _ports(cell, p):
    ports = subckt_pins(p, cell.name)
    want = set(cell.inputs + cell.outputs + list(SUPPLIES))
    if set(ports) != want:
        raise AlderError(f"{p}: subckt ports {ports} are not {sorted(want)}")
    return ports


def netlist(cell, path=None):
    """(path, ports, source): the netlist characterised.  The product is the
    parasitic netlist; `path` (or $ALDER_CHAR_NETLIST) names another one for
    development and tests only, and `source` says so in the Liberty header,
    where the freshness check reads it."""
    path = path or os.environ.get(NETLIST_ENV) or None
    if path is None:
        p, ports = pex_netlist(cell)
        return p, ports, "parasitic netlist"
    p = os.path.abspath(path)
    if not os.path.isfile(p):
        raise AlderError(f"no netlist {p} (from {NETLIST_ENV} or the netlist argument)")
    return p, _ports(cell, p), "development netlist " + _rel(p) + " (not a release view)"


def _rel(p):
    r = os.path.relpath(p, ROOT)
    return p if r.startswith("..") else r


def head(cell, corner, pex, extra=""):
    c = CORNERS[corner]
    return (f"* {cell.name} {corner}\n.lib \"{library(c['section'], devices_of(pex))}\" {c['section']}\n.include \"{pex}\"\n"
            f".temp {c['temp']}\n.options method=gear {extra}\n")


def dut(k, cell, ports, conn):
    """Instance k of the cell; conn maps pin names to node names."""
    return f"X{k} " + " ".join(conn[p] for p in ports) + f" {cell.name}\n"


def run_deck(wd, name, deck, npoints, times=None, cpu=None):
    """Run one deck in its own ngspice process, here (alder.char.pool:
    the local path's task); return the parsed RESULT rows
    [(i, j, tend, {name: value})]; its wall time goes to times[name],
    its CPU time (the process's own) to cpu[name]."""
    return _rows(wd, name, pool.run_here(wd, name, deck), npoints, times, cpu)


def _rows(wd, name, res, npoints, times=None, cpu=None):
    """The RESULT rows of a deck's run (pool's task result, its .log
    already in wd); AlderError naming the deck and its log when ngspice
    failed or a point is missing or unreadable."""
    path = os.path.join(wd, name + ".sp")
    stdout = res["stdout"]
    if times is not None:
        times[name] = round(res["wall_s"], 1)
    if cpu is not None:
        cpu[name] = round(res["cpu_s"], 1)
    rows = re.findall(r"^RESULT (.*)$", stdout, re.M)
    if res["returncode"] or len(rows) != npoints:
        tail = "\n".join(stdout.splitlines()[-12:])
        raise AlderError(f"ngspice failed on {path} (exit {res['returncode']}, {len(rows)}/{npoints} points), "
                         f"see {name}.log:\n{tail}")
    out = []
    for r in rows:
        t = r.split()
        try:
            i, j, tend = int(t[0]), int(t[1]), float(t[2])
        except (IndexError, ValueError):
            raise AlderError(f"{path}: unreadable RESULT line {r!r} (see {name}.log)") from None
        d = {}
        for kv in t[3:]:
            k, _, v = kv.partition("=")
            try:
                d[k] = float(v)
            except ValueError:
                raise AlderError(f"{path}: measure {k} unreadable ({v!r})")
            if abs(d[k]) >= 1e98:
                raise AlderError(f"{path}: measure {k} failed at point {t[0]},{t[1]} (see {name}.log)")
        out.append((i, j, tend, d))
    return out


def run_all(plans, wd, progress=None):
    """Run the jobs of several corners on one pool (alder.char.pool: local
    threads, or a Dask cluster when $ALDER_DASK_SCHEDULER is set); jobs are
    (name, deck, npoints, kind, meta, cost[, then, count]), the costliest
    first; a job's `then(wd, rows)`, if any, gives `count` more jobs to run
    once it is done (a flop's arc decks after the sequence ran once).  progress(done, total,
    cpu_s) is called as each deck ends.
    Returns ([(corner, job, rows)] in corner and job-name order,
    {wall_s, cpu_s, jobs, processes, deck_s, deck_cpu_s}): cpu_s the sum of
    the ngspice processes' own CPU seconds, processes the pool's size (a
    cluster's: its workers' threads)."""
    spiceinit(wd)
    t = time.time()
    todo = [(c, j) for c, pl in plans.items() for j in pl["jobs"]]
    times, cpu, own = {}, {}, []
    res, pending = [], {}
    with pool.executor(pool_size) as ex:
        def submit(jobs):
            for c, j in sorted(jobs, key=lambda cj: -cj[1][5]):
                pending[ex.submit(wd, j[0], j[1])] = (c, j)
        submit(todo)
        total = len(todo) + sum(j[7] for _, j in todo if len(j) > 7)     # with the follow-ups each job announces
        while pending:
            for f in ex.first_done(pending):
                c, j = pending.pop(f)
                r = ex.result(f, wd, j[0])
                own.append(r["cpu_s"])
                rows = _rows(wd, j[0], r, j[2], times, cpu)
                if len(j) > 6 and j[6]:
                    more = [(c, x) for x in j[6](wd, rows)]
                    total += len(more) - (j[7] if len(j) > 7 else 0)
                    submit(more)
                else:
                    res.append((c, j, rows))
                if progress:
                    progress(len(cpu), total, sum(cpu.values()))
    res.sort(key=lambda r: (r[0], r[1][0]))
    return res, dict(wall_s=round(time.time() - t, 1), cpu_s=round(sum(own), 1),
                     jobs=len(cpu), processes=ex.processes, deck_s=times, deck_cpu_s=cpu)


def node(pin, k):
    """The node of DUT k's pin (inputs and outputs)."""
    return f"{pin.lower()}{k}"


def wave_dut(k, cell, ports, waves, vdd, loads=None, unit=1e-9):
    """DUT k with its own supply p<k> (source Vp<k>), each input driven by its
    own PWL source V<pin><k> from `waves`, each output on node <out><k> with
    the load loads[out] (a number in pF or a .param name in pF), if any;
    the waves' times are in units of `unit` s (ns by default)."""
    conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{k}", "VPB": f"p{k}"}
    conn.update({p: node(p, k) for p in cell.inputs + cell.outputs})
    s = f"Vp{k} p{k} 0 {vdd}\n"
    for p in cell.inputs:
        s += f"V{node(p, k)} {node(p, k)} 0 {waves.pwl(p, vdd, unit)}\n"
    for o, c in (loads or {}).items():
        s += f"C{node(o, k)} {node(o, k)} 0 " + (f"{c:g}p\n" if isinstance(c, (int, float)) else f"{{{c}*1e-12}}\n")
    return s + dut(k, cell, ports, conn)
