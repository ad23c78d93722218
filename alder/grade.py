"""Lab grader: `make grade LAB=L1 SRC=layout.py` runs every check of the
lab's cell on the given layout script, in build/grade/<lab>/, and prints one
line per check and the area score.  The lab's cell is named by its stub,
labs/<lab>/<cell>.py.  The area baseline is the reference layout script
(cells/<cell>/<cell>.py, whose LEF CI keeps equal to the committed one),
built beside the graded one; the kit cells shown beside it are the
reference's KIT_PEERS and, for a flop, the kit's reset, set and set+reset
flops (KIT_FLOPS), each counted in unithd sites and, when the lab's cell is
double height, in double-height sites."""
import glob
import os
import shutil

from alder import AlderError, ROOT
from alder.cell import Cell, build_gds

KIT_FLOPS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfbbp_1"]


def lab_cell(lab):
    d = os.path.join(ROOT, "labs", lab)
    stubs = sorted(glob.glob(os.path.join(d, "*.py")))
    if not os.path.isdir(d) or len(stubs) != 1:
        raise AlderError(f"no lab {lab} (expected labs/{lab}/<cell>.py, the stub)")
    return os.path.splitext(os.path.basename(stubs[0]))[0]


def peers(ref):
    from alder import area
    names = area.kit_peers(ref.script)
    return names + [k for k in (KIT_FLOPS if ref.flop is not None else []) if k not in names]


def area_line(w, h, ref_w, ref_h, names):
    """'9 double-height sites = 18 unithd sites (4.14 x 5.44 um); reference ...;
    kit dfrtp_1: 20 unithd = 10.0 double-height, ...' (one-row cells: sites only)."""
    from alder import area
    rows = area.rows(h)

    def ours(w, h):
        one = area.site_counts(w, h)[0]
        return f"{area.sites(w)} sites" if area.rows(h) == 1 else \
            f"{area.sites(w)} double-height sites = {one} unithd sites"

    def kit(m):
        one, dbl = area.kit_counts(m)
        return f"{m}: {one}" if rows == 1 else f"{m}: {one} unithd = {dbl:g} double-height"
    return (f"{ours(w, h)} ({w:.2f} x {h:.2f} um); reference {ours(ref_w, ref_h)}; "
            f"kit {', '.join(kit(m) for m in names)}")


def checks(cell, ref):
    """[(name, fn() -> (ok, detail lines))] for a Cell built from any script;
    ref: the reference Cell, its GDS built (area and frame baseline)."""
    from alder import area, drc, lvs, sim, xor, extract, lef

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

    def _lef():
        """A LEF from the graded GDS: its frame (SITE, height, rails), every
        schematic pin present and on its own net's shapes, the reference's
        number of rows."""
        fresh = cell.sub("lef", "graded.lef")
        shutil.copy(lef.write(cell), fresh)
        ok, bad = lef.check(cell, lef_path=fresh)
        text = open(fresh).read()
        missing = [p for p in cell.pins if p not in lef.pin_rects(text)]
        bad += [f"pin {p} is not in the LEF" for p in missing]
        h, ref_h = area.gds_size(cell.gds, cell.name)[1], area.gds_size(ref.gds, cell.name)[1]
        if area.rows(h) != area.rows(ref_h):
            bad.append(f"height {h:.2f} um: the lab's cell is {area.rows(ref_h)} rows ({ref_h:.2f} um)")
        m = lef.macro(text, cell.name)
        return not bad, bad or [f"SITE {m['SITE']}, {m['SIZE'][0]:.2f} x {m['SIZE'][1]:.2f} um, "
                                f"pins {' '.join(sorted(lef.pin_rects(text)))} on their shapes"]

    def _area():
        w, h = area.gds_size(cell.gds, cell.name)
        bw, bh = area.gds_size(ref.gds, cell.name)
        ok = abs(h - bh) < 1e-6 and area.site_counts(w, h)[0] <= area.site_counts(bw, bh)[0]
        return ok, [area_line(w, h, bw, bh, peers(ref))]

    return [("DRC (Magic full + KLayout deck; tap|cell|tap and 2-row array)", _drc),
            ("LVS against the schematic", _lvs),
            ("extracted ngspice (tt, ss) matches the Verilog model", _sim),
            ("not a kit cell (XOR diff/poly, 4 orientations)", _xor),
            ("LEF: pins on their shapes, SITE and height", _lef),
            ("area no larger than the reference", _area)]


def _one(fn):
    try:
        return fn()
    except AlderError as e:
        return False, [f"error: {e}"]


def _run_checks(todo):
    """[(title, ok, lines)] of every check, run side by side: each works in
    its own folder of the graded cell's build (drc, lvs, pex and sim, lef)
    and only reads the GDS."""
    from concurrent.futures import ThreadPoolExecutor
    from alder.cores import pool
    with ThreadPoolExecutor(max_workers=pool(len(todo))) as ex:
        futs = [(title, ex.submit(_one, fn)) for title, fn in todo]
        return [(title, *f.result()) for title, f in futs]


def grade(lab, src):
    name = lab_cell(lab)
    src = os.path.abspath(src)
    if not os.path.isfile(src):
        raise AlderError(f"no layout script {src}")
    bdir = os.path.join(ROOT, "build", "grade", lab, name)
    cell = Cell(name, script=src, build=bdir)
    ref = Cell(name, build=os.path.join(ROOT, "build", "grade", lab, "reference"))
    print(f"== grading lab {lab} ({name}) from {src}")
    print(f"wrote {os.path.relpath(build_gds(ref), ROOT)}")
    results = []
    try:
        if os.path.exists(cell.gds):
            os.remove(cell.gds)
        print(f"wrote {os.path.relpath(build_gds(cell), ROOT)}")
    except AlderError as e:
        results.append(("layout script runs", False, [str(e)]))
    else:
        results.append(("layout script runs", True, [f"wrote {cell.gds}"]))
        results += _run_checks(checks(cell, ref))
    print(f"== report, lab {lab}")
    for title, ok, lines in results:
        print(f"{'PASS' if ok else 'FAIL'}  {title}")
        for l in lines[:8]:
            print(f"      {l}")
    npass = sum(1 for r in results if r[1])
    total = len(results) if len(results) > 1 else 1 + len(checks(cell, ref))
    print(f"== {npass} of {total} checks pass: {'PASS' if npass == total else 'FAIL'}")
    return npass == total
