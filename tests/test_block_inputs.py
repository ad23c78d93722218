"""The block's sign-off checks (alder.block, alder.blocksta, alder.rails,
alder.sdc) on planted inputs, without the flow: each input removed or
garbled FAILS with a clear message (never a pass, a zero or a skip), a clean
planted input passes, and the SDC comparison's tolerance is tried at 1.2x
and 0.8x on each side.  Tools that would read a real result run as stand-ins
on PATH printing planted output (sta of check_sta, openroad of the rail
check, netgen); OpenSTA itself reads the SDC on a planted ports-only
netlist of al_tmr_reg."""
import json
import os
import re
import stat

import pytest

from alder import AlderError, block, blockcfg, blocksta, rails, sdc
from alder.blockcfg import BBFLOP, COUNT, DESIGN, FLOP, FLOPS, INSTANCES, MAJ

FINAL = ["6_final.gds", "6_final.v", "6_final.odb", "6_final.spef", "6_final.sdc"]


def _line(rep, name):
    ls = [l for l in rep.lines if l[:1] == "[" and l.split("] ", 1)[1].startswith(name)]
    assert len(ls) == 1, f"check {name!r} ran {len(ls)} times\n" + "\n".join(rep.lines)
    return ls[0]


def _netlist(path, extra="", instances=True):
    """A planted 6_final.v: the block's ports and exactly its hand instances (or none)."""
    ins = "".join(f" {cell} \\{n} (.A(x));\n" for cell, names in INSTANCES.items() for n in names) if instances else ""
    with open(path, "w") as f:
        f.write(f"module {DESIGN} (clk, d, en, rst_n, pre_n, clr_n, q, p);\n input clk, en, rst_n, pre_n, clr_n;\n"
                f" input [7:0] d;\n output [7:0] q, p;\n{ins}{extra}endmodule\n")
    return str(path)


@pytest.fixture
def results(tmp_path, monkeypatch):
    """A planted results folder (every 6_final.* file, the netlist with the hand
    instances) that block.res and blocksta.res point at."""
    d = tmp_path / "results"
    d.mkdir()
    for n in FINAL:
        (d / n).write_text("planted\n")
    _netlist(d / "6_final.v")
    res = lambda n: str(d / n)           # noqa: E731
    monkeypatch.setattr(block, "res", res)
    monkeypatch.setattr(blocksta, "res", res)
    return d


# ---------------------------------------------------------------- flow
def test_flow_planted_passes(results):
    rep = blockcfg.Report()
    assert block.check_flow(rep, 0, "flow.log") and rep.ok, "\n".join(rep.lines)


def test_make_exit_nonzero_fails(results, tmp_path):
    """make exiting 2 with every result written: FAIL naming the exit code and the
    log, whose tail is shown."""
    log = tmp_path / "flow.log"
    log.write_text("...\nmake: *** [5_2_route] Error 1\n")
    rep = blockcfg.Report()
    assert not block.check_flow(rep, 2, str(log))
    assert _line(rep, "flow: make exit code") == f"[FAIL] flow: make exit code: exit 2, see {log}"
    assert "       make: *** [5_2_route] Error 1" in rep.lines and not rep.ok


@pytest.mark.parametrize("name", FINAL)
@pytest.mark.parametrize("how", ["missing", "empty"])
def test_final_file_missing_fails(results, name, how):
    os.remove(results / name) if how == "missing" else (results / name).write_text("")
    rep = blockcfg.Report()
    assert not block.check_flow(rep, 0, "flow.log")
    assert _line(rep, "flow: final results written") == f"[FAIL] flow: final results written: missing {name}"


# ---------------------------------------------------------------- route and merge
ROUTE_OK = "[INFO DRT-0195] Start detail routing.\nNumber of violations = 12\nNumber of violations = 0\n" \
           "[INFO GRT] Found 0 net violations.\n"
ROUTE = {   # name: (route log or None, 5_route_drc.rpt or None, the checks that must FAIL)
    "clean": (ROUTE_OK, "", ()),
    "violations left": (ROUTE_OK + "Number of violations = 3\n", "", ("route: detailed-route violations",)),
    "no violation count": ("[INFO DRT-0195] Start detail routing.\n[INFO GRT] Found 0 net violations.\n", "",
                           ("route: detailed-route violations",)),
    "route log missing": (None, "", ("route: detailed-route violations", "route: antenna")),
    "DRT report with an item": (ROUTE_OK, "violation type: Short\n  srcs: net1 net2\n", ("route: DRT report",)),
    "DRT report missing": (ROUTE_OK, None, ("route: DRT report",)),
    "antenna violations": (ROUTE_OK.replace("Found 0 net", "Found 2 net"), "", ("route: antenna",)),
    "no antenna report": (ROUTE_OK.replace("[INFO GRT] Found 0 net violations.\n", ""), "", ("route: antenna",)),
}


@pytest.mark.parametrize("case", list(ROUTE))
def test_route_planted(tmp_path, monkeypatch, case):
    """check_route on planted logs: each fault FAILS its own line, the others pass."""
    log, rpt, fails = ROUTE[case]
    monkeypatch.setattr(block, "LOGS", str(tmp_path))
    monkeypatch.setattr(block, "REPORTS", str(tmp_path))
    if log is not None:
        (tmp_path / "5_2_route.log").write_text(log)
    if rpt is not None:
        (tmp_path / "5_route_drc.rpt").write_text(rpt)
    rep = blockcfg.Report()
    block.check_route(rep)
    for name in ("route: detailed-route violations", "route: DRT report", "route: antenna"):
        assert _line(rep, name).startswith("[FAIL]" if name in (fails or ()) else "[PASS]"), "\n".join(rep.lines)


MERGE_OK = "[INFO] All LEF cells have matching GDS/OAS cells\n[INFO] No orphan cells\n"


@pytest.mark.parametrize("log,ok", [(MERGE_OK, True), (None, False),
                                    (MERGE_OK.replace("[INFO] No orphan cells\n", "[ERROR] orphan cell al_x\n"), False),
                                    (MERGE_OK.replace("All LEF cells have matching GDS/OAS cells",
                                                      "LEF cell al_maj3_1 has no matching GDS cell"), False)])
def test_merge_planted(tmp_path, monkeypatch, log, ok):
    monkeypatch.setattr(block, "LOGS", str(tmp_path))
    if log is not None:
        (tmp_path / "6_1_merge.log").write_text(log)
    rep = blockcfg.Report()
    block.check_merge(rep)
    assert _line(rep, "merge:").startswith("[PASS]" if ok else "[FAIL]"), rep.lines
    assert ok or "6_1_merge.log" in rep.lines[-1]


# ---------------------------------------------------------------- stand-in tools
def _standin(tmp_path, monkeypatch, tool, output, exit_code=0, writes=()):
    """A stand-in `tool` on PATH printing the planted output file (and copying
    planted files to the paths its arguments name)."""
    d = tmp_path / "bin"
    d.mkdir(exist_ok=True)
    out = tmp_path / f"{tool}.out"
    out.write_text(output)
    p = d / tool
    p.write_text("#!/bin/sh\n" + "".join(f"cp {src} {dst}\n" for src, dst in writes) + f"cat {out}\nexit {exit_code}\n")
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")


# ---------------------------------------------------------------- rails
def test_rails_database_missing_fails(tmp_path):
    with pytest.raises(AlderError, match=re.escape(f"rail check: no database {tmp_path}/none.odb")):
        rails.check(str(tmp_path / "none.odb"), str(tmp_path / "r"), all_placed=True)


@pytest.mark.parametrize("output,why", [
    ("", "rail check gave no RAILCHECK line"),
    ("[ERROR ORD-0001] cannot read db\n", "rail check gave no RAILCHECK line:\n[ERROR ORD-0001] cannot read db"),
])
def test_rails_output_missing_fails(tmp_path, monkeypatch, output, why):
    """openroad (a stand-in) printing no RAILCHECK line: the check stops naming it."""
    _standin(tmp_path, monkeypatch, "openroad", output)
    odb = tmp_path / "x.odb"
    odb.write_text("")
    with pytest.raises(AlderError, match=re.escape(why)):
        rails.check(str(odb), str(tmp_path / "r"), all_placed=True)


@pytest.mark.parametrize("counts,ok", [("rails=40 rows=20 insts=90 dh=0 unplaced=0", True),
                                       ("rails=0 rows=20 insts=90 dh=0 unplaced=0", False),
                                       ("rails=40 rows=0 insts=90 dh=0 unplaced=0", False)])
def test_rails_nothing_checked_fails(tmp_path, monkeypatch, counts, ok):
    """A clean RAILCHECK line over no rails or no rows FAILS (nothing was checked)."""
    _standin(tmp_path, monkeypatch, "openroad", f"RAILCHECK {counts} errors=0\n")
    odb = tmp_path / "x.odb"
    odb.write_text("")
    rep = blockcfg.Report()
    rails.check_rails(rep, "final", str(odb), str(tmp_path / "r"), all_placed=True)
    assert _line(rep, "rails (final)").startswith("[PASS]" if ok else "[FAIL]"), rep.lines


# ---------------------------------------------------------------- LVS
def _lvs_report(tmp_path, text_edit=lambda t: t):
    """A planted netgen report and JSON of a clean match of the block (every cell
    of ours compared at transistor level, the device models black boxes)."""
    text = "".join(f"Circuit 1: {c} |Circuit 2: {c}\n" for c in sorted(COUNT)) + \
        "cell sky130_fd_pr__nfet_01v8 are black boxes\nFinal result: Circuits match uniquely.\n"
    out, js = tmp_path / "lvs.out", tmp_path / "lvs.json"
    out.write_text(text_edit(text))
    js.write_text(json.dumps([{"name": [DESIGN, DESIGN], "nets": [10, 10], "pins": [5, 5], "devices": [40, 40]}]))
    return str(out), str(js)


def test_lvs_planted_clean_passes(tmp_path, monkeypatch):
    import alder.lvs
    monkeypatch.setattr(alder.lvs, "netgen", lambda *a: _lvs_report(tmp_path))
    assert block.lvs("lay.spice", "sch.spice", str(tmp_path / "w")) == []


def test_lvs_black_boxed_cell_fails(tmp_path, monkeypatch):
    """A cell of ours left a black box (netgen compared it by its ports only) FAILS,
    naming it, though the final line says the circuits match."""
    import alder.lvs
    monkeypatch.setattr(alder.lvs, "netgen", lambda *a: _lvs_report(
        tmp_path, lambda t: t.replace(f"Circuit 1: {FLOP} |Circuit 2: {FLOP}\n", f"cell {FLOP} are black boxes\n")))
    assert block.lvs("lay.spice", "sch.spice", str(tmp_path / "w")) == \
        [f"black box {FLOP}", f"{FLOP} was not compared at transistor level"]


def test_lvs_report_missing_fails(tmp_path, monkeypatch):
    """netgen (a stand-in) writing no report: the check stops naming the folder."""
    _standin(tmp_path, monkeypatch, "netgen", "netgen: cannot read layout\n")
    with pytest.raises(AlderError, match=re.escape(f"netgen wrote no report in {tmp_path / 'w'}")):
        block.lvs("lay.spice", "sch.spice", str(tmp_path / "w"))


# ---------------------------------------------------------------- RCX
def _rcx(tmp_path, lines):
    mk = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "config.mk")
    rules = blocksta.mk_var(mk, "RCX_RULES")
    log = tmp_path / "6_report.log"
    log.write_text("".join(l.format(rules=rules) + "\n" for l in lines))
    rep = blockcfg.Report()
    blocksta.check_rcx(rep, log=str(log), platform_mk=mk)
    return _line(rep, "STA: SPEF extracted")


RCX_LINES = ["[INFO RCX-0431] Defined process_corner X with ext_model_index 0", "Reading extraction model file {rules} ..."]


def test_rcx_planted_passes(tmp_path):
    assert _rcx(tmp_path, RCX_LINES).startswith("[PASS]")


@pytest.mark.parametrize("drop,why", [(0, "process corners at ext_model_index [], expected one at 0"),
                                      (1, "extraction rules [], expected the platform's")])
def test_rcx_line_missing_fails(tmp_path, drop, why):
    line = _rcx(tmp_path, [l for i, l in enumerate(RCX_LINES) if i != drop])
    assert line.startswith("[FAIL]") and why in line, line


def test_rcx_log_missing_fails(tmp_path):
    mk = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "config.mk")
    rep = blockcfg.Report()
    assert not blocksta.check_rcx(rep, log=str(tmp_path / "none.log"), platform_mk=mk)
    assert "process corners at ext_model_index []" in _line(rep, "STA: SPEF extracted")


# ---------------------------------------------------------------- STA (planted OpenSTA output)
def _sta_output():
    """The output check_sta's script prints on a clean block, planted."""
    out = "".join(f"LIB {os.path.basename(p)[:-4]} {p}\n" for _, p in blocksta.tt_libs())
    out += "SCENES default\n"
    out += "".join(f"VOTER vote[{i}].u_maj/Y arcs=3 slack=4.1e-09\n" for i in range(COUNT[MAJ]))
    out += "".join(f"FLOPS {c} {COUNT[c]}\n" for c in FLOPS)
    for c in FLOPS:
        for kind, (_, from_ck, _, role, libline) in blocksta.FLOP_CHECKS.items():
            for pin in blocksta.flop_pins(c, kind):
                for n in INSTANCES[c]:
                    start = "vote[0].u_r0/CLK al_dfrbp2h_1" if from_ck else "rst_n port"
                    out += f"FLOPPATH {kind} {role} {n}/{pin} {c} {start} 1.5e-09\n"
            out += f"== worst {kind} path through {c}\nEndpoint: {INSTANCES[c][0]} ({c})\n  {libline}\nslack (MET)\n"
    return out + "WNS 1.5\nWHS 0.2\n"


def _sta(tmp_path, monkeypatch, edit=lambda t: t):
    _standin(tmp_path, monkeypatch, "sta", edit(_sta_output()))
    rep = blockcfg.Report()
    wns, whs = blocksta.check_sta(rep, sdc="x.sdc", workdir=str(tmp_path / "sta"))
    return rep, wns, whs


def test_sta_planted_passes(tmp_path, monkeypatch):
    rep, wns, whs = _sta(tmp_path, monkeypatch)
    assert rep.ok and (wns, whs) == (1.5, 0.2), "\n".join(rep.lines)


@pytest.mark.parametrize("tag", ["WNS", "WHS"])
def test_sta_worst_slack_line_missing_fails(tmp_path, monkeypatch, tag):
    rep, wns, whs = _sta(tmp_path, monkeypatch, lambda t: re.sub(rf"^{tag} .*\n", "", t, flags=re.M))
    assert (wns, whs) == (None, None)
    assert _line(rep, "STA: worst slack reported").startswith("[FAIL]") and not rep.ok


@pytest.mark.parametrize("cell,kind", [(c, k) for c in FLOPS for k in ("setup", "removal")])
def test_sta_worst_path_section_missing_fails(tmp_path, monkeypatch, cell, kind):
    """The report of the worst path of one kind through one cell missing: that
    kind's check FAILS, the others pass."""
    head = f"== worst {kind} path through {cell}\n"
    rep, _, _ = _sta(tmp_path, monkeypatch, lambda t: re.sub(re.escape(head) + r".*?slack \(MET\)\n", "", t, flags=re.S))
    what = {"setup": "reg-to-reg setup"}.get(kind, kind)
    assert _line(rep, f"STA: {what} checked at every {cell}").startswith("[FAIL]"), "\n".join(rep.lines)
    assert [l for l in rep.lines if l.startswith("[FAIL]")] == [_line(rep, f"STA: {what} checked at every {cell}")]


def test_sta_spef_missing_fails(tmp_path, monkeypatch, results):
    """OpenSTA itself on the planted netlist without 6_final.spef: it says so, and the
    run FAILS its 'no warnings or errors' check naming the file."""
    os.remove(results / "6_final.spef")
    _netlist(results / "6_final.v", instances=False)
    rep = blockcfg.Report()
    (tmp_path / "base.sdc").write_text(BASE_TEXT)
    blocksta.check_sta(rep, sdc=str(tmp_path / "base.sdc"), workdir=str(tmp_path / "sta"))
    assert _line(rep, "STA: no warnings or errors").startswith("[FAIL]"), "\n".join(rep.lines)
    assert any("6_final.spef" in l for l in rep.lines if l.startswith("       ")), "\n".join(rep.lines)


# ---------------------------------------------------------------- SDC and spec.json
SPEC = blockcfg.spec()
_INS = " ".join([f"{{d[{i}]}}" for i in range(8)] + ["en", "rst_n", "pre_n", "clr_n"])
_OUTS = " ".join(f"{{{b}[{i}]}}" for b in "qp" for i in range(8))
# the spec as the flow writes it (6_final.sdc's commands, no Tcl variables)
BASE_TEXT = f"""current_design {DESIGN}
create_clock -name clk -period {SPEC['clock']['period_ns']} [get_ports clk]
set_input_delay {SPEC['input_delay_ns']} -clock clk [get_ports {{{_INS}}}]
set_output_delay {SPEC['output_delay_ns']} -clock clk [get_ports {{{_OUTS}}}]
set_load {SPEC['output_load_fF'] / 1e3} [get_ports {{{_OUTS}}}]
set_max_transition {SPEC['max_transition_ns']} [current_design]
"""


def _constraints(tmp_path, text):
    """check_constraints on a planted SDC text, OpenSTA reading it on a ports-only netlist
    with our voter's tt Liberty (its units: ns, pF)."""
    v = _netlist(tmp_path / "ports.v", instances=False)
    p = tmp_path / "planted.sdc"
    p.write_text(text)
    rep = blockcfg.Report()
    view = sdc.view([blockcfg.committed(MAJ)["lib"]], v, DESIGN, str(p), str(tmp_path / "view"))
    return rep, sdc.compare(view, SPEC)


def test_sdc_planted_base_passes(tmp_path):
    """The planted SDC (spec.json's values) as OpenSTA holds it equals spec.json."""
    _, bad = _constraints(tmp_path, BASE_TEXT)
    assert bad == []


def test_sdc_missing_fails(tmp_path, monkeypatch, results):
    rep = blockcfg.Report()
    bad = blocksta.check_constraints(rep, sdc=str(tmp_path / "none.sdc"), workdir=str(tmp_path / "sdc"))
    assert _line(rep, "SDC:").startswith("[FAIL]") and len(bad) == 1
    assert bad[0].startswith(f"OpenSTA could not read {tmp_path}/none.sdc"), bad


def test_sdc_create_clock_removed_fails(tmp_path):
    text = BASE_TEXT
    new = re.sub(r"^create_clock .*\n", "", text, flags=re.M)
    assert new != text
    with pytest.raises(AlderError, match="OpenSTA could not read"):
        _constraints(tmp_path, new)       # the delays name clock clk, which no longer exists: OpenSTA warns


def test_spec_garbled_fails(tmp_path, monkeypatch, results):
    """spec.json cut short: AlderError naming the file and line; the SDC check FAILS with it."""
    p = tmp_path / "spec.json"
    p.write_text(open(blockcfg.SPEC).read()[:200])
    monkeypatch.setattr(blockcfg, "SPEC", str(p))
    with pytest.raises(AlderError, match=re.escape(f"{p}:") + r"\d+: not JSON"):
        blockcfg.spec()
    rep = blockcfg.Report()
    (tmp_path / "base.sdc").write_text(BASE_TEXT)
    _netlist(results / "6_final.v", instances=False)
    bad = blocksta.check_constraints(rep, sdc=str(tmp_path / "base.sdc"), workdir=str(tmp_path / "sdc"))
    assert _line(rep, "SDC:").startswith("[FAIL]") and any(f"{p}:" in b for b in bad), bad


D, OUT, PER, WF = SPEC["input_delay_ns"], SPEC["output_delay_ns"], SPEC["clock"]["period_ns"], SPEC["clock"]["waveform_ns"]
EDGES = {   # name: (edit of the planted SDC at factor f of the tolerance, the reason expected past it)
    "input delay": (lambda t, f: t + f"set_input_delay {D * (1 + f * sdc.RTOL):.12f} -clock clk [get_ports {{d[0]}}]\n",
                    "d[0] set_input_delay"),
    "output delay": (lambda t, f: t + f"set_output_delay {OUT * (1 + f * sdc.RTOL):.12f} -clock clk [get_ports {{q[5]}}]\n",
                     "q[5] set_output_delay"),
    "waveform": (lambda t, f: t.replace(f"-period {PER} ", f"-period {PER} -waveform {{0 {WF[1] * (1 + f * sdc.RTOL):.12f}}} "),
                 "clock clk waveform"),
    "period": (lambda t, f: t.replace(f"-period {PER} ", f"-period {PER * (1 + f * sdc.RTOL):.12f} "), "clock clk period"),
    "load": (lambda t, f: t.replace(f"set_load {SPEC['output_load_fF'] / 1e3} ",
                                    f"set_load {SPEC['output_load_fF'] / 1e3 * (1 + f * sdc.RTOL):.14f} "), "set_load"),
    "max_transition": (lambda t, f: t.replace(f"set_max_transition {SPEC['max_transition_ns']} ",
                                              f"set_max_transition {SPEC['max_transition_ns'] * (1 + f * sdc.RTOL):.12f} "),
                       "max_transition"),
}


@pytest.mark.parametrize("what", list(EDGES))
@pytest.mark.parametrize("f,ok", [(1.2, False), (-1.2, False), (0.8, True), (-0.8, True)])
def test_sdc_tolerance_edges(tmp_path, what, f, ok):
    """1.2x the relative tolerance above or below the spec FAILS naming the value, 0.8x passes."""
    edit, why = EDGES[what]
    text = BASE_TEXT
    new = edit(text, f)
    assert new != text
    _, bad = _constraints(tmp_path, new)
    if ok:
        assert bad == []
    else:
        assert len([b for b in bad if why in b]) >= 1, bad


@pytest.mark.parametrize("side", ["early", "late"])
@pytest.mark.parametrize("f,ok", [(1.2, False), (-1.2, False), (0.8, True), (-0.8, True)])
def test_sdc_derate_tolerance_edges(tmp_path, side, f, ok):
    """A derate 1.2x the tolerance off the spec's FAILS naming its value; at 0.8x only
    the command itself (not in the spec) is reported, not its value."""
    value = SPEC["derate"][side] * (1 + f * sdc.RTOL)
    _, bad = _constraints(tmp_path, BASE_TEXT + f"set_timing_derate -{side} {value:.12f}\n")
    named = [b for b in bad if f"set_timing_derate {side} " in b]
    assert any("set_timing_derate is not in the spec" in b for b in bad), bad
    assert bool(named) != ok, bad


# ---------------------------------------------------------------- block DRC, a planted layout
def _planted_wire(tmp_path, width_nm):
    """A planted top cell al_tmr_reg holding one met1 wire 2 um long, width_nm wide."""
    import klayout.db as db
    from alder.rules import L, R
    assert R("m1.1") == pytest.approx(0.14)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(DESIGN)
    top.shapes(ly.layer(*L("met1"))).insert(db.DBox(1.0, 1.0, 1.0 + width_nm / 1000, 3.0))
    gds = str(tmp_path / f"wire{width_nm}.gds")
    ly.write(gds)
    return gds


def test_block_drc_just_inside_passes(tmp_path):
    """block.check_drc (the kit's KLayout deck and Magic, as on 6_final.gds) on a
    met1 wire 5 nm wider than the 0.14 um minimum width: both pass."""
    rep = blockcfg.Report()
    n_klayout, n_magic = block.check_drc(rep, gds=_planted_wire(tmp_path, 145), workdir=str(tmp_path / "drc"))
    assert (n_klayout, n_magic) == (0, 0) and rep.ok, "\n".join(rep.lines)


def test_block_drc_just_outside_fails(tmp_path):
    """The same wire 5 nm narrower than the minimum: the block DRC FAILS, KLayout
    naming m1.1 (Magic's side: the test below)."""
    rep = blockcfg.Report()
    n_klayout, _ = block.check_drc(rep, gds=_planted_wire(tmp_path, 135), workdir=str(tmp_path / "drc"))
    assert n_klayout == 1 and not rep.ok, "\n".join(rep.lines)
    assert "       m1.1: 1" in rep.lines, "\n".join(rep.lines)


def test_block_drc_just_outside_magic_fails(tmp_path):
    """Magic alone on that wire counts it (until issue 26 its `drc listall
    why` box was the cell's own outline, and the wire's error on it was not
    listed: 0)."""
    from alder import drc
    os.makedirs(tmp_path / "magic")
    n, whys = drc.magic_drc(_planted_wire(tmp_path, 135), DESIGN, str(tmp_path / "magic"))
    assert n >= 1, whys
