"""Independent cross-check of every committed Liberty file: each entry type
re-simulated at tt and ss by benches of its own (alder.xcheck.bench: own
decks, plain transients, waveforms measured in Python), reading the file
under test with liberty-parser.  It shares no code with the characteriser
(alder.liberty, alder.char, alder.sim, alder.specify, alder.seq), so a bug
in the characteriser or the writer shows up as a disagreement even after
`make views` has refreshed the committed files.

    run(cell, views=None, netlist=None) -> (ok, rows)   rows: Row per checked figure
    make CELL=<cell> xcheck

`netlist`: what to simulate (default the cell's R+C netlist; the hand
schematic while a new cell has no layout, see tests/test_xcheck_seq.py).

A combinational cell: arcs (delay, transition, output energy,
max_capacitance), pins (pin capacitance and energy), leak (leakage per
vector and the function), quoted (specify and datasheet figures).

A flip-flop (the Liberty has an ff group; its behaviour is taken from that
group, alder.xcheck.flop, never from the model): seqarcs (clock and clear /
preset arcs, their energy, max_capacitance), seqpins (pin capacitance and
energy in quiet states), cons (setup, hold, recovery, removal, minimum
pulse width and, with a clear and a preset, the non-sequential setup and
hold of their releases: each committed figure bracketed, two runs at the
figure plus and minus its tolerance instead of a search; Run, below),
seqleak (leakage per state, `when` with the outputs), seqquoted (the specify
block's and the datasheet's figures against those rows' simulations).  Its decks are sweeps:
one DUT, many transients (bench.sweep), run as they become known
(bench.run_stream).

Tolerances (TOL), per entry type: `grid` on a table point, `off` between
points (the table's own interpolation error comes on top), `floor` a part of
the figure's natural scale under which differences do not count (energies,
which cross zero; constraints: a part of the probes' span, as an absolute
time).  A bracketed figure (constraints, max_capacitance) holds when the
true boundary lies within its tolerance of it: the run on its safe side
passes in every state that feeds the point, the run on the other side
fails in at least one (the point's figure is its worst state's).  Each is far below the 50% that a factor of 2 makes, and below the
smallest difference between a rise and a fall figure (or two states) that
the checked points show; see views/<cell>/ and the issue note for the
measured worst ratio per type.
"""
import glob
import os
import re

from alder import AlderError
from alder.kit import kit
from alder.xcheck.rows import TOL, Row, Run, tolerance  # noqa: F401  (the package re-exports them)

KIT_THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                  "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def liberty_files(cell, views=None):
    files = sorted(glob.glob(os.path.join(views or cell.views, cell.name + "__*.lib")))
    if not files:
        raise AlderError(f"xcheck: no Liberty files {cell.name}__*.lib in {views or cell.views}")
    return files


def _kit_thresholds(view):
    lib = kit().sc_lib_tt if view.section == "tt" else kit().sc_lib_ss
    with open(lib) as f:
        head = f.read(200000)
    return {k: float(re.search(rf"^\s*{k}\s*:\s*([-\d.]+)", head, re.M).group(1)) for k in KIT_THRESHOLDS}


def run(cell, views=None, pex=None, netlist=None):
    """(ok, rows) for every committed Liberty file of the cell (views: the
    folder holding them), simulating `netlist` (default: the cell's R+C
    netlist build/<cell>/pex/<cell>.pex.spice; `pex` is the older name)."""
    from alder.xcheck import arcs, bench, cons, leak, libview, pins, quoted, seqarcs, seqleak, seqpins, seqquoted
    pex = netlist or pex or os.path.join(cell.build, "pex", cell.name + ".pex.spice")
    if not os.path.isfile(pex):
        raise AlderError(f"xcheck: no netlist {pex}; run `make CELL={cell.name} pex` first")
    rows, plans = [], []
    for path in liberty_files(cell, views):
        v = libview.View(path)
        if v.cell != cell.name:
            raise AlderError(f"xcheck: {path} describes {v.cell}, not {cell.name}")
        conv = _kit_thresholds(v)
        for k, want in conv.items():
            if v.thresholds[k] != want:
                rows.append(Row(v.corner, "function", f"header {k}", want, v.thresholds[k], True,
                                "differs from the kit's convention"))
        ctx = bench.Ctx(cell.name, pex, v, os.path.join(cell.build, "xcheck", v.corner))
        plans.append(ctx)
    def mods(ctx):
        return (cons, seqarcs, seqpins, seqleak) if ctx.view.ff else (arcs, pins, leak)
    # asked first, started first: the leakage decks (a gate's: one long transient; a
    # flop's: one per state), then the constraints' brackets, then the rest
    waves = bench.run_stream(lambda w: [r for m in (seqleak, leak, cons, seqarcs, seqpins, arcs, pins)
                                        for ctx in plans if m in mods(ctx) for r in m.requests(ctx, w)])
    for ctx in plans:
        def row(kind, where, lib, sim, grid, note=None, scale=None, key=None, slack=0.0, group=None, runs=None,
                _c=ctx.view.corner):
            rows.append(Row(_c, kind, where, lib, sim, grid, note, scale, key, slack, group, runs))
        for m in mods(ctx):
            m.rows(ctx, waves, row)
    rows += quoted.rows(cell, views or cell.views, {c.view.section: c.view for c in plans if c.view.ff is None}, rows)
    rows += seqquoted.rows(cell, views or cell.views, {c.view.section: c.view for c in plans if c.view.ff}, rows)
    return all(r.ok for r in rows), rows


def worst(rows):
    """{(corner, kind): (worst |sim/lib - 1|, worst part of the tolerance used)}
    of the rows with a simulated value (a bracket has none: verdicts)."""
    out = {}
    for r in rows:
        if r.lib and r.sim is not None and r.kind != "function":
            k = (r.corner, r.kind if r.group is None else f"{r.kind} [{r.group}]")
            used = abs(r.sim - r.lib) / (r.tol * abs(r.lib) + r.slack)
            a, b = out.get(k, (0.0, 0.0))
            out[k] = (max(a, abs(r.ratio - 1)), max(b, used))
    return out


def verdicts(rows):
    """{(corner, kind): (brackets met, brackets)} of the bracketed rows."""
    out = {}
    for r in rows:
        if r.runs is not None:
            k = (r.corner, r.kind if r.group is None else f"{r.kind} [{r.group}]")
            a, b = out.get(k, (0, 0))
            out[k] = (a + bool(r.ok), b + 1)
    return out


def write_report(cell, rows):
    """build/<cell>/xcheck/report.txt: every row, then the worst ratio per
    type and the brackets met per type."""
    path = os.path.join(cell.build, "xcheck", "report.txt")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(r.text() for r in rows) + "\n\nworst |sim/lib - 1| per corner and entry type:\n")
        f.write("".join(f"  {c} {k}: {w:.3%} ({u:.0%} of the tolerance)\n"
                        for (c, k), (w, u) in sorted(worst(rows).items())))
        f.write("\nbrackets met (the figure within its tolerance of the runs' boundary) per corner and entry type:\n")
        f.write("".join(f"  {c} {k}: {a} of {b}\n" for (c, k), (a, b) in sorted(verdicts(rows).items())))
    return path
