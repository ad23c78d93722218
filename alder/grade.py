"""Lab grader: `make grade LAB=L1 SRC=layout.py` runs every check of the
lab's cell on the given layout script, in build/grade/<lab>/, and prints one
line per check and the area score.  The lab's cell is named by its stub,
labs/<lab>/<cell>.py; the area baseline is the reference's committed LEF."""
import glob
import os

from alder import AlderError, ROOT
from alder.cell import Cell


def lab_cell(lab):
    d = os.path.join(ROOT, "labs", lab)
    stubs = sorted(glob.glob(os.path.join(d, "*.py")))
    if not os.path.isdir(d) or len(stubs) != 1:
        raise AlderError(f"no lab {lab} (expected labs/{lab}/<cell>.py, the stub)")
    return os.path.splitext(os.path.basename(stubs[0]))[0]


def checks(cell):
    """[(name, fn() -> (ok, detail lines))] for a Cell built from any script."""
    from alder import area, drc, lvs, sim, xor, extract

    def _drc():
        res = drc.check(cell.gds, cell.name, cell.sub("drc"))
        return all(n == 0 for _, _, n, _ in res), [f"{tool} {kind}: {n}" + (f" ({', '.join(f'{k}: {v}' for k, v in why.items())})" if n else "")
                                                   for kind, tool, n, why in res]

    def _lvs():
        ok, bad, out = lvs.check(cell)
        return ok, bad or ["circuits match uniquely"]

    def _sim():
        net = extract.pex_netlist(cell.gds, cell.name, cell.sub("pex"))
        return sim.check(cell, net)

    def _xor():
        same = xor.compare_to_kit(cell.gds, cell.name)
        return not same, [f"equal to {k} ({o})" for k, o in same] or ["matches no kit cell"]

    def _area():
        ref = Cell(cell.name)
        w, h = area.gds_size(cell.gds, cell.name)
        n = area.sites(w)
        bw, bh = area.lef_size(os.path.join(ref.views, cell.name + ".lef"), cell.name)
        base = area.sites(bw)
        peers = ", ".join(f"{p}: {area.kit_sites(p)}" for p in area.kit_peers(ref.script))
        ok = n <= base and abs(h - bh) < 1e-6
        return ok, [f"{n} sites ({w:.2f} x {h:.2f} um); reference {base} sites; kit {peers}"]

    return [("DRC (Magic full + KLayout deck; tap|cell|tap and 2-row array)", _drc),
            ("LVS against the schematic", _lvs),
            ("extracted ngspice (tt, ss) matches the Verilog model", _sim),
            ("not a kit cell (XOR diff/poly, 4 orientations)", _xor),
            ("area no larger than the reference", _area)]


def grade(lab, src):
    name = lab_cell(lab)
    src = os.path.abspath(src)
    if not os.path.isfile(src):
        raise AlderError(f"no layout script {src}")
    bdir = os.path.join(ROOT, "build", "grade", lab, name)
    cell = Cell(name, script=src, build=bdir)
    from alder.steps import step_gds
    print(f"== grading lab {lab} ({name}) from {src}")
    results = []
    try:
        if os.path.exists(cell.gds):
            os.remove(cell.gds)
        step_gds(None, cell)
    except AlderError as e:
        results.append(("layout script runs", False, [str(e)]))
    else:
        results.append(("layout script runs", True, [f"wrote {cell.gds}"]))
        for title, fn in checks(cell):
            try:
                ok, lines = fn()
            except AlderError as e:
                ok, lines = False, [f"error: {e}"]
            results.append((title, ok, lines))
    print(f"== report, lab {lab}")
    for title, ok, lines in results:
        print(f"{'PASS' if ok else 'FAIL'}  {title}")
        for l in lines[:8]:
            print(f"      {l}")
    npass = sum(1 for r in results if r[1])
    total = len(results) if len(results) > 1 else 1 + len(checks(cell))
    print(f"== {npass} of {total} checks pass: {'PASS' if npass == total else 'FAIL'}")
    return npass == total
