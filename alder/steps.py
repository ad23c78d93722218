"""The build and check steps behind `python3 -m alder STEP` and the Makefile.
Each returns True (pass) or False (a check failed, reasons printed)."""
import os
import shutil

from alder import AlderError, ROOT
from alder.cell import Cell, build_gds


def names():
    return sorted(n[5:] for n in globals() if n.startswith("step_"))


def _cell(a):
    return Cell(a.cell, script=a.src, build=a.build, stimulus=a.stim)


def _report(title, ok, lines=()):
    print(f"[{'PASS' if ok else 'FAIL'}] {title}")
    for l in lines:
        print(f"       {l}")
    return ok


def step_gds(a, cell=None):
    """Build the cell's GDS from its layout script (alder.cell.build_gds)."""
    c = cell or _cell(a)
    print(f"wrote {os.path.relpath(build_gds(c), ROOT)}")
    return True


def step_mag(a, cell=None):
    from alder import extract
    c = cell or _cell(a)
    if not os.path.isfile(c.gds):
        step_gds(a, c)
    extract.mag(c.gds, c.name, c.build)
    print(f"wrote {os.path.relpath(c.mag, ROOT)}")
    return True


def _need_gds(a, c):
    if not os.path.isfile(c.gds):
        step_gds(a, c)


def step_drc(a, cell=None):
    from alder import drc
    c = cell or _cell(a)
    _need_gds(a, c)
    ok = True
    for kind, tool, n, why in drc.check(c.gds, c.name, c.sub("drc")):
        ok &= _report(f"DRC {tool} {kind}: {n} errors", n == 0, [f"{k}: {v}" for k, v in why.items()])
    return ok


def step_lvs(a, cell=None):
    from alder import lvs
    c = cell or _cell(a)
    _need_gds(a, c)
    ok, bad, out = lvs.check(c)
    return _report(f"LVS {c.name} vs {os.path.relpath(c.schematic, ROOT)}", ok, bad + [f"report: {out}"])


def step_pex(a, cell=None):
    from alder import extract
    c = cell or _cell(a)
    _need_gds(a, c)
    p = extract.pex_netlist(c.gds, c.name, c.sub("pex"))
    print(f"wrote {os.path.relpath(p, ROOT)}")
    return True


def _pex(a, c):
    p = os.path.join(c.build, "pex", c.name + ".pex.spice")
    if not os.path.isfile(p) or os.path.getmtime(p) < os.path.getmtime(c.gds):
        step_pex(a, c)
    return p


def step_sim(a, cell=None):
    from alder import sim
    c = cell or _cell(a)
    _need_gds(a, c)
    ok, lines = sim.check(c, _pex(a, c), tuple(a.corner or ("tt", "ss")))
    return _report(f"extracted ngspice vs Verilog model ({os.path.relpath(c.stimulus, ROOT)})", ok, lines)


def step_xor(a, cell=None):
    from alder import xor
    c = cell or _cell(a)
    _need_gds(a, c)
    same = xor.compare_to_kit(c.gds, c.name)
    return _report("XOR diff/poly against every kit cell of the same size, 4 orientations",
                   not same, [f"equal to {k} ({o})" for k, o in same])


def step_lef(a, cell=None):
    from alder import lef
    c = cell or _cell(a)
    _need_gds(a, c)
    p = lef.write(c)
    ok, bad = lef.check(c)
    return _report(f"LEF {os.path.relpath(p, ROOT)} equals views/{c.name}/{c.name}.lef, pins on their nets", ok, bad)


def _dev_netlist():
    """A development netlist stands in for the PEX one (alder.char.deck);
    then no layout is built for the Liberty steps."""
    from alder.char.deck import NETLIST_ENV
    return os.environ.get(NETLIST_ENV)


def step_lib(a, cell=None):
    from alder import liberty
    c = cell or _cell(a)
    if not _dev_netlist():
        _need_gds(a, c)
        _pex(a, c)
    ok, bad = liberty.check(c)
    what = ("a flop: consistent with its model, OpenSTA setup/hold/recovery/removal paths, each constraint "
            "table holding its own kind of search's values" if c.flop is not None
            else "off-grid point")
    return _report(f"Liberty: committed figures within 1% of a fresh run, OpenSTA clean, delay and transition "
                   f"rows rising with load (or listed in cells/{c.name}/{c.name}.monotone), {what}", ok, bad)


def step_xcheck(a, cell=None):
    """The independent cross-check of every committed Liberty file and the
    figures the specify block and datasheet quote (alder.xcheck)."""
    from alder import xcheck
    c = cell or _cell(a)
    _need_gds(a, c)
    ok, rows = xcheck.run(c, pex=_pex(a, c))
    path = xcheck.write_report(c, rows)
    bad = [r.text() for r in rows if not r.ok]
    summary = [f"{corner} {kind}: worst |sim/lib - 1| {w:.2%}, {u:.0%} of its tolerance"
               for (corner, kind), (w, u) in sorted(xcheck.worst(rows).items())]
    return _report(f"cross-check: {len(rows)} figures re-simulated by independent benches "
                   f"({os.path.relpath(path, ROOT)})", ok, bad[:40] + summary)


def _strike(c, pex, write_charge=False):
    """Run the strike suite; write build/<cell>/strike/{report,<cell>.strike.md}
    (and, with write_charge, the test charge file if it is this cell's or
    missing).  Returns (suite, fresh markdown path, report lines)."""
    from alder.strike import report, suite
    if c.flop is None:
        raise AlderError(f"{c.name}: the model holds no state: no strike suite")
    wd = c.sub("strike")
    s = suite.run_suite(c, pex, wd)
    have = os.path.isfile(report.CHARGE_FILE)
    if write_charge and (not have or report.read_charge()["cell"] == c.name):
        with open(report.CHARGE_FILE, "w") as f:
            f.write(report.charge_text(c.name, s.worst[c.name]["storage"]))
    charge = report.read_charge() if os.path.isfile(report.CHARGE_FILE) else None
    charge = charge if charge and charge["cell"] == c.name else None
    md = os.path.join(wd, c.name + ".strike.md")
    text = report.markdown(c, s, charge)
    with open(md, "w") as f:
        f.write(text)
    st = s.stats
    lines = [f"{c.name}: {st['own_sessions']} sessions, {st['own_wall_s']} s wall to its last, "
             f"{st['own_cpu_s']} s CPU; all: {st['sessions']} sessions, {st['wall_s']} s wall, {st['cpu_s']} s CPU, "
             f"{st['processes']} processes (ALDER_JOBS)"]
    with open(os.path.join(wd, "report"), "w") as f:
        f.write(text + "\n" + "\n".join(lines) + "\n")
    return s, md, lines


def step_strike(a, cell=None):
    """Single-event strike suite (alder.strike): Qcrit of every storage and
    clock net, both hold phases and stored values, beside the kit's dfrtp_1
    and dfxtp_1; the committed report must equal the fresh one, our worst
    storage net must reach 0.9 x the kit dfrtp_1's (same extraction), and the
    test charge file must agree with a fresh bisection."""
    from alder.strike import report, suite
    c = cell or _cell(a)
    _need_gds(a, c)
    s, md, lines = _strike(c, _pex(a, c))
    ok = True
    committed = os.path.join(c.views, c.name + ".strike.md")
    same = os.path.isfile(committed) and open(committed).read() == open(md).read()
    ok &= _report(f"strike report {os.path.relpath(committed, ROOT)} equals a fresh one "
                  f"({os.path.relpath(md, ROOT)})", same, lines if same else
                  [f"stale or missing: `make CELL={c.name} views` refreshes it"] + lines)
    ours, ref = s.worst[c.name]["storage"], s.worst[suite.FIGURE_REF]["storage"]
    fok, text = suite.figure(ours and ours.q, ref and ref.q)
    ok &= _report(f"figure: {c.name} against {suite.FIGURE_REF}: {text}", fok)
    if os.path.isfile(report.CHARGE_FILE) and report.read_charge()["cell"] == c.name:
        ch = report.read_charge()
        w = s.worst[c.name]["storage"]
        agree = (w is not None and (w.net, w.phase, w.value, report.POL[w.pol]) ==
                 (ch["net"], ch["phase"], ch["value"], ch["current"])
                 and abs(w.q * 1e15 / ch["qcrit_fC"] - 1) <= ch["resolution"])
        ok &= _report(f"test charge {os.path.relpath(report.CHARGE_FILE, ROOT)} agrees with a fresh bisection", agree,
                      [f"file: {ch['net']} {ch['phase']}{ch['value']} {ch['qcrit_fC']:g} fC; fresh: "
                       + (f"{w.net} {w.phase}{w.value} {w.q * 1e15:.4f} fC" if w else "no flip")])
    return ok


def step_verilog(a, cell=None):
    from alder import specify
    c = cell or _cell(a)
    ok, bad = specify.check_specify(c)
    return _report("Verilog specify delays agree with the tt Liberty", ok, bad)


def step_datasheet(a, cell=None):
    from alder import datasheet
    c = cell or _cell(a)
    if not _dev_netlist():
        _need_gds(a, c)
    p = datasheet.write(c)
    print(f"wrote {os.path.relpath(p, ROOT)}")
    return True


def step_views(a, cell=None):
    """Copy the fresh views from build/ into views/ (a developer's step, after
    a change of layout or netlist; CI only compares)."""
    from alder import lef, liberty, specify, datasheet
    c = cell or _cell(a)
    os.makedirs(c.views, exist_ok=True)
    if not _dev_netlist():          # a development netlist refreshes the Liberty-based views only
        step_gds(a, c)
        _pex(a, c)
        shutil.copy(lef.write(c), os.path.join(c.views, c.name + ".lef"))
    for p in liberty.write_all(c):
        shutil.copy(p, os.path.join(c.views, os.path.basename(p)))
    specify.write(c)
    if not _dev_netlist() and c.flop is not None:   # the strike report, before the datasheet that quotes it
        shutil.copy(_strike(c, _pex(a, c), write_charge=True)[1], os.path.join(c.views, c.name + ".strike.md"))
    shutil.copy(datasheet.write(c), os.path.join(c.views, c.name + ".md"))
    print(f"updated {os.path.relpath(c.views, ROOT)}")
    return True


def step_all(a, cell=None):
    """Every build step and check of one cell."""
    c = cell or _cell(a)
    ok = step_gds(a, c)
    step_mag(a, c)
    for s in (step_drc, step_lvs, step_sim, step_xor, step_lef, step_lib, step_verilog, step_datasheet, step_xcheck):
        ok &= s(a, c)
    return ok


def step_calibrate(a):
    """Our characteriser on the kit's own flops (alder.calib): the report
    build/calib/kit_calibration.md, copied to views/calibration/; with
    --leakage CORNER, the kit twins' leakage from their own netlists at
    CORNER (kit_leakage__CORNER.md, likewise)."""
    from alder import calib
    if getattr(a, "leakage", None):
        p, _ = calib.write_leakage(a.leakage)
        print(open(p).read() + f"wrote {os.path.relpath(p, ROOT)} and views/calibration/{os.path.basename(p)}")
        return True
    p, _ = calib.calibrate()
    print(f"wrote {os.path.relpath(p, ROOT)} and views/calibration/{os.path.basename(p)}")
    return True


def step_grade(a):
    from alder import grade
    return grade.grade(a.lab, a.src)


def step_block(a):
    from alder import block
    ok, lines = block.run()
    return _report("routed block al_tmr_reg: route DRC, KLayout/Magic DRC, LVS, STA", ok, lines)


def step_gaps(a):
    """GAPS.md against the specification's parts (PARTS.md): a row for each
    part not built, none for a built one, a command in every row."""
    from alder import parts
    bad = parts.check(os.path.join(ROOT, "PARTS.md"), os.path.join(ROOT, "GAPS.md"), ROOT)
    return _report("GAPS.md lists every part of PARTS.md not built, none built, each row with its command",
                   not bad, bad)
