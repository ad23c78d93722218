"""Liberty view of a combinational cell, characterised from its parasitic
(PEX) netlist with plain ngspice, on the kit twin's own table grid.

    characterise(cell, corner) -> dict      raw figures (also kept as JSON)
    write(cell, corner) -> path             build/<cell>/lib/<cell>__<corner>.lib
    write_all(cell) -> [paths]              both corners, one shared pool
    check(cell, views=None) -> (ok, reasons)

Conventions are the kit's (read from its Liberty header and checked):
delay 50%-50%, transition 20%-80%, drawn input ramp 0-100% = slew/0.6;
ns / pF / V / mA / kohm / nW, energy in pJ.  Internal energy of an output
edge = E(VPWR) - C_load*VDD^2/2 (the kit's split).  Each arc is simulated in
every sensitising state of the other inputs; delays, transitions and pin
capacitances take the worst state, energies the mean (both kept in the JSON).
Leakage per state is read from a long transient (see _leak_deck).
"""
import concurrent.futures as cf
import itertools
import json
import os
import re
import resource
import subprocess
import time

from alder import AlderError
from alder.cell import Cell
from alder.kit import kit
from alder.sim import CORNERS as SIM_CORNERS
from alder.tools import env, spiceinit

# Liberty corner name -> the function check's corner (alder.sim: section, VDD, C) and the kit Liberty
CORNERS = {name: dict(zip(("section", "vdd", "temp"), SIM_CORNERS[sec]), kitlib=kitlib)
           for name, sec, kitlib in (("tt_025C_1v80", "tt", "sc_lib_tt"), ("ss_100C_1v60", "ss", "sc_lib_ss"))}
MAX_TRANSITION = 1.5   # ns, the kit's max_transition (default and per pin)
POOL = 4             # never more ngspice processes at once
CHUNKS = 4           # delay decks per corner (points split between them)
SLEW_FRAC = 0.6      # 20%-80% of a linear ramp
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


def _cell(cell):
    return cell if isinstance(cell, Cell) else Cell(cell)


def kit_twin(cell):
    """The kit cell whose table grid we reuse: al_maj3_1 -> sky130_fd_sc_hd__maj3_1."""
    return "sky130_fd_sc_hd__" + re.sub(r"^al_", "", cell.name)


# ---------------------------------------------------------------- Liberty parser

_TOK = re.compile(r'\s+|\\\s*\n|/\*.*?\*/|//[^\n]*|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"\\]+)', re.S)


class Group:
    """A Liberty group: kind ("cell"), args, simple attrs (name -> text),
    complex attrs (name -> list of arg lists) and subgroups in order."""

    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.complex, self.groups = kind, args, {}, {}, []

    def all(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]

    def one(self, kind, arg=None):
        g = self.all(kind, arg)
        if len(g) != 1:
            raise AlderError(f"Liberty: expected one {kind}({arg or ''}) in {self.kind}({','.join(self.args)}), found {len(g)}")
        return g[0]

    def nums(self, name):
        """index_1 / values of a table as floats (a list, or a list of rows)."""
        rows = [[float(x) for x in a.split(",")] for a in self.complex[name][0]]
        return rows[0] if name.startswith("index") else rows


def _tokens(text):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise AlderError(f"Liberty: cannot read {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1):
            yield m.group(1)[1:-1]
        elif m.group(2) or m.group(3):
            yield m.group(2) or m.group(3)


def parse(text):
    """Parse Liberty text; returns the top group (library, or a cell block)."""
    toks = list(_tokens(text))
    i = 0

    def body(g, end):
        nonlocal i
        while i < len(toks) and toks[i] != end:
            name = toks[i]
            i += 1
            if toks[i] == ":":
                j = toks.index(";", i)
                g.attrs[name] = " ".join(toks[i + 1:j])
                i = j + 1
            elif toks[i] == "(":
                j = toks.index(")", i)
                args = [t for t in toks[i + 1:j] if t != ","]
                i = j + 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    sub = Group(name, args)
                    body(sub, "}")
                    i += 1
                    g.groups.append(sub)
                else:
                    g.complex.setdefault(name, []).append(args)
                    if i < len(toks) and toks[i] == ";":
                        i += 1
            else:
                raise AlderError(f"Liberty: unexpected {toks[i]!r} after {name!r}")
        return g

    try:
        top = body(Group("", []), None)
    except (ValueError, IndexError):
        raise AlderError("Liberty: unbalanced or truncated text")
    if len(top.groups) != 1:
        raise AlderError("Liberty: expected one top group")
    return top.groups[0]


def read(path):
    if not os.path.isfile(path):
        raise AlderError(f"no Liberty file {path}")
    with open(path) as f:
        return parse(f.read())


_KIT = {}


def kit_cell(corner, name):
    """(header attrs, cell group) of a kit cell, without parsing the 13 MB file."""
    key = (corner, name)
    if key not in _KIT:
        with open(getattr(kit(), CORNERS[corner]["kitlib"])) as f:
            text = f.read()
        head = text[:text.index("cell (")]
        start = text.find(f'cell ("{name}")')
        if start < 0:
            raise AlderError(f"kit Liberty of {corner} has no cell {name}")
        depth, j = 0, text.index("{", start)
        for j in range(j, len(text)):
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            if depth == 0:
                break
        attrs = dict(re.findall(r"^\s*(\w+)\s*:\s*\"?([^\";]+)\"?\s*;", head, re.M))
        _KIT[key] = (attrs, parse(text[start:j + 1]))
    return _KIT[key]


def _kit_grid(corner, cell):
    """The kit twin's delay grid (slews, loads), its input-power slews, and its
    header conventions checked against ours."""
    attrs, kc = kit_cell(corner, kit_twin(cell))
    want = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
            "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
            "input_threshold_pct_rise": 50, "output_threshold_pct_rise": 50,
            "input_threshold_pct_fall": 50, "output_threshold_pct_fall": 50,
            "slew_derate_from_library": 1, "time_unit": None, "nom_voltage": CORNERS[corner]["vdd"],
            "nom_temperature": CORNERS[corner]["temp"]}
    for k, v in want.items():
        got = attrs.get(k)
        if got is None or (v is None and got != "1ns") or (v is not None and abs(float(got) - v) > 1e-9):
            raise AlderError(f"kit Liberty {corner}: {k} = {got}, expected {v or '1ns'}")
    t = kit_output(kc).all("timing")[0].all("cell_rise")[0]
    pw = [g for p in kc.all("pin") for ip in p.all("internal_power") for g in ip.all("rise_power")
          if "related_pin" not in ip.attrs]
    return t.nums("index_1"), t.nums("index_2"), (pw[0].nums("index_1") if pw else t.nums("index_1"))


def kit_output(kc):
    outs = [p for p in kc.all("pin") if p.attrs.get("direction") == "output"]
    if len(outs) != 1:
        raise AlderError(f"kit cell {kc.args[0]}: expected one output pin")
    return outs[0]


# ---------------------------------------------------------------- logic from the model

def truth_table(cell):
    """{input vector (tuple of 0/1 in cell.inputs order): output} from iverilog."""
    ins, out = cell.inputs, cell.outputs
    if len(out) != 1:
        raise AlderError(f"{cell.name}: only single-output cells are characterised")
    wd = cell.sub("lib", "logic")
    n = len(ins)
    tb = os.path.join(wd, "tt_tb.v")
    with open(tb, "w") as f:
        f.write(f"module tb; reg [{n - 1}:0] v; wire y; integer k;\n"
                f"  {cell.name} dut({', '.join(f'.{p}(v[{n - 1 - i}])' for i, p in enumerate(ins))}, .{out[0]}(y));\n"
                f"  initial begin for (k = 0; k < {2 ** n}; k = k + 1) begin v = k; #1 $display(\"TT %b %b\", v, y); end end\nendmodule\n")
    exe = os.path.join(wd, "tt.vvp")
    for cmd in (["iverilog", "-o", exe, tb, cell.model], ["vvp", "-n", exe]):
        p = subprocess.run(cmd, cwd=wd, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        if p.returncode:
            raise AlderError(f"{' '.join(cmd[:1])} on {cell.model} failed:\n{p.stdout}")
    tt = {tuple(int(c) for c in v): int(y) for v, y in re.findall(r"^TT (\d+) ([01xz])", p.stdout, re.M)
          if y in "01"}
    if len(tt) != 2 ** n:
        raise AlderError(f"{cell.model}: the model does not give 0/1 for every input vector:\n{p.stdout}")
    return tt


def sop(ins, tt):
    """Minimal sum of products (all primes, then an essential-first cover) in kit text."""
    n = len(ins)
    ones = {v for v, y in tt.items() if y}
    if not ones or len(ones) == 2 ** n:
        return "1" if ones else "0"
    cubes = [c for c in itertools.product((0, 1, None), repeat=n)
             if all(tt[v] for v in itertools.product(*[(x,) if x is not None else (0, 1) for x in c]))]
    cover = lambda c: {v for v in ones if all(x is None or x == b for x, b in zip(c, v))}
    primes = [c for c in cubes if not any(d != c and cover(c) < cover(d) for d in cubes)]
    chosen, left = [], set(ones)
    while left:
        ess = [c for c in primes if any(sum(v in cover(d) for d in primes) == 1 for v in cover(c) & left)]
        c = max(ess or primes, key=lambda c: (len(cover(c) & left), -sum(x is not None for x in c)))
        chosen.append(c)
        left -= cover(c)
    terms = []
    for c in sorted(chosen, key=lambda c: [(0 if x is not None else 1, x) for x in c]):
        lits = [("" if x else "!") + p for p, x in zip(ins, c) if x is not None]
        terms.append(lits[0] if len(lits) == 1 else "(" + "&".join(lits) + ")")
    return " | ".join(terms)


def eval_function(expr, values):
    """Evaluate a Liberty function ("(A&B) | !C") for {pin: 0/1}."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("*", " and ").replace("+", " or ")
    return int(bool(eval(py, {"__builtins__": {}})))


def logic(cell):
    """function text, per input its unateness and its sensitising / quiet
    states of the other inputs (checked against the model's truth table)."""
    ins = cell.inputs
    tt = truth_table(cell)
    fn = sop(ins, tt)
    for v, y in tt.items():
        if eval_function(fn, dict(zip(ins, v))) != y:
            raise AlderError(f"{cell.name}: function {fn!r} disagrees with the model at {v}")
    arcs = {}
    for i, p in enumerate(ins):
        sens, quiet, signs = [], [], set()
        for v in itertools.product((0, 1), repeat=len(ins) - 1):
            lo, hi = v[:i] + (0,) + v[i:], v[:i] + (1,) + v[i:]
            st = dict(zip([q for q in ins if q != p], v))
            if tt[lo] != tt[hi]:
                sens.append(st)
                signs.add(tt[hi] - tt[lo])
            else:
                quiet.append(st)
        if not sens:
            continue
        if len(signs) != 1:
            raise AlderError(f"{cell.name}: input {p} is not unate; not supported")
        arcs[p] = dict(sense="positive_unate" if signs == {1} else "negative_unate", sens=sens, quiet=quiet)
    return fn, arcs, tt


# ---------------------------------------------------------------- ngspice decks

def pex_netlist(cell):
    p = os.path.join(cell.build, "pex", cell.name + ".pex.spice")
    if not os.path.isfile(p):
        raise AlderError(f"no parasitic netlist {p}; run `make CELL={cell.name} pex` first")
    from alder.cell import subckt_pins
    ports = subckt_pins(p, cell.name)
    want = set(cell.inputs + cell.outputs + ["VGND", "VNB", "VPB", "VPWR"])
    if set(ports) != want:
        raise AlderError(f"{p}: subckt ports {ports} are not {sorted(want)}")
    return p, ports


def _dut(k, cell, ports, conn):
    """Instance k of the cell; conn maps pin names to node names."""
    return f"X{k} " + " ".join(conn[p] for p in ports) + f" {cell.name}\n"


def _head(cell, corner, pex, extra=""):
    c = CORNERS[corner]
    return (f"* {cell.name} {corner}\n.lib \"{kit().models}\" {c['section']}\n.include \"{pex}\"\n"
            f".temp {c['temp']}\n.options method=gear {extra}\n")


def _tstop_tw(slew, load, corner):
    """Drawn ramp, and the time allowed for each edge (input ramp + output settle)."""
    tr = slew / SLEW_FRAC
    k = 60.0 if CORNERS[corner]["section"] == "tt" else 90.0      # ns/pF, ~4x the output slew
    return tr, tr + 1.0 + k * load


_PWL = "PWL(0 0 {{t0}} 0 {{t0+tr}} {vdd} {{t0+tw}} {vdd} {{t0+tw+tr}} 0)"


def _driven_dut(k, cell, ports, pin, state, vdd):
    """DUT k with its own supply p<k>, input pin driven by the ramp source
    i<k>, the other inputs tied per state, output on y<k>."""
    conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{k}", "VPB": f"p{k}", pin: f"i{k}", cell.outputs[0]: f"y{k}"}
    conn.update({q: f"p{k}" if b else "0" for q, b in state.items()})
    return f"Vp{k} p{k} 0 {vdd}\nVi{k} i{k} 0 {_PWL.format(vdd=vdd)}\n" + _dut(k, cell, ports, conn)


def _delay_deck(cell, corner, pex, ports, arcs, points):
    """One tran per (slew, load) point; every sensitising state of every arc is
    its own DUT with its own supply; the input rises at T0 and falls at T0+tw."""
    vdd = CORNERS[corner]["vdd"]
    t0 = 0.1
    s = _head(cell, corner, pex) + f".param t0={t0}n tr=0.1n tw=2n cl=1f\n"
    duts = []
    for p, a in arcs.items():
        for st in a["sens"]:
            k = len(duts)
            duts.append((k, p, st, a["sense"]))
            s += _driven_dut(k, cell, ports, p, st, vdd) + f"C{k} y{k} 0 {{cl}}\n"
    s += ".control\n"
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for n, (i, j, slew, load) in enumerate(points):
        tr, tw = _tstop_tw(slew, load, corner)
        tstop = t0 + 2 * tw
        s += f"alterparam tr={tr:.6g}n\nalterparam tw={tw:.6g}n\nalterparam cl={load:.6g}p\nreset\n"
        tmax = min(10.0, max(1.0, 25 * slew + 200 * load))        # ps: fine steps on fast edges
        s += f"tran 1p {tstop:.6g}n 0 {tmax:.3g}p\n"
        s += "let tend = time[length(time)-1]\n"
        res = [f"{i} {j} $&tend"]
        for k, p, st, sense in duts:
            ed = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            ms = {  # name: meas text
                f"d{ed[0][0]}{k}": f"trig v(i{k}) val={half} rise=1 targ v(y{k}) val={half} {ed[0]}=1",
                f"d{ed[1][0]}{k}": f"trig v(i{k}) val={half} fall=1 targ v(y{k}) val={half} {ed[1]}=1",
                f"tr{k}": f"trig v(y{k}) val={lo} rise=1 targ v(y{k}) val={hi} rise=1",
                f"tf{k}": f"trig v(y{k}) val={hi} fall=1 targ v(y{k}) val={lo} fall=1",
                f"ea{k}": f"integ i(vp{k}) from={t0}n to={t0 + tw:.6g}n",
                f"eb{k}": f"integ i(vp{k}) from={t0 + tw:.6g}n to={tstop:.6g}n",
                f"qa{k}": f"integ i(vi{k}) from={t0}n to={t0 + tw:.6g}n",
                f"qb{k}": f"integ i(vi{k}) from={t0 + tw:.6g}n to={tstop:.6g}n",
            }
            for m, t in ms.items():
                s += f"let {m} = 1e99\nmeas tran {m} {t}\n"
            res.append(" ".join(f"{m}=$&{m}" for m in ms))
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", duts


def _quiet_deck(cell, corner, pex, ports, arcs, slews):
    """Input-pin energy: each input toggles in each quiet state (output still)."""
    vdd = CORNERS[corner]["vdd"]
    t0 = 0.1
    s = _head(cell, corner, pex) + f".param t0={t0}n tr=0.1n tw=2n\n"
    duts = []
    for p, a in arcs.items():
        for st in a["quiet"]:
            k = len(duts)
            duts.append((k, p, st))
            s += _driven_dut(k, cell, ports, p, st, vdd)
    s += ".control\n"
    for i, slew in enumerate(slews):
        tr, tw = slew / SLEW_FRAC, slew / SLEW_FRAC + 1.0
        tstop = t0 + 2 * tw
        tmax = min(10.0, max(1.0, 25 * slew))
        s += f"alterparam tr={tr:.6g}n\nalterparam tw={tw:.6g}n\nreset\ntran 1p {tstop:.6g}n 0 {tmax:.3g}p\n"
        s += "let tend = time[length(time)-1]\n"
        res = [f"{i} 0 $&tend"]
        for k, p, st in duts:
            for m, a, b in ((f"ea{k}", t0, t0 + tw), (f"eb{k}", t0 + tw, tstop)):
                s += f"let {m} = 1e99\nmeas tran {m} integ i(vp{k}) from={a:.6g}n to={b:.6g}n\n"
            res.append(f"ea{k}=$&ea{k} eb{k}=$&eb{k}")
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", duts


LEAK_AT = (0.5, 1.0)   # s: leakage read twice in one long transient; the readings must agree
LEAK_AGREE = 0.01      # relative


def _leak_deck(cell, corner, pex, ports):
    """One DUT per input vector; a static `op` often fails on a node between
    two off devices, and ngspice's fallback stops before that node settles,
    so the supply current is read at LEAK_AT[0] and LEAK_AT[1] of a long
    transient instead, and _figures takes it only when both agree."""
    vdd = CORNERS[corner]["vdd"]
    s = _head(cell, corner, pex, "gmin=1e-18 abstol=1e-18 reltol=1e-6")
    vecs = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for k, v in enumerate(vecs):
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{k}", "VPB": f"p{k}", cell.outputs[0]: f"y{k}"}
        conn.update({q: f"p{k}" if b else "0" for q, b in zip(cell.inputs, v)})
        s += f"Vp{k} p{k} 0 {vdd}\n" + _dut(k, cell, ports, conn)
    t1, t2 = LEAK_AT
    s += f".control\ntran {t2 / 100:g} {t2:g} 0 {t2 / 100:g}\n"
    for k in range(len(vecs)):
        s += f"meas tran la{k} find i(vp{k}) at={t1:g}\nmeas tran l{k} find i(vp{k}) at={t2:g}\n"
    s += "echo \"RESULT 0 0 0 " + " ".join(f"la{k}=$&la{k} l{k}=$&l{k}" for k in range(len(vecs)))
    return s + "\"\n.endc\n.end\n", vecs


def _run_deck(wd, name, deck, npoints):
    """Run one deck in its own ngspice process; return the parsed RESULT lines."""
    path = os.path.join(wd, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    e = env()
    e["OMP_NUM_THREADS"] = "1"
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=wd, env=e, text=True,
                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(wd, name + ".log"), "w") as f:
        f.write(p.stdout)
    rows = re.findall(r"^RESULT (.*)$", p.stdout, re.M)
    if p.returncode or len(rows) != npoints:
        tail = "\n".join(p.stdout.splitlines()[-12:])
        raise AlderError(f"ngspice failed on {path} (exit {p.returncode}, {len(rows)}/{npoints} points), "
                         f"see {name}.log:\n{tail}")
    out = []
    for r in rows:
        t = r.split()
        d = {}
        for kv in t[3:]:
            k, _, v = kv.partition("=")
            try:
                d[k] = float(v)
            except ValueError:
                raise AlderError(f"{path}: measure {k} unreadable ({v!r})")
            if abs(d[k]) >= 1e98:
                raise AlderError(f"{path}: measure {k} failed at point {t[0]},{t[1]} (see {name}.log)")
        out.append((int(t[0]), int(t[1]), float(t[2]), d))
    return out


# ---------------------------------------------------------------- characterisation

def _jobs(cell, corner, points=None):
    """Decks for one corner: (name, deck, npoints, kind, meta)."""
    pex, ports = pex_netlist(cell)
    fn, arcs, tt = logic(cell)
    slews, loads, pslews = _kit_grid(corner, cell)
    grid = points or [(i, j, s, l) for i, s in enumerate(slews) for j, l in enumerate(loads)]
    # balance the chunks by simulated time
    chunks = [[] for _ in range(min(CHUNKS, len(grid)))]
    for pt in sorted(grid, key=lambda p: -sum(_tstop_tw(p[2], p[3], corner))):
        min(chunks, key=lambda c: sum(sum(_tstop_tw(p[2], p[3], corner)) for p in c)).append(pt)
    jobs = []
    for n, ch in enumerate(chunks):
        deck, duts = _delay_deck(cell, corner, pex, ports, arcs, sorted(ch))
        jobs.append((f"{corner}_delay{n}", deck, len(ch), "delay", duts))
    if points is None:
        deck, duts = _quiet_deck(cell, corner, pex, ports, arcs, pslews)
        if duts:
            jobs.append((f"{corner}_pinpower", deck, len(pslews), "quiet", duts))
        deck, vecs = _leak_deck(cell, corner, pex, ports)
        jobs.append((f"{corner}_leak", deck, 1, "leak", vecs))
    return dict(fn=fn, arcs=arcs, slews=slews, loads=loads, pslews=pslews, jobs=jobs)


def _run_all(cell, plans, wd):
    """Run the jobs of several corners on one pool of at most POOL processes."""
    spiceinit(wd)
    t, r0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    todo = [(c, j) for c, pl in plans.items() for j in pl["jobs"]]
    todo.sort(key=lambda cj: -cj[1][2])
    with cf.ThreadPoolExecutor(POOL) as ex:
        futs = [(c, j, ex.submit(_run_deck, wd, j[0], j[1], j[2])) for c, j in todo]
        res = [(c, j, f.result()) for c, j, f in futs]
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return res, dict(wall_s=round(time.time() - t, 1), cpu_s=round(r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime, 1))


def _figures(cell, corner, plan, results):
    """Tables from the RESULT rows."""
    vdd = CORNERS[corner]["vdd"]
    slews, loads = plan["slews"], plan["loads"]
    ni, nj = len(slews), len(loads)
    arcs = {p: dict(sense=a["sense"], states=a["sens"], per_state=[]) for p, a in plan["arcs"].items()}
    pins = {p: {} for p in cell.inputs}
    blank = lambda: [[None] * nj for _ in range(ni)]
    per = {}  # (pin, state index) -> {table: grid}
    leak = None
    for _, (name, _, _, kind, meta), rows in results:
        for i, j, tend, d in rows:
            if kind == "leak":
                for k, v in enumerate(meta):
                    a, b = d[f"la{k}"], d[f"l{k}"]
                    if abs(a - b) > LEAK_AGREE * abs(b):
                        raise AlderError(f"{name}: leakage of state {v} not settled: {a:.4g} A at {LEAK_AT[0]} s, "
                                         f"{b:.4g} A at {LEAK_AT[1]} s")
                leak = [(v, -d[f"l{k}"] * vdd * 1e9) for k, v in enumerate(meta)]
                continue
            tstop = (0.1 + 2 * (_tstop_tw(slews[i], loads[j], corner)[1] if kind == "delay"
                                else plan["pslews"][i] / SLEW_FRAC + 1.0)) * 1e-9
            if tend < tstop * (1 - 1e-4):
                raise AlderError(f"{name}: transient stopped at {tend:g} s of {tstop:g} s (point {i},{j})")
            if kind == "quiet":
                for k, p, st in meta:
                    e = pins[p].setdefault("quiet", {}).setdefault(i, [])
                    e.append((-d[f"ea{k}"] * vdd * 1e12, -d[f"eb{k}"] * vdd * 1e12))
                continue
            half = 0.5 * loads[j] * 1e-12 * vdd ** 2
            for k, p, st, sense in meta:
                t = per.setdefault((p, k), {n: blank() for n in TIMING + POWER + ("qa", "qb")})
                rise_first = sense == "positive_unate"
                ea, eb = -d[f"ea{k}"] * vdd, -d[f"eb{k}"] * vdd        # J from VPWR per edge
                t["cell_rise"][i][j] = d[f"dr{k}"] * 1e9
                t["cell_fall"][i][j] = d[f"df{k}"] * 1e9
                t["rise_transition"][i][j] = d[f"tr{k}"] * 1e9
                t["fall_transition"][i][j] = d[f"tf{k}"] * 1e9
                t["rise_power"][i][j] = ((ea if rise_first else eb) - half) * 1e12
                t["fall_power"][i][j] = ((eb if rise_first else ea) - half) * 1e12
                t["qa"][i][j], t["qb"][i][j] = -d[f"qa{k}"] / vdd * 1e12, d[f"qb{k}"] / vdd * 1e12
    for (p, k), t in sorted(per.items()):
        if any(v is None for tab in t.values() for row in tab for v in row):
            raise AlderError(f"{cell.name} {corner}: missing points for arc {p}")
        arcs[p]["per_state"].append(t)
    for p, a in arcs.items():
        ts = a["per_state"]
        for n in TIMING:
            a[n] = [[max(t[n][i][j] for t in ts) for j in range(nj)] for i in range(ni)]
        for n in POWER:
            a[n] = [[sum(t[n][i][j] for t in ts) / len(ts) for j in range(nj)] for i in range(ni)]
        mi, mj = ni // 2, nj // 2          # input charge at the kit's mid slew / mid load
        pins[p]["states_rise_capacitance"] = [t["qa"][mi][mj] for t in ts]
        pins[p]["states_fall_capacitance"] = [t["qb"][mi][mj] for t in ts]
        pins[p]["rise_capacitance"] = max(pins[p]["states_rise_capacitance"])      # the worst state
        pins[p]["fall_capacitance"] = max(pins[p]["states_fall_capacitance"])
        pins[p]["capacitance"] = (pins[p]["rise_capacitance"] + pins[p]["fall_capacitance"]) / 2
        if "quiet" in pins[p]:
            q = pins[p].pop("quiet")
            pins[p]["rise_power"] = [sum(e[0] for e in q[i]) / len(q[i]) for i in range(len(plan["pslews"]))]
            pins[p]["fall_power"] = [sum(e[1] for e in q[i]) / len(q[i]) for i in range(len(plan["pslews"]))]
        for t in ts:
            t.pop("qa"), t.pop("qb")
    if leak is None:
        raise AlderError(f"{cell.name} {corner}: no leakage result")
    whens = [("&".join(("" if b else "!") + q for q, b in zip(cell.inputs, v)), w) for v, w in leak]
    return dict(slews=slews, loads=loads, pslews=plan["pslews"], arcs=arcs, pins=pins,
                leakage=whens, cell_leakage_power=sum(w for _, w in whens) / len(whens))


def area(cell):
    for p in (os.path.join(cell.views, cell.name + ".lef"), os.path.join(cell.build, "lef", cell.name + ".lef")):
        if os.path.isfile(p):
            m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(p).read(), re.M)
            if m:
                return round(float(m.group(1)) * float(m.group(2)), 6)
    raise AlderError(f"{cell.name}: no LEF (views or build) to take the cell size from; run `make lef` first")


def _kit_figures(corner, cell, fig):
    """The kit twin's figures at its mid slew / mid load, for the report."""
    _, kc = kit_cell(corner, kit_twin(cell))
    kout = kit_output(kc)
    mi, mj = len(fig["slews"]) // 2, len(fig["loads"]) // 2
    k = {"name": kit_twin(cell), "point": dict(slew=fig["slews"][mi], load=fig["loads"][mj]), "arcs": {}, "pins": {},
         "cell_leakage_power": float(kc.attrs["cell_leakage_power"])}
    for t in kout.all("timing"):
        p = t.attrs["related_pin"]
        k["arcs"][p] = {n: t.one(n).nums("values")[mi][mj] for n in TIMING}
    for ip in kout.all("internal_power"):
        k["arcs"][ip.attrs["related_pin"]].update({n: ip.one(n).nums("values")[mi][mj] for n in POWER})
    for p in kc.all("pin"):
        if p.attrs.get("direction") == "input":
            k["pins"][p.args[0]] = {n: float(p.attrs[n]) for n in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return k


def characterise_many(cell, corners=tuple(CORNERS)):
    """{corner: figures} for several corners, all decks on one pool."""
    cell = _cell(cell)
    for c in corners:
        if c not in CORNERS:
            raise AlderError(f"unknown corner {c}; corners: {' '.join(CORNERS)}")
    wd = cell.sub("lib", "run")
    plans = {c: _jobs(cell, c) for c in corners}
    results, timing = _run_all(cell, plans, wd)
    out = {}
    for c in corners:
        fig = _figures(cell, c, plans[c], [r for r in results if r[0] == c])
        fig.update(cell=cell.name, corner=c, vdd=CORNERS[c]["vdd"], temp=CORNERS[c]["temp"],
                   function=plans[c]["fn"], output=cell.outputs[0], area=area(cell),
                   kit=_kit_figures(c, cell, fig), run=timing)
        with open(os.path.join(cell.sub("lib"), f"{cell.name}__{c}.json"), "w") as f:
            json.dump(fig, f, indent=1)
        out[c] = fig
    return out


def characterise(cell, corner):
    return characterise_many(cell, (corner,))[corner]


def simulate_point(cell, corner, slew, load):
    """cell_rise/... of every arc at one (off-grid) point: {pin: {table: value}}."""
    cell = _cell(cell)
    plan = _jobs(cell, corner, points=[(0, 0, slew, load)])
    wd = cell.sub("lib", "point")
    res, _ = _run_all(cell, {corner: plan}, wd)
    out = {}
    for _, (name, _, _, _, duts), rows in res:
        for _, _, _, d in rows:
            for k, p, st, sense in duts:
                v = {"cell_rise": d[f"dr{k}"] * 1e9, "cell_fall": d[f"df{k}"] * 1e9,
                     "rise_transition": d[f"tr{k}"] * 1e9, "fall_transition": d[f"tf{k}"] * 1e9}
                o = out.setdefault(p, {})
                for n, x in v.items():
                    o[n] = max(o.get(n, x), x)
    return out


# ---------------------------------------------------------------- Liberty text

def _row(xs):
    return ", ".join(f"{x:.10f}" for x in xs)


def _table(kind, template, idx1, idx2, vals, ind):
    s = f'{ind}{kind} ("{template}") {{\n{ind}    index_1("{_row(idx1)}");\n'
    if idx2 is None:
        return s + f'{ind}    values("{_row(vals)}");\n{ind}}}\n'
    s += f'{ind}    index_2("{_row(idx2)}");\n{ind}    values('
    s += (", \\\n" + ind + "        ").join(f'"{_row(r)}"' for r in vals)
    return s + f");\n{ind}}}\n"


def liberty_text(fig):
    c, vdd = fig["corner"], fig["vdd"]
    n1, n2 = len(fig["slews"]), len(fig["loads"])
    np1 = len(fig["pslews"])
    lib = f"{fig['cell']}__{c}"
    s = f"""/* {fig['cell']} at {c}: characterised by alder.liberty from the parasitic netlist with ngspice
   (.lib {CORNERS[c]['section']}, {vdd} V, {fig['temp']} C) on the grid of the kit's {fig['kit']['name']}.
   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy = E(VPWR) - C*VDD^2/2. */
library ("{lib}") {{
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : {MAX_TRANSITION:.10f};
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "{c}";
    operating_conditions ("{c}") {{
        voltage : {vdd:.10f};
        process : 1.0000000000;
        temperature : {fig['temp']:.10f};
        tree_type : "balanced_tree";
    }}
    power_lut_template ("power_inputs_1") {{
        variable_1 : "input_transition_time";
        index_1("{', '.join(str(i + 1) for i in range(np1))}");
    }}
    power_lut_template ("power_outputs_1") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("{', '.join(str(i + 1) for i in range(n1))}");
        index_2("{', '.join(str(i + 1) for i in range(n2))}");
    }}
    lu_table_template ("del_1_{n1}_{n2}") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("{', '.join(str(i + 1) for i in range(n1))}");
        index_2("{', '.join(str(i + 1) for i in range(n2))}");
    }}
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", {vdd:.10f});
    voltage_map("VPWR", {vdd:.10f});
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : {fig['temp']:.10f};
    nom_voltage : {vdd:.10f};
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("{fig['cell']}") {{
"""
    I = " " * 8
    for when, w in fig["leakage"]:
        s += f'{I}leakage_power () {{\n{I}    value : {w:.10f};\n{I}    when : "{when}";\n{I}}}\n'
    s += f"{I}area : {fig['area']:.10f};\n{I}cell_leakage_power : {fig['cell_leakage_power']:.10f};\n"
    for pg, typ, name in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                          ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        s += f'{I}pg_pin ("{pg}") {{\n{I}    pg_type : "{typ}";\n'
        s += (f'{I}    related_bias_pin : "{name}";\n' if name else f'{I}    physical_connection : "device_layer";\n')
        s += f'{I}    voltage_name : "{pg}";\n{I}}}\n'
    J = I + "    "
    for p, d in fig["pins"].items():
        s += f'{I}pin ("{p}") {{\n{J}capacitance : {d["capacitance"]:.10f};\n{J}direction : "input";\n'
        s += f'{J}fall_capacitance : {d["fall_capacitance"]:.10f};\n'
        if "rise_power" in d:
            s += f"{J}internal_power () {{\n"
            for n in ("fall_power", "rise_power"):
                s += _table(n, "power_inputs_1", fig["pslews"], None, d[n], J + "    ")
            s += f"{J}}}\n"
        s += (f'{J}max_transition : {MAX_TRANSITION:.10f};\n{J}related_ground_pin : "VGND";\n'
              f'{J}related_power_pin : "VPWR";\n{J}rise_capacitance : {d["rise_capacitance"]:.10f};\n{I}}}\n')
    maxcap = max_load(fig)
    s += f'{I}pin ("{fig["output"]}") {{\n{J}direction : "output";\n{J}function : "{fig["function"]}";\n'
    K = J + "    "
    for p, a in fig["arcs"].items():
        s += f"{J}internal_power () {{\n"
        s += _table("fall_power", "power_outputs_1", fig["slews"], fig["loads"], a["fall_power"], K)
        s += f'{K}related_pin : "{p}";\n'
        s += _table("rise_power", "power_outputs_1", fig["slews"], fig["loads"], a["rise_power"], K) + f"{J}}}\n"
    s += (f"{J}max_capacitance : {maxcap:.10f};\n{J}max_transition : {MAX_TRANSITION:.10f};\n"
          f'{J}power_down_function : "(!VPWR + VGND)";\n{J}related_ground_pin : "VGND";\n{J}related_power_pin : "VPWR";\n')
    tmpl = f"del_1_{n1}_{n2}"
    for p, a in fig["arcs"].items():
        s += f"{J}timing () {{\n"
        for n in ("cell_fall", "cell_rise", "fall_transition"):
            s += _table(n, tmpl, fig["slews"], fig["loads"], a[n], K)
        s += f'{K}related_pin : "{p}";\n'
        s += _table("rise_transition", tmpl, fig["slews"], fig["loads"], a["rise_transition"], K)
        s += f'{K}timing_sense : "{a["sense"]}";\n{K}timing_type : "combinational";\n{J}}}\n'
    return s + f"{I}}}\n    }}\n}}\n"


def max_load(fig, limit=MAX_TRANSITION):
    """max_capacitance: the load at which the worst output transition (any
    arc, any input slew) reaches max_transition, linear between grid loads;
    the last grid load when it is never reached."""
    loads = fig["loads"]
    worst = [max(a[t][i][j] for a in fig["arcs"].values() for t in ("rise_transition", "fall_transition")
                 for i in range(len(fig["slews"]))) for j in range(len(loads))]
    for j in range(1, len(loads)):
        if worst[j] > limit:
            if worst[j - 1] >= limit:
                return loads[j - 1]
            return loads[j - 1] + (limit - worst[j - 1]) / (worst[j] - worst[j - 1]) * (loads[j] - loads[j - 1])
    return loads[-1]


def lib_path(cell, corner, folder=None):
    return os.path.join(folder or cell.sub("lib"), f"{cell.name}__{corner}.lib")


def _write(cell, fig):
    p = lib_path(cell, fig["corner"])
    with open(p, "w") as f:
        f.write(liberty_text(fig))
    return p


def write(cell, corner):
    cell = _cell(cell)
    return _write(cell, characterise(cell, corner))


def write_all(cell):
    cell = _cell(cell)
    return [_write(cell, fig) for fig in characterise_many(cell).values()]


# ---------------------------------------------------------------- checks

def flatten(g, path=()):
    """{path: value} for every attribute and table of a Liberty group."""
    key = g.kind + "(" + ",".join(g.args) + ")"
    for a in ("related_pin", "when"):
        if a in g.attrs:
            key += f"[{a}={g.attrs[a]}]"
    path = path + (key,)
    out = {path + (k,): v for k, v in g.attrs.items() if k not in ("related_pin", "when")}
    for k, lst in g.complex.items():
        for n, args in enumerate(lst):
            out[path + (k if len(lst) == 1 else f"{k}#{n}",)] = args
    for sub in g.groups:
        for k, v in flatten(sub, path).items():
            if k in out:
                raise AlderError(f"Liberty: duplicate {'/'.join(k)}")
            out[k] = v
    return out


def _num(v):
    try:
        if isinstance(v, list):
            return [[float(x) for x in a.split(",")] for a in v]
        return float(v)
    except ValueError:
        return None


FRESH_REL = 0.01       # committed figure vs a fresh run (the runs are deterministic: equal to the digit)
FRESH_FLOOR = 1e-9     # in the file's units (ns, pF, pJ, nW): only for figures that are 0


def compare(ref, new):
    """Reasons why Liberty text `ref` (committed) differs from `new` (fresh):
    a key in one only, a text attribute not equal, a number off by more than
    FRESH_REL (every number: tables, capacitances, leakage, limits)."""
    a, b = flatten(parse(ref)), flatten(parse(new))
    bad = [f"only in committed: {'/'.join(k)}" for k in a.keys() - b.keys()]
    bad += [f"missing from committed: {'/'.join(k)}" for k in b.keys() - a.keys()]
    for k in sorted(a.keys() & b.keys()):
        x, y, where = _num(a[k]), _num(b[k]), "/".join(k[1:])
        if x is None or y is None:
            if a[k] != b[k]:
                bad.append(f"{where}: {a[k]!r} != fresh {b[k]!r}")
            continue
        xs = [v for r in x for v in r] if isinstance(x, list) else [x]
        ys = [v for r in y for v in r] if isinstance(y, list) else [y]
        if len(xs) != len(ys):
            bad.append(f"{where}: {len(xs)} numbers, fresh has {len(ys)}")
            continue
        ncol = len(x[0]) if isinstance(x, list) else 1
        for n, (u, v) in enumerate(zip(xs, ys)):
            if abs(u - v) > FRESH_REL * abs(v) + FRESH_FLOOR:
                pt = f"[{n // ncol}][{n % ncol}]" if isinstance(x, list) else ""
                bad.append(f"{where}{pt}: committed {u:.6g}, fresh {v:.6g} (limit {FRESH_REL:.0%})")
    return bad


def sta_read(path, wd):
    """Reasons from OpenSTA reading one Liberty file (any warning or error)."""
    tcl = os.path.join(wd, "read_lib.tcl")
    with open(tcl, "w") as f:
        f.write(f"read_liberty {{{os.path.abspath(path)}}}\nputs STA_READ_OK\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", tcl], cwd=wd, text=True, env=env(),
                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    lines = [l for l in p.stdout.splitlines() if re.search(r"warning|error", l, re.I)]
    if p.returncode or "STA_READ_OK" not in p.stdout and not lines:
        lines.append(f"sta exit {p.returncode}: {p.stdout.strip()[-300:]}")
    return [f"OpenSTA {os.path.basename(path)}: {l.strip()}" for l in lines]


def bilinear(xs, ys, table, x, y):
    i = max(0, min(len(xs) - 2, sum(v <= x for v in xs) - 1))
    j = max(0, min(len(ys) - 2, sum(v <= y for v in ys) - 1))
    u, w = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
            + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])


def committed(cell, corner, views=None):
    return lib_path(cell, corner, views or cell.views)


def timing_table(libgroup, cell, pin, table):
    out = kit_output(libgroup.one("cell", cell.name))
    t = [g for g in out.all("timing") if g.attrs.get("related_pin") == pin]
    if len(t) != 1:
        raise AlderError(f"Liberty: no single timing arc {pin} -> {out.args[0]}")
    g = t[0].one(table)
    return g.nums("index_1"), g.nums("index_2"), g.nums("values")


def _cap(reasons, n=20):
    return reasons[:n] + ([f"... and {len(reasons) - n} more"] if len(reasons) > n else [])


def check_fresh(cell, paths, figs=None):
    """(a) every figure of the committed files against a fresh run."""
    bad = []
    for c, fig in (figs or characterise_many(cell, tuple(paths))).items():
        fresh = _write(cell, fig)
        with open(paths[c]) as f, open(fresh) as g:
            try:
                bad += _cap([f"{c}: {r}" for r in compare(f.read(), g.read())])
            except AlderError as e:
                bad.append(f"{c}: committed file unreadable: {e}")
    return bad


def check_sta(cell, paths):
    """(b) OpenSTA reads every committed file without a warning or error."""
    wd = cell.sub("lib", "sta")
    return [r for p in paths.values() for r in _cap(sta_read(p, wd), 10)]


def check_offgrid(cell, path, corner="tt_025C_1v80", pin="A", table="cell_rise", i=3, j=3):
    """(c) one arc re-simulated at the geometric midpoint of grid cell
    (i-1..i, j-1..j) lands within 5% or 2 ps of the table's bilinear value."""
    try:
        xs, ys, vals = timing_table(read(path), cell, pin, table)
        x, y = (xs[i - 1] * xs[i]) ** 0.5, (ys[j - 1] * ys[j]) ** 0.5
        want = bilinear(xs, ys, vals, x, y)
        got = simulate_point(cell, corner, x, y)[pin][table]
    except AlderError as e:
        return [f"off-grid check: {e}"]
    msg = (f"{corner} {pin}->{cell.outputs[0]} {table} at slew {x:.4g} ns, load {y:.4g} pF: "
           f"simulated {got:.4f} ns, table interpolates {want:.4f} ns (limit 5% or 2 ps)")
    return [msg] if abs(got - want) > max(0.05 * abs(want), 0.002) else []


def check(cell, views=None):
    """(ok, reasons): the committed Liberty files in `views` (default
    views/<cell>/) agree with a fresh run (a), read cleanly in OpenSTA (b),
    and A->Y cell_rise re-simulated off the grid matches the table (c)."""
    cell = _cell(cell)
    paths = {c: committed(cell, c, views) for c in CORNERS}
    missing = [p for p in paths.values() if not os.path.isfile(p)]
    if missing:
        return False, [f"missing committed Liberty {p}" for p in missing]
    bad = check_fresh(cell, paths) + check_sta(cell, paths) + check_offgrid(cell, paths["tt_025C_1v80"])
    return not bad, bad
