"""Function check: ngspice on the extracted (R+C) netlist runs every vector
of the cell's stimulus at each corner, and the outputs sampled at the end of
every period must equal the Verilog model's outputs (iverilog) on the same
stimulus.  An output between 20% and 80% of VDD counts as wrong, and so does
an x from the model (a flop's state before its first reset).

coverage(): what a stimulus misses.  A combinational cell is judged on its
truth table; a sequential one (Cell.flop) on the model's reachable state
graph (state_graph: states are (input vector, outputs), found by simulating
the model in batches), every state and every single-input step the stimulus
rules allow.

The corner each run used is read back from ngspice, not taken from the deck:
the temperature from the operating temperature of a probe resistor (ngspice
sets a device's to the analysis's circuit temperature unless the device
names its own; no device of our decks does), the supply
as the least and greatest voltage of the DUT's VPWR node over the whole
transient.  Both must equal the corner table's (CORNERS) and the kit's own
statement of the corner (nom_voltage, nom_temperature of its Liberty), within
VDD_TOL and TEMP_TOL; otherwise the check fails naming the deck.  So a
corner-table bug (ss at 1.80 V, or at 25 C) fails here too, not only in the
characteriser's check of the kit Liberty header."""
import concurrent.futures as cf
import hashlib
import math
import os
import re
from types import SimpleNamespace

from alder import AlderError
from alder.cores import pool as pool_size
from alder.models import devices_of, library
from alder.cell import subckt_pins
from alder.stimulus import Stimulus
from alder.tools import run, spiceinit

CORNERS = {  # name: (model section, VDD, temperature C)
    "tt": ("tt", 1.80, 25.0),
    "ss": ("ss", 1.60, 100.0),
    "ff": ("ff", 1.95, -40.0),
}
# The kit Liberty that states each corner's supply and temperature (an
# alder.kit.Kit attribute).  A corner without one cannot be confirmed: its
# check fails (ff: the kit files alder.kit names hold no ff Liberty).
KIT_LIBERTY = {"tt": "sc_lib_tt", "ss": "sc_lib_ss"}
VDD_TOL = 1e-3      # V: the supply read back against the corner's (an ideal source: ngspice applies it exactly)
TEMP_TOL = 0.01     # C: the temperature read back against the corner's (set exactly by .temp)


LEAD = 0.001   # ns before the first vector: every input then leaves x with an event


def model_runs(cell, inputs, seqs, period, workdir, tag="tb"):
    """Outputs of the Verilog model (iverilog) at the end of every vector of
    every sequence: [[('0'|'1'|'x', ...) per vector] per sequence].  Each
    sequence drives its own instance, all in one run; a shorter sequence
    holds its last vector."""
    outs = cell.outputs
    if set(inputs) != set(cell.inputs):
        raise AlderError(f"inputs {inputs} differ from the model's {cell.inputs} ({cell.model})")
    n, m, per = len(inputs), len(outs), period * 1e9
    tb = ["`timescale 1ns/1ps", "module tb;"]
    for j in range(len(seqs)):
        conn = [f".{p}(v{j}[{n - 1 - k}])" for k, p in enumerate(inputs)]
        conn += [f".{p}(o{j}[{m - 1 - k}])" for k, p in enumerate(outs)]
        tb += [f"  reg [{n - 1}:0] v{j};", f"  wire [{m - 1}:0] o{j};", f"  {cell.name} u{j}({', '.join(conn)});"]
    tb += ["  initial begin", f"    #{LEAD};"]
    for t in range(max(len(s) for s in seqs)):
        for j, s in enumerate(seqs):
            if t < len(s) and (t == 0 or s[t] != s[t - 1]):
                tb.append(f"    v{j} = {n}'b{''.join(map(str, s[t]))};")
        tb.append(f"    #{per:.4f};")
        tb += [f'    $display("V {j} {t} %b", o{j});' for j, s in enumerate(seqs) if t < len(s)]
    tb += ["    $finish;", "  end", "endmodule"]
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, tag + ".v"), "w") as f:
        f.write("\n".join(tb) + "\n")
    run(["iverilog", "-o", tag + ".vvp", tag + ".v", cell.model], workdir, tag + "_iverilog.log")
    text = run(["vvp", "-n", tag + ".vvp"], workdir, tag + "_vvp.log")
    res = [[None] * len(s) for s in seqs]
    for g in re.finditer(r"^V (\d+) (\d+) (\S+)$", text, re.M):
        res[int(g.group(1))][int(g.group(2))] = tuple(b if b in "01" else "x" for b in g.group(3))
    if any(r is None for row in res for r in row):
        raise AlderError(f"model simulation gave too few samples, see {workdir}")
    return res


def model_outputs(cell, stim, workdir):
    """[(outputs...)] per vector from the Verilog model, via iverilog."""
    if set(stim.inputs) != set(cell.inputs):
        raise AlderError(f"stimulus {stim.path}: inputs {stim.inputs} differ from the model's {cell.inputs}")
    return model_runs(cell, stim.inputs, [stim.vectors], stim.period, workdir)[0]


def deck_text(cell, stim, netlist, corner, ports):
    """The function check's deck for one corner: the stimulus on the netlist's
    cell (its subckt pins `ports`), sampled at the end of every period, and
    the corner read back (CORNER_TEMP and CORNER_VDD lines, see ran_corner)."""
    sec, vdd, temp = CORNERS[corner]
    outs = cell.outputs
    pwl = {}
    per, sl = stim.period, stim.slew
    for k, p in enumerate(stim.inputs):
        pts = [(0.0, stim.vectors[0][k])]
        for i in range(1, len(stim.vectors)):
            a, b = stim.vectors[i - 1][k], stim.vectors[i][k]
            if a != b:
                t = i * per
                pts += [(t, a), (t + sl, b)]
        pts.append((len(stim.vectors) * per, stim.vectors[-1][k]))
        pwl[p] = " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in pts)
    conn = {"VGND": "0", "VNB": "0", "VPWR": "vdut", "VPB": "vdut"}
    for p in stim.inputs:
        conn[p] = f"in_{p}"
    for p in outs:
        conn[p] = f"out_{p}"
    lacking = [p for p in cell.pins if p not in ports]
    if lacking:
        raise AlderError(f"{netlist}: the extracted cell has no port {' '.join(lacking)}")
    missing = [p for p in ports if p not in conn]
    if missing:
        raise AlderError(f"{netlist}: ports {missing} are neither supplies, stimulus inputs nor model outputs")
    deck = [f"* {cell.name} function check, {corner}",
            f'.lib "{library(sec, devices_of(netlist))}" {sec}',
            f".include {os.path.abspath(netlist)}",
            f".temp {temp}",
            ".options method=gear",
            f"Vdut vdut 0 {vdd}",
            f"Xdut {' '.join(conn[p] for p in ports)} {cell.name}",
            # reads the temperature back: ngspice sets a resistor's operating
            # temperature to the analysis's circuit temperature (nothing else
            # touches the node)
            "Rcorner_probe corner_probe 0 1k"]
    for p in stim.inputs:
        deck.append(f"V{p} in_{p} 0 PWL({pwl[p]})")
    for p in outs:
        deck.append(f"Cl_{p} out_{p} 0 {stim.load:.4e}")
    tstop = len(stim.vectors) * per
    # largest step a tenth of the input ramp (without it ngspice keeps to the
    # 2 ps print step: the same samples to 1 uV on both flops, 3x slower)
    deck += [".control", f"tran 2p {tstop:.6e} 0 {stim.slew / 10:.4e}"]
    for i in range(len(stim.vectors)):
        t = (i + 1) * per - per * 0.02
        for p in outs:
            deck.append(f"meas tran s{i}_{p.lower()} find v(out_{p}) at={t:.6e}")
    deck += ["let corner_temp = @rcorner_probe[temp]",
             "meas tran corner_vmin min v(vdut)",
             "meas tran corner_vmax max v(vdut)",
             'echo "CORNER_TEMP $&corner_temp"',
             'echo "CORNER_VDD $&corner_vmin $&corner_vmax"',
             "echo DONE", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def spice_outputs(cell, stim, netlist, corner, workdir):
    """([(outputs as '0'/'1'/'x')] per vector, the corner it ran as
    ran_corner reads it, the deck's path) from ngspice on the netlist."""
    vdd = CORNERS[corner][1]
    text = deck_text(cell, stim, netlist, corner, subckt_pins(netlist, cell.name))
    spiceinit(workdir)
    deck = os.path.join(workdir, f"{corner}.spice")
    with open(deck, "w") as f:
        f.write(text)
    text = run(["ngspice", "-b", f"{corner}.spice"], workdir, f"{corner}.log", check_rc=False)
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^(s\d+_\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    res = []
    for i in range(len(stim.vectors)):
        row = []
        for p in cell.outputs:
            key = f"s{i}_{p.lower()}"
            if key not in vals:
                raise AlderError(f"ngspice {corner}: no sample {key}, see {os.path.join(workdir, corner + '.log')}")
            v = vals[key] / vdd
            row.append("1" if v > 0.8 else "0" if v < 0.2 else "x")
        res.append(tuple(row))
    return res, ran_corner(text, deck), deck


def ran_corner(text, deck):
    """(temperature C, least VPWR V, greatest VPWR V) the run reports in
    ngspice's output `text`: one line 'CORNER_TEMP <C>' and one line
    'CORNER_VDD <least> <greatest>'.  A line missing, repeated or garbled
    (not exactly its numbers, or not finite) stops with AlderError naming
    the deck: a run that cannot say which corner it ran cannot pass."""
    log = os.path.splitext(deck)[0] + ".log"

    def numbers(tag, n, what):
        found = re.findall(rf"^{tag}\b(.*)$", text, re.M)
        if len(found) != 1:
            raise AlderError(f"deck {deck}: ngspice's output has {len(found) or 'no'} {tag} line"
                             f"{'s' if found else ''} ({what}: one expected), see {log}")
        try:
            vals = [float(x) for x in found[0].split()]
        except ValueError:
            vals = []
        if len(vals) != n or not all(math.isfinite(v) for v in vals):
            raise AlderError(f"deck {deck}: garbled {tag} line {(tag + found[0])!r} ({what}: "
                             f"{n} number{'s' if n > 1 else ''} expected), see {log}")
        return vals

    (temp,) = numbers("CORNER_TEMP", 1, "the temperature ngspice ran at, C")
    vmin, vmax = numbers("CORNER_VDD", 2, "least and greatest VPWR of the run, V")
    return temp, vmin, vmax


def kit_corner(corner):
    """(VDD, temperature C, path) the kit states for the corner:
    nom_voltage and nom_temperature in the header of its Liberty
    (KIT_LIBERTY).  A corner without one, or a header without both numbers,
    stops with AlderError."""
    from alder.kit import kit
    if corner not in KIT_LIBERTY:
        raise AlderError(f"corner {corner}: no kit Liberty states its supply and temperature (alder.sim.KIT_LIBERTY "
                         f"has {' '.join(sorted(KIT_LIBERTY))}), so a run at it cannot be confirmed")
    path = getattr(kit(), KIT_LIBERTY[corner])
    head = []
    with open(path) as f:
        for line in f:
            if re.match(r"\s*cell\s*\(", line):
                break
            head.append(line)
    got = dict(re.findall(r"^\s*(nom_voltage|nom_temperature)\s*:\s*([^;\s]+)\s*;", "".join(head), re.M))
    try:
        v, t = float(got["nom_voltage"]), float(got["nom_temperature"])
    except (KeyError, ValueError):
        v = t = math.nan
    if not (math.isfinite(v) and math.isfinite(t)):
        raise AlderError(f"{path}: its header (before the first cell) gives nom_voltage {got.get('nom_voltage')} "
                         f"and nom_temperature {got.get('nom_temperature')}: two numbers expected")
    return v, t, path


def corner_faults(corner, ran, deck, kit_says):
    """How the run differs from its corner, one message each (empty: it ran
    the corner).  ran: ran_corner's (temperature, least VPWR, greatest VPWR);
    kit_says: kit_corner's (VDD, temperature, Liberty path).  The supply's
    worst of least and greatest must lie within VDD_TOL of the corner table's
    VDD and the kit's, the temperature within TEMP_TOL of both."""
    vdd, temp = CORNERS[corner][1:]
    t, vmin, vmax = ran
    out = []
    for src, v_want, t_want in ((f"the corner table's {corner}", vdd, temp),
                                (f"the kit's {corner} ({os.path.basename(kit_says[2])})", kit_says[0], kit_says[1])):
        off = max(abs(vmin - v_want), abs(vmax - v_want))
        if off > VDD_TOL:
            out.append(f"deck {deck}: VPWR {vmin:.5f} .. {vmax:.5f} V during the run, {src} supply is "
                       f"{v_want:g} V ({off * 1e3:.3g} mV off, tolerance {VDD_TOL * 1e3:g} mV)")
        if abs(t - t_want) > TEMP_TOL:
            out.append(f"deck {deck}: ngspice ran at {t:.4f} C, {src} temperature is {t_want:g} C "
                       f"({abs(t - t_want):.3g} C off, tolerance {TEMP_TOL:g} C)")
    return out


def ran_words(ran):
    """'ngspice ran at 1.8000 V, 25.000 C' from ran_corner's numbers."""
    t, vmin, vmax = ran
    v = f"{vmin:.4f}" if f"{vmin:.4f}" == f"{vmax:.4f}" else f"{vmin:.4f} .. {vmax:.4f}"
    return f"ngspice ran at {v} V, {t:.3f} C"


def check(cell, netlist, corners=("tt", "ss")):
    """Returns (ok, lines), a line per corner.  A vector is wrong when
    ngspice's outputs differ from the model's, or the model's are x (its
    state unknown: a sequential stimulus must begin by resetting).  A corner
    whose run did not use the corner's supply and temperature (corner_faults)
    fails too, naming the deck."""
    stim = Stimulus(cell.stimulus, cell=cell)
    if stim.cell != cell.name:
        raise AlderError(f"stimulus {stim.path}: is for cell {stim.cell}, not {cell.name}")
    kit_says = {c: kit_corner(c) for c in corners}
    wd = cell.sub("sim")
    want = model_outputs(cell, stim, wd)
    ok, lines = True, []
    with cf.ThreadPoolExecutor(max_workers=pool_size(2)) as pool:     # one ngspice per corner, two at most
        runs = [pool.submit(spice_outputs, cell, stim, netlist, c, os.path.join(wd, c)) for c in corners]
    for corner, r in zip(corners, runs):
        got, ran, deck = r.result()
        bad = [i for i in range(len(want)) if got[i] != want[i] or "x" in want[i]]
        faults = corner_faults(corner, ran, deck, kit_says[corner])
        ok &= not bad and not faults
        lines.append(f"{corner}: {len(want) - len(bad)}/{len(want)} vectors match the model"
                     + "".join(f"; line {stim.lines[i]} {stim.vectors[i]}: spice {got[i]} model {want[i]}"
                               for i in bad[:5])
                     + f"; {ran_words(ran)}" + "".join(f"; WRONG CORNER: {m}" for m in faults))
    return ok, lines


def coverage(cell, stim, workdir):
    """What the stimulus misses, in words (empty: full coverage).
    Combinational cell: input vectors never applied ('vector 101'), and, for
    every input and each of its edges, every output edge the model shows (on
    its full truth table) on a change of that input alone that the stimulus
    never makes by changing that input alone ('Y fall on A fall').
    Sequential cell: see seq_coverage."""
    if cell.flop is not None:
        return seq_coverage(cell, stim, workdir)
    n = len(stim.inputs)
    every = [tuple((v >> (n - 1 - k)) & 1 for k in range(n)) for v in range(2 ** n)]
    full = SimpleNamespace(path=stim.path, inputs=stim.inputs, vectors=every, period=stim.period)
    table = dict(zip(every, model_outputs(cell, full, workdir)))

    def edges(a, b):
        """{(input, edge, output, edge)} of the step a -> b if one input changes."""
        diff = [k for k in range(n) if a[k] != b[k]]
        if len(diff) != 1:
            return set()
        k = diff[0]
        return {(stim.inputs[k], "rise" if b[k] else "fall", o, "rise" if table[b][j] == "1" else "fall")
                for j, o in enumerate(cell.outputs)
                if {table[a][j], table[b][j]} == {"0", "1"}}

    need = set().union(*(edges(a, b) for a in every for b in every))
    seen = set().union(*(edges(a, b) for a, b in zip(stim.vectors, stim.vectors[1:])))
    return ["vector " + "".join(map(str, v)) for v in every if v not in stim.vectors] + \
           [f"{o} {oe} on {p} {ie}" for p, ie, o, oe in sorted(need - seen)]


# ---- sequential cells: the model's reachable state graph ----------------------
def _flip(v, k):
    return v[:k] + (1 - v[k],) + v[k + 1:]


def state_graph(cell, inputs, period, workdir):
    """The model's reachable states and single-input steps, found by
    simulating it (iverilog, one batch of sequences per depth).  A state is
    (input vector, outputs); the walk starts from every vector the stimulus
    rules allow first and extends every state by every single-input change
    they allow.  Returns ({state: shortest vector sequence reaching it},
    {(state, changed input index): next state}); states whose outputs are x
    are walked through but kept out of both."""
    key = (hashlib.sha256(open(cell.model, "rb").read()).hexdigest(), cell.name, tuple(inputs), period, repr(cell.flop))
    if key not in _GRAPHS:
        _GRAPHS[key] = _walk(cell, inputs, period, workdir)
    return _GRAPHS[key]


_GRAPHS = {}     # one walk per model text, inputs, period and flop in a process


def _walk(cell, inputs, period, workdir):
    from alder.stimulus import first_fault, step_fault
    flop, n = cell.flop, len(inputs)
    every = [tuple((v >> (n - 1 - k)) & 1 for k in range(n)) for v in range(2 ** n)]
    seqs = [[v] for v in every if first_fault(inputs, v, flop) is None]
    paths, steps, seen, depth = {}, {}, set(), 0
    while seqs:
        res = model_runs(cell, inputs, seqs, period, workdir, tag=f"graph{depth}")
        depth, nxt = depth + 1, []
        for seq, outs in zip(seqs, res):
            s = (seq[-1], outs[-1])
            if len(seq) > 1 and "x" not in outs[-2]:
                k = next(i for i in range(n) if seq[-1][i] != seq[-2][i])
                steps[((seq[-2], outs[-2]), k)] = s
            if s in seen:
                continue
            seen.add(s)
            if "x" not in s[1]:
                paths[s] = seq
            nxt += [seq + [w] for w in (_flip(seq[-1], k) for k in range(n))
                    if step_fault(inputs, seq[-1], w, flop) is None]
        seqs = nxt
    return paths, steps


def describe(cell, inputs, state, k=None):
    """'CLK=0 D=1 RESET_B=1, Q=1 Q_N=0', or with k the step:
    'RESET_B fall with CLK=1 D=0, Q=1 Q_N=0'."""
    v, o = state
    ins = " ".join(f"{p}={v[j]}" for j, p in enumerate(inputs) if j != k)
    outs = " ".join(f"{p}={b}" for p, b in zip(cell.outputs, o))
    if k is None:
        return f"{ins}, {outs}"
    return f"{inputs[k]} {'fall' if v[k] else 'rise'} with {ins}, {outs}"


def seq_coverage(cell, stim, workdir):
    """Every reachable state of the model and every single-input change from
    it that the stimulus rules allow must occur in the stimulus: messages
    'state CLK=0 D=1 RESET_B=1, Q=1 Q_N=0 never reached' and
    'RESET_B fall with CLK=1 D=0, Q=1 Q_N=0'.  A vector whose model outputs
    are x is reported by its line."""
    paths, steps = state_graph(cell, stim.inputs, stim.period, workdir)
    outs = model_outputs(cell, stim, workdir)
    states = list(zip(stim.vectors, outs))
    miss = [f"line {stim.lines[i]}: the model's outputs are x (its state is unknown; begin by resetting)"
            for i, (_, o) in enumerate(states) if "x" in o]
    done = set()
    for a, b in zip(states, states[1:]):
        diff = [k for k in range(len(stim.inputs)) if a[0][k] != b[0][k]]
        if len(diff) == 1 and "x" not in a[1]:
            done.add((a, diff[0]))
    key = lambda e: (e[0][0], e[0][1], e[1])
    miss += [f"state {describe(cell, stim.inputs, s)} never reached" for s in sorted(paths) if s not in states]
    miss += [describe(cell, stim.inputs, *e) for e in sorted(set(steps) - done, key=key)]
    return miss
