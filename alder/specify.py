"""Verilog view: the cell's behavioural model plus a `specify` block whose
values come from the tt Liberty: path delays at the kit's mid slew and mid
load; for a flop also $setuphold, $recrem and $width at the middle of their
tables (alder.specify_flop).

    write(cell, views=None) -> path          views/<cell>/<cell>.v
    check_specify(cell, views=None) -> (ok, reasons)
"""
import os
import re

from alder import AlderError
from alder.cell import model_ports
from alder import liberty, specify_flop

CORNER = "tt_025C_1v80"


def delays(cell, lib):
    """[(pin, rise, fall)] at the middle index of each axis, and that point."""
    g = liberty.read(lib)
    out = []
    for p in cell.inputs:
        xs, ys, rise = liberty.timing_table(g, cell, p, "cell_rise")
        _, _, fall = liberty.timing_table(g, cell, p, "cell_fall")
        i, j = len(xs) // 2, len(ys) // 2
        out.append((p, rise[i][j], fall[i][j]))
    return out, (xs[i], i, ys[j], j)


def text(cell, lib):
    with open(cell.model) as f:
        model = f.read()
    if cell.flop is not None:
        return _insert(cell, model, specify_flop.block(cell, lib))
    arcs, (slew, i, load, j) = delays(cell, lib)
    out = cell.outputs[0]
    spec = (f"    // Path delays (ns) from {os.path.basename(lib)}: cell_rise/cell_fall at the kit's mid slew\n"
            f"    // {slew:.7g} ns (index_1[{i}]) and mid load {load:.7g} pF (index_2[{j}]).\n    specify\n")
    spec += "".join(f"        ({p} => {out}) = ({r:.3f}, {fl:.3f});\n" for p, r, fl in arcs)
    spec += "    endspecify\n"
    return _insert(cell, model, spec)


def _insert(cell, model, spec):
    new, n = re.subn(r"^(\s*)endmodule\b", lambda m: spec + m.group(0).lstrip(), model, count=1, flags=re.M)
    if n != 1:
        raise AlderError(f"{cell.model}: no endmodule")
    return new


def write(cell, views=None):
    cell = liberty._cell(cell)
    views = views or cell.views
    lib = liberty.committed(cell, CORNER, views)
    path = os.path.join(views, cell.name + ".v")
    t = text(cell, lib)
    with open(path, "w") as f:
        f.write(t)
    return path


def simulate(cell, vfile):
    """Delays iverilog -gspecify applies: {(pin, 'rise'|'fall'): ns}."""
    fn, arcs, _ = liberty.logic(cell)
    out = cell.outputs[0]
    wd = cell.sub("lib", "specify")
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(cell.inputs)};", f"  wire {out};", "  real t0;",
          f"  {cell.name} dut({', '.join(f'.{p}({p})' for p in cell.inputs + [out])});", "  initial begin"]
    for p, a in arcs.items():
        st = a["sens"][0]
        tb.append("    " + " ".join(f"{q} = {st.get(q, 0)};" for q in cell.inputs) + " #10;")
        for v in (1, 0):
            tb += [f"    t0 = $realtime; {p} = {v}; @({out});",
                   f'    $display("SPEC {p} %s %0.4f", {out} ? "rise" : "fall", $realtime - t0); #10;']
    tb += ["    $finish;", "  end", "endmodule"]
    with open(os.path.join(wd, "tb.v"), "w") as f:
        f.write("\n".join(tb) + "\n")
    out = specify_flop.run_tb(wd, vfile)
    return {(p, e): float(d) for p, e, d in re.findall(r"^SPEC (\w+) (rise|fall) ([\d.]+)", out, re.M)}


def check_specify(cell, views=None):
    """(ok, reasons): the committed .v has the delays (and a flop's timing
    checks) of the committed tt Liberty, the model's ports and text, and
    iverilog applies the path delays."""
    cell = liberty._cell(cell)
    views = views or cell.views
    vfile = os.path.join(views, cell.name + ".v")
    lib = liberty.committed(cell, CORNER, views)
    for p in (vfile, lib):
        if not os.path.isfile(p):
            return False, [f"missing {p}"]
    bad = _ports(cell, vfile)
    if cell.flop is not None:
        bad += specify_flop.check(cell, vfile, lib, text(cell, lib))
        return not bad, bad
    with open(vfile) as f:
        got = f.read()
    want = {p: (f"{r:.3f}", f"{fl:.3f}") for p, r, fl in delays(cell, lib)[0]}
    have = {p: (r, fl) for p, o, r, fl in re.findall(
        r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([\d.]+)\s*,\s*([\d.]+)\s*\)", got)}
    for p in sorted(want.keys() | have.keys()):
        if want.get(p) != have.get(p):
            bad.append(f"specify ({p} => {cell.outputs[0]}): committed (rise, fall) {have.get(p)}, "
                       f"tt Liberty gives {want.get(p)}")
    if not bad and got != text(cell, lib):
        bad.append(f"{vfile} differs from the model + specify block (regenerate with specify.write)")
    try:
        sim = simulate(cell, vfile)
        for p, (r, fl) in want.items():
            for e, d in (("rise", r), ("fall", fl)):
                if (p, e) not in sim or abs(sim[(p, e)] - float(d)) > 0.0011:
                    bad.append(f"iverilog -gspecify: {p}->{cell.outputs[0]} {e} took {sim.get((p, e))} ns, "
                               f"expected {d}")
    except AlderError as e:
        bad.append(str(e))
    return not bad, bad


def _ports(cell, vfile):
    try:
        ports = model_ports(vfile, cell.name)
    except AlderError as e:
        ports = str(e)
    if ports != model_ports(cell.model, cell.name):
        return [f"{vfile}: ports {ports} differ from the model {model_ports(cell.model, cell.name)}"]
    return []
