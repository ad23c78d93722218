"""Sign-off gates (LEF, LVS, DRC, PEX, XOR, specify) on removed, garbled or
planted input (issue 26, sections 1-4).  Most cases plant a small text or a
tiny GDS, or stand a monkeypatched runner in for the tool; the ones that run
a tool reuse the session's built cells (conftest.built) or draw a few shapes.

  * LEF: every cell's committed LEF against a fresh one (al_maj3_1's is
    test_maj3's); a committed LEF missing, cut short or without its MACRO;
  * LVS: each term of the verdict alone on a planted copy of a clean report
    (the rest clean), the pins paired out of order, the report or its JSON
    missing, cut short or garbled, Magic's netlist or netgen's report not
    written;
  * DRC: Magic's output without its count line or with a garbled count, a
    KLayout run with no rule, no report or an unreadable one, a Magic-only
    failure; a GDS without the cell or its prBoundary; one width, one
    enclosure and one area rule 5 nm under (fails) and at the rule (passes),
    both decks;
  * PEX: a netlist missing, without its .subckt, with other ports, cut short;
  * XOR: no cell, no prBoundary, a height of no row count;
  * specify: the .v missing, unparsable, without its specify block; one
    delay 1 ps up and 1 ps down (one reason, naming the arc); iverilog's
    applied delay 1.2 and 0.8 times the 1.1 ps allowance off, each side.
"""
import json
import os
import re
import shutil

import klayout.db as db
import klayout.rdb as rdb
import pytest

from alder import AlderError, drc, extract, lef, lvs, specify, steps, xor
from alder.cell import Cell, names
from alder.rules import L, R
from conftest import built

MAJ3 = "al_maj3_1"


# ---------------------------------------------------------------- LEF (section 1)
@pytest.mark.parametrize("name", [n for n in names() if n != MAJ3])     # al_maj3_1: test_maj3
def test_committed_lef_equals_fresh_and_pins_on_shapes(name, tmp_path):
    """The flops' committed LEF equals a fresh one from the built GDS, its
    frame is right and every pin lies on its net (alder.lef.check)."""
    ref = built(name, pex=False)
    ok, why = lef.check(Cell(name, build=str(tmp_path / "b")), gds=ref.gds)
    assert ok and why == [], why


def _lef_copy(tmp_path, edit):
    text = open(os.path.join(Cell(MAJ3).views, MAJ3 + ".lef")).read()
    new = edit(text)
    assert new != text
    p = tmp_path / (MAJ3 + ".lef")
    p.write_text(new)
    return str(p)


def test_committed_lef_missing_fails_naming_it(tmp_path):
    p = str(tmp_path / "nothere.lef")
    ok, why = lef.check(Cell(MAJ3, build=str(tmp_path / "b")), p, gds=built(MAJ3, pex=False).gds)
    assert not ok and why == [f"no committed LEF {p}"], why


@pytest.mark.parametrize("how", ["cut short", "no MACRO"])
def test_committed_lef_cut_or_without_macro_fails_naming_it(tmp_path, how):
    if how == "cut short":
        p = _lef_copy(tmp_path, lambda t: "\n".join(t.split("\n")[:len(t.split("\n")) // 2]) + "\n")
    else:
        p = _lef_copy(tmp_path, lambda t: re.sub(r"(?m)^MACRO al_maj3_1\n", "", t))
    ok, why = lef.check(Cell(MAJ3, build=str(tmp_path / "b")), p, gds=built(MAJ3, pex=False).gds)
    assert not ok, why
    assert any(w.startswith(f"committed LEF {p} differs from a fresh one") for w in why), why
    if how == "cut short":
        assert any(re.search(r"\d+ vs \d+ lines$", w) for w in why), why
    assert f"no MACRO {MAJ3}" in why, why


# ---------------------------------------------------------------- LVS: the verdict's terms
@pytest.fixture(scope="module")
def clean_lvs(tmp_path_factory):
    """(report text, JSON data) of al_maj3_1's clean LVS, to plant copies of."""
    ref = built(MAJ3, pex=False)
    ok, bad, out = lvs.check(Cell(MAJ3, build=str(tmp_path_factory.mktemp("lvs"))), gds=ref.gds)
    assert ok and bad == [], bad
    return open(out).read(), json.load(open(os.path.join(os.path.dirname(out), "lvs.json")))


FINAL = "Final result: Circuits match uniquely."


def _plant(tmp_path, text, data):
    out, js = tmp_path / "lvs.out", tmp_path / "lvs.json"
    out.write_text(text)
    if data is not None:
        js.write_text(data if isinstance(data, str) else json.dumps(data))
    return str(out), str(js)


def _last(data, **kw):
    d = json.loads(json.dumps(data))
    d[-1].update(kw)
    return d


def _terms(text, data):
    """{term: (report text, JSON data, the one reason)}: each term of the
    verdict failing alone, on a copy of the clean report."""
    last = data[-1]
    n = last["nets"][0]
    pins = last["pins"]
    perm = [pins[0], pins[1][1:2] + pins[1][:1] + pins[1][2:]]
    devs = json.loads(json.dumps(last["devices"]))
    devs[1][0][1] += 1
    net_group = [[[["a_1_1#", [["sky130_fd_pr__nfet_01v8", "1|3", 1]]]], [["n2", [["sky130_fd_pr__nfet_01v8", "1|3", 2]]]]]]
    el_group = [[[["sky130_fd_pr__nfet_01v8:M1", [["A", 1]]]], [["sky130_fd_pr__nfet_01v8:M2", [["B", 1]]]]]]
    return {
        "final line": (text.replace(FINAL, "Final result:"), data, f"no '{FINAL}'"),
        "property errors": (text.replace(FINAL, "Netlists match uniquely with property errors.\n" + FINAL), data,
                            "property errors"),
        "do not match": (text.replace(FINAL, "Netlists do not match.\n" + FINAL), data, "netlists do not match"),
        "badnets": (text, _last(data, badnets=net_group), "badnets: 1 (circuit1 a_1_1#; circuit2 n2)"),
        "badelements": (text, _last(data, badelements=el_group),
                        "badelements: 1 (circuit1 sky130_fd_pr__nfet_01v8:M1; circuit2 sky130_fd_pr__nfet_01v8:M2)"),
        "properties": (text, _last(data, properties=[["w", 1.0, 1.2]]), "property mismatches in JSON"),
        "net count": (text, _last(data, nets=[n + 1, n]), f"nets differ: {[n + 1, n]}"),
        "pins out of order": (text, _last(data, pins=perm), f"pins differ: {perm}"),
        "device count": (text, _last(data, devices=devs), f"devices differ: {devs}"),
    }


TERMS = ["final line", "property errors", "do not match", "badnets", "badelements", "properties", "net count",
         "pins out of order", "device count"]


def test_clean_report_copy_passes(clean_lvs, tmp_path):
    assert lvs.judge(*_plant(tmp_path, *clean_lvs)) == []


@pytest.mark.parametrize("term", TERMS)
def test_each_lvs_verdict_term_alone_fails(clean_lvs, tmp_path, term):
    """One term of the verdict planted into a copy of a clean report, the
    rest clean: exactly that term's reason (a permuted pin pairing, the same
    names in another order, fails: pins are compared in order, not as sets)."""
    text, data, reason = _terms(*clean_lvs)[term]
    assert lvs.judge(*_plant(tmp_path, text, data)) == [reason]


def test_pins_paired_out_of_order_fail(clean_lvs, tmp_path):
    """Both lists hold the same pins; the pairing is permuted (A with B)."""
    pins = clean_lvs[1][-1]["pins"]
    perm = [pins[0], [pins[1][1], pins[1][0]] + pins[1][2:]]
    assert sorted(perm[0]) == sorted(perm[1]) and perm[0] != perm[1]
    bad = lvs.judge(*_plant(tmp_path, clean_lvs[0], _last(clean_lvs[1], pins=perm)))
    assert bad == [f"pins differ: {perm}"], bad


def test_lvs_report_missing_is_an_error_naming_it(clean_lvs, tmp_path):
    out, js = _plant(tmp_path, "", clean_lvs[1])
    os.remove(out)
    with pytest.raises(AlderError, match=re.escape(f"{out}: no netgen report")):
        lvs.judge(out, js)


@pytest.mark.parametrize("how", ["cut short", "garbled", "empty"])
def test_lvs_report_cut_or_garbled_fails(clean_lvs, tmp_path, how):
    text = clean_lvs[0]
    text = {"cut short": text[:len(text) // 2], "garbled": "\x00\x13 netgen?\n" * 20, "empty": ""}[how]
    bad = lvs.judge(*_plant(tmp_path, text, clean_lvs[1]))
    assert bad == [f"no '{FINAL}'"], bad


@pytest.mark.parametrize("how", ["missing", "cut short", "garbled", "no circuit"])
def test_lvs_json_missing_cut_or_garbled_fails_naming_it(clean_lvs, tmp_path, how):
    good = json.dumps(clean_lvs[1])
    data = {"missing": None, "cut short": good[:len(good) // 2], "garbled": "{]", "no circuit": "[]"}[how]
    out, js = _plant(tmp_path, clean_lvs[0], data)
    bad = lvs.judge(out, js)
    want = {"missing": f"no JSON report {js}", "cut short": f"JSON report {js} does not read",
            "garbled": f"JSON report {js} does not read", "no circuit": f"JSON report {js} holds no circuit"}[how]
    assert len(bad) == 1 and bad[0].startswith(want), bad


def test_magic_lvs_netlist_not_written_fails(monkeypatch, tmp_path):
    """Magic stood in for by a run that writes nothing."""
    gds = built(MAJ3, pex=False).gds
    monkeypatch.setattr(extract, "magic", lambda *a, **k: "")
    c = Cell(MAJ3, build=str(tmp_path / "b"))
    with pytest.raises(AlderError, match=re.escape(f"LVS extraction: Magic wrote no {c.sub('lvs')}/{MAJ3}.lvs.spice")):
        lvs.extract(c, gds=gds)


def test_netgen_report_not_written_fails(monkeypatch, tmp_path):
    """netgen stood in for by a run that writes nothing."""
    monkeypatch.setattr(lvs, "run", lambda *a, **k: "")
    c = Cell(MAJ3)
    with pytest.raises(AlderError, match="netgen wrote no report in " + re.escape(str(tmp_path))):
        lvs.netgen("lay.spice", c.schematic, MAJ3, str(tmp_path))


# ---------------------------------------------------------------- DRC: Magic's output
def _magic_says(monkeypatch, text):
    monkeypatch.setattr(drc, "magic", lambda script, wd, log: text)


@pytest.mark.parametrize("text,what", [
    ("DRCWHY: li.3 (1)\n", "gave no result"),
    ("MAGIC_DRC top x\n", "unreadable count line 'MAGIC_DRC top x'"),
    ("MAGIC_DRC top\n", "unreadable count line 'MAGIC_DRC top'"),
    ("MAGIC_DRC other 0\n", "unreadable count line 'MAGIC_DRC other 0'"),
    ("MAGIC_DRC top 0\nMAGIC_DRC top 0\n", "unreadable count line"),
    ("DRCWHY: li.3 spacing (two)\nMAGIC_DRC top 2\n", "unreadable rule line 'DRCWHY: li.3 spacing (two)'"),
    ("DRCWHY: li.3 spacing (1)\nMAGIC_DRC top 2\n", "count 2 is not the sum 1 of its rule lines"),
    ("", "gave no result"),
], ids=["no count line", "count not a number", "count cut off", "another cell", "two counts", "garbled rule line",
        "count not the sum", "no output"])
def test_magic_drc_output_without_or_with_garbled_count_fails(monkeypatch, tmp_path, text, what):
    _magic_says(monkeypatch, text)
    with pytest.raises(AlderError, match=re.escape(what)) as e:
        drc.magic_drc("x.gds", "top", str(tmp_path))
    assert "Magic DRC of top" in str(e.value) and str(tmp_path) in str(e.value)


def test_magic_drc_output_read(monkeypatch, tmp_path):
    """The planted output that reads: count and rules as written."""
    _magic_says(monkeypatch, "DRCWHY: li.3 spacing (1)\nDRCWHY: poly.2 (2)\nMAGIC_DRC top 3\n")
    assert drc.magic_drc("x.gds", "top", str(tmp_path)) == (3, {"li.3 spacing": 1, "poly.2": 2})


# ---------------------------------------------------------------- DRC: KLayout's run
def _report(path, cats):
    r = rdb.ReportDatabase("planted")
    for name, n in cats.items():
        c = r.create_category(name)
        cell = r.create_cell("top")
        for _ in range(n):
            r.create_item(cell.rdb_id(), c.rdb_id())
    r.save(path)


@pytest.mark.parametrize("how,what", [
    ("no rule", "ran no rule"), ("no report", "wrote no report"), ("garbled report", "does not read"),
    ("cut report", "does not read")])
def test_klayout_run_without_rule_or_report_fails(monkeypatch, tmp_path, how, what):
    """KLayout stood in for by a run that prints (or writes) what `how` says."""
    wd = str(tmp_path)
    report = os.path.join(wd, "klayout_drc_top.lyrdb")

    def run(cmd, cwd, log, **kw):
        if how == "garbled report":
            open(report, "w").write("<report-database><categories><cat")
        elif how == "cut report":
            _report(report, {"li.3": 2})
            t = open(report).read()
            open(report, "w").write(t[:len(t) // 2])
        return "" if how == "no rule" else '"li.3" in: sky130A_mr.drc:100\nSTART li.3\n'
    monkeypatch.setattr(drc, "run", run)
    with pytest.raises(AlderError, match=re.escape(what)) as e:
        drc.klayout_drc("x.gds", "top", wd)
    assert "KLayout DRC of top" in str(e.value)
    if how.endswith("report"):
        assert report in str(e.value)


def test_klayout_planted_report_read(monkeypatch, tmp_path):
    wd = str(tmp_path)
    report = os.path.join(wd, "klayout_drc_top.lyrdb")

    def run(cmd, cwd, log, **kw):
        _report(report, {"li.3": 2, "m1.2": 1, "poly.1a": 0})
        return "START li.3\n"
    monkeypatch.setattr(drc, "run", run)
    assert drc.klayout_drc("x.gds", "top", wd) == (3, {"li.3": 2, "m1.2": 1})


# ---------------------------------------------------------------- DRC: one tool alone fails
@pytest.mark.parametrize("who", ["magic tap", "magic array", "klayout array", "npc-edge"])
def test_one_drc_failure_alone_fails_the_step(monkeypatch, capsys, tmp_path, who):
    """Every harness and tool clean but one (Magic on one harness, KLayout on
    one, the npc edge rule): the step fails and names that one only."""
    gds = built(MAJ3, pex=False).gds
    monkeypatch.setattr(drc, "magic_drc", lambda g, top, wd: (
        (1, {"li.3 spacing": 1}) if who == f"magic {top.rsplit('__', 1)[1]}" else (0, {})))
    monkeypatch.setattr(drc, "klayout_drc", lambda g, top, wd: (
        (1, {"li.3": 1}) if who == f"klayout {top.rsplit('__', 1)[1]}" else (0, {})))
    monkeypatch.setattr(drc, "npc_edge", lambda g, n: ["npc 0.1 um from the left edge"] if who == "npc-edge" else [])
    c = Cell(MAJ3, build=str(tmp_path / "b"))
    os.makedirs(c.build)
    shutil.copy(gds, c.gds)
    assert steps.step_drc(None, c) is False
    fails = [l for l in capsys.readouterr().out.splitlines() if l.startswith("[FAIL]")]
    kind, tool = {"magic tap": ("tap", "magic"), "magic array": ("array", "magic"),
                  "klayout array": ("array", "klayout"), "npc-edge": ("cell", "npc-edge")}[who]
    assert fails == [f"[FAIL] DRC {tool} {kind}: 1 errors"], fails


# ---------------------------------------------------------------- a GDS without the cell or its prBoundary
def _gds(path, name="al_x", boundary=True, height=None, extra=()):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    h = height or R("site.height")
    c.shapes(ly.layer(*L("li1"))).insert(db.DBox(0.2, 0.5, 0.6, 1.0))
    if boundary:
        c.shapes(ly.layer(*L("prBoundary"))).insert(db.DBox(0, 0, 1.38, h))
    for lname, box in extra:
        c.shapes(ly.layer(*L(lname))).insert(db.DBox(*box))
    ly.write(str(path))
    return str(path)


def test_drc_gds_without_the_cell_fails(tmp_path):
    p = _gds(tmp_path / "x.gds", name="al_other")
    with pytest.raises(AlderError, match=re.escape(f"{p}: no cell named al_x")):
        drc.check(p, "al_x", str(tmp_path / "drc"))
    with pytest.raises(AlderError, match=re.escape(f"{p}: no cell named al_x")):
        drc.npc_edge(p, "al_x")


def test_drc_gds_without_prboundary_fails(tmp_path):
    p = _gds(tmp_path / "x.gds", boundary=False)
    with pytest.raises(AlderError, match=re.escape(f"{p}: cell al_x has no prBoundary")):
        drc.check(p, "al_x", str(tmp_path / "drc"))
    with pytest.raises(AlderError, match=re.escape(f"{p}: cell al_x has no prBoundary")):
        drc.npc_edge(p, "al_x")


# ---------------------------------------------------------------- XOR
def test_xor_gds_without_the_cell_fails(tmp_path):
    p = _gds(tmp_path / "x.gds", name="al_other")
    with pytest.raises(AlderError, match=re.escape(f"xor: {p} has no cell al_x")):
        xor.compare_to_kit(p, "al_x")


def test_xor_gds_without_prboundary_fails(tmp_path):
    p = _gds(tmp_path / "x.gds", boundary=False)
    with pytest.raises(AlderError, match=re.escape(f"xor: al_x in {p} has no prBoundary")):
        xor.compare_to_kit(p, "al_x")


@pytest.mark.parametrize("rows", [1.5, 3])
def test_xor_wrong_height_fails(tmp_path, rows):
    h = round(rows * R("site.height"), 3)
    p = _gds(tmp_path / "x.gds", height=h)
    with pytest.raises(AlderError, match=re.escape(f"xor: al_x is {h:.3f} um tall, not 1 or 2 rows")):
        xor.compare_to_kit(p, "al_x")


# ---------------------------------------------------------------- DRC: width, enclosure, area at the rule
def _drc_one(tmp_path, tool, shapes):
    """One DRC (Magic full, or the kit's KLayout deck with feol/beol/offgrid)
    on a cell of the given shapes alone: (count, details)."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("al_rule")
    for lname, box in shapes:
        c.shapes(ly.layer(*L(lname))).insert(db.DBox(*box))
    p = str(tmp_path / "al_rule.gds")
    ly.write(p)
    wd = str(tmp_path / "drc")
    os.makedirs(wd)
    return (drc.magic_drc if tool == "magic" else drc.klayout_drc)(p, "al_rule", wd)


def _rule_case(rule, off):
    """The shapes of one rule case, `off` um from the rule (negative: under)."""
    if rule == "li.1":                       # li1 width
        w = R("li.1") + off
        return [("li1", (0, 0, w, 1.0))]
    if rule == "li.6":                       # li1 area: a 0.17-wide strip, its length 5 nm short of the area
        w = R("li.1")
        return [("li1", (0, 0, w, round(R("li.6") / w, 3) + off))]
    if rule == "m1.4":                       # met1 enclosure of mcon, left and right (0.15 above and below)
        m, e = R("ct.1"), R("m1.4") + off
        return [("li1", (-0.08, -0.08, m + 0.08, m + 0.08)), ("mcon", (0, 0, m, m)),
                ("met1", (-e, -0.15, m + e, m + 0.15))]
    raise KeyError(rule)


MAGIC_NAMES = {"li.1": "li.1", "li.6": "li.6", "m1.4": "met1.4"}
OFFS = pytest.mark.parametrize("off", [-0.005, 0.0], ids=["5nm-under", "at-rule"])


@pytest.mark.parametrize("rule,off", [
    pytest.param(r, off, id=f"{r}-{'5nm-under' if off else 'at-rule'}")
    for r in ("li.1", "li.6", "m1.4") for off in (-0.005, 0.0)])
def test_width_enclosure_area_at_the_rule_magic(tmp_path, rule, off):
    """Magic alone on li.1 (width), m1.4 (met1 enclosure of mcon) and li.6
    (li1 area, the strip's length 5 nm short of it), one rule a cell: 5 nm
    under fails naming the rule and nothing else; at the rule it is clean."""
    if rule == "li.6":
        assert round(R("li.1") * (round(R("li.6") / R("li.1"), 3)), 6) >= R("li.6")
    n, why = _drc_one(tmp_path, "magic", _rule_case(rule, off))
    print(f"\n{rule} magic {off:+.3f}: {n} {why}")
    if off < 0:
        assert n > 0 and why and all(MAGIC_NAMES[rule] in w for w in why), (n, why)
    else:
        assert (n, why) == (0, {}), (n, why)


@OFFS
def test_width_enclosure_area_at_the_rule_klayout(tmp_path, off):
    """The kit's KLayout deck on the three rule cases side by side (2 um
    apart, one run): 5 nm under reports exactly li.1, li.6 and m1.4's
    enclosure (791_m1.4: its two short sides); at the rule it is clean."""
    shapes = [(lname, (x1 + 2.0 * i, y1, x2 + 2.0 * i, y2))
              for i, rule in enumerate(("li.1", "li.6", "m1.4")) for lname, (x1, y1, x2, y2) in _rule_case(rule, off)]
    n, why = _drc_one(tmp_path, "klayout", shapes)
    print(f"\nklayout {off:+.3f}: {n} {why}")
    if off < 0:
        assert why == {"li.1": 1, "li.6": 1, "791_m1.4": 2}, why
    else:
        assert (n, why) == (0, {}), (n, why)


# ---------------------------------------------------------------- PEX
def test_pex_extraction_not_written_fails(monkeypatch, tmp_path):
    """Magic stood in for by a run that writes nothing: no netlist, an error
    naming the file; none left in place."""
    gds = built(MAJ3).gds        # before the stand-in: the session's build is made by the real Magic
    monkeypatch.setattr(extract, "magic", lambda *a, **k: "")
    wd = str(tmp_path / "pex")
    with pytest.raises(AlderError, match=re.escape(f"C-only extraction: Magic wrote no {wd}/plain/{MAJ3}.c.spice")):
        extract.pex_netlist(gds, MAJ3, wd)
    assert not os.path.exists(os.path.join(wd, MAJ3 + ".pex.spice"))


@pytest.fixture(scope="module")
def pex_pair():
    """(R+C, plain) netlists of the session's al_maj3_1 build."""
    c = built(MAJ3)
    d = os.path.dirname(c.sub("pex") + "/x")
    return os.path.join(d, "rc", MAJ3 + ".rc.spice"), os.path.join(d, "plain", MAJ3 + ".c.spice")


def _net_copy(tmp_path, src, edit, name):
    text = open(src).read()
    new = edit(text)
    assert new != text
    p = tmp_path / name
    p.write_text(new)
    return str(p)


def _ports_swapped(t):
    line = next(l for l in t.split("\n") if l.startswith(".subckt"))
    ps = line.split()
    return t.replace(line, " ".join(ps[:2] + [ps[3], ps[2]] + ps[4:]), 1)


@pytest.mark.parametrize("which", ["rc", "plain"])
@pytest.mark.parametrize("how", ["no .subckt", "other ports", "cut short", "missing"])
def test_pex_netlist_garbled_fails_naming_it(pex_pair, tmp_path, which, how):
    """A copy of the R+C or the plain netlist damaged: merge (the step that
    writes the parasitic netlist) fails naming it; check_net_caps as well."""
    rc, plain = pex_pair
    src = rc if which == "rc" else plain
    edit = {"no .subckt": lambda t: re.sub(r"(?m)^\.subckt .*\n", "", t),
            "other ports": _ports_swapped,
            "cut short": lambda t: "\n".join(t.split("\n")[:len(t.split("\n")) // 2]) + "\n",
            "missing": lambda t: t + "*"}[how]
    p = _net_copy(tmp_path, src, edit, which + ".spice")
    if how == "missing":
        os.remove(p)
    what = {"no .subckt": f"{p}: no .subckt {MAJ3}", "other ports": "ports",
            "cut short": f"{p}: .subckt {MAJ3} has no .ends", "missing": f"{p}: no such netlist"}[how]
    args = (p, plain) if which == "rc" else (rc, p)
    with pytest.raises(AlderError, match=re.escape(what)) as e:
        extract.merge(*args, MAJ3, str(tmp_path / "out.spice"))
    assert p in str(e.value) or how == "other ports" and rc in str(e.value)
    if how == "other ports":
        bad = extract.check_net_caps(*args, MAJ3)
        assert len(bad) == 1 and "ports" in bad[0] and p in bad[0], bad
    else:
        with pytest.raises(AlderError, match=re.escape(what)):
            extract.check_net_caps(*args, MAJ3)


# ---------------------------------------------------------------- specify
@pytest.fixture
def views(tmp_path):
    d = str(tmp_path / "views")
    shutil.copytree(Cell(MAJ3).views, d)
    return d


def _vedit(views, edit):
    v = os.path.join(views, MAJ3 + ".v")
    text = open(v).read()
    new = edit(text)
    assert new != text
    open(v, "w").write(new)
    return v


def test_specify_v_missing_fails(views):
    v = os.path.join(views, MAJ3 + ".v")
    os.remove(v)
    assert specify.check_specify(Cell(MAJ3), views) == (False, [f"missing {v}"])


def test_specify_v_unparsable_fails(views):
    v = _vedit(views, lambda t: t.replace("module al_maj3_1 (", "modul al_maj3_1 (").replace("endmodule", "endmodul"))
    ok, why = specify.check_specify(Cell(MAJ3), views)
    assert not ok and why[0].startswith(f"{v}: ports {v}: no module {MAJ3} differ from the model"), why


def test_specify_v_without_its_specify_block_fails(views):
    _vedit(views, lambda t: re.sub(r"(?s)\s*specify\n.*?endspecify\n", "\n", t))
    ok, why = specify.check_specify(Cell(MAJ3), views)
    heads = [w.split(":")[0] for w in why if w.startswith("specify (")]
    assert not ok and heads == [f"specify ({p} => Y)" for p in ("A", "B", "C")], why
    assert all("committed (rise, fall) None" in w for w in why if w.startswith("specify (")), why


@pytest.mark.parametrize("ps", [1, -1], ids=["+1ps", "-1ps"])
def test_specify_one_delay_1ps_off_is_a_single_reason(views, ps):
    """(B => Y)'s fall 1 ps up or down, the rest as the Liberty gives: one
    reason, naming that arc (iverilog applies it within 1.1 ps: no second)."""
    v = _vedit(views, lambda t: re.sub(r"(\(B => Y\) = \([\d.]+, )([\d.]+)",
                                       lambda m: m.group(1) + f"{float(m.group(2)) + ps / 1000:.3f}", t))
    ok, why = specify.check_specify(Cell(MAJ3), views)
    assert not ok and len(why) == 1 and why[0].startswith("specify (B => Y): committed (rise, fall)"), why
    assert "differs" not in why[0] and v


@pytest.mark.parametrize("mult", [1.2, 0.8, -1.2, -0.8], ids=["+1.2", "+0.8", "-1.2", "-0.8"])
def test_specify_iverilog_edge(views, monkeypatch, mult):
    """iverilog's applied delay stood in for: every arc as written, (C => Y)'s
    rise `mult` times the 1.1 ps allowance off: 1.2 fails naming it, 0.8 passes."""
    cell = Cell(MAJ3)
    lib = os.path.join(views, f"{MAJ3}__{specify.CORNER}.lib")
    want = {p: (r, f) for p, r, f in specify.delays(cell, lib)[0]}
    off = mult * 0.0011
    sim = {(p, e): float(f"{d:.3f}") + (off if (p, e) == ("C", "rise") else 0)
           for p, (r, f) in want.items() for e, d in (("rise", r), ("fall", f))}
    monkeypatch.setattr(specify, "simulate", lambda c, v: dict(sim))
    ok, why = specify.check_specify(cell, views)
    if abs(mult) > 1:
        assert not ok and len(why) == 1 and why[0].startswith("iverilog -gspecify: C->Y rise took"), why
    else:
        assert ok and why == [], why
