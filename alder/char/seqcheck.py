"""Checks of a flop's committed Liberty that need no simulation:

    consistency(cell, path) -> reasons   the file against the model's flop
        (alder.seq): the ff group, the output functions, one clock arc per
        output (<edge>_edge, non_unate), each async arc typed by the value it
        drives the output to (clear to 0, preset to 1) with its sense, its
        tables and internal power tables of that edge and, for the pin that
        wins while a clear and a preset are both active, of the other edge
        (its release under the other one held), setup /
        hold on the data pin, recovery / removal and a low / high pulse width
        on each async pin, both pulse widths on the clock, the leakage states;
        with a clear and a preset: the ff's clear_preset_var1/2 (the model's
        state while both are active) and the non_seq_setup/hold pair on each
        of the two pins related to the other (alder.char.race), one pin's
        setup the other's hold transposed within one search's resolution;
        and physical sense: setup + hold, recovery + removal and non-seq
        setup + hold not negative by more than the two searches' resolution
        (constraint.resolution), every pulse width at least its full-swing
        ramp (slew / 0.6)
    sta_paths(cell, path) -> reasons     OpenSTA times setup, hold, recovery
        and removal paths through two of our flops (the kit Liberty read too),
        recovery and removal on every async pin
"""
import os
import re
import subprocess

from alder import AlderError, cores
from alder.char import race, states
from alder.char.constraint import resolution
from alder.char.deck import SLEW_FRAC
from alder.char.libparse import read
from alder.kit import kit
from alder.tools import env

CORNERS_KITLIB = {"tt_025C_1v80": "sc_lib_tt", "ss_100C_1v60": "sc_lib_ss"}


def _timing(pin, related, ttype):
    return [t for t in pin.all("timing") if t.attrs.get("related_pin") == related and t.attrs.get("timing_type") == ttype]


def consistency(cell, path):
    flop = cell.flop
    name = os.path.basename(path)
    try:
        c = read(path).one("cell", cell.name)
    except AlderError as e:
        return [f"{name}: {e}"]
    bad = [f"{name}: {w}" for w in _unreadable_tables(c)]
    ff = c.all("ff")
    want = dict(clocked_on=flop.clocked_on, next_state=flop.next_state, clear=flop.clear, preset=flop.preset)
    want.update(zip(("clear_preset_var1", "clear_preset_var2"), flop.clear_preset_var or (None, None)))
    if len(ff) != 1 or ff[0].args != ["IQ", "IQ_N"]:
        bad.append(f'{name}: expected one ff ("IQ","IQ_N") group')
    else:
        for k, v in want.items():
            if ff[0].attrs.get(k) != v:
                bad.append(f"{name}: ff {k} is {ff[0].attrs.get(k)!r}, the model says {v!r}")
    pins = {p.args[0]: p for p in c.all("pin")}
    if set(pins) != set(cell.inputs + cell.outputs):
        return bad + [f"{name}: pins {sorted(pins)} are not the model's {sorted(cell.inputs + cell.outputs)}"]
    for p in cell.inputs:
        clk = pins[p].attrs.get("clock")
        if clk != ("true" if p == flop.clock else "false"):
            bad.append(f"{name}: pin {p} has clock : {clk!r}")
    for o, fn in flop.outputs.items():
        bad += _output(name, flop, pins[o], o, fn)
    bad += _checks(name, flop, pins)
    whens = sorted(g.attrs.get("when") for g in c.all("leakage_power"))
    if whens != sorted(w for _, _, w in states.leak_states(flop, cell.inputs, cell.outputs)):
        bad.append(f"{name}: leakage states {whens} are not the flop's")
    return bad


def _unreadable_tables(g, where=""):
    """Each table (index_*, values) of group g and its subgroups whose
    numbers do not read, named by its groups."""
    here = f"{where}/{g.kind}({','.join(g.args)})"
    out = []
    for k in g.complex:
        if k.startswith("index_") or k == "values":
            try:
                g.nums(k)
            except (ValueError, IndexError):
                out.append(f"{here[1:]} {k}: a number that does not read in {g.complex[k]!r:.80}")
    for sub in g.groups:
        out += _unreadable_tables(sub, here)
    return out


def _output(name, flop, pin, o, fn):
    bad = []
    if pin.attrs.get("function") != fn:
        bad.append(f"{name}: {o} function {pin.attrs.get('function')!r}, the model says {fn!r}")
    arcs = _timing(pin, flop.clock, f"{flop.edge}_edge")
    others = [t for t in pin.all("timing") if t.attrs.get("related_pin") == flop.clock and t not in arcs]
    if len(arcs) != 1 or others:
        bad.append(f"{name}: {o} needs one {flop.edge}_edge arc from {flop.clock}, and nothing else from it")
    elif arcs[0].attrs.get("timing_sense") != "non_unate" or \
            {g.kind for g in arcs[0].groups} != {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}:
        bad.append(f"{name}: {o} {flop.clock} arc: non_unate with cell_rise/fall and rise/fall_transition expected")
    for p, lvl, f in flop.asyncs:
        to = states.out_value(fn, f)
        ttype = "clear" if to == 0 else "preset"
        sense = "positive_unate" if lvl == to else "negative_unate"
        got = [t for t in pin.all("timing") if t.attrs.get("related_pin") == p]
        held = states.held_releases(flop, p)
        edges = ["rise" if to else "fall"] + (["fall" if to else "rise"] if held else [])
        tables = {n for e in edges for n in (f"cell_{e}", f"{e}_transition")}
        why = f"it drives {o} to {to}" + (f", and back when released under {held[0][0]}" if held else "")
        if len(got) != 1 or got[0].attrs.get("timing_type") != ttype or got[0].attrs.get("timing_sense") != sense \
                or {g.kind for g in got[0].groups} != tables:
            bad.append(f"{name}: {o} arc from {p} must be one {ttype} arc, {sense}, with {sorted(tables)} "
                       f"({why}); found "
                       + ", ".join(f"{t.attrs.get('timing_type')}/{t.attrs.get('timing_sense')} "
                                   f"{sorted(g.kind for g in t.groups)}" for t in got))
        pw = [g for ip in pin.all("internal_power") if ip.attrs.get("related_pin") == p for g in ip.groups]
        for e in edges:
            if not any(g.kind == f"{e}_power" and "index_1" in g.complex for g in pw):
                bad.append(f"{name}: {o} internal_power from {p} has no {e}_power table ({why})")
    return bad


def _checks(name, flop, pins):
    bad = []

    def one(pin, related, ttype, tables):
        t = _timing(pins[pin], related, ttype)
        if len(t) != 1 or {g.kind for g in t[0].groups} != set(tables):
            bad.append(f"{name}: {pin} needs one {ttype} check related to {related} with {sorted(tables)}")
            return None
        return {g.kind: g for g in t[0].groups}

    both = ("rise_constraint", "fall_constraint")
    setup = one(flop.data, flop.clock, f"setup_{flop.edge}", both)
    hold = one(flop.data, flop.clock, f"hold_{flop.edge}", both)
    if setup and hold:
        bad += _window(name, f"setup + hold of {flop.data}", [setup[k] for k in both], [hold[k] for k in both])
    mpw = one(flop.clock, flop.clock, "min_pulse_width", both)
    if mpw:
        bad += _floor(name, flop.clock, mpw.values())
    for p, lvl, f in flop.asyncs:
        rel = ("rise_constraint",) if lvl == 0 else ("fall_constraint",)
        rec = one(p, flop.clock, f"recovery_{flop.edge}", rel)
        rem = one(p, flop.clock, f"removal_{flop.edge}", rel)
        if rec and rem:
            bad += _window(name, f"recovery + removal of {p}", [rec[rel[0]]], [rem[rel[0]]])
        pw = one(p, p, "min_pulse_width", ("fall_constraint",) if lvl == 0 else ("rise_constraint",))
        if pw:
            bad += _floor(name, p, pw.values())
    pair = []
    for p, related, su, ho, key in race.expected(flop):
        s, h = one(p, related, su, (key,)), one(p, related, ho, (key,))
        if s and h:
            bad += _window(name, f"non-seq setup + hold of {p} vs {related}", [s[key]], [h[key]])
            pair.append((p, s[key], h[key]))
    if len(pair) == 2:
        (p1, s1, h1), (p2, s2, h2) = pair
        bad += _transposed(name, f"{p2} non-seq setup", s2, f"{p1} non-seq hold", h1)
        bad += _transposed(name, f"{p2} non-seq hold", h2, f"{p1} non-seq setup", s1)
    return bad


def _transposed(name, what, a, other, b):
    """Table a must be table b transposed (one boundary seen from both pins),
    each value within the resolution of the search that found it."""
    va, vb = a.nums("values"), b.nums("values")
    rel, con = a.nums("index_1"), a.nums("index_2")
    if (len(va), len(va[0])) != (len(vb[0]), len(vb)) or rel != b.nums("index_2") or con != b.nums("index_1"):
        return [f"{name}: {what} is not shaped as {other} transposed"]
    out = []
    for i, row in enumerate(va):
        for j, x in enumerate(row):
            tol = resolution("setup", (rel[i], con[j]))
            if abs(x - vb[j][i]) > tol:
                out.append(f"{name}: {what} [{i}][{j}] is {x:.4f} ns, {other} [{j}][{i}] {vb[j][i]:.4f} ns: the same "
                           f"boundary differs by more than a search's resolution {tol * 1e3:.2f} ps")
    return out


def _window(name, what, firsts, seconds):
    out = []
    for a, b in zip(firsts, seconds):
        va, vb = a.nums("values"), b.nums("values")
        rel, con = a.nums("index_1"), a.nums("index_2")
        for i, (ra, rb) in enumerate(zip(va, vb)):
            for j, (x, y) in enumerate(zip(ra, rb)):
                tol = 2 * resolution("setup", (rel[i], con[j]))
                if x + y < -tol:
                    out.append(f"{name}: {what} {a.kind} [{i}][{j}] is {x + y:.4f} ns, a window of negative width "
                               f"(beyond the searches' resolution {tol * 1e3:.2f} ps)")
    return out


def _floor(name, pin, tables):
    out = []
    for t in tables:
        for s, v in zip(t.nums("index_1"), t.nums("values")[0]):
            if v < s / SLEW_FRAC * (1 - 1e-6):
                out.append(f"{name}: {pin} min_pulse_width {t.kind} at slew {s} is {v:.4f} ns, "
                           f"below its full-swing ramp {s / SLEW_FRAC:.4f} ns")
    return out


def sta_paths(cell, path, corner):
    """Two of our flops: f1.Q -> f2.D (setup, hold); outputs of f1 (IQ_N
    first, if there is one, then IQ, in turn) -> each async pin of f2
    (recovery, removal)."""
    flop = cell.flop
    wd = cell.sub("lib", "sta", corner)
    q = next(o for o, fn in flop.outputs.items() if fn == "IQ")
    qn = next((o for o, fn in flop.outputs.items() if fn == "IQ_N"), q)
    src = {p: (qn, q)[n % 2] for n, (p, _, _) in enumerate(flop.asyncs)}       # f2's async pin <- f1's output
    conn = lambda k, d, a: ", ".join(
        [f".{flop.clock}(clk)", f".{flop.data}({d})"] + [f".{p}({a(n, p)})" for n, (p, _, _) in enumerate(flop.asyncs)]
        + [f".{o}(f{k}_{o})" for o in cell.outputs])
    extra = [f"arst{n}" for n in range(1, len(flop.asyncs))]
    v = (f"module seqtest (clk, d, arst0, {', '.join(extra + ['q'])});\n" if extra else
         "module seqtest (clk, d, arst0, q);\n")
    v += f"  input clk, d, arst0{''.join(', ' + x for x in extra)};\n  output q;\n"
    v += "  wire " + ", ".join(f"f{k}_{o}" for k in (1, 2) for o in cell.outputs) + ";\n"
    v += (f"  {cell.name} f1 ({conn(1, 'd', lambda n, p: f'arst{n}')});\n"
          f"  {cell.name} f2 ({conn(2, f'f1_{q}', lambda n, p: f'f1_{src[p]}')});\n")
    v += f"  assign q = f2_{q};\nendmodule\n"
    with open(os.path.join(wd, "seqtest.v"), "w") as f:
        f.write(v)
    kitlib = getattr(kit(), CORNERS_KITLIB[corner])
    tcl = (f"read_liberty {{{kitlib}}}\nread_liberty {{{os.path.abspath(path)}}}\nread_verilog seqtest.v\n"
           f"link_design seqtest\ncreate_clock -name clk -period 10 [get_ports clk]\n"
           f"set_input_delay 1 -clock clk [get_ports {{d arst*}}]\nset_output_delay 1 -clock clk [get_ports q]\n")
    want = [("max", flop.data, "library setup time"), ("min", flop.data, "library hold time")]
    for a, _, _ in flop.asyncs:
        want += [("max", a, "library recovery time"), ("min", a, "library removal time")]
    for n, (kind, pin, _) in enumerate(want):
        tcl += f'puts "== {n}"\nreport_checks -path_delay {kind} -through f1/{src.get(pin, q)} -to f2/{pin}\n'
    with open(os.path.join(wd, "paths.tcl"), "w") as f:
        f.write(tcl)
    p = cores.run(["sta", "-no_splash", "-exit", "paths.tcl"], cwd=wd, text=True, env=env(),
                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(wd, "paths.log"), "w") as f:
        f.write(p.stdout)
    name = os.path.basename(path)
    bad = [f"OpenSTA paths {name}: {l.strip()}" for l in p.stdout.splitlines() if re.search(r"warning|error", l, re.I)]
    parts = re.split(r"^== (\d+)$", p.stdout, flags=re.M)
    got = {int(parts[k]): parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    for n, (kind, pin, line) in enumerate(want):
        rep = got.get(n, "")
        if line not in rep or f"({cell.name})" not in rep:
            bad.append(f"OpenSTA {name}: no {line.split()[1]} path through {cell.name} to f2/{pin} "
                       f"(see {os.path.relpath(wd, cell.build)}/paths.log)")
    return bad


def check(cell, paths):
    """Both checks on every corner's committed file."""
    bad = []
    for corner, p in paths.items():
        bad += consistency(cell, p) + sta_paths(cell, p, corner)
    return bad
