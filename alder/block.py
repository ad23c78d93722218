"""The al_tmr_reg block: an ORFS (sky130hd) run and its sign-off.

    run() -> (ok, report_lines)

runs OpenROAD-flow-scripts from scratch in build/block (block/config.mk: an
8-bit register kept three times in kit flops, voted by 8 hand-instanced
al_maj3_1), then every sign-off check; each check adds a PASS/FAIL line and
run() is ok only if all pass:

  flow      make exit code, 6_final.{gds,v,odb,spef,sdc} written, exactly the 8
            hand instances vote[i].u_maj of al_maj3_1 and 24 kit flops in 6_final.v
  route     detailed-route log ends with "Number of violations = 0", the
            DRT report is empty, no antenna violations
  merge     the GDS merge found a GDS cell for every LEF cell, no orphans
  klayout   the kit's deck (sky130A_mr.drc, feol+beol+offgrid) on 6_final.gds
            with pin shapes (datatype 16) copied to drawing (20) on li1..met5
  magic     Magic drc(full) on the flattened 6_final.gds
  lvs       Magic extraction of 6_final.gds against write_cdl of 6_final.odb
            with the kit's cell SPICE and our transistor schematic (no black
            boxes), escaped names renamed, judged by alder.lvs.judge
  sdc       OpenSTA's view of 6_final.sdc equals block/spec.json (alder.sdc)
  rcx       6_final.spef extracted with the platform's one (nominal) RCX model
  sta       OpenSTA: one corner, kit tt Liberty + our tt view, 6_final.v/.sdc/.spef;
            no warning or error, every al_maj3_1 output timed, setup and hold slack >= 0

Reproducible: detailed route uses OR_SEED from block/config.mk, NUM_CORES=2.
The Liberty of al_maj3_1 is the committed view
views/al_maj3_1/al_maj3_1__tt_025C_1v80.lib; run(lib=...) may point the whole
run at another file for experiments, and the 'liberty' check then FAILS, so
a stand-in can never pass as sign-off.
"""
import hashlib
import json
import os
import re
import shutil
import subprocess
import time

from alder import ROOT, AlderError
from alder.kit import kit

DESIGN = "al_tmr_reg"
CELL = "al_maj3_1"
BLOCK = os.path.join(ROOT, "block")
CONFIG = os.path.join(BLOCK, "config.mk")
SPEC = os.path.join(BLOCK, "spec.json")
RUN = os.path.join(ROOT, "build", "block")
RESULTS = os.path.join(RUN, "results", "sky130hd", DESIGN, "base")
LOGS = os.path.join(RUN, "logs", "sky130hd", DESIGN, "base")
REPORTS = os.path.join(RUN, "reports", "sky130hd", DESIGN, "base")
SIGNOFF = os.path.join(RUN, "signoff")
CELL_LIB = os.path.join(ROOT, "views", CELL, CELL + "__tt_025C_1v80.lib")
CELL_LEF = os.path.join(ROOT, "views", CELL, CELL + ".lef")
CELL_SPICE = os.path.join(ROOT, "cells", CELL, CELL + ".spice")
CELL_GDS = os.path.join(ROOT, "build", CELL, CELL + ".gds")
N_VOTERS = 8
N_FLOPS = 24
PIN_LAYERS = range(67, 73)          # li1, met1..met5: pin datatype 16 -> drawing 20


def _res(name):
    return os.path.join(RESULTS, name)


def _tail(path, n=15):
    try:
        with open(path) as f:
            return f.read().splitlines()[-n:]
    except OSError:
        return []


class Report:
    def __init__(self):
        self.lines, self.ok = [], True

    def check(self, name, ok, detail=""):
        self.ok &= bool(ok)
        self.lines.append(f"[{'PASS' if ok else 'FAIL'}] {name}" + (f": {detail}" if detail else ""))
        return ok

    def note(self, text):
        self.lines.append(f"       {text}")


# ---------------------------------------------------------------- the flow
def _flow_env(lib):
    e = dict(os.environ)
    for v in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):  # not the caller's make
        e.pop(v, None)
    e.pop("ALDER_MAJ3_LIB", None)
    if lib:
        e["ALDER_MAJ3_LIB"] = os.path.abspath(lib)
    e["OMP_NUM_THREADS"] = "1"
    return e


def flow(lib=None):
    """ORFS from scratch in build/block; returns (make exit code, log path)."""
    fh = os.environ.get("FLOW_HOME", "")
    if not fh or not os.path.isfile(os.path.join(fh, "Makefile")):
        raise AlderError("FLOW_HOME does not point at OpenROAD-flow-scripts (no Makefile there)")
    shutil.rmtree(RUN, ignore_errors=True)
    os.makedirs(RUN)
    log = os.path.join(RUN, "flow.log")
    with open(log, "w") as f:
        p = subprocess.run(["make", "-f", os.path.join(fh, "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
                           cwd=RUN, env=_flow_env(lib), stdin=subprocess.DEVNULL,
                           stdout=f, stderr=subprocess.STDOUT)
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
    missing = [n for n in need if not os.path.isfile(_res(n)) or os.path.getsize(_res(n)) == 0]
    rep.check("flow: final results written", not missing, "missing " + ", ".join(missing) if missing else "")
    if missing:
        return False
    inst = _instances(_res("6_final.v"))
    voters = sorted(n for m, n in inst if m == CELL)
    want = sorted(f"\\vote[{i}].u_maj" for i in range(N_VOTERS))
    rep.check(f"flow: {CELL} instances", voters == want,
              f"{len(voters)} ({', '.join(voters[:3])}{' ...' if len(voters) > 3 else ''})")
    flops = [n for m, n in inst if re.match(r"sky130_fd_sc_hd__df", m)]
    rep.check("flow: kit flops (3 x 8)", len(flops) == N_FLOPS, f"{len(flops)} sky130_fd_sc_hd__df*")
    return rc == 0 and voters == want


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
    gds = gds or _res("6_final.gds")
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
    return lvs_netlist(gds or _res("6_final.gds"), DESIGN, wd)


def schematic(workdir=None):
    """write_cdl of 6_final.odb (kit cell SPICE + our transistor schematic as
    masters), escaped names renamed, and one file with every subcircuit."""
    from alder.tools import run
    k = kit()
    wd = workdir or os.path.join(SIGNOFF, "lvs")
    os.makedirs(wd, exist_ok=True)
    cdl = os.path.join(wd, DESIGN + ".cdl")
    with open(os.path.join(wd, "write_cdl.tcl"), "w") as f:
        f.write(f"read_db {{{_res('6_final.odb')}}}\n"
                f"write_cdl -include_fillers -masters {{{k.sc_spice} {CELL_SPICE}}} {{{cdl}}}\n")
    run(["openroad", "-no_splash", "-exit", "write_cdl.tcl"], wd, "write_cdl.log")
    if not os.path.isfile(cdl) or os.path.getsize(cdl) == 0:
        raise AlderError(f"write_cdl wrote no {cdl}")
    text = open(cdl).read().replace("\\[", "_").replace("\\]", "_")
    if "\\" in text:
        raise AlderError(f"{cdl}: escaped names left after renaming")
    out = os.path.join(wd, DESIGN + ".schem.spice")
    with open(out, "w") as f:
        for p in (k.sc_spice, CELL_SPICE):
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
    if f"Circuit 1: {CELL} " not in text:
        bad.append(f"{CELL} was not compared at transistor level")
    return bad


def check_lvs(rep, layout_sp, schem_sp):
    wd = os.path.join(SIGNOFF, "lvs")
    bad = lvs(layout_sp, schem_sp, wd)
    rep.check("LVS magic extraction vs write_cdl + kit SPICE + our schematic", not bad,
              "Circuits match uniquely" if not bad else "; ".join(bad))
    rep.note(f"report: {os.path.relpath(os.path.join(wd, 'lvs.out'), ROOT)}")
    return not bad


def _join(text):
    return re.sub(r"\n\+", " ", text)


def swap_nets(layout_sp, out):
    """Copy the layout netlist with the D nets of two flops (different D) swapped.
    Returns (flop1, flop2, net1, net2)."""
    text = _join(open(layout_sp).read())
    lines = text.splitlines()
    ports = {}
    for l in lines:
        t = l.split()
        if t and t[0].lower() == ".subckt":
            ports[t[1]] = t[2:]
    top = next(i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", DESIGN])
    flops = []
    for i in range(top + 1, len(lines)):
        t = lines[i].split()
        if not t or t[0].lower() == ".ends":
            break
        if t[0][0] in "Xx" and t[-1].startswith("sky130_fd_sc_hd__dfrtp") and "D" in ports.get(t[-1], []):
            flops.append((i, ports[t[-1]].index("D") + 1))
    for a in range(len(flops)):
        for b in range(a + 1, len(flops)):
            (i, k), (j, m) = flops[a], flops[b]
            ti, tj = lines[i].split(), lines[j].split()
            if ti[k] != tj[m]:
                ni, nj = ti[k], tj[m]
                ti[k], tj[m] = nj, ni
                lines[i], lines[j] = " ".join(ti), " ".join(tj)
                with open(out, "w") as f:
                    f.write("\n".join(lines) + "\n")
                return ti[0], tj[0], ni, nj
    raise AlderError(f"{layout_sp}: no two flops with different D nets")


# ---------------------------------------------------------------- STA
def spec():
    """block/spec.json: the constraints' specification (the one place of its values)."""
    return json.load(open(SPEC))


def tt_libs(lib=None):
    """[(corner, Liberty)] of sign-off: the kit's tt and our tt view (or lib)."""
    return [("tt", kit().sc_lib_tt), ("tt", lib or CELL_LIB)]


def check_constraints(rep, sdc=None, workdir=None):
    """OpenSTA's view of the SDC (6_final.sdc) equals block/spec.json (alder.sdc.compare);
    an SDC OpenSTA warns about or that cannot be parsed FAILS.  Returns the differences."""
    from alder import sdc as sdcmod
    sdc = sdc or _res("6_final.sdc")
    wd = workdir or os.path.join(SIGNOFF, "sdc")
    try:
        v = sdcmod.view([p for _, p in tt_libs()], _res("6_final.v"), DESIGN, sdc, wd)
        bad = sdcmod.compare(v, spec())
    except AlderError as e:                           # OpenSTA warned, or the text is bad
        bad = [str(e)]
    rep.check("SDC: constraints as OpenSTA holds them equal block/spec.json", not bad,
              f"{len(bad)} differences in {sdc}" if bad else os.path.relpath(SPEC, ROOT))
    for b in bad[:20]:
        rep.note(b)
    return bad


def _mk_var(path, name):
    """The value of `export NAME = ...` in a make file, $(PLATFORM_DIR) = its folder."""
    for l in open(path):
        m = re.match(rf"\s*export\s+{name}\s*[?:]?=\s*(\S+)", l)
        if m:
            return m.group(1).replace("$(PLATFORM_DIR)", os.path.dirname(os.path.abspath(path)))
    return None


def check_rcx(rep, log=None, platform_mk=None):
    """6_final.spef was extracted with the platform's RCX_RULES (sky130hd config.mk),
    a file of one model (DensityModel 0), used once at ext_model_index 0: one
    nominal RC corner, no min/max."""
    log = log or os.path.join(LOGS, "6_report.log")
    mk = platform_mk or os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "sky130hd", "config.mk")
    bad = []
    rules = _mk_var(mk, "RCX_RULES") if os.path.isfile(mk) else None
    if not rules or not os.path.isfile(rules):
        bad.append(f"{mk}: no RCX_RULES file ({rules})")
    else:
        models = re.findall(r"^DensityModel\s+(\d+)", open(rules).read(), re.M)
        if models != ["0"]:
            bad.append(f"{rules}: models {models}, the platform's one nominal model expected")
    text = open(log).read() if os.path.isfile(log) else ""
    idx = re.findall(r"Defined process_corner \S+ with ext_model_index (\d+)", text)
    used = re.findall(r"Reading extraction model file (\S+)", text)
    if idx != ["0"]:
        bad.append(f"{log}: process corners at ext_model_index {idx}, expected one at 0")
    if len(used) != 1 or not rules or os.path.realpath(used[0]) != os.path.realpath(rules):
        bad.append(f"{log}: extraction rules {used}, expected the platform's {rules}")
    rep.check("STA: SPEF extracted with the platform's nominal RC (one RCX model, index 0)", not bad,
              "; ".join(bad) if bad else os.path.relpath(rules, os.environ.get("FLOW_HOME", "/")))
    return not bad


def _sta_tcl(libs, sdc):
    corners = list(dict.fromkeys(c for c, _ in libs))
    many = len(corners) > 1
    voters = " ".join(f"{{vote[{i}].u_maj/Y}}" for i in range(N_VOTERS))
    t = f"define_corners {' '.join(corners)}\n" if many else ""
    t += "".join(f"read_liberty {'-corner ' + c + ' ' if many else ''}{{{p}}}\n" for c, p in libs)
    return t + f"""read_verilog {{{_res('6_final.v')}}}
link_design {DESIGN}
read_sdc {{{sdc}}}
read_spef {{{_res('6_final.spef')}}}
foreach l [get_libs *] {{ puts "LIB [get_name $l] [get_property $l filename]" }}
puts "SCENES [sta::scenes]"
check_setup -verbose
report_checks -path_delay max -fields {{slew cap}}
report_checks -path_delay min -fields {{slew cap}}
foreach p [list {voters}] {{
  set pin [get_pins $p]
  set lc [llength [get_timing_edges -to $pin]]
  puts "VOTER $p arcs=$lc slack=[get_property $pin slack_max]"
}}
puts "WNS [sta::worst_slack -max]"
puts "WHS [sta::worst_slack -min]"
report_tns
"""


def check_sta(rep, lib=None, sdc=None, workdir=None, libs=None):
    """OpenSTA on 6_final.v + 6_final.spef with sdc (default 6_final.sdc) and libs
    ([(corner, Liberty)], default tt_libs(lib)).  Asserts one corner reading
    exactly the kit's tt and our tt view, no warning or error, every al_maj3_1
    output timed, setup and hold worst slack >= 0.  Returns (wns, whs) in ns."""
    from alder.tools import run
    libs = libs or tt_libs(lib)
    wd = workdir or os.path.join(SIGNOFF, "sta")
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, "sta.tcl"), "w") as f:
        f.write(_sta_tcl(libs, os.path.abspath(sdc or _res("6_final.sdc"))))
    out = run(["sta", "-no_splash", "-exit", "sta.tcl"], wd, "sta.log", check_rc=False)
    read = re.findall(r"^LIB (\S+) (.+)$", out, re.M)
    scenes = (re.findall(r"^SCENES (.*)$", out, re.M) or [""])[0].split()
    want = [kit().sc_lib_tt, CELL_LIB]
    corner = spec()["corner"]
    ok = (len(scenes) == corner["scenes"] and sorted(n for n, _ in read) == sorted(corner["libraries"])
          and sorted(os.path.realpath(p) for _, p in read) == sorted(os.path.realpath(p) for p in want))
    rep.check("STA: one corner, tt Libertys only (kit tt + our tt view)", ok,
              f"corners {scenes}, libraries {[n for n, _ in read]}"
              + ("" if ok else f" from {[p for _, p in read]}, expected {want}"))
    warn = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    rep.check("STA: no warnings or errors", not warn, f"{len(warn)} lines" if warn else "")
    for l in warn[:10]:
        rep.note(l)
    mine = [l for l in warn if CELL in l]
    rep.check(f"STA: nothing about {CELL}", not mine, f"{len(mine)} lines" if mine else "")
    vo = re.findall(r"^VOTER (\S+) arcs=(\d+) slack=(\S+)", out, re.M)
    timed = [v for v in vo if int(v[1]) == 3 and re.match(r"-?[\d.]+(e-?\d+)?$", v[2])]
    rep.check(f"STA: {CELL} outputs timed (3 arcs each, finite slack)", len(timed) == N_VOTERS,
              f"{len(timed)}/{N_VOTERS}")
    wns = re.search(r"^WNS (\S+)", out, re.M)
    whs = re.search(r"^WHS (\S+)", out, re.M)
    try:
        wns, whs = float(wns.group(1)), float(whs.group(1))
    except (AttributeError, ValueError):
        rep.check("STA: worst slack reported", False, f"see {os.path.join(wd, 'sta.log')}")
        return None, None
    rep.check("STA: setup worst slack >= 0", wns >= 0, f"{wns:.3f} ns")
    rep.check("STA: hold worst slack >= 0", whs >= 0, f"{whs:.3f} ns")
    return wns, whs


# ---------------------------------------------------------------- all
def _sha(p):
    return hashlib.sha1(open(p, "rb").read()).hexdigest()[:12]


def run(lib=None):
    """Flow from scratch + every sign-off check.  Returns (ok, lines).
    lib: another Liberty for al_maj3_1 (experiments only; fails the 'liberty' check)."""
    kit()                                             # 'nokit' first
    t0 = time.monotonic()
    shutil.rmtree(RUN, ignore_errors=True)            # nothing of an earlier run survives
    rep = Report()
    use_lib = os.path.abspath(lib) if lib else CELL_LIB
    rep.check("liberty: the committed view " + os.path.relpath(CELL_LIB, ROOT),
              not lib and os.path.isfile(CELL_LIB),
              "missing" if not lib and not os.path.isfile(CELL_LIB)
              else (f"OVERRIDDEN by {use_lib} (not sign-off)" if lib else ""))
    if not os.path.isfile(use_lib):
        rep.check("inputs", False, f"no Liberty {use_lib}; the flow cannot run")
        return False, rep.lines
    for p in (CELL_LEF, CELL_SPICE):
        if not os.path.isfile(p):
            rep.check("inputs", False, f"missing {p}")
            return False, rep.lines
    if not os.path.isfile(CELL_GDS):                  # as `make CELL=al_maj3_1 gds`
        from alder.cell import Cell
        from alder.steps import step_gds
        step_gds(None, Cell(CELL))
    rep.note(f"{CELL}: gds {_sha(CELL_GDS)}  lef {_sha(CELL_LEF)}  lib {_sha(use_lib)}  spice {_sha(CELL_SPICE)}")

    rc, log = flow(lib)
    t_flow = time.monotonic() - t0
    rep.note(f"flow wall time {t_flow:.1f} s (log {os.path.relpath(log, ROOT)})")
    rt = re.findall(r"^5_2_route\s+\S+\s+\S+\s+([0-9a-f]{8,})", open(log).read(), re.M)
    if rt:
        rep.note(f"routed odb sha1 {rt[-1]} (same inputs and seed give the same hash)")
    if not check_flow(rep, rc, log):
        return False, rep.lines
    check_route(rep)
    check_merge(rep)
    check_drc(rep)
    lay = extract()
    sch = schematic()
    check_lvs(rep, lay, sch)
    check_constraints(rep)
    check_rcx(rep)
    check_sta(rep, use_lib)
    total = time.monotonic() - t0
    rep.note(f"wall time: flow {t_flow:.1f} s, sign-off {total - t_flow:.1f} s, total {total:.1f} s")
    return rep.ok, rep.lines


if __name__ == "__main__":
    import sys
    ok, lines = run(lib=os.environ.get("ALDER_BLOCK_LIB") or None)
    print("\n".join(lines))
    sys.exit(0 if ok else 1)
