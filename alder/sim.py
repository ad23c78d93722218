"""Function check: ngspice on the extracted (R+C) netlist runs every vector
of the cell's stimulus at each corner, and the outputs sampled at the end of
every period must equal the Verilog model's outputs (iverilog) on the same
stimulus.  An output between 20% and 80% of VDD counts as wrong."""
import os
import re
from types import SimpleNamespace

from alder import AlderError
from alder.kit import kit
from alder.cell import subckt_pins
from alder.stimulus import Stimulus
from alder.tools import run, spiceinit

CORNERS = {  # name: (model section, VDD, temperature C)
    "tt": ("tt", 1.80, 25.0),
    "ss": ("ss", 1.60, 100.0),
    "ff": ("ff", 1.95, -40.0),
}


def model_outputs(cell, stim, workdir):
    """[(outputs...)] per vector from the Verilog model, via iverilog."""
    outs = cell.outputs
    if set(stim.inputs) != set(cell.inputs):
        raise AlderError(f"stimulus {stim.path}: inputs {stim.inputs} differ from the model's {cell.inputs}")
    per = stim.period * 1e9
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in stim.inputs] + [f"  wire {p};" for p in outs]
    conn = ", ".join(f".{p}({p})" for p in stim.inputs + outs)
    tb += [f"  {cell.name} dut({conn});", "  initial begin"]
    for i, v in enumerate(stim.vectors):
        tb += ["    " + " ".join(f"{p} = 1'b{b};" for p, b in zip(stim.inputs, v)),
               f"    #{per:.4f};",
               f'    $display("V {i}' + " %b" * len(outs) + '", ' + ", ".join(outs) + ");"]
    tb += ["    $finish;", "  end", "endmodule"]
    with open(os.path.join(workdir, "tb.v"), "w") as f:
        f.write("\n".join(tb) + "\n")
    run(["iverilog", "-o", "tb.vvp", "tb.v", cell.model], workdir, "iverilog.log")
    text = run(["vvp", "-n", "tb.vvp"], workdir, "vvp.log")
    res = {}
    for m in re.finditer(r"^V (\d+) (.*)$", text, re.M):
        res[int(m.group(1))] = tuple(m.group(2).split())
    if len(res) != len(stim.vectors):
        raise AlderError(f"model simulation gave {len(res)} of {len(stim.vectors)} vectors, see {workdir}")
    return [res[i] for i in range(len(stim.vectors))]


def spice_outputs(cell, stim, netlist, corner, workdir):
    """[(outputs as '0'/'1'/'x')] per vector from ngspice on the netlist."""
    sec, vdd, temp = CORNERS[corner]
    ports = subckt_pins(netlist, cell.name)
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
            f".lib {kit().models} {sec}",
            f".include {netlist}",
            f".temp {temp}",
            ".options method=gear",
            f"Vdut vdut 0 {vdd}",
            f"Xdut {' '.join(conn[p] for p in ports)} {cell.name}"]
    for p in stim.inputs:
        deck.append(f"V{p} in_{p} 0 PWL({pwl[p]})")
    for p in outs:
        deck.append(f"Cl_{p} out_{p} 0 {stim.load:.4e}")
    tstop = len(stim.vectors) * per
    deck += [".control", f"tran 2p {tstop:.6e}"]
    for i in range(len(stim.vectors)):
        t = (i + 1) * per - per * 0.02
        for p in outs:
            deck.append(f"meas tran s{i}_{p.lower()} find v(out_{p}) at={t:.6e}")
    deck += ["echo DONE", ".endc", ".end"]
    spiceinit(workdir)
    with open(os.path.join(workdir, f"{corner}.spice"), "w") as f:
        f.write("\n".join(deck) + "\n")
    text = run(["ngspice", "-b", f"{corner}.spice"], workdir, f"{corner}.log", check_rc=False)
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^(s\d+_\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    res = []
    for i in range(len(stim.vectors)):
        row = []
        for p in outs:
            key = f"s{i}_{p.lower()}"
            if key not in vals:
                raise AlderError(f"ngspice {corner}: no sample {key}, see {os.path.join(workdir, corner + '.log')}")
            v = vals[key] / vdd
            row.append("1" if v > 0.8 else "0" if v < 0.2 else "x")
        res.append(tuple(row))
    return res


def check(cell, netlist, corners=("tt", "ss")):
    """Returns (ok, lines)."""
    stim = Stimulus(cell.stimulus)
    if stim.cell != cell.name:
        raise AlderError(f"stimulus {stim.path}: is for cell {stim.cell}, not {cell.name}")
    wd = cell.sub("sim")
    want = model_outputs(cell, stim, wd)
    ok, lines = True, []
    for corner in corners:
        got = spice_outputs(cell, stim, netlist, corner, os.path.join(wd, corner))
        bad = [i for i in range(len(want)) if got[i] != want[i]]
        ok &= not bad
        lines.append(f"{corner}: {len(want) - len(bad)}/{len(want)} vectors match the model"
                     + "".join(f"; line {stim.lines[i]} {stim.vectors[i]}: spice {got[i]} model {want[i]}"
                               for i in bad[:5]))
    return ok, lines


def coverage(cell, stim, workdir):
    """What the stimulus misses: input vectors never applied, and, for every
    input and each of its edges, every output edge the model shows (on its
    full truth table) on a change of that input alone that the stimulus never
    makes by changing that input alone.  Changes of several inputs at once
    count for nothing.  Messages: 'vector 101', 'Y fall on A fall'."""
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
