"""A combinational cell's logic, from its Verilog model (iverilog):

    truth_table(cell) -> {input vector: output}
    sop(ins, tt) -> function text in the kit's style
    logic(cell) -> (function, arcs {pin: sense, sensitising and quiet states}, tt)
"""
import itertools
import os
import shutil
import tempfile
import re
import subprocess

from alder import AlderError, cores


def truth_table(cell):
    """{input vector (tuple of 0/1 in cell.inputs order): output} from iverilog."""
    ins, out = cell.inputs, cell.outputs
    if len(out) != 1:
        raise AlderError(f"{cell.name}: only single-output cells are characterised")
    # a folder of this call's own (removed after): two corners' characterisations may run at once
    wd = tempfile.mkdtemp(prefix="tt-", dir=cell.sub("lib", "logic"))
    try:
        return _truth_table(cell, ins, out, wd)
    finally:
        shutil.rmtree(wd, ignore_errors=True)


def _truth_table(cell, ins, out, wd):
    n = len(ins)
    tb = os.path.join(wd, "tt_tb.v")
    with open(tb, "w") as f:
        f.write(f"module tb; reg [{n - 1}:0] v; wire y; integer k;\n"
                f"  {cell.name} dut({', '.join(f'.{p}(v[{n - 1 - i}])' for i, p in enumerate(ins))}, .{out[0]}(y));\n"
                f"  initial begin for (k = 0; k < {2 ** n}; k = k + 1) begin v = k; #1 $display(\"TT %b %b\", v, y); end end\nendmodule\n")
    exe = os.path.join(wd, "tt.vvp")
    for cmd in (["iverilog", "-o", exe, tb, cell.model], ["vvp", "-n", exe]):
        p = cores.run(cmd, cwd=wd, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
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
