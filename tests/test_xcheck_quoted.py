"""alder.xcheck.seqquoted on al_dfrbp2h_1 and al_dfbbp2h_1: every figure
the committed datasheet and specify block quote is compared with the
cross-check's own simulation at its point; damaged copies of those views
(in tmp_path) fail: a datasheet CLK->Q halved, a datasheet setup swapped
with hold, a specify $setuphold value halved, a path delay with rise and
fall swapped, a $recrem with recovery and removal swapped, a $width halved,
a quoted figure with no simulation; on al_dfbbp2h_1 the SET_B paths and
checks, the non-seq $setuphold pair and datasheet rows (setup swapped with
hold), the state while both controls are active; and each quoted figure
type fails 1.2x past its tolerance and passes 0.8x inside, each side (a
constraint or max_capacitance, which the cross-check brackets: the quote
against the Liberty's own figure, which the bracket judges).

The simulations are the cross-check's own (one xcheck.run of the views under
test, test_xcheck_seq.subject); a damaged datasheet or specify block changes
no deck, so the damage tests re-judge the quoted rows against that run's
simulated rows (seqquoted.rows), and one whole xcheck.run of a damaged copy
shows run() reads them.
"""
import glob
import os
import re
import shutil

import pytest

from alder import xcheck
from conftest import unlisted_failures
from alder.xcheck import libview, seqquoted
from test_xcheck_seq import BB, NAMES, RB, clean, each, flop, subject, worst_reasons  # noqa: F401  (the flop and its clean cross-check run: one pair of fixtures)

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
SECTION = {TT: "tt", SS: "ss"}
QUOTED = ("specify", "datasheet")



@pytest.fixture(scope="module")
def sims(clean):
    return [r for r in clean[1] if r.group not in QUOTED]


@pytest.fixture(scope="module")
def by_section(flop):
    c, views, net = flop
    vs = [libview.View(p) for p in xcheck.liberty_files(c, views)]
    return {v.section: v for v in vs}


def copy(flop, tmp_path):
    c, views, net = flop
    d = str(tmp_path / "views")
    os.makedirs(d)
    for p in glob.glob(os.path.join(views, c.name + "*")) + glob.glob(os.path.join(c.views, c.name + ".*")):
        if not os.path.exists(os.path.join(d, os.path.basename(p))):
            shutil.copy(p, d)
    return d


def edit(flop, d, ext, fn):
    p = os.path.join(d, flop[0].name + ext)
    text = open(p).read()
    new = fn(text)
    assert new != text, "the damage changed nothing"
    open(p, "w").write(new)


def quoted(flop, d, by_section, sims):
    c = flop[0]
    return seqquoted.rows(c, d, by_section, sims)


def _id(r):
    return r.corner, r.kind, r.where


# ---------------------------------------------------------------- editors

def md_value(text, corner, label, fn):
    """The figure `label` of the datasheet's section of `corner` (None: the
    pins table) replaced by fn(old text)."""
    if corner is None:
        a, b = 0, text.index("\n## Size")
        pat = re.compile(r"^(\| " + re.escape(label) + r" \| input \| )([^ |]+)( \|)", re.M)
    else:
        a = text.index(f"## Timing, energy and leakage, {SECTION[corner]},")
        b = text.find("\n## ", a + 1)
        b = len(text) if b < 0 else b
        pat = re.compile(r"^(\| " + re.escape(label) + r" \| \w+ \| )([^ |]+)( \|)", re.M)
    m = pat.search(text, a, b)
    assert m, label
    return text[:m.start(2)] + fn(m.group(2)) + text[m.end(2):]


def v_value(text, prefix, k, fn):
    """The k-th number of the specify line starting with `prefix` replaced by fn(old text)."""
    m = re.search(r"^(\s*)(" + re.escape(prefix) + r".*)$", text, re.M)
    assert m, prefix
    line = m.group(2)
    head, vals = (line.split("=", 1) if line.startswith("(") else (line[:line.index("(") + 1], line[line.index("(") + 1:]))
    nums = list(re.finditer(r"-?\d+\.\d+", vals))
    n = nums[k]
    vals = vals[:n.start()] + fn(n.group(0)) + vals[n.end():]
    new = head + ("=" if line.startswith("(") else "") + vals
    return text[:m.start(2)] + new + text[m.end(2):]


def digits(s):
    return len(s.split(".")[1]) if "." in s else 0


def scaled(f):
    return lambda s: f"{float(s) * f:.{digits(s)}f}"


def swap_md(corner, l1, l2):
    def fn(text):
        v1 = re.search(r"^\| " + re.escape(l1) + r" \| \w+ \| ([^ |]+)", text[text.index(
            f"## Timing, energy and leakage, {SECTION[corner]},"):], re.M).group(1)
        v2 = re.search(r"^\| " + re.escape(l2) + r" \| \w+ \| ([^ |]+)", text[text.index(
            f"## Timing, energy and leakage, {SECTION[corner]},"):], re.M).group(1)
        return md_value(md_value(text, corner, l1, lambda _: v2), corner, l2, lambda _: v1)
    return fn


def swap_v(prefix):
    def fn(text):
        line = re.search(r"^\s*" + re.escape(prefix) + r".*$", text, re.M).group(0)
        a, b = re.findall(r"-?\d+\.\d+", line)[-2:]
        return v_value(v_value(text, prefix, -2, lambda _: b), prefix, -1, lambda _: a)
    return fn


# ---------------------------------------------------------------- the committed views

@each(*NAMES)
def test_every_quoted_figure_is_checked(flop, clean):
    """Every figure row of the datasheet (both corners, and the pins table)
    and every line of the specify block has a quoted row with a simulation;
    the only `function` rows are the datasheet's state while both controls
    are active."""
    name, d = flop[0].name, flop[0].views
    md = open(os.path.join(d, name + ".md")).read()
    v = open(os.path.join(d, name + ".v")).read()
    rows = [r for r in clean[1] if r.group in QUOTED]
    for corner in (TT, SS):
        sec = md[md.index(f"## Timing, energy and leakage, {SECTION[corner]},"):]
        sec = sec[:sec.find("\n## ", 5)] if "\n## " in sec[5:] else sec
        labels = [l for l in re.findall(r"^\| ([^|]+?) \| (?:ns|pF|pJ|nW) \|", sec, re.M)]
        assert len(labels) > 30
        for l in labels:
            hit = [r for r in rows if r.corner == corner and r.group == "datasheet" and
                   r.where.startswith(f"datasheet {l}") and r.sim is not None]
            assert hit, f"{corner}: datasheet {l} not compared with a simulation"
    lines = [l.strip() for l in re.search(r"specify\n(.*?)endspecify", v, re.S).group(1).splitlines() if l.strip()]
    figures = sum(len(re.findall(r"-?\d+\.\d+", l.split("=")[-1] if l.startswith("(") else l)) for l in lines)
    spec = [r for r in rows if r.group == "specify"]
    assert len(spec) == figures and all(r.sim is not None for r in spec), (len(spec), figures)
    fn = [r for r in rows if r.kind == "function"]
    assert all(r.where.startswith("datasheet Function") and r.ok for r in fn), [r.text() for r in fn]
    assert len(fn) == (2 if name == BB else 0), [r.text() for r in fn]


QUOTED_TYPES = ("cell_rise", "rise_transition", "setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                "min_pulse_width", "capacitance", "pin_rise_power", "rise_power", "max_capacitance",
                "cell_leakage_power")
SPECIFY_TYPES = ("cell_rise", "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
NONSEQ = ("non_seq_setup_rising", "non_seq_hold_rising")


@each(*NAMES)
def test_committed_views_quoted_rows(flop, clean):
    """Every quoted row of the committed views passes; the worst ratio per
    quoted figure type is printed, each the worst of its rows (worst_reasons)."""
    ok, rows = clean
    bad = [r for r in unlisted_failures(rows, flop[0].name) if r.group in QUOTED]
    assert not bad, "\n".join(r.text() for r in bad)
    assert worst_reasons(rows, xcheck.worst(rows)) == []
    w = {k: v for k, v in xcheck.worst(rows).items() if k[1].endswith(("[specify]", "[datasheet]"))}
    print(f"\n{flop[0].name}\n" + "\n".join(f"{c} {k}: {a:.2%} ({u:.0%} of its tolerance)"
                                          for (c, k), (a, u) in sorted(w.items())))
    extra = NONSEQ if flop[0].name == BB else ()
    for k in SPECIFY_TYPES + extra:
        assert (TT, f"{k} [specify]") in w, k
    for corner in (TT, SS):
        for k in QUOTED_TYPES + extra:
            assert (corner, f"{k} [datasheet]") in w, (corner, k)


# ---------------------------------------------------------------- damaged copies

DAMAGE = {   # name: (flops, file, edit, corner of the failing row, kinds)
    "datasheet CLK->Q halved": ((RB,), ".md", lambda t: md_value(t, TT, "CLK->Q cell_rise", scaled(0.5)), TT,
                                ["cell_rise"]),
    "datasheet CLK->Q_N fall halved (ss)": ((RB,), ".md", lambda t: md_value(t, SS, "CLK->Q_N cell_fall",
                                                                            scaled(0.5)), SS, ["cell_fall"]),
    "datasheet setup swapped with hold": ((RB,), ".md", swap_md(TT, "setup D rise [1][1]", "hold D rise [1][1]"), TT,
                                          ["setup_rising", "hold_rising"]),
    "datasheet setup swapped with hold (ss)": ((RB,), ".md", swap_md(SS, "setup D fall [0][0]", "hold D fall [0][0]"),
                                               SS, ["setup_rising", "hold_rising"]),
    "datasheet recovery swapped with removal": ((RB,), ".md", swap_md(TT, "recovery RESET_B [1][1]",
                                                                      "removal RESET_B [1][1]"), TT,
                                                ["recovery_rising", "removal_rising"]),
    "datasheet CLK energy halved": ((RB,), ".md", lambda t: md_value(t, SS, "CLK->Q rise_power", scaled(0.5)), SS,
                                    ["rise_power"]),
    "datasheet pins-table capacitance halved": ((RB,), ".md", lambda t: md_value(t, None, "D", scaled(0.5)), TT,
                                                ["capacitance"]),
    "specify $setuphold setup halved": ((RB,), ".v", lambda t: v_value(t, "$setuphold(posedge CLK, negedge D", 0,
                                                                       scaled(0.5)), TT, ["setup_rising"]),
    "specify $setuphold hold halved": ((RB,), ".v", lambda t: v_value(t, "$setuphold(posedge CLK, negedge D", 1,
                                                                      scaled(0.5)), TT, ["hold_rising"]),
    "specify path rise and fall swapped (Q)": ((RB,), ".v", swap_v("(posedge CLK => (Q "), TT,
                                               ["cell_rise", "cell_fall"]),
    "specify path rise and fall swapped (Q_N)": ((RB,), ".v", swap_v("(posedge CLK => (Q_N "), TT,
                                                 ["cell_rise", "cell_fall"]),
    "specify clear path halved": ((RB,), ".v", lambda t: v_value(t, "(negedge RESET_B => (Q ", 0, scaled(0.5)), TT,
                                  ["cell_fall"]),
    "specify $recrem swapped": ((RB,), ".v", swap_v("$recrem("), TT, ["recovery_rising", "removal_rising"]),
    "specify $width CLK high halved": ((RB,), ".v", lambda t: v_value(t, "$width(posedge CLK", 0, scaled(0.5)), TT,
                                       ["min_pulse_width"]),
    "specify $width CLK low halved": ((RB,), ".v", lambda t: v_value(t, "$width(negedge CLK", 0, scaled(0.5)), TT,
                                      ["min_pulse_width"]),
    "specify $width RESET_B halved": ((RB,), ".v", lambda t: v_value(t, "$width(negedge RESET_B", 0, scaled(0.5)), TT,
                                      ["min_pulse_width"]),
    "specify clock path from the clock (old form)": ((RB,), ".v", lambda t: t.replace("(Q +: D)", "(Q : CLK)"), TT,
                                                     ["function"]),
    "specify clock path polarity inverted": ((RB,), ".v", lambda t: t.replace("(Q_N -: D)", "(Q_N +: D)"), TT,
                                             ["function"]),
    "specify $setuphold on the falling clock": ((RB,), ".v", lambda t: t.replace(
        "$setuphold(posedge CLK, posedge D", "$setuphold(negedge CLK, posedge D"), TT, ["function"]),
    "datasheet figure with no simulation": ((RB,), ".md", lambda t: t.replace(
        "| CLK->Q cell_rise |", "| D->Q cell_rise | ns | 0.3000 | 0.3000 | 1.00 |\n| CLK->Q cell_rise |", 1), TT,
        ["cell_rise"]),
    "datasheet figure the cross-check does not know": ((RB,), ".md", lambda t: t.replace(
        "| CLK->Q cell_rise |", "| CLK->Q glitch_width | ns | 0.3000 | 0.3000 | 1.00 |\n| CLK->Q cell_rise |", 1),
        TT, ["function"]),
    # al_dfbbp2h_1: SET_B, the non-seq pair, both controls active
    "datasheet non-seq setup swapped with hold": ((BB,), ".md", swap_md(TT, "non-seq setup RESET_B vs SET_B [1][1]",
                                                                        "non-seq hold RESET_B vs SET_B [1][1]"), TT,
                                                  ["non_seq_setup_rising", "non_seq_hold_rising"]),
    "datasheet non-seq hold halved (ss)": ((BB,), ".md", lambda t: md_value(t, SS, "non-seq hold SET_B vs RESET_B [1][1]",
                                                                           scaled(0.5)), SS, ["non_seq_hold_rising"]),
    "datasheet preset delay halved (ss)": ((BB,), ".md", lambda t: md_value(t, SS, "SET_B->Q cell_rise (preset)",
                                                                           scaled(0.5)), SS, ["cell_rise"]),
    "datasheet SET_B recovery swapped with removal": ((BB,), ".md", swap_md(TT, "recovery SET_B [1][1]",
                                                                            "removal SET_B [1][1]"), TT,
                                                      ["recovery_rising", "removal_rising"]),
    "datasheet both-active state swapped": ((BB,), ".md", lambda t: t.replace("both active: IQ = 1, IQ_N = 0",
                                                                              "both active: IQ = 0, IQ_N = 1"), TT,
                                            ["function"]),
    "specify non-seq setup swapped with hold": ((BB,), ".v", swap_v("$setuphold(posedge SET_B, posedge RESET_B"), TT,
                                                ["non_seq_setup_rising", "non_seq_hold_rising"]),
    "specify non-seq pair on an asserting edge": ((BB,), ".v", lambda t: t.replace(
        "$setuphold(posedge SET_B, posedge RESET_B", "$setuphold(negedge SET_B, posedge RESET_B"), TT, ["function"]),
    "specify preset path halved": ((BB,), ".v", lambda t: v_value(t, "(negedge SET_B => (Q ", 0, scaled(0.5)), TT,
                                   ["cell_rise"]),
    "specify preset path polarity inverted": ((BB,), ".v", lambda t: t.replace("(Q -: SET_B)", "(Q +: SET_B)"), TT,
                                              ["function"]),
    "specify SET_B $recrem swapped": ((BB,), ".v", swap_v("$recrem(posedge SET_B"), TT,
                                      ["recovery_rising", "removal_rising"]),
    "specify $width SET_B halved": ((BB,), ".v", lambda t: v_value(t, "$width(negedge SET_B", 0, scaled(0.5)), TT,
                                    ["min_pulse_width"]),
}


def _new_failures(clean_rows, rows, corner):
    was_ok = {_id(r) for r in clean_rows if r.ok}
    known = {_id(r) for r in clean_rows}
    return [r for r in rows if not r.ok and r.corner == corner and (_id(r) in was_ok or _id(r) not in known)]


@pytest.mark.parametrize("flop,what", [(n, w) for n in NAMES for w in sorted(DAMAGE) if n in DAMAGE[w][0]],
                         indirect=["flop"])
def test_damage_fails(flop, clean, sims, by_section, tmp_path, what):
    _, ext, fn, corner, kinds = DAMAGE[what]
    d = copy(flop, tmp_path)
    edit(flop, d, ext, fn)
    before = [r for r in clean[1] if r.group in QUOTED]
    new = _new_failures(before, quoted(flop, d, by_section, sims), corner)
    assert new, f"{what}: no quoted row fails that passed before"
    assert {r.kind for r in new} & set(kinds), "\n".join(r.text() for r in new)
    assert all(r.group in QUOTED for r in new)


@each(RB)
def test_damaged_view_fails_the_whole_cross_check(flop, clean, tmp_path):
    """xcheck.run itself reads the quoted views of the folder it is given."""
    c, views, net = flop
    d = copy(flop, tmp_path)
    edit(flop, d, ".v", lambda t: v_value(t, "$width(posedge CLK", 0, scaled(0.5)))
    edit(flop, d, ".md", lambda t: md_value(t, SS, "CLK->Q cell_rise", scaled(0.5)))
    ok, rows = xcheck.run(c, d, netlist=net)
    new = _new_failures(clean[1], rows, TT) + _new_failures(clean[1], rows, SS)
    assert not ok and {(r.corner, r.kind, r.group) for r in new} >= {(TT, "min_pulse_width", "specify"),
                                                                     (SS, "cell_rise", "datasheet")}, \
        "\n".join(r.text() for r in new)


# ---------------------------------------------------------------- each quoted figure type, just past and just inside

EDGES = {   # name: (flops, file, corners quoted, datasheet label | None (pins table) | (specify line prefix, number, row where))
    "datasheet delay": ((RB,), ".md", (TT, SS), "CLK->Q_N cell_fall"),
    "datasheet transition": ((RB,), ".md", (TT, SS), "CLK->Q rise_transition"),
    "datasheet clear delay": ((RB,), ".md", (TT, SS), "RESET_B->Q cell_fall (clear)"),
    "datasheet setup": ((RB,), ".md", (TT, SS), "setup D fall [1][1]"),
    "datasheet hold": ((RB,), ".md", (TT, SS), "hold D rise [0][0]"),
    "datasheet recovery": ((RB,), ".md", (TT, SS), "recovery RESET_B [1][1]"),
    "datasheet removal": ((RB,), ".md", (TT, SS), "removal RESET_B [0][0]"),
    "datasheet min pulse width": ((RB,), ".md", (TT, SS), "min pulse width CLK low [0]"),
    "datasheet capacitance": ((RB,), ".md", (TT, SS), "CLK capacitance"),
    "datasheet pin energy": ((RB,), ".md", (TT, SS), "CLK pin fall_power (output still)"),
    "datasheet arc energy": ((RB,), ".md", (TT, SS), "CLK->Q rise_power"),
    "datasheet max_capacitance": ((RB,), ".md", (TT, SS), "Q max_capacitance"),
    "datasheet leakage": ((RB,), ".md", (TT, SS), "cell_leakage_power"),
    "datasheet pins table": ((RB,), ".md", (TT,), None),
    "specify path delay": ((RB,), ".v", (TT,), ("(posedge CLK => (Q_N ", 0, "specify (posedge CLK => Q_N) cell_rise")),
    "specify clear path": ((RB,), ".v", (TT,), ("(negedge RESET_B => (Q_N ", 0,
                                                "specify (negedge RESET_B => Q_N) cell_rise")),
    "specify setup": ((RB,), ".v", (TT,), ("$setuphold(posedge CLK, negedge D", 0, "specify $setuphold negedge D setup")),
    "specify hold": ((RB,), ".v", (TT,), ("$setuphold(posedge CLK, posedge D", 1, "specify $setuphold posedge D hold")),
    "specify recovery": ((RB,), ".v", (TT,), ("$recrem(", 0, "specify $recrem posedge RESET_B recovery")),
    "specify removal": ((RB,), ".v", (TT,), ("$recrem(", 1, "specify $recrem posedge RESET_B removal")),
    "specify width": ((RB,), ".v", (TT,), ("$width(negedge CLK", 0, "specify $width negedge CLK")),
    # al_dfbbp2h_1's new quoted figures
    "datasheet non-seq setup": ((BB,), ".md", (TT, SS), "non-seq setup RESET_B vs SET_B [1][1]"),
    "datasheet non-seq hold": ((BB,), ".md", (TT, SS), "non-seq hold SET_B vs RESET_B [0][0]"),
    "datasheet preset delay": ((BB,), ".md", (TT, SS), "SET_B->Q cell_rise (preset)"),
    "datasheet SET_B recovery": ((BB,), ".md", (TT, SS), "recovery SET_B [1][1]"),
    "datasheet SET_B removal": ((BB,), ".md", (TT, SS), "removal SET_B [0][0]"),
    "datasheet SET_B min pulse width": ((BB,), ".md", (TT, SS), "min pulse width SET_B low [0]"),
    "datasheet SET_B capacitance": ((BB,), ".md", (TT, SS), "SET_B capacitance"),
    "specify non-seq setup": ((BB,), ".v", (TT,), ("$setuphold(posedge SET_B, posedge RESET_B", 0,
                                                   "specify $setuphold posedge SET_B posedge RESET_B non-seq setup")),
    "specify non-seq hold": ((BB,), ".v", (TT,), ("$setuphold(posedge RESET_B, posedge SET_B", 1,
                                                  "specify $setuphold posedge RESET_B posedge SET_B non-seq hold")),
    "specify preset path": ((BB,), ".v", (TT,), ("(negedge SET_B => (Q ", 0, "specify (negedge SET_B => Q) cell_rise")),
    "specify SET_B recovery": ((BB,), ".v", (TT,), ("$recrem(posedge SET_B", 0,
                                                    "specify $recrem posedge SET_B recovery")),
    "specify SET_B width": ((BB,), ".v", (TT,), ("$width(negedge SET_B", 0, "specify $width negedge SET_B")),
}
UNIT = {"ns": 1e-9, "pF": 1e-12, "pJ": 1e-12, "nW": 1e-9}


def _case(name, corner, md_text):
    """(row where, unit, edit(text, value in SI, digits) -> text)."""
    _, ext, _, loc = EDGES[name]
    if ext == ".v":
        prefix, k, where = loc
        return where, 1e-9, lambda t, val, n: v_value(t, prefix, k, lambda _: f"{val / 1e-9:.{n}f}")
    if loc is None:
        return "datasheet pin CLK capacitance (pins table)", 1e-12, \
            lambda t, val, n: md_value(t, None, "CLK", lambda _: f"{val / 1e-12:.{n}f}")
    sec = md_text[md_text.index(f"## Timing, energy and leakage, {SECTION[corner]},"):]
    unit = re.search(r"^\| " + re.escape(loc) + r" \| (\w+) \|", sec, re.M).group(1)
    return f"datasheet {loc}", UNIT[unit], lambda t, val, n: md_value(t, corner, loc, lambda _: f"{val / UNIT[unit]:.{n}f}")


@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("flop,name,corner", [(f, n, c) for f in NAMES for n in sorted(EDGES) if f in EDGES[n][0]
                                              for c in EDGES[n][2]], indirect=["flop"])
def test_tolerance_edges(flop, clean, sims, by_section, tmp_path, name, corner, at):
    """The quoted figure set 1.2x past / 0.8x inside the band around our
    simulated value (tolerance + the row's allowance + half a unit of the
    last digit printed, printed with enough digits that rounding moves it
    by under 2% of the band), above and below: fails / passes.  A bracketed
    figure's quote (tolerance 0 against the Liberty's figure): _exact_edge."""
    ext = EDGES[name][1]
    d = copy(flop, tmp_path)
    md = open(os.path.join(d, flop[0].name + ".md")).read()
    where, unit, set_value = _case(name, corner, md)
    (r,) = [x for x in clean[1] if x.corner == corner and x.group in QUOTED and x.where.startswith(where)]
    where = r.where
    assert r.sim is not None, r.text()
    if r.tol == 0:
        return _exact_edge(flop, sims, by_section, d, r, at)
    text = open(os.path.join(d, flop[0].name + ext)).read()
    old = _quoted_text(text, name, corner)
    base = r.slack - 0.5 * 10 ** -digits(old) * unit        # the row's allowance without the printed half digit
    from alder.xcheck import Row
    for n in range(digits(old), 13):
        lo, hi = Row(r.corner, r.kind, where, r.sim, r.sim, True, slack=base + 0.5 * 10 ** -n * unit).band()
        if 0.5 * 10 ** -n * unit < 0.02 * (hi - lo) / 2:
            break
    target = r.sim + abs(at) * ((hi if at > 0 else lo) - r.sim)
    edit(flop, d, ext, lambda t: set_value(t, target, n))
    (r2,) = [x for x in quoted(flop, d, by_section, sims) if x.corner == corner and x.where == where]
    assert abs(r2.lib - target) <= 0.5 * 10 ** -n * unit * 1.001
    assert r2.ok == (abs(at) < 1), r2.text()


def _quoted_text(text, name, corner):
    """The committed number text of an EDGES case."""
    _, ext, _, loc = EDGES[name]
    if ext == ".v":
        prefix, k, _ = loc
        line = re.search(r"^\s*" + re.escape(prefix) + r".*$", text, re.M).group(0)
        vals = line.split("=", 1)[1] if line.strip().startswith("(") else line[line.index("(") + 1:]
        return re.findall(r"-?\d+\.\d+", vals)[k]
    if loc is None:
        return re.search(r"^\| CLK \| input \| ([^ |]+)", text, re.M).group(1)
    sec = text[text.index(f"## Timing, energy and leakage, {SECTION[corner]},"):]
    return re.search(r"^\| " + re.escape(loc) + r" \| \w+ \| ([^ |]+)", sec, re.M).group(1)


def _exact_edge(flop, sims, by_section, d, r, at):
    """A bracketed figure's quote (constraints, max_capacitance): it must
    equal the Liberty's own figure within half a unit of its last digit
    printed (r.slack); the Liberty's figure (its bracket row's, as handed to
    seqquoted) set 1.2x that past the quoted value fails, 0.8x passes, each
    side.  The quoted text is the committed one."""
    import copy as cp
    (sr,) = [x for x in sims if (x.corner, x.kind, x.key) == (r.corner, r.kind, r.key)]
    assert sr.runs is not None and r.sim == sr.lib and r.slack > 0, (r.text(), sr.text())
    moved = cp.copy(sr)
    moved.lib = r.lib + at * r.slack
    rows = quoted(flop, d, by_section, [moved if x is sr else x for x in sims])
    (r2,) = [x for x in rows if x.corner == r.corner and x.where == r.where]
    assert r2.lib == r.lib and r2.sim == moved.lib
    assert r2.ok == (abs(at) < 1), r2.text()
