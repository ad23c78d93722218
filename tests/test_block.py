"""The al_tmr_reg block: one ORFS run from scratch per pytest session
(module-scoped fixture; nothing is reused across sessions), every sign-off
check must pass; plus cheap negative controls on that run's own files
(damaged copies in tmp_path, STA or parsing only, no second flow run)."""
import os
import re

import pytest

from alder import AlderError, block, sdc
from alder.kit import NoKit, kit

SPEC = block.spec()          # block/spec.json: the one place of the spec's values


@pytest.fixture(scope="module")
def signoff():
    ok, lines = block.run()
    print("\n".join(lines))
    return ok, lines


def test_block_signoff(signoff):
    ok, lines = signoff
    fails = [l for l in lines if l.startswith("[FAIL]")]
    assert not fails, "\n".join(lines)
    assert ok
    names = " ".join(l for l in lines if l.startswith("[PASS]"))
    for what in ("flow: make exit code", "route: detailed-route violations", "merge:", "DRC klayout",
                 "DRC magic", "LVS", "STA: setup worst slack", "STA: hold worst slack",
                 "STA: nothing about al_maj3_1", "SDC: constraints as OpenSTA holds them",
                 "STA: SPEF extracted with the platform's nominal RC", "STA: one corner, tt Libertys only"):
        assert what in names, f"check {what!r} did not run\n" + "\n".join(lines)


def _extracted():
    p = os.path.join(block.SIGNOFF, "ext", block.DESIGN + ".lvs.spice")
    s = os.path.join(block.SIGNOFF, "lvs", block.DESIGN + ".schem.spice")
    assert os.path.isfile(p) and os.path.isfile(s), "the block run wrote no LVS netlists"
    return p, s


def test_lvs_two_nets_swapped_fails(signoff, tmp_path):
    """The extracted layout with the D nets of two flops swapped must not match."""
    lay, sch = _extracted()
    bad_sp = str(tmp_path / "swapped.spice")
    f1, f2, n1, n2 = block.swap_nets(lay, bad_sp)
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
    view has every port in it (10 non-clock inputs, 8 outputs, clk)."""
    rep, bad = _constraints(block._res("6_final.sdc"), tmp_path)
    assert not bad, "\n".join(bad)
    assert _line(rep, "SDC:").startswith("[PASS]")
    v = sdc.view([p for _, p in block.tt_libs()], block._res("6_final.v"), block.DESIGN,
                 block._res("6_final.sdc"), str(tmp_path / "view"))
    assert sorted(v["clocks"]) == [SPEC["clock"]["name"]]
    assert len(v["inputs"]) == 11 and len(v["outputs"]) == 8
    delays = {k[:2] for k in v["held"]["delay"]}
    assert len(delays) == 18 and all(len({k for k in v["held"]["delay"] if k[:2] == d}) == 4 for d in delays)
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
    return block.CELL_LIB.replace("tt_025C_1v80", corner)


CORNERS = {
    "ss Liberty read in the tt corner": lambda k: block.tt_libs() + [("tt", k.sc_lib_ss)],
    "a second corner ss": lambda k: block.tt_libs() + [("ss", k.sc_lib_ss), ("ss", _ours("ss_100C_1v60"))],
    "our ss view instead of tt": lambda k: [("tt", k.sc_lib_tt), ("tt", _ours("ss_100C_1v60"))],
    "kit ss instead of tt": lambda k: [("tt", k.sc_lib_ss), ("tt", block.CELL_LIB)],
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
    ins = " ".join(f"{{d[{i}]}}" for i in range(8)) + " en rst_n"
    bad = _damaged(tmp_path, _add(f"set_input_delay -5 -min -clock clk [get_ports {{{ins}}}]"), "inmin.sdc")
    rep, wns, whs = _sta(bad, tmp_path, "inmin")
    assert whs < 0 and _line(rep, "STA: hold worst slack >= 0").startswith("[FAIL]"), "\n".join(rep.lines)
    print(f"hold: WHS {whs0:.4f} ns; uncertainty {whs0 + 0.01:.4f} fails; input delay -min -5 ns: WHS {whs:.4f} ns")
