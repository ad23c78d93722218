"""The block's timing sign-off: constraints against block/spec.json, the RC
extraction's corner, and OpenSTA on 6_final.v + 6_final.spef.

  check_constraints  OpenSTA's view of 6_final.sdc equals block/spec.json (alder.sdc)
  check_rcx          6_final.spef extracted with the platform's one (nominal) RCX model
  check_sta          one corner, kit tt Liberty + our cells' tt views (the run's views),
                     no warning or error, every al_maj3_1 output timed, setup and hold
                     slack >= 0; and through our flops (24 al_dfrbp2h_1, 8 al_dfbbp2h_1),
                     each kind, for each flop cell, on every flop with a check of its
                     own role and slack >= 0:
                       reg-to-reg setup and hold (from a flop of ours to the flop's D),
                       recovery and removal (at each asynchronous control of every
                       flop: RESET_B, and SET_B of al_dfbbp2h_1; blockcfg.ASYNC)
"""
import os
import re


from alder import ROOT, AlderError
from alder.blockcfg import ASYNC, COUNT, DESIGN, FLOPS, LOGS, MAJ, SIGNOFF, SPEC, res, spec, views
from alder.kit import kit
from alder.tools import run

# kind: (path_delay, from our flops' CLK?, endpoint pins (None: the flop's ASYNC), check role,
#        library line in the report)
FLOP_CHECKS = {"setup": ("max", True, ("D",), "setup", "library setup time"),
               "hold": ("min", True, ("D",), "hold", "library hold time"),
               "recovery": ("max", False, None, "recovery", "library recovery time"),
               "removal": ("min", False, None, "removal", "library removal time")}


def flop_pins(cell, kind):
    """The endpoint pins of a kind of check at a flop cell of ours."""
    return FLOP_CHECKS[kind][2] or ASYNC[cell]


def tt_libs():
    """[(corner, Liberty)] of sign-off: the kit's tt and our cells' tt views (of the run)."""
    v = views()
    return [("tt", kit().sc_lib_tt)] + [("tt", v[c]["lib"]) for c in sorted(COUNT)]


def check_constraints(rep, sdc=None, workdir=None):
    """OpenSTA's view of the SDC (6_final.sdc) equals block/spec.json (alder.sdc.compare);
    an SDC OpenSTA warns about or that cannot be parsed FAILS.  Returns the differences."""
    from alder import sdc as sdcmod
    sdc = sdc or res("6_final.sdc")
    wd = workdir or os.path.join(SIGNOFF, "sdc")
    try:
        v = sdcmod.view([p for _, p in tt_libs()], res("6_final.v"), DESIGN, sdc, wd)
        bad = sdcmod.compare(v, spec())
    except AlderError as e:                           # OpenSTA warned, or the text is bad
        bad = [str(e)]
    rep.check("SDC: constraints as OpenSTA holds them equal block/spec.json", not bad,
              f"{len(bad)} differences in {sdc}" if bad else os.path.relpath(SPEC, ROOT))
    for b in bad[:20]:
        rep.note(b)
    return bad


def mk_var(path, name):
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
    rules = mk_var(mk, "RCX_RULES") if os.path.isfile(mk) else None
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
    voters = " ".join(f"{{vote[{i}].u_maj/Y}}" for i in range(COUNT[MAJ]))
    t = f"define_corners {' '.join(corners)}\n" if many else ""
    t += "".join(f"read_liberty {'-corner ' + c + ' ' if many else ''}{{{p}}}\n" for c, p in libs)
    t += f"""read_verilog {{{res('6_final.v')}}}
link_design {DESIGN}
read_sdc {{{sdc}}}
read_spef {{{res('6_final.spef')}}}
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
set ours {{}}
"""
    for cell in FLOPS:
        t += f"""set ff [get_cells -filter "ref_name == {cell}" *]
puts "FLOPS {cell} [llength $ff]"
set ours [concat $ours $ff]
"""
    for cell in FLOPS:
        for kind, (mm, from_ck, _, _, _) in FLOP_CHECKS.items():
            frm = "-from [get_pins -of_objects $ours -filter {lib_pin_name == CLK}] " if from_ck else ""
            to = " ".join(f"[get_pins -of_objects $ff -filter {{lib_pin_name == {p}}}]" for p in flop_pins(cell, kind))
            t += f"""set ff [get_cells -filter "ref_name == {cell}" *]
set pes [find_timing_paths -path_delay {mm} {frm}-to [concat {to}] -group_path_count 1000 -endpoint_path_count 1]
set worst ""
foreach pe $pes {{
  set start [[[$pe path] start_path] pin]
  set sc [expr {{$start eq "NULL" ? "-" : [get_full_name $start]}}]
  set sref [expr {{$start eq "NULL" || [$start is_top_level_port] ? "port" : [get_property [$start instance] ref_name]}}]
  puts "FLOPPATH {kind} [$pe check_role] [get_full_name [$pe pin]] [get_property [[$pe pin] instance] ref_name] $sc $sref [$pe slack]"
  if {{$worst eq "" || [$pe slack] < [$worst slack]}} {{ set worst $pe }}
}}
if {{$worst ne ""}} {{
  puts "== worst {kind} path through {cell}"
  report_checks -path_delay {mm} {frm}-to [$worst pin] -fields {{slew cap}}
}}
"""
    return t + """puts "WNS [sta::worst_slack -max]"
puts "WHS [sta::worst_slack -min]"
report_tns
"""


def _flop_paths(rep, out):
    """The four kinds of path through our flops, per flop cell: every flop an
    endpoint of each at each of the kind's pins (D; recovery and removal: each
    asynchronous control), with the kind's check role, launched by one of our
    flops for reg-to-reg (OpenSTA names the launching Q or CLK pin as the
    path's start), slack >= 0, and the report of the worst one showing the
    library check line.  Returns {(cell, kind): worst slack in ns}, and
    (cell, kind, pin) likewise."""
    rows = re.findall(r"^FLOPPATH (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", out, re.M)
    worst = {}
    for cell in FLOPS:
        n = COUNT[cell]
        for kind, (_, from_ck, _, role, libline) in FLOP_CHECKS.items():
            pins = flop_pins(cell, kind)
            got = [r for r in rows if r[0] == kind and r[3] == cell]
            bad = [r for r in got if r[1] != role or r[2].rsplit("/", 1)[-1] not in pins
                   or (from_ck and (r[5] not in FLOPS or not r[4].endswith(("/CLK", "/Q"))))]
            ends = {r[2] for r in got}
            per = {p: [r for r in got if r[2].endswith("/" + p)] for p in pins}
            try:
                slack = {p: min(float(r[6]) for r in per[p]) * 1e9 if per[p] else None for p in pins}
            except ValueError:
                slack = dict.fromkeys(pins)
            low = None if None in slack.values() else min(slack.values())
            part = out.split(f"== worst {kind} path through {cell}\n", 1)
            seg = part[1].split("slack (", 1)[0] if len(part) == 2 else ""
            shown = libline in seg and f"({cell})" in seg
            counts = {p: len({r[2] for r in per[p]}) for p in pins}
            ok = len(ends) == n * len(pins) and all(c == n for c in counts.values()) and not bad and shown \
                and low is not None
            what = {"setup": "reg-to-reg setup", "hold": "reg-to-reg hold"}.get(kind, kind)
            each = ", ".join(f"{p} {counts[p]}/{n}" + (f" {slack[p]:.3f}" if slack[p] is not None else "")
                             for p in pins)
            rep.check(f"STA: {what} checked at every {cell} ({'/'.join(pins)})", ok,
                      f"endpoints and worst slack (ns): {each}")
            for r in bad[:5]:
                rep.note("unexpected: " + " ".join(r))
            if low is not None:
                rep.check(f"STA: {what} slack through {cell} >= 0", low >= 0, f"{low:.3f} ns")
            worst[(cell, kind)] = low
            worst.update({(cell, kind, p): s for p, s in slack.items()})
    return worst


def check_sta(rep, sdc=None, workdir=None, libs=None):
    """OpenSTA on 6_final.v + 6_final.spef with sdc (default 6_final.sdc) and libs
    ([(corner, Liberty)], default tt_libs()).  Returns (wns, whs) in ns; the flop
    paths' worst slack per (cell, kind) and (cell, kind, pin) is in rep.flop_slack."""
    libs = libs or tt_libs()
    wd = workdir or os.path.join(SIGNOFF, "sta")
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, "sta.tcl"), "w") as f:
        f.write(_sta_tcl(libs, os.path.abspath(sdc or res("6_final.sdc"))))
    out = run(["sta", "-no_splash", "-exit", "sta.tcl"], wd, "sta.log", check_rc=False)
    read = re.findall(r"^LIB (\S+) (.+)$", out, re.M)
    scenes = (re.findall(r"^SCENES (.*)$", out, re.M) or [""])[0].split()
    want = [p for _, p in tt_libs()]
    corner = spec()["corner"]
    ok = (len(scenes) == corner["scenes"] and sorted(n for n, _ in read) == sorted(corner["libraries"])
          and sorted(os.path.realpath(p) for _, p in read) == sorted(os.path.realpath(p) for p in want))
    rep.check("STA: one corner, tt Libertys only (kit tt + our tt views)", ok,
              f"corners {scenes}, libraries {[n for n, _ in read]}"
              + ("" if ok else f" from {[p for _, p in read]}, expected {want}"))
    warn = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    rep.check("STA: no warnings or errors", not warn, f"{len(warn)} lines" if warn else "")
    for l in warn[:10]:
        rep.note(l)
    mine = [l for l in warn if any(c in l for c in (MAJ,) + FLOPS)]
    rep.check("STA: nothing about our cells", not mine, f"{len(mine)} lines" if mine else "")
    vo = re.findall(r"^VOTER (\S+) arcs=(\d+) slack=(\S+)", out, re.M)
    timed = [v for v in vo if int(v[1]) == 3 and re.match(r"-?[\d.]+(e-?\d+)?$", v[2])]
    rep.check(f"STA: {MAJ} outputs timed (3 arcs each, finite slack)", len(timed) == COUNT[MAJ],
              f"{len(timed)}/{COUNT[MAJ]}")
    for cell in FLOPS:
        nff = re.search(rf"^FLOPS {cell} (\d+)", out, re.M)
        rep.check(f"STA: {cell} instances linked", nff and int(nff.group(1)) == COUNT[cell],
                  f"{nff.group(1) if nff else 0}/{COUNT[cell]}")
    rep.flop_slack = _flop_paths(rep, out)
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
