"""The specify block of a flop's Verilog view, from its tt Liberty and its
description (alder.seq), in the kit's style:

    (posedge CLK => (Q +: D)) = (rise, fall);           each output, its data source
                                                        the data pin (+: Q follows D, -: Q_N)
    (negedge RESET_B => (Q +: RESET_B)) = (delay);      each async pin, each output
    (posedge SET_B => (Q -: SET_B)) = (delay);          with both: the winner's release
                                                        under the other one held
    $setuphold(posedge CLK, posedge D, setup, hold);    D rising and falling
    $recrem(posedge RESET_B, posedge CLK, recovery, removal);
    $setuphold(posedge SET_B, posedge RESET_B, s, h);   with both: each pin's non-seq
    $setuphold(posedge RESET_B, posedge SET_B, s, h);   setup/hold related to the other
    $width(posedge CLK, w); $width(negedge CLK, w); $width(negedge RESET_B, w);

Path delays at the kit's mid slew and mid load of each output's table (the
middle index of each axis); checks at the middle index of their own tables.

With a clear and a preset the kit's dfbbp_1 writes the winner's paths without
an edge, (SET_B => (Q -: SET_B)) = (rise, fall), as its Liberty's SET_B arcs
also hold the release of SET_B under RESET_B (Q falls); ours do too.
iverilog 13 applies no delay to an edge-sensitive path without an edge
(tried: Q rises 0 ns after SET_B), so every async path here names its edge:
(negedge SET_B => (Q -: SET_B)) for the forcing edge and (posedge SET_B =>
(Q -: SET_B)) for the release (tried: iverilog applies each to its own edge).

    lines(cell, lib) -> [(label, text)]       the specify lines
    block(cell, lib) -> text
    simulate(cell, vfile) -> {(output, edge of the output, cause): ns}
"""
import os
import re
import subprocess

from alder import AlderError, cores
from alder.char import race, states
from alder.char.libparse import read

IVERILOG_OK = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.\s*$")


def _mid(g):
    """The value at the middle index of each axis of a table group."""
    v = g.nums("values")
    i = len(g.nums("index_1")) // 2
    if "index_2" in g.complex:
        return v[i][len(g.nums("index_2")) // 2]
    return v[0][i]


def _edge(v):
    return "posedge" if v else "negedge"


def lines(cell, lib):
    flop = cell.flop
    c = read(lib).one("cell", cell.name)
    pins = {p.args[0]: p for p in c.all("pin")}

    def timing(pin, related, ttype):
        t = [g for g in pins[pin].all("timing") if g.attrs.get("related_pin") == related
             and g.attrs.get("timing_type") == ttype]
        if len(t) != 1:
            raise AlderError(f"{lib}: no single {ttype} timing of {pin} related to {related}")
        return {g.kind: g for g in t[0].groups}

    a = states.active_clock(flop)
    ck = f"{_edge(a)} {flop.clock}"
    out = []
    for o, fn in flop.outputs.items():
        t = timing(o, flop.clock, f"{flop.edge}_edge")
        pol = "+" if states.out_value(fn, 1) == 1 else "-"          # the output follows the data pin or its inverse
        out.append((f"{flop.clock}->{o}", f"({ck} => ({o} {pol}: {flop.data})) = "
                                          f"({_mid(t['cell_rise']):.3f}, {_mid(t['cell_fall']):.3f});"))
    for p, lvl, f in flop.asyncs:
        for o, fn in flop.outputs.items():
            to = states.out_value(fn, f)
            t = timing(o, p, "clear" if to == 0 else "preset")
            pol = "+" if to == lvl else "-"
            d = _mid(t["cell_rise" if to else "cell_fall"])
            out.append((f"{p}->{o}", f"({_edge(lvl)} {p} => ({o} {pol}: {p})) = ({d:.3f});"))
            if states.held_releases(flop, p):             # its release under a held pin moves o back
                d = _mid(t["cell_fall" if to else "cell_rise"])
                out.append((f"{p}->{o} release", f"({_edge(1 - lvl)} {p} => ({o} {pol}: {p})) = ({d:.3f});"))
    for e in (1, 0):
        s = timing(flop.data, flop.clock, f"setup_{flop.edge}")[f"{'rise' if e else 'fall'}_constraint"]
        h = timing(flop.data, flop.clock, f"hold_{flop.edge}")[f"{'rise' if e else 'fall'}_constraint"]
        out.append((f"setuphold {flop.data} {'rise' if e else 'fall'}",
                    f"$setuphold({ck}, {_edge(e)} {flop.data}, {_mid(s):.3f}, {_mid(h):.3f});"))
    for p, lvl, f in flop.asyncs:
        k = f"{'rise' if lvl == 0 else 'fall'}_constraint"
        rec = timing(p, flop.clock, f"recovery_{flop.edge}")[k]
        rem = timing(p, flop.clock, f"removal_{flop.edge}")[k]
        out.append((f"recrem {p}", f"$recrem({_edge(1 - lvl)} {p}, {ck}, {_mid(rec):.3f}, {_mid(rem):.3f});"))
    level = {p: lvl for p, lvl, _ in flop.asyncs}
    for p, related, su, ho, key in race.expected(flop):
        s, h = timing(p, related, su)[key], timing(p, related, ho)[key]
        out.append((f"setuphold {p} vs {related}", f"$setuphold({_edge(1 - level[related])} {related}, "
                                                   f"{_edge(1 - level[p])} {p}, {_mid(s):.3f}, {_mid(h):.3f});"))
    w = timing(flop.clock, flop.clock, "min_pulse_width")
    out.append((f"width {flop.clock} high", f"$width(posedge {flop.clock}, {_mid(w['rise_constraint']):.3f});"))
    out.append((f"width {flop.clock} low", f"$width(negedge {flop.clock}, {_mid(w['fall_constraint']):.3f});"))
    for p, lvl, f in flop.asyncs:
        w = timing(p, p, "min_pulse_width")[f"{'rise' if lvl else 'fall'}_constraint"]
        out.append((f"width {p}", f"$width({_edge(lvl)} {p}, {_mid(w):.3f});"))
    return out


def block(cell, lib):
    return (f"    // From {os.path.basename(lib)}: path delays (ns) at the kit's mid slew and mid load of\n"
            f"    // each output's tables (middle index of each axis); timing checks at the middle\n"
            f"    // index of their own tables.  iverilog -gspecify applies the path delays only.\n"
            "    specify\n" + "".join(f"        {t}\n" for _, t in lines(cell, lib)) + "    endspecify\n")


def run_tb(wd, vfile):
    """iverilog -gspecify on wd/tb.v and the view, then vvp; any iverilog
    message but its note that it ignores timing checks fails."""
    for cmd in (["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", os.path.abspath(vfile)], ["vvp", "-n", "tb.vvp"]):
        p = cores.run(cmd, cwd=wd, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        msgs = [l for l in p.stdout.splitlines() if l.strip() and not IVERILOG_OK.match(l)]
        if p.returncode or (cmd[0] == "iverilog" and msgs):
            raise AlderError(f"{cmd[0]} on {vfile} failed:\n{p.stdout.strip()}")
    return p.stdout


def simulate(cell, vfile):
    """The delays iverilog -gspecify applies, from a testbench built from the
    flop description: capture 1 and 0, then each async pin forces its value,
    then each pin that wins while both are active is released under the
    other one held: {(cause pin, output): {"rise"|"fall": ns}}."""
    flop = cell.flop
    a = states.active_clock(flop)
    ins, outs = cell.inputs, cell.outputs
    wd = cell.sub("lib", "specify")
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};",
          "  real t0;", "  reg [8*32:1] cause;", f"  {cell.name} dut({', '.join(f'.{p}({p})' for p in ins + outs)});"]
    tb += [f'  always @({o}) if (cause != "") $display("SPEC %0s {o} %s %0.4f", cause, {o} ? "rise" : "fall", '
           f'$realtime - t0);' for o in outs]
    tb += ["  initial begin", '    cause = "";']
    init = {p: 1 - lvl for p, lvl, _ in flop.asyncs}
    init.update({flop.clock: 1 - a, flop.data: 0})
    tb.append("    " + " ".join(f"{p} = {v};" for p, v in init.items()) + " #10;")
    if flop.asyncs:
        p, lvl, f = flop.asyncs[0]
        tb.append(f"    {p} = {lvl}; #10 {p} = {1 - lvl}; #10;")

    def event(pin, v, cause):
        tb.append(f'    cause = "{cause}"; t0 = $realtime; {pin} = {v}; #10 cause = "";')

    q = 0
    for v in (1, 0):
        tb.append(f"    {flop.data} = {v}; #10;")
        event(flop.clock, a, flop.clock)
        tb.append(f"    {flop.clock} = {1 - a}; #10;")
        q = v
    for p, lvl, f in flop.asyncs:
        if q == f:
            tb.append(f"    {flop.data} = {1 - f}; #10 {flop.clock} = {a}; #10 {flop.clock} = {1 - a}; #10;")
        event(p, lvl, p)
        tb.append(f"    {p} = {1 - lvl}; #10;")
        q = f
    for p, lvl, f in flop.asyncs:
        for x, xl, xf in states.held_releases(flop, p):
            tb.append(f"    {x} = {xl}; #10 {p} = {lvl}; #10;")
            event(p, 1 - lvl, p)
            tb.append(f"    {x} = {1 - xl}; #10;")
    tb += ["    $finish;", "  end", "endmodule"]
    with open(os.path.join(wd, "tb.v"), "w") as fh:
        fh.write("\n".join(tb) + "\n")
    out = {}
    for cause, o, e, d in re.findall(r"^SPEC (\w+) (\w+) (rise|fall) ([\d.]+)", run_tb(wd, vfile), re.M):
        out.setdefault((cause, o), {})[e] = float(d)
    return out


def _async_edge(flop, edge, pin, o):
    """The output edge ("rise"/"fall") of an async pin's one-delay path:
    its forcing edge drives o to the value the pin forces, its release
    (under a held pin) the other way."""
    lvl, f = next((l, v) for p, l, v in flop.asyncs if p == pin)
    to = states.out_value(flop.outputs[o], f)
    if edge != _edge(lvl):
        to = 1 - to
    return "rise" if to else "fall"


def check(cell, vfile, lib, model_text):
    """Reasons: each specify line of the tt Liberty missing or different in
    the view; a clock path whose data source is not the data pin with the
    output's polarity (`Q +: D`, `Q_N -: D`); the view not the model + that
    block; iverilog not applying a
    path delay (within 1.1 ps)."""
    with open(vfile) as f:
        got = f.read()
    bad = []
    want = lines(cell, lib)
    key = lambda t: re.sub(r"-?\d+\.\d+", "#", t)
    have = {key(l.strip()): l.strip() for l in got.splitlines() if l.strip().startswith(("(", "$"))}
    for label, t in want:
        if have.get(key(t)) != t:
            bad.append(f"specify {label}: the view has {have.get(key(t))!r}, the tt Liberty gives {t!r}")
    for e, ck, o, pol, src in re.findall(r"\(\s*(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*([+-]?)\s*:\s*(\w+)\s*\)",
                                         got):
        fn = cell.flop.outputs.get(o)
        want_pol = "+" if fn is not None and states.out_value(fn, 1) == 1 else "-"
        if ck == cell.flop.clock and (src, pol) != (cell.flop.data, want_pol):
            bad.append(f"specify ({e} {ck} => ({o} {pol}: {src})): the data source of a clock path is the data pin "
                       f"as the kit writes it, ({o} {want_pol}: {cell.flop.data})")
    if not bad and got != model_text:
        bad.append(f"{vfile} differs from the model + specify block (regenerate with specify.write)")
    try:
        sim = simulate(cell, vfile)
        for label, t in want:
            m = re.match(r"\((\w+) (\w+) => \((\w+) [+-]?: \w+\)\) = \(([\d.]+)(?:, ([\d.]+))?\);", t)
            if not m:
                continue
            edge, cause, o, r, f = m.groups()
            expect = {"rise": float(r), "fall": float(f)} if f else {_async_edge(cell.flop, edge, cause, o): float(r)}
            got_d = sim.get((cause, o), {})
            for e, d in expect.items():
                if e not in got_d or abs(got_d[e] - d) > 0.0011:
                    bad.append(f"iverilog -gspecify: {cause}->{o} {e} took {got_d.get(e)} ns, expected {d:.3f}")
            if not got_d:
                bad.append(f"iverilog -gspecify: {cause}->{o} never changed {o}")
    except AlderError as e:
        bad.append(str(e))
    return bad
