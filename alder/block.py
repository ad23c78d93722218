"""The al_tmr_reg block: an ORFS (sky130hd) run and its sign-off.

    run(standin=False) -> (ok, report_lines)

runs OpenROAD-flow-scripts from scratch in build/block (block/config.mk: an
8-bit register kept three times in 24 hand-instanced al_dfrbp2h_1, our
double-height flop on alder2h rows, voted by 8 hand-instanced al_maj3_1, and
a shadow of the voted value in 8 hand-instanced al_dfbbp2h_1, our
double-height flop with preset and clear; alder.blockcfg names them), then
every sign-off check; each check adds a PASS/FAIL line and run() is ok only
if all pass:

  views     our cells' committed views (views/<cell>/ LEF and tt Liberty,
            build/<cell>/<cell>.gds, cells/<cell>/<cell>.spice) were used
  flow      make exit code, 6_final.{gds,v,odb,spef,sdc} written, exactly the
            hand instances vote[i].u_maj (al_maj3_1), vote[i].u_r0..2
            (al_dfrbp2h_1) and shadow[i].u_p (al_dfbbp2h_1), no kit flop in 6_final.v
  rails     alder.rails (block/rails.tcl) on 2_floorplan.odb and on 6_final.odb:
            one net per met1 rail, rows on their site's pattern, every placed
            instance on rails of its own nets, the 32 flops GROUND/POWER/GROUND
  route     detailed-route log ends with "Number of violations = 0", the
            DRT report is empty, no antenna violations
  merge     the GDS merge found a GDS cell for every LEF cell, no orphans
  klayout   the kit's deck (sky130A_mr.drc, feol+beol+offgrid) on 6_final.gds
            with pin shapes (datatype 16) copied to drawing (20) on li1..met5
  magic     Magic drc(full) on the flattened 6_final.gds
  lvs       Magic extraction of 6_final.gds against write_cdl of 6_final.odb
            with the kit's cell SPICE and our transistor schematics, escaped
            names renamed, judged by alder.lvs.judge; no black box but the
            device models, our cells compared at transistor level
  sdc, rcx, sta   alder.blocksta (constraints = block/spec.json, nominal RC,
            one tt corner, slack >= 0, reg-to-reg / recovery / removal paths
            through every flop of ours, recovery / removal at each of its
            asynchronous controls: RESET_B, and SET_B of al_dfbbp2h_1)

Reproducible: detailed route uses OR_SEED from block/config.mk, NUM_CORES=2.
run(standin=...) is a development aid only: our flops' LEF, Liberty, GDS
and (empty) schematic, or some of them (standin={"al_dfbbp2h_1": ("lib",)};
alder.standin.choice reads ALDER_BLOCK_STANDIN), come from alder.standin in
build/standin/<cell>/; the 'views' check (and, with a stand-in GDS, LVS:
black box) then FAIL, so a stand-in never passes as sign-off.
"""
import hashlib
import os
import re
import shutil
import subprocess
import time

from alder import ROOT, AlderError, cores
from alder.kit import kit
from alder.blockcfg import (CONFIG, COUNT, DESIGN, FLOPS, INSTANCES, LOGS, MAKEVARS, REPORTS,
                            RUN, SIGNOFF, Report, committed, default_views, record, res, spec, views)
from alder.blocksta import check_constraints, check_rcx, check_sta, mk_var as _mk_var, tt_libs  # noqa: F401
from alder import rails, standin as _standin

STANDIN = _standin.OUT
FLOW_SLOTS = int(_mk_var(CONFIG, "NUM_CORES") or 1)   # the flow runs OpenROAD on NUM_CORES threads:
                                                   # it holds that many of the test run's slots (alder.cores)
PIN_LAYERS = range(67, 73)          # li1, met1..met5: pin datatype 16 -> drawing 20
_res = res                          # the older name, kept for callers


def _tail(path, n=15):
    try:
        with open(path) as f:
            return f.read().splitlines()[-n:]
    except OSError:
        return []


# ---------------------------------------------------------------- the flow
def flow_env(v=None):
    """The flow's environment: the caller's make variables dropped, our cells'
    views (v, default the run's) given to config.mk where they differ from it."""
    v = v or views()
    e = dict(os.environ)
    for k in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):  # not the caller's make
        e.pop(k, None)
    for (cell, kind), var in MAKEVARS.items():
        e.pop(var, None)
        if os.path.abspath(v[cell][kind]) != committed(cell)[kind]:
            e[var] = os.path.abspath(v[cell][kind])
    e["OMP_NUM_THREADS"] = "1"
    return e


def flow_home():
    fh = os.environ.get("FLOW_HOME", "")
    if not fh or not os.path.isfile(os.path.join(fh, "Makefile")):
        raise AlderError("FLOW_HOME does not point at OpenROAD-flow-scripts (no Makefile there)")
    return fh


def flow():
    """ORFS from scratch in build/block with the recorded views; returns (make exit code, log path)."""
    fh = flow_home()
    log = os.path.join(RUN, "flow.log")
    with open(log, "w") as f:
        p = cores.run(["make", "-f", os.path.join(fh, "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
                      cwd=RUN, env=flow_env(), stdin=subprocess.DEVNULL,
                      stdout=f, stderr=subprocess.STDOUT, slots=FLOW_SLOTS)
    return p.returncode, log


def _instances(verilog):
    """[(master, instance name)] of a flat gate-level netlist."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", open(verilog).read(), flags=re.S)
    return re.findall(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", text, flags=re.M)


def check_flow(rep, rc, log):
    rep.check("flow: make exit code", rc == 0, f"exit {rc}" + ("" if rc == 0 else f", see {log}"))
    if rc:
        for l in _tail(log):
            rep.note(l)
    need = ["6_final.gds", "6_final.v", "6_final.odb", "6_final.spef", "6_final.sdc"]
    missing = [n for n in need if not os.path.isfile(res(n)) or os.path.getsize(res(n)) == 0]
    rep.check("flow: final results written", not missing, "missing " + ", ".join(missing) if missing else "")
    if missing:
        return False
    inst = _instances(res("6_final.v"))
    ok = True
    for cell, names in INSTANCES.items():
        got = sorted(n for m, n in inst if m == cell)
        want = sorted("\\" + n for n in names)
        ok &= rep.check(f"flow: {cell} instances", got == want and len(got) == COUNT[cell],
                        f"{len(got)} ({', '.join(got[:3])}{' ...' if len(got) > 3 else ''})")
    kitff = [n for m, n in inst if re.match(r"sky130_fd_sc_hd__(df|dl|sdf|edf)", m)]
    rep.check("flow: no kit flops or latches", not kitff, f"{len(kitff)} ({', '.join(kitff[:3])})" if kitff else "")
    return rc == 0 and ok


def check_route(rep):
    log = os.path.join(LOGS, "5_2_route.log")
    text = open(log).read() if os.path.isfile(log) else ""
    counts = re.findall(r"Number of violations = (\d+)", text)
    last = int(counts[-1]) if counts else None
    rep.check("route: detailed-route violations", last == 0,
              f"{last} (last 'Number of violations' in {os.path.relpath(log, ROOT)})" if counts
              else f"no 'Number of violations' line in {log}")
    drc = os.path.join(REPORTS, "5_route_drc.rpt")
    items = open(drc).read().count("violation type") if os.path.isfile(drc) else None
    rep.check("route: DRT report", items == 0,
              f"{items} items in 5_route_drc.rpt" if items is not None else "no 5_route_drc.rpt")
    ant = [int(n) for n in re.findall(r"Found (\d+) (?:net|pin|antenna) violations", text)]
    rep.check("route: antenna", bool(ant) and not any(ant), f"{sum(ant)} violations" if ant else "no antenna report")


def check_merge(rep):
    log = os.path.join(LOGS, "6_1_merge.log")
    text = open(log).read() if os.path.isfile(log) else ""
    ok = "All LEF cells have matching GDS/OAS cells" in text and "No orphan cells" in text
    rep.check("merge: every LEF cell has its GDS, no orphans", ok, "" if ok else f"see {log}")


# ---------------------------------------------------------------- DRC
def pins_to_drawing(gds, out):
    """Copy pin shapes (L/16) to drawing (L/20) on li1..met5, as a check-only file."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    n = 0
    for L in PIN_LAYERS:
        src = ly.find_layer(L, 16)
        if src is None:
            continue
        dst = ly.layer(L, 20)
        for c in ly.each_cell():
            n += c.shapes(src).size()
            c.shapes(dst).insert(c.shapes(src))
    ly.write(out)
    return n


def check_drc(rep, gds=None, top=DESIGN, workdir=None):
    from alder import drc
    gds = gds or res("6_final.gds")
    wd = workdir or os.path.join(SIGNOFF, "drc")
    os.makedirs(wd, exist_ok=True)
    g20 = os.path.join(wd, top + "_pins20.gds")
    npins = pins_to_drawing(gds, g20)
    n, cats = drc.klayout_drc(g20, top, wd)
    rep.check("DRC klayout (kit sky130A_mr.drc, feol+beol+offgrid, pins 16->20)", n == 0,
              f"{n} items ({npins} pin shapes copied)")
    for k, v in sorted(cats.items()):
        rep.note(f"{k}: {v}")
    m, whys = drc.magic_drc(gds, top, wd)
    rep.check("DRC magic drc(full), flattened", m == 0, f"{m} boxes")
    for k, v in sorted(whys.items()):
        rep.note(f"{k}: {v}")
    return n, m


# ---------------------------------------------------------------- LVS
def extract(gds=None, workdir=None):
    from alder.extract import lvs_netlist
    wd = workdir or os.path.join(SIGNOFF, "ext")
    os.makedirs(wd, exist_ok=True)
    return lvs_netlist(gds or res("6_final.gds"), DESIGN, wd)


def schematic(workdir=None):
    """write_cdl of 6_final.odb (kit cell SPICE + our cells' hand schematics as
    masters), escaped names renamed, and one file with every subcircuit.  The
    kit's SPICE already names the devices as Magic extracts them
    (X.. sky130_fd_pr__nfet_01v8), so no device-name mapping is needed."""
    from alder.tools import run
    k = kit()
    v = views()
    ours = [v[c]["spice"] for c in sorted(COUNT)]
    wd = workdir or os.path.join(SIGNOFF, "lvs")
    os.makedirs(wd, exist_ok=True)
    cdl = os.path.join(wd, DESIGN + ".cdl")
    with open(os.path.join(wd, "write_cdl.tcl"), "w") as f:
        f.write(f"read_db {{{res('6_final.odb')}}}\n"
                f"write_cdl -include_fillers -masters {{{' '.join([k.sc_spice] + ours)}}} {{{cdl}}}\n")
    run(["openroad", "-no_splash", "-exit", "write_cdl.tcl"], wd, "write_cdl.log")
    if not os.path.isfile(cdl) or os.path.getsize(cdl) == 0:
        raise AlderError(f"write_cdl wrote no {cdl}")
    text = open(cdl).read().replace("\\[", "_").replace("\\]", "_")
    if "\\" in text:
        raise AlderError(f"{cdl}: escaped names left after renaming")
    out = os.path.join(wd, DESIGN + ".schem.spice")
    with open(out, "w") as f:
        for p in [k.sc_spice] + ours:
            f.write(open(p).read().rstrip() + "\n\n")
        f.write(text)
    return out


def lvs(layout_sp, schem_sp, workdir):
    """netgen + alder.lvs.judge; returns the list of reasons (empty = match)."""
    from alder.lvs import netgen, judge
    os.makedirs(workdir, exist_ok=True)
    out, js = netgen(layout_sp, schem_sp, DESIGN, workdir)
    bad = judge(out, js)
    text = open(out).read()
    for bb in re.findall(r"cell (\S+) are black boxes", text):
        if not bb.startswith("sky130_fd_pr__"):        # only the device models may be
            bad.append(f"black box {bb}")
    for c in sorted(COUNT):
        if f"Circuit 1: {c} " not in text:
            bad.append(f"{c} was not compared at transistor level")
    return bad


def check_lvs(rep, layout_sp, schem_sp):
    wd = os.path.join(SIGNOFF, "lvs")
    bad = lvs(layout_sp, schem_sp, wd)
    rep.check("LVS magic extraction vs write_cdl + kit SPICE + our schematics (no black box)", not bad,
              "Circuits match uniquely" if not bad else "; ".join(bad))
    rep.note(f"report: {os.path.relpath(os.path.join(wd, 'lvs.out'), ROOT)}")
    return not bad


# ---------------------------------------------------------------- all
def _sha(p):
    return hashlib.sha1(open(p, "rb").read()).hexdigest()[:12]


def chosen(standin):
    """{cell: kinds} of stand-ins: True every kind of every flop, a text as
    ALDER_BLOCK_STANDIN, a dict as is, or kinds (of every flop)."""
    if standin is True:
        return _standin.choice("1", FLOPS)
    if isinstance(standin, str):
        return _standin.choice(standin, FLOPS)
    if isinstance(standin, dict):
        return {c: tuple(k) for c, k in standin.items() if k}
    return {c: tuple(standin) for c in FLOPS} if standin else {}


def standin_views(standin=True):
    """The committed views, the chosen ones (chosen()) replaced by stand-ins
    written to build/standin/<cell>/."""
    return _standin.views(default_views(), chosen(standin))


def check_views(rep, v):
    """PASS only if every view of our cells is the committed one (views/, cells/,
    build/<cell>/<cell>.gds)."""
    odd = sorted(f"{c} {k}: {p}" for c in v for k, p in v[c].items() if p != committed(c)[k])
    return rep.check("views: our cells' committed views and built GDS", not odd,
                     "STAND-IN (not sign-off): " + "; ".join(odd) if odd else ", ".join(sorted(COUNT)))


def _inputs(rep, v):
    """Every view file exists; a missing GDS of ours is then built as
    `make CELL=<cell> gds` would.  FAILS (returns False) naming what is missing."""
    for c in sorted(COUNT):
        buildable = v[c]["gds"] == committed(c)["gds"]
        missing = [p for k, p in sorted(v[c].items()) if not os.path.isfile(p) and not (k == "gds" and buildable)]
        if missing:
            rep.check(f"inputs: views of {c}", False, "missing " + ", ".join(missing))
            return False
    for c in sorted(COUNT):
        if not os.path.isfile(v[c]["gds"]):
            from alder.cell import Cell, build_gds
            build_gds(Cell(c))
        rep.note(f"{c}: " + "  ".join(f"{k} {_sha(p)}" for k, p in sorted(v[c].items())))
    return True


def run(standin=()):
    """Flow from scratch + every sign-off check.  Returns (ok, lines).
    standin: the views taken from stand-ins (chosen(); development only:
    the run FAILS its views check)."""
    kit()                                             # 'nokit' first
    flow_home()
    t0 = time.monotonic()
    rep = Report()
    v = standin_views(standin) if chosen(standin) else default_views()
    check_views(rep, v)
    if not _inputs(rep, v):                           # an earlier run's results are kept
        return False, rep.lines
    shutil.rmtree(RUN, ignore_errors=True)            # nothing of an earlier run survives
    record(v)

    rc, log = flow()
    t_flow = time.monotonic() - t0
    rep.note(f"flow wall time {t_flow:.1f} s (log {os.path.relpath(log, ROOT)})")
    rt = re.findall(r"^5_2_route\s+\S+\s+\S+\s+([0-9a-f]{8,})", open(log).read(), re.M)
    if rt:
        rep.note(f"routed odb sha1 {rt[-1]} (same inputs and seed give the same hash)")
    fp = res("2_floorplan.odb")
    if os.path.isfile(fp):
        rails.check_rails(rep, "floorplan", fp, os.path.join(SIGNOFF, "rails_floorplan"), all_placed=False)
    if not check_flow(rep, rc, log):
        return False, rep.lines
    rails.check_rails(rep, "final", res("6_final.odb"), os.path.join(SIGNOFF, "rails_final"),
                      all_placed=True, want_dh=sum(COUNT[c] for c in FLOPS))
    check_route(rep)
    check_merge(rep)
    check_drc(rep)
    lay = extract()
    sch = schematic()
    check_lvs(rep, lay, sch)
    check_constraints(rep)
    check_rcx(rep)
    check_sta(rep)
    total = time.monotonic() - t0
    rep.note(f"wall time: flow {t_flow:.1f} s, sign-off {total - t_flow:.1f} s, total {total:.1f} s")
    return rep.ok, rep.lines


if __name__ == "__main__":
    import sys
    ok, lines = run(standin=os.environ.get("ALDER_BLOCK_STANDIN", ""))
    print("\n".join(lines))
    sys.exit(0 if ok else 1)
