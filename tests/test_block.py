"""The al_tmr_reg block: one ORFS run from scratch per pytest session
(module-scoped fixture; nothing is reused across sessions), every sign-off
check must pass; plus cheap negative controls on that run's own files
(damaged copies in tmp_path: STA, rail check or parsing only), and one
floorplan-only run without the PDN fix, which the rail check must fail.

ALDER_BLOCK_STANDIN=1 (or cells / kinds / cell:kind, e.g. al_dfbbp2h_1 or
lib; alder.standin.choice) runs the block on our flops' stand-in views (a
development aid while the real views are being made): test_block_signoff
then FAILS by design (views; LVS on a stand-in GDS), and so does the LVS
swap test of a flop whose GDS is a stand-in; the other tests still run."""
import os
import re

import pytest

from alder import AlderError, block, blockcfg, rails, sdc, standin
from alder.kit import NoKit, kit
import blockfaults

SPEC = block.spec()          # block/spec.json: the one place of the spec's values
STANDIN = os.environ.get("ALDER_BLOCK_STANDIN", "")
FLOP, BBFLOP, MAJ, FLOPS = blockcfg.FLOP, blockcfg.BBFLOP, blockcfg.MAJ, blockcfg.FLOPS


@pytest.fixture(scope="module")
def signoff():
    from conftest import built
    for c in sorted(blockcfg.COUNT):         # our cells' GDS (build/<cell>), once per test run
        built(c, pex=False)
    ok, lines = block.run(standin=STANDIN)
    print("\n".join(lines))
    return ok, lines


def test_block_signoff(signoff):
    ok, lines = signoff
    fails = [l for l in lines if l.startswith("[FAIL]")]
    assert not fails, "\n".join(lines)
    assert ok
    names = " ".join(l for l in lines if l.startswith("[PASS]"))
    for what in ("views: our cells' committed views", "flow: make exit code", "flow: al_dfrbp2h_1 instances: 24",
                 "flow: al_dfbbp2h_1 instances: 8", "flow: al_maj3_1 instances: 8",
                 "flow: no kit flops", "rails (floorplan)", "rails (final)", "(32 double-height)",
                 "route: detailed-route violations",
                 "merge:", "DRC klayout", "DRC magic", "LVS", "STA: setup worst slack", "STA: hold worst slack",
                 "STA: nothing about our cells", "SDC: constraints as OpenSTA holds them",
                 "STA: SPEF extracted with the platform's nominal RC", "STA: one corner, tt Libertys only",
                 "STA: reg-to-reg setup checked at every al_dfrbp2h_1 (D)",
                 "STA: reg-to-reg hold checked at every al_dfrbp2h_1 (D)",
                 "STA: recovery checked at every al_dfrbp2h_1 (RESET_B)",
                 "STA: removal checked at every al_dfrbp2h_1 (RESET_B)",
                 "STA: reg-to-reg setup checked at every al_dfbbp2h_1 (D)",
                 "STA: reg-to-reg hold checked at every al_dfbbp2h_1 (D)",
                 "STA: recovery checked at every al_dfbbp2h_1 (SET_B/RESET_B)",
                 "STA: removal checked at every al_dfbbp2h_1 (SET_B/RESET_B)"):
        assert what in names, f"check {what!r} did not run\n" + "\n".join(lines)


def _extracted():
    p = os.path.join(block.SIGNOFF, "ext", block.DESIGN + ".lvs.spice")
    s = os.path.join(block.SIGNOFF, "lvs", block.DESIGN + ".schem.spice")
    assert os.path.isfile(p) and os.path.isfile(s), "the block run wrote no LVS netlists"
    return p, s


@pytest.mark.parametrize("cell", FLOPS)
def test_lvs_two_nets_swapped_fails(signoff, tmp_path, cell):
    """The extracted layout with the D nets of two flops of a cell of ours swapped must
    not match (meaningless on a stand-in GDS, whose flop has no devices)."""
    lay, sch = _extracted()
    bad_sp = str(tmp_path / "swapped.spice")
    f1, f2, n1, n2 = blockfaults.swap_nets(lay, bad_sp, cells=(cell,))
    assert n1 != n2
    reasons = block.lvs(bad_sp, sch, str(tmp_path / "lvs"))
    assert reasons, f"LVS passed with D of {f1} ({n1}) and {f2} ({n2}) swapped"
    assert "netlists do not match" in reasons


def test_drc_catches_a_sliver(signoff, tmp_path):
    """Both DRCs see a 0.10 um met2 sliver added to a copy of 6_final.gds."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(block._res("6_final.gds"))
    ly.top_cell().shapes(ly.layer(69, 20)).insert(db.DBox(0.5, 0.5, 0.6, 2.0))
    bad = str(tmp_path / "sliver.gds")
    ly.write(bad)
    rep = block.Report()
    n_klayout, n_magic = block.check_drc(rep, gds=bad, workdir=str(tmp_path))
    assert n_klayout >= 1 and n_magic >= 1, "\n".join(rep.lines)
    assert not rep.ok


def test_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NoKit, match="nokit"):
        block.run()


# ---------------------------------------------------------------- constraints vs spec
def _line(rep, name):
    """The one PASS/FAIL line of check `name` in a report."""
    ls = [l for l in rep.lines if l[:1] == "[" and l.split("] ", 1)[1].startswith(name)]
    assert len(ls) == 1, f"check {name!r} ran {len(ls)} times\n" + "\n".join(rep.lines)
    return ls[0]


def _damaged(tmp_path, edit, name="damaged.sdc", src=None):
    """A copy of 6_final.sdc (or src) edited by edit(text); the edit must change it."""
    text = open(src or block._res("6_final.sdc")).read()
    new = edit(text)
    assert new != text, "the damage did not apply"
    p = tmp_path / name
    p.write_text(new)
    return str(p)


def _sub(pattern, repl):
    def edit(text):
        new, n = re.subn(pattern, repl, text, flags=re.M)
        assert n == 1, f"{pattern!r} matched {n} times"
        return new
    return edit


def _add(line):
    return lambda text: text + line + "\n"


def _constraints(sdc_path, tmp_path):
    rep = block.Report()
    bad = block.check_constraints(rep, sdc=sdc_path, workdir=str(tmp_path / "sdc"))
    return rep, bad


def test_constraints_equal_spec(signoff, tmp_path):
    """OpenSTA's view of the flow's 6_final.sdc equals block/spec.json, and the
    view has every port in it (12 non-clock inputs, 16 outputs, clk)."""
    rep, bad = _constraints(block._res("6_final.sdc"), tmp_path)
    assert not bad, "\n".join(bad)
    assert _line(rep, "SDC:").startswith("[PASS]")
    v = sdc.view([p for _, p in block.tt_libs()], block._res("6_final.v"), block.DESIGN,
                 block._res("6_final.sdc"), str(tmp_path / "view"))
    assert sorted(v["clocks"]) == [SPEC["clock"]["name"]]
    assert len(v["inputs"]) == 13 and len(v["outputs"]) == 16
    assert {"pre_n", "clr_n", "rst_n", "en"} <= set(v["inputs"]) and "p[7]" in v["outputs"]
    delays = {k[:2] for k in v["held"]["delay"]}
    assert len(delays) == 28 and all(len({k for k in v["held"]["delay"] if k[:2] == d}) == 4 for d in delays)
    assert [m[1] for m in v["held"]["max_transition"]] == [pytest.approx(SPEC["max_transition_ns"], rel=1e-6)]


P, D, L, T = (SPEC["clock"]["period_ns"], SPEC["input_delay_ns"], SPEC["output_load_fF"] / 1e3,
              SPEC["max_transition_ns"])
OUT = SPEC["output_delay_ns"]
UP, DOWN, INSIDE = 1 + 3e-6, 1 - 3e-6, 1 + 3e-7      # just past the 1e-6 tolerance, and just inside
DAMAGES = {
    "period 20 ns": (_sub(r"-period \S+", "-period 20.0"), "period"),
    "period just above": (_sub(r"-period \S+", f"-period {P * UP:.9f}"), "period"),
    "period just below": (_sub(r"-period \S+", f"-period {P * DOWN:.9f}"), "period"),
    "waveform 0 4": (_sub(r"-period (\S+)", r"-period \1 -waveform {0 4}"), "waveform"),
    "second clock": (_add("create_clock -name clk2 -period 10 [get_ports en]"), "clocks"),
    "input delay 2.5 ns on en": (_add("set_input_delay 2.5 -clock clk [get_ports en]"), "en set_input_delay"),
    "input delay just above": (_add(f"set_input_delay {D * UP:.9f} -clock clk [get_ports {{d[0]}}]"),
                               "d[0] set_input_delay"),
    "input delay just below": (_add(f"set_input_delay {D * DOWN:.9f} -clock clk [get_ports {{d[0]}}]"),
                               "d[0] set_input_delay"),
    "input delay min 1.5 ns": (_add("set_input_delay 1.5 -min -clock clk [get_ports en]"),
                               "en set_input_delay min"),
    "input delay on the falling edge": (_add("set_input_delay 2 -clock clk -clock_fall [get_ports {d[1]}]"),
                                        "d[1] set_input_delay"),
    "input delay missing": (_sub(r"^set_input_delay .*\{rst_n\}\]\n", ""), "rst_n: no set_input_delay"),
    "input delay on clk": (_add("set_input_delay 2 -clock clk [get_ports clk]"),
                           "clock defined on the same port/pin not allowed"),
    "output delay fall max 2.5 ns": (_add("set_output_delay 2.5 -fall -max -clock clk -add_delay [get_ports {q[3]}]"),
                                     "q[3] set_output_delay max fall"),
    "output delay just below": (_add(f"set_output_delay {OUT * DOWN:.9f} -clock clk [get_ports {{q[5]}}]"),
                                "q[5] set_output_delay"),
    "output delay missing": (_sub(r"^set_output_delay .*\{q\[0\]\}\]\n", ""), "q[0]: no set_output_delay"),
    "output load 12 fF": (_add("set_load 0.012 [get_ports {q[2]}]"), "q[2]: load"),
    "output load just above": (_add(f"set_load {L * UP:.12f} [get_ports {{q[2]}}]"), "q[2]: load"),
    "output load just below": (_add(f"set_load {L * DOWN:.12f} [get_ports {{q[2]}}]"), "q[2]: load"),
    "output load rise only 12 fF": (_add("set_load -rise 0.012 [get_ports {q[6]}]"), "q[6]: set_load"),
    "output load missing": (_sub(r"^set_load .*\{q\[7\]\}\]\n", ""), "q[7]: load"),
    "wire load": (_add("set_load -wire_load 0.001 [get_ports {q[1]}]"), "q[1]: load"),
    "load on an input": (_add("set_load 0.01 [get_ports en]"), "load on ['en']"),
    "max_transition missing": (_sub(r"^set_max_transition .*\n", ""), "set_max_transition missing"),
    "max_transition 1.8": (_sub(r"^set_max_transition \S+", "set_max_transition 1.8"), "set_max_transition"),
    "max_transition just above": (_sub(r"^set_max_transition \S+", f"set_max_transition {T * UP:.9f}"),
                                  "set_max_transition"),
    "max_transition just below": (_sub(r"^set_max_transition \S+", f"set_max_transition {T * DOWN:.9f}"),
                                  "set_max_transition"),
    "max_transition on a port too": (_add("set_max_transition 1.0 [get_ports {q[0]}]"), "set_max_transition"),
    "derate late 1.05": (_add("set_timing_derate -late 1.05"), "set_timing_derate late"),
    "derate early 0.95": (_add("set_timing_derate -early 0.95"), "set_timing_derate early"),
    "derate late 1.0 written": (_add("set_timing_derate -late 1.0"), "set_timing_derate is not in the spec"),
    "clock uncertainty": (_add("set_clock_uncertainty 0.1 [get_clocks clk]"), "set_clock_uncertainty is not"),
    "clock latency": (_add("set_clock_latency 0.2 [get_clocks clk]"), "set_clock_latency is not"),
    "false path": (_add("set_false_path -from [get_ports en]"), "set_false_path is not"),
    "multicycle path": (_add("set_multicycle_path 2 -from [get_ports en]"), "set_multicycle_path is not"),
}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_constraints_damaged_fail(signoff, tmp_path, damage):
    """Each damaged copy of 6_final.sdc FAILS the SDC check with the damage named."""
    edit, expect = DAMAGES[damage]
    rep, bad = _constraints(_damaged(tmp_path, edit), tmp_path)
    assert _line(rep, "SDC:").startswith("[FAIL]"), "\n".join(rep.lines)
    assert any(expect in b for b in bad), f"{expect!r} not among:\n" + "\n".join(bad)


@pytest.mark.parametrize("damage", ["period", "input delay", "output load", "max_transition"])
def test_constraints_just_inside_pass(signoff, tmp_path, damage):
    """A change of 3e-7 (inside the 1e-6 tolerance) still PASSES."""
    edit = {"period": _sub(r"-period \S+", f"-period {P * INSIDE:.9f}"),
            "input delay": _add(f"set_input_delay {D * INSIDE:.9f} -clock clk [get_ports {{d[0]}}]"),
            "output load": _add(f"set_load {L * INSIDE:.12f} [get_ports {{q[2]}}]"),
            "max_transition": _sub(r"^set_max_transition \S+", f"set_max_transition {T * INSIDE:.9f}")}[damage]
    rep, bad = _constraints(_damaged(tmp_path, edit), tmp_path)
    assert not bad and _line(rep, "SDC:").startswith("[PASS]"), "\n".join(bad)


def test_sdc_bad_text_names_file_and_line(tmp_path):
    p = tmp_path / "bad.sdc"
    p.write_text("current_design al_tmr_reg\n\nset_load 0.01 [get_ports {q[0]}\nset_load 0.01 [get_ports {q[1]}]\n")
    with pytest.raises(AlderError, match=re.escape(f"{p}:3:")):
        sdc.commands(str(p))


# ---------------------------------------------------------------- corner and RC
def _ours(corner):
    """Our voter's committed Liberty at another corner."""
    return blockcfg.committed(MAJ)["lib"].replace("tt_025C_1v80", corner)


def _flop_tt(cell=FLOP):
    return blockcfg.views()[cell]["lib"]


CORNERS = {
    "ss Liberty read in the tt corner": lambda k: block.tt_libs() + [("tt", k.sc_lib_ss)],
    "a second corner ss": lambda k: block.tt_libs() + [("ss", k.sc_lib_ss), ("ss", _ours("ss_100C_1v60"))],
    "our ss view instead of tt": lambda k: [("tt", k.sc_lib_tt), ("tt", _ours("ss_100C_1v60"))]
    + [("tt", _flop_tt(c)) for c in FLOPS],
    "kit ss instead of tt": lambda k: [("tt", k.sc_lib_ss)] + block.tt_libs()[1:],
}


@pytest.mark.parametrize("damage", list(CORNERS))
def test_sta_other_corner_fails(signoff, tmp_path, damage):
    rep = block.Report()
    block.check_sta(rep, workdir=str(tmp_path), libs=CORNERS[damage](kit()))
    assert _line(rep, "STA: one corner, tt Libertys only").startswith("[FAIL]"), "\n".join(rep.lines)


def _rcx(tmp_path, log_edit=None, rules_edit=None):
    log = os.path.join(block.LOGS, "6_report.log")
    mk = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "config.mk")
    if rules_edit:
        rules = block._mk_var(mk, "RCX_RULES")
        bad_rules = _damaged(tmp_path, rules_edit, "two.rules", src=rules)
        mk = str(tmp_path / "config.mk")
        open(mk, "w").write(f"export RCX_RULES = {bad_rules}\n")
        log = _damaged(tmp_path, lambda t: t.replace(rules, bad_rules), "6_report.log", src=log)
    elif log_edit:
        log = _damaged(tmp_path, log_edit, "6_report.log", src=log)
    rep = block.Report()
    block.check_rcx(rep, log=log, platform_mk=mk)
    return _line(rep, "STA: SPEF extracted")


def test_rcx_nominal_passes(signoff, tmp_path):
    assert _rcx(tmp_path).startswith("[PASS]")


@pytest.mark.parametrize("damage", ["max rules", "model index 1", "two corners", "rules with two models"])
def test_rcx_other_rc_fails(signoff, tmp_path, damage):
    maxrules = str(tmp_path / "rules.openrcx.max.calibre")     # any file but the platform's RCX_RULES
    edits = {
        "max rules": dict(log_edit=lambda t: re.sub(r"(Reading extraction model file )\S+", r"\g<1>" + maxrules, t)),
        "model index 1": dict(log_edit=lambda t: t.replace("ext_model_index 0", "ext_model_index 1")),
        "two corners": dict(log_edit=lambda t: re.sub(r"(.*Defined process_corner .*\n)", r"\1\1", t)),
        "rules with two models": dict(rules_edit=lambda t: t + t.replace("DensityModel 0", "DensityModel 1")),
    }
    assert _rcx(tmp_path, **edits[damage]).startswith("[FAIL]")


# ---------------------------------------------------------------- negative slack fails
def _sta(sdc_path, tmp_path, name):
    rep = block.Report()
    wns, whs = block.check_sta(rep, sdc=sdc_path, workdir=str(tmp_path / name))
    return rep, wns, whs


def test_setup_negative_fails(signoff, tmp_path):
    """The clock tightened to 10 ns - WNS - 0.01 (setup slack -0.01 ns) FAILS the
    setup check; 0.02 ns longer (slack +0.01 ns) passes."""
    rep, wns0, whs0 = _sta(block._res("6_final.sdc"), tmp_path, "real")
    assert wns0 > 0.02, "\n".join(rep.lines)
    edge = P - wns0
    figures = []
    for period, ok in ((edge - 0.01, False), (edge + 0.01, True)):
        bad = _damaged(tmp_path, _sub(r"-period \S+", f"-period {period:.6f}"), f"p{period:.3f}.sdc")
        rep, wns, whs = _sta(bad, tmp_path, f"p{period:.3f}")
        figures.append(f"period {period:.4f} ns: setup WNS {wns:.4f} ns")
        assert wns == pytest.approx(wns0 - (P - period), abs=2e-3), "\n".join(rep.lines)
        assert _line(rep, "STA: setup worst slack >= 0").startswith("[PASS]" if ok else "[FAIL]"), \
            "\n".join(rep.lines)
    print(f"real WNS {wns0:.4f} ns, WHS {whs0:.4f} ns; setup goes negative below {edge:.4f} ns; "
          + "; ".join(figures))


def test_hold_negative_fails(signoff, tmp_path):
    """Hold uncertainty WHS + 0.01 ns (hold slack -0.01 ns) FAILS the hold check,
    WHS - 0.01 ns passes; a -5 ns min input delay FAILS it too."""
    rep, wns0, whs0 = _sta(block._res("6_final.sdc"), tmp_path, "real")
    assert whs0 > 0.02, "\n".join(rep.lines)
    for u, ok in ((whs0 + 0.01, False), (whs0 - 0.01, True)):
        bad = _damaged(tmp_path, _add(f"set_clock_uncertainty -hold {u:.6f} [get_clocks clk]"), f"u{u:.3f}.sdc")
        rep, wns, whs = _sta(bad, tmp_path, f"u{u:.3f}")
        assert whs == pytest.approx(whs0 - u, abs=2e-3), "\n".join(rep.lines)
        assert _line(rep, "STA: hold worst slack >= 0").startswith("[PASS]" if ok else "[FAIL]"), \
            "\n".join(rep.lines)
    ins = " ".join(f"{{d[{i}]}}" for i in range(8)) + " en rst_n pre_n clr_n"
    bad = _damaged(tmp_path, _add(f"set_input_delay -5 -min -clock clk [get_ports {{{ins}}}]"), "inmin.sdc")
    rep, wns, whs = _sta(bad, tmp_path, "inmin")
    assert whs < 0 and _line(rep, "STA: hold worst slack >= 0").startswith("[FAIL]"), "\n".join(rep.lines)
    print(f"hold: WHS {whs0:.4f} ns; uncertainty {whs0 + 0.01:.4f} fails; input delay -min -5 ns: WHS {whs:.4f} ns")


# ---------------------------------------------------------------- views
def test_views_check():
    """The committed views pass the views check; any other file (the stand-in) fails it."""
    rep = block.Report()
    assert block.check_views(rep, blockcfg.default_views())
    v = blockcfg.default_views()
    v[FLOP]["lib"] = os.path.join(block.STANDIN, FLOP + "__tt_025C_1v80.lib")
    assert not block.check_views(rep, v)
    assert rep.lines[-1].startswith("[FAIL] views") and "STAND-IN" in rep.lines[-1]


def test_views_check_standin_bbflop(tmp_path):
    """Stand-ins of the preset/clear flop fail the views check too, each kind named."""
    v = standin.views(blockcfg.default_views(), {BBFLOP: standin.KINDS}, str(tmp_path))
    rep = block.Report()
    assert not block.check_views(rep, v)
    assert all(f"{BBFLOP} {k}: {tmp_path}" in rep.lines[-1] for k in standin.KINDS), rep.lines[-1]
    assert FLOP + " " not in rep.lines[-1]


CHOICES = {"": {}, "0": {}, "1": {c: standin.KINDS for c in FLOPS}, "lib": {c: ("lib",) for c in FLOPS},
           BBFLOP: {BBFLOP: standin.KINDS}, f"{BBFLOP}:lib, {FLOP}:gds, {BBFLOP}:lef":
           {BBFLOP: ("lef", "lib"), FLOP: ("gds",)}}


@pytest.mark.parametrize("text", list(CHOICES))
def test_standin_choice(text):
    assert standin.choice(text, FLOPS) == CHOICES[text]
    assert block.chosen(text) == CHOICES[text]


@pytest.mark.parametrize("text", ["libs", MAJ, f"{BBFLOP}:views", "al_dfxx2h_1:lib", ","])
def test_standin_choice_bad(text):
    if text == ",":                                   # nothing named: no stand-in
        assert standin.choice(text, FLOPS) == {}
        return
    with pytest.raises(AlderError, match=r"ALDER_BLOCK_STANDIN=.*is not a kind"):
        standin.choice(text, FLOPS)


def test_standin_bbflop(tmp_path):
    """The preset/clear flop's stand-in: its script's sites on alder2h with every pin of its
    schematic, the kit's dfbbp_1 Liberty values (ff with clear RESET_B, preset SET_B,
    set wins; recovery/removal at both controls), a GDS with every pin labelled and
    an empty subcircuit with the schematic's ports."""
    import klayout.db as db
    s = standin.write(str(tmp_path), BBFLOP)
    lef = open(s["lef"]).read()
    w = round(standin.sites(BBFLOP) * 0.46, 3)            # as wide as the layout script says
    assert standin.sites(BBFLOP) >= 12 and standin.sites(FLOP) == 11
    assert "SITE alder2h" in lef and f"MACRO {BBFLOP}" in lef and f"SIZE {w:.3f} BY 5.440 ;" in lef
    for p in ("CLK", "D", "SET_B", "RESET_B", "Q", "Q_N", "VGND", "VPWR", "VPB", "VNB"):
        assert f"  PIN {p}\n" in lef, p
    lib = open(s["lib"]).read()
    assert f'library ("{BBFLOP}__tt_025C_1v80")' in lib and f'cell ("{BBFLOP}")' in lib and '"sky130_fd_sc_hd__dfbbp_1"' not in lib
    assert re.search(r'clear : "!RESET_B";\s*clear_preset_var1 : "H";\s*clear_preset_var2 : "L";', lib)
    assert 'preset : "!SET_B";' in lib
    for pin in ("SET_B", "RESET_B"):
        body = lib.split(f'pin ("{pin}")', 1)[1].split("\n        pin (", 1)[0]
        assert 'timing_type : "recovery_rising"' in body and 'timing_type : "removal_rising"' in body, pin
    ly = db.Layout()
    ly.read(s["gds"])
    top = ly.top_cell()
    from alder.rules import L
    pr = top.dbbox_per_layer(ly.find_layer(*L("prBoundary")))
    assert top.name == BBFLOP and (pr.width(), pr.height()) == pytest.approx((w, 5.44), abs=1e-9)
    labels = {sh.text.string for li in ly.layer_indexes() for sh in top.shapes(li).each() if sh.is_text()}
    assert labels == {"CLK", "D", "SET_B", "RESET_B", "Q", "Q_N", "VGND", "VPWR", "VPB", "VNB"}
    assert open(s["spice"]).read().splitlines()[1] == f".subckt {BBFLOP} CLK D SET_B RESET_B VGND VNB VPB VPWR Q Q_N"


def test_standin_ports_bad(tmp_path):
    """A schematic whose ports are not the stand-in's: a clear error naming file and line."""
    p = tmp_path / f"{BBFLOP}.spice"
    p.write_text(f"* x\n\n.subckt {BBFLOP} CLK D SET_B VGND VNB VPB VPWR Q Q_N\n.ends\n")
    with pytest.raises(AlderError, match=re.escape(f"{p}:3:") + ".*RESET_B"):
        standin.ports(BBFLOP, str(p))
    with pytest.raises(AlderError, match="no stand-in"):
        standin.write(str(tmp_path), MAJ)


def test_block_uses_every_cell():
    """The block instances every cell of the library (cells/<cell>/, README), each
    with its hand instances in block/src/al_tmr_reg.v."""
    cells = sorted(d for d in os.listdir(os.path.join(blockcfg.ROOT, "cells"))
                   if os.path.isfile(os.path.join(blockcfg.ROOT, "cells", d, d + ".spice")))
    assert sorted(blockcfg.COUNT) == cells
    src = open(os.path.join(blockcfg.BLOCK, "src", "al_tmr_reg.v")).read()
    for c in cells:
        assert re.search(rf"^\s*{c} u_\w+ \(", src, re.M), c


@pytest.mark.parametrize("n,ok", [(9, False), (10, True)])
def test_standin_sites_from_script(tmp_path, monkeypatch, n, ok):
    """The stand-in is as wide as the layout script's SITES; too narrow for its pins
    (the last pin column is 9) is a clear error naming the script."""
    d = tmp_path / "cells" / BBFLOP
    d.mkdir(parents=True)
    (d / f"{BBFLOP}.py").write_text(f"NAME = '{BBFLOP}'\nSITES = {n}\n")
    monkeypatch.setattr(standin, "ROOT", str(tmp_path))
    if ok:
        assert standin.sites(BBFLOP) == n
        assert f"SIZE {n * 0.46:.3f} BY 5.440" in open(standin.lef(str(tmp_path / "x.lef"), BBFLOP)).read()
    else:
        with pytest.raises(AlderError, match=re.escape(str(d / f"{BBFLOP}.py")) + ":2: SITES = 9"):
            standin.sites(BBFLOP)


def test_views_record_bad(tmp_path, monkeypatch):
    bad = tmp_path / "views.json"
    bad.write_text('{"al_maj3_1": {}\n')
    monkeypatch.setattr(blockcfg, "USED", str(bad))
    with pytest.raises(AlderError, match=re.escape(str(bad)) + ":2:"):
        blockcfg.views()


# ---------------------------------------------------------------- rails
def test_rails_fixed_pass(signoff, tmp_path):
    """Floorplan and final databases of the run: every rail one net, every row and
    instance on its own nets, the 32 flops (24 + 8) GROUND/POWER/GROUND."""
    fp = rails.check(block.res("2_floorplan.odb"), str(tmp_path / "fp"), all_placed=False)
    assert fp.ok, "\n".join(fp.errors)
    fin = rails.check(block.res("6_final.odb"), str(tmp_path / "fin"), all_placed=True)
    assert fin.ok, "\n".join(fin.errors)
    assert fin.counts["dh"] == 32 and [d[3] for d in fin.dh] == ["ok"] * 32
    assert {d[2] for d in fin.dh} == {"GROUND/POWER/GROUND"} and {d[1] for d in fin.dh} <= {"R0", "MX", "MY", "R180"}
    ys = sorted(fin.rails)
    assert all(len(fin.rails[y]) == 1 for y in ys)
    assert [fin.rails[y][0] for y in ys] == [["VSS", "VDD"][k % 2] for k in range(len(ys))]
    assert all(abs(b - a - 2.72) < 1e-6 for a, b in zip(ys, ys[1:]))
    print(fin.summary())


def test_rails_unfixed_pdn_fails(signoff):
    """Floorplan from a copy of config.mk without pre/post_pdn.tcl (a deliberate
    test bug, tests/blockfaults.py; its own build folder): pdngen puts VDD on
    the VGND rails between alder2h rows, and the rail check FAILS on it."""
    nofix = os.path.join(blockcfg.ROOT, "build", "block_nopdnfix")
    odb = blockfaults.unfixed_floorplan(nofix, block.flow_env())
    r = rails.check(odb, os.path.join(nofix, "rails"), all_placed=False)
    print("\n".join(r.errors[:6]))
    assert not r.ok and r.n_errors > 0
    wrong = [y for y, nets in r.rails.items() if nets == ["VDD"] and round(y / 2.72) % 2 == 1]
    assert wrong, r.rails                       # a VGND rail position carrying VDD
    assert any("GROUND expected" in e and "alder2h" in e for e in r.errors)


PICK = """
proc pick {pattern {orient R0}} {
  foreach i [[ord::get_db_block] getInsts] {
    if {[string match $pattern [[$i getMaster] getName]] && [$i getOrient] eq $orient} { return $i }
  }
  error "no instance of $pattern in $orient"
}
proc move {i dx dy} { lassign [$i getLocation] x y; $i setLocation [expr {$x + $dx}] [expr {$y + $dy}] }
# a new orientation with the bounding box kept (setOrient alone moves it)
proc flip {i o} { lassign [$i getLocation] x y; $i setOrient $o; $i setLocation $x $y }
# move by whole rows or sites, back the other way if that would leave the core
proc shift {i dx dy} {
  set core [[ord::get_db_block] getCoreArea]
  set bb [$i getBBox]
  if {[$bb xMax] + $dx > [$core xMax]} { set dx [expr {-$dx}] }
  if {[$bb yMax] + $dy > [$core yMax]} { set dy [expr {-$dy}] }
  move $i $dx $dy
}
proc rail {net y} {
  foreach sw [[[ord::get_db_block] findNet $net] getSWires] {
    foreach w [$sw getWires] {
      if {![$w isVia] && [[$w getTechLayer] getName] eq "met1" && ($y < 0 || ([$w yMin] + [$w yMax]) / 2 == $y)} { return $w }
    }
  }
  error "no $net rail"
}
"""
MUX = "sky130_fd_sc_hd__mux2*"
RAIL_DAMAGE = {      # name: (Tcl, passes, an error must contain)
    "flop one unithd row up or down": (f"shift [pick {FLOP}] 0 2720", False, "on rail"),
    "flop up 5 nm": (f"move [pick {FLOP}] 0 5", False, "on no rail"),
    "flop down 5 nm": (f"move [pick {FLOP}] 0 -5", False, "on no rail"),
    "flop VGND disconnected": (f"[[pick {FLOP}] findITerm VGND] disconnect", False, "not connected"),
    "flop unplaced": (f"[pick {FLOP}] setPlacementStatus NONE", False, "not placed"),
    "hd cell flipped R0 to MX": (f"flip [pick {MUX}] MX", False, "on rail"),
    "hd cell one row up or down, R0": (f"shift [pick {MUX}] 0 2720", False, "on rail"),
    "VDD wire on a VSS rail": ("set w [rail VSS -1]; set sw [odb::dbSWire_create [$block findNet VDD] ROUTED]; "
                               "odb::dbSBox_create $sw [$w getTechLayer] [$w xMin] [$w yMin] [$w xMax] [$w yMax] STRIPE",
                               False, "carries 2 nets"),
    "a VSS rail removed": ("odb::dbSBox_destroy [rail VSS -1]", False, "no rail"),
    "a VSS rail 5 nm short": ("set w [rail VSS -1]; set sw [$w getSWire]; set l [$w getTechLayer]; "
                              "lassign [list [$w xMin] [$w yMin] [$w xMax] [$w yMax]] a b c d; odb::dbSBox_destroy $w; "
                              "odb::dbSBox_create $sw $l $a $b [expr {$c - 5}] $d STRIPE", False, "does not cover"),
    # just inside: what the rails allow
    "flop flipped R0 to MX in place": (f"flip [pick {FLOP}] MX", True, None),
    "flop mirrored R0 to MY in place": (f"flip [pick {FLOP}] MY", True, None),
    "flop one site sideways": (f"shift [pick {FLOP}] 460 0", True, None),
    "flop one alder2h row up or down": (f"shift [pick {FLOP}] 0 5440", True, None),
    "hd cell two rows up or down, R0": (f"shift [pick {MUX}] 0 5440", True, None),
    # the preset/clear flop likewise
    "bb flop one unithd row up or down": (f"shift [pick {BBFLOP}] 0 2720", False, "on rail"),
    "bb flop down 5 nm": (f"move [pick {BBFLOP}] 0 -5", False, "on no rail"),
    "bb flop VPWR disconnected": (f"[[pick {BBFLOP}] findITerm VPWR] disconnect", False, "not connected"),
    "bb flop flipped R0 to MX in place": (f"flip [pick {BBFLOP}] MX", True, None),
    "bb flop one alder2h row up or down": (f"shift [pick {BBFLOP}] 0 5440", True, None),
}


@pytest.mark.parametrize("damage", list(RAIL_DAMAGE))
def test_rails_damaged(signoff, tmp_path, damage):
    """A copy of 6_final.odb changed: each kind of fault FAILS the rail check with
    its reason; a change the rails allow still PASSES."""
    tcl, passes, reason = RAIL_DAMAGE[damage]
    bad = str(tmp_path / "damaged.odb")
    blockfaults.edit(block.res("6_final.odb"), bad, PICK + tcl, str(tmp_path / "edit"))
    r = rails.check(bad, str(tmp_path / "rails"), all_placed=True)
    if passes:
        assert r.ok, "\n".join(r.errors)
    else:
        assert not r.ok and any(reason in e for e in r.errors), "\n".join(r.errors) or "no errors"


# ---------------------------------------------------------------- STA through our flops
KINDS = {"setup": ("reg-to-reg setup", "library setup time", "rising edge-triggered flip-flop"),
         "hold": ("reg-to-reg hold", "library hold time", "rising edge-triggered flip-flop"),
         "recovery": ("recovery", "library recovery time", "recovery check against rising-edge clock clk"),
         "removal": ("removal", "library removal time", "removal check against rising-edge clock clk")}
# each flop cell: its instances in reports, and the input port driving each asynchronous control
ENDS = {FLOP: (r"vote\[\d\]\.u_r\d", {"RESET_B": "rst_n"}),
        BBFLOP: (r"shadow\[\d\]\.u_p", {"SET_B": "pre_n", "RESET_B": "clr_n"})}


def _flop_line(rep, cell, kind, what="checked at every"):
    return _line(rep, f"STA: {KINDS[kind][0]} {what} {cell}")


@pytest.mark.parametrize("cell", FLOPS)
def test_sta_flop_paths(signoff, tmp_path, cell):
    """OpenSTA reports reg-to-reg (setup, hold) paths ending at every flop of the
    cell, and recovery and removal paths at each of its asynchronous controls
    (al_dfbbp2h_1: SET_B and RESET_B, 8 each), each with the library's check line
    and slack >= 0."""
    rep, wns, whs = _sta(block.res("6_final.sdc"), tmp_path, "flops")
    log = open(tmp_path / "flops" / "sta.log").read()
    inst, ports = ENDS[cell]
    for kind, (what, libline, endline) in KINDS.items():
        assert _flop_line(rep, cell, kind).startswith("[PASS]"), "\n".join(rep.lines)
        assert _flop_line(rep, cell, kind, "slack through").startswith("[PASS]"), "\n".join(rep.lines)
        part = log.split(f"== worst {kind} path through {cell}\n")[1].split("slack (")[0]
        assert libline in part and re.search(r"Endpoint: " + inst + r" \(" + re.escape(endline), part), part
        if kind in ("setup", "hold"):
            assert re.search(r"Startpoint: vote\[\d\]\.u_r\d \(rising edge-triggered flip-flop", part), part
            continue
        assert re.search(r"Startpoint: (" + "|".join(ports.values()) + r") \(input port", part), part
        for pin, port in ports.items():
            rows = re.findall(rf"^FLOPPATH {kind} {kind} (\S+/{pin}) {cell} (\S+) port (\S+)$", log, re.M)
            assert len({r[0] for r in rows}) == blockcfg.COUNT[cell] and {r[1] for r in rows} == {port}, rows
            assert rep.flop_slack[(cell, kind, pin)] >= 0
    print(f"{cell} slack (ns): " + ", ".join(f"{'/'.join(map(str, k[1:]))} {v:.3f}"
                                              for k, v in rep.flop_slack.items() if k[0] == cell))


def _flop_damage(cell, kind, s, step, pin=None):
    """An SDC line moving the worst slack s of the kind at the cell (at one control
    pin, or at all of them) by -step (step > 0: fails)."""
    if kind == "setup":
        return f"set_clock_uncertainty -setup {s + step:.6f} [get_clocks clk]"
    if kind == "hold":
        return f"set_clock_uncertainty -hold {s + step:.6f} [get_clocks clk]"
    ports = " ".join(p for k, p in ENDS[cell][1].items() if pin in (None, k))
    if kind == "recovery":
        return f"set_input_delay {SPEC['input_delay_ns'] + s + step:.6f} -max -clock clk [get_ports {{{ports}}}]"
    return f"set_input_delay {SPEC['input_delay_ns'] - s - step:.6f} -min -clock clk [get_ports {{{ports}}}]"


SLACK_DAMAGE = [(c, k, None) for c in FLOPS for k in KINDS] + \
    [(BBFLOP, k, p) for k in ("recovery", "removal") for p in ("SET_B", "RESET_B")]


@pytest.mark.parametrize("cell,kind,pin", SLACK_DAMAGE)
def test_sta_flop_slack_negative_fails(signoff, tmp_path, cell, kind, pin):
    """The kind's worst slack at the cell (at every control, or through one control's
    port only) pushed to -0.01 ns FAILS its slack check, +0.01 ns passes."""
    rep, _, _ = _sta(block.res("6_final.sdc"), tmp_path, "real")
    s = rep.flop_slack[(cell, kind, pin) if pin else (cell, kind)]
    assert s > 0.02
    others = {p: rep.flop_slack[(cell, kind, p)] for p in ENDS[cell][1] if pin and p != pin}
    for step, ok in ((0.01, False), (-0.01, True)):
        bad = _damaged(tmp_path, _add(_flop_damage(cell, kind, s, step, pin)), f"{kind}{step}.sdc")
        rep, _, _ = _sta(bad, tmp_path, f"{kind}{step}")
        assert rep.flop_slack[(cell, kind)] == pytest.approx(-step, abs=2e-3), "\n".join(rep.lines)
        if pin:
            assert rep.flop_slack[(cell, kind, pin)] == pytest.approx(-step, abs=2e-3), "\n".join(rep.lines)
            for p, s0 in others.items():             # the other control's paths are untouched
                assert rep.flop_slack[(cell, kind, p)] == pytest.approx(s0, abs=2e-3), "\n".join(rep.lines)
        assert _flop_line(rep, cell, kind, "slack through").startswith("[PASS]" if ok else "[FAIL]"), \
            "\n".join(rep.lines)


def _drop_timing(text, timing_type, pin=None):
    """The Liberty text without the flop's timing groups of timing_type (under pin only)."""
    from libedit import _groups
    within = [(0, len(text))]
    if pin:
        within = _groups(text, r'pin \(\s*"?%s"?\s*\)' % pin)
        assert len(within) == 1, pin
    spans = [(a + s, a + e) for a, b in within for s, e in _groups(text[a:b], r"timing \(\)")
             if f'timing_type : "{timing_type}"' in text[a + s:a + e]]
    assert spans, timing_type
    for a, b in reversed(spans):
        text = text[:a] + text[b:]
    return text


DROPS = [(FLOP, "setup", "setup_rising", None), (FLOP, "recovery", "recovery_rising", None),
         (FLOP, "removal", "removal_rising", None),
         (BBFLOP, "setup", "setup_rising", None), (BBFLOP, "recovery", "recovery_rising", None),
         (BBFLOP, "removal", "removal_rising", None),
         (BBFLOP, "recovery", "recovery_rising", "SET_B"), (BBFLOP, "removal", "removal_rising", "SET_B"),
         (BBFLOP, "recovery", "recovery_rising", "RESET_B"), (BBFLOP, "removal", "removal_rising", "RESET_B")]


@pytest.mark.parametrize("cell,kind,timing_type,pin", DROPS)
def test_sta_flop_kind_missing_fails(signoff, tmp_path, cell, kind, timing_type, pin):
    """A flop's Liberty without its setup / recovery / removal arcs (or without those
    of one control pin): that kind is no longer checked at every flop of the cell,
    and its check FAILS; the other kinds and the other cell still pass."""
    lib = _damaged(tmp_path, lambda t: _drop_timing(t, timing_type, pin), "flop.lib", src=_flop_tt(cell))
    libs = [(c, lib if p == _flop_tt(cell) else p) for c, p in block.tt_libs()]
    rep = block.Report()
    block.check_sta(rep, workdir=str(tmp_path / "sta"), libs=libs)
    assert _flop_line(rep, cell, kind).startswith("[FAIL]"), "\n".join(rep.lines)
    others = [(c, k) for c in FLOPS for k in KINDS
              if (c, k) != (cell, kind) and not (c == cell and kind == "setup" and k == "hold")]
    assert all(_flop_line(rep, c, k).startswith("[PASS]") for c, k in others), "\n".join(rep.lines)


def test_missing_view_fails_and_keeps_results(signoff, monkeypatch):
    """A view of ours that does not exist: the run FAILS naming it, before touching
    the earlier run's results."""
    keep = block.res("6_final.odb")
    before = os.path.getmtime(keep)
    v = blockcfg.views()
    v[FLOP]["lef"] = os.path.join(blockcfg.ROOT, "views", FLOP, "no_such.lef")
    monkeypatch.setattr(block, "default_views", lambda: v)
    ok, lines = block.run()
    assert not ok and any(l.startswith(f"[FAIL] inputs: views of {FLOP}") and "no_such.lef" in l for l in lines)
    assert os.path.getmtime(keep) == before


FLOW_DAMAGE = {
    "a kit flop added": (lambda t: t.replace("endmodule", " sky130_fd_sc_hd__dfrtp_1 extra (.CLK(clk));\nendmodule"),
                         "flow: no kit flops"),
    "a flop of ours missing": (lambda t: re.sub(r" al_dfrbp2h_1 \\vote\[7\]\.u_r2 .*?;\n", "", t, flags=re.S),
                               f"flow: {FLOP} instances"),
    "a flop of ours renamed": (lambda t: t.replace(r"\vote[7].u_r2 ", r"\vote[7].u_r3 "), f"flow: {FLOP} instances"),
    "a preset/clear flop missing": (lambda t: re.sub(r" al_dfbbp2h_1 \\shadow\[3\]\.u_p .*?;\n", "", t, flags=re.S),
                                    f"flow: {BBFLOP} instances"),
    "a preset/clear flop renamed": (lambda t: t.replace(r"\shadow[3].u_p ", r"\shadow[3].u_q "),
                                    f"flow: {BBFLOP} instances"),
    "a voter replaced by a preset/clear flop": (lambda t: re.sub(r" al_maj3_1 (\\vote\[0\]\.u_maj )", r" al_dfbbp2h_1 \1",
                                                                  t), f"flow: {MAJ} instances"),
}


@pytest.mark.parametrize("damage", list(FLOW_DAMAGE))
def test_flow_netlist_damaged(signoff, tmp_path, monkeypatch, damage):
    """check_flow on a damaged copy of 6_final.v FAILS the right line; the real one passes."""
    edit, name = FLOW_DAMAGE[damage]
    real = block.res
    rep = block.Report()
    assert block.check_flow(rep, 0, "flow.log") and rep.ok, "\n".join(rep.lines)
    bad = _damaged(tmp_path, edit, "6_final.v", src=real("6_final.v"))
    monkeypatch.setattr(block, "res", lambda n: bad if n == "6_final.v" else real(n))
    rep = block.Report()
    block.check_flow(rep, 0, "flow.log")
    assert _line(rep, name).startswith("[FAIL]"), "\n".join(rep.lines)
