"""Our Liberty conventions calibrated on the kit's own flops (alder.calib,
alder.calibcmp; `make calibrate` writes views/calibration/kit_calibration.md
and our Liberty of each kit flop, views/calibration/<cell>__ours__tt_025C_1v80.lib).

CI searches nothing here.  It checks the committed figures two ways:
(1) our committed Liberty of each kit flop is fresh by the characteriser's
bracket mode (calib.bracket: the kit layout extracted again, every figure
of one simulation run again, each constraint f probed at f +- t, t = max(1%
|f|, 0.5 ps): f + t passes in every state, f - t fails in at least one),
once per test run; (2) the report's ranges recomputed from that committed
Liberty against the kit Liberty are the committed report's (calibcmp.check:
its rounding only), and so are its lists of entries not compared
(calib.check_committed, no simulation).

The bracket's edges: one constraint of the committed Liberty (a copy)
moved 1.2 t up or down fails, 0.8 t passes.  The committed Liberty
missing, cut short or garbled fails naming the file, in both checks.
The report check's edges through the Liberty: one kit flop's area moved
1.2x the tolerance past the committed bound (up, down) fails, named; 0.8x
passes.

The gate's edges on the comparison function, without simulation: a range
1.2% past a bound fails on each side and one just inside passes; a
constraint a few ps past either side fails; one entry type off alone fails,
named; a garbled, cut or missing report, a missing section or entry type
fail with a clear message; ranges do not depend on the entries' order and a
swapped min/max fails.  And the harness's inputs: no kit (`nokit`), a cell
the kit lacks, an empty extraction each fail naming the file; the ss leakage
command runs."""
import dataclasses
import os
import re
import shutil

import pytest

from alder import AlderError, ROOT, calib, calibcmp
from alder.char.libparse import parse
from alder.kit import NoKit
from conftest import alder, once

COMMITTED = os.path.join(ROOT, "views", "calibration", calib.REPORT)


@pytest.fixture(scope="module")
def committed():
    return calibcmp.read_report(COMMITTED)


# ---------------------------------------------------------------- (1) the committed Liberty by the bracket

def bracketed(name):
    """(reasons, figures) of the bracket on our committed Liberty of kit cell
    `name`: once per test run and cell (each kit cell's test its own scope,
    tests/ciplugin.py SPLIT: the two run on two workers at once)."""
    return once(f"kit-calibration-bracket-{name}", lambda: calib.bracket(name, calib.ours_path(name)),
                cells="other", kind="characterisation")


@pytest.mark.parametrize("name", calib.KIT_FLOPS)
def test_committed_liberty_fresh_by_the_bracket(name):
    bad, figs = bracketed(name)
    assert bad == []
    ents = figs[calib.CORNER]["bracket"]          # every constraint point of the file was probed
    assert len(ents) == _constraint_points(calib.ours_path(name)) and all(e["ok"] and e["probes"] for e in ents)


def _constraint_points(path):
    cell = calib.read_ours(os.path.basename(path).split("__ours__")[0], path)
    return sum(len(x.split(",")) for pin in cell.all("pin") for t in pin.all("timing") for g in t.groups
               if g.kind in calibcmp.CONSTRAINT for x in g.complex["values"][0])


# The constraint moved: dfrbp_1's D/CLK setup_rising fall_constraint [0][1] (CLK slew 0.01 ns, D slew
# 0.5 ns; about 0.34 ns, t about 3.4 ps).  Its search's last step (alder.char.constraint.resolution,
# 0.45 ps there) is well under the 0.2 t by which the 0.8 t cases' inner probe lies past f: a point
# whose step were wider than 0.2 t could pass or fail at 0.8 t by where the search's step fell.
MOVED = (calib.KIT_FLOPS[0], "D", "CLK", "setup_rising", "fall_constraint", 0, 1)


def _block(text, at):
    """The end (one past its '}') of the group whose '{' is the first at or after `at`."""
    i, depth = text.index("{", at), 0
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
    raise AssertionError("unbalanced Liberty text")


def move_constraint(text, pin, related, ttype, table, i, j, by):
    """Liberty text with one constraint value (pin/related ttype table[i][j]) moved by `by` ns: (text, old value)."""
    p0 = text.index(f'pin ("{pin}") {{')
    p1 = _block(text, p0)
    k = p0
    while True:
        k = text.index("timing () {", k, p1)
        e = _block(text, k)
        g = text[k:e]
        if f'timing_type : "{ttype}";' in g and f'related_pin : "{related}";' in g:
            break
        k = e
    t0 = text.index(f"{table} (", k, e)
    t1 = _block(text, t0)
    v0 = text.index("values(", t0, t1)
    v1 = text.index(");", v0, t1)
    vals = list(re.finditer(r"-?\d+\.\d+", text[v0:v1]))
    ncol = len(text[v0:v1].split("\\")[0].split(","))
    m = vals[i * ncol + j]
    old = float(m.group(0))
    a, b = v0 + m.start(), v0 + m.end()
    return text[:a] + f"{old + by:.10f}" + text[b:], old


@pytest.mark.parametrize("at", [1.2, -1.2, 0.8, -0.8])
def test_moved_constraint_through_the_bracket(tmp_path, at):
    """One committed constraint f of our dfrbp_1 Liberty (a copy) moved by
    `at` x t (t = max(1% |f|, 0.5 ps)), the rest as committed: 1.2 t up
    (its f - t probe now passes in every state) or down (its f + t probe
    fails) is a bracket miss naming that entry, alone; 0.8 t either way
    passes.  The copy is judged with the committed file's bracket figures:
    its one moved point is probed again."""
    name, pin, related, ttype, table, i, j = MOVED
    text = open(calib.ours_path(name)).read()
    _, f = move_constraint(text, pin, related, ttype, table, i, j, 0.0)
    t = max(0.01 * abs(f), 0.0005)
    moved, _ = move_constraint(text, pin, related, ttype, table, i, j, at * t)
    p = tmp_path / os.path.basename(calib.ours_path(name))
    p.write_text(moved)
    bad, _ = calib.bracket(name, str(p), figs=bracketed(name)[1])
    if abs(at) < 1:
        assert bad == [], bad
    else:
        assert len(bad) == 1, bad
        assert f"pin({pin}) {ttype} related to {related} {table}[{i}][{j}]" in bad[0], bad
        assert ("both pass" if at > 0 else "both fail") in bad[0], bad


def test_move_constraint_edits_one_value():
    """The test's own editor changes the one table it names, in the one value."""
    from alder.char.libparse import flatten
    name, pin, related, ttype, table, i, j = MOVED
    text = open(calib.ours_path(name)).read()
    moved, f = move_constraint(text, pin, related, ttype, table, i, j, 0.5)
    a, b = flatten(parse(text)), flatten(parse(moved))
    diff = [k for k in a if a[k] != b[k]]
    assert a.keys() == b.keys() and len(diff) == 1, diff
    k = "/".join(diff[0])
    assert f"pin({pin})" in k and f"timing_type={ttype}" in k and f"related_pin={related}" in k and table in k, k
    rows = lambda v: [[float(x) for x in r.split(",")] for r in v]        # noqa: E731
    old, new = rows(a[diff[0]]), rows(b[diff[0]])
    assert old[i][j] == pytest.approx(f, abs=1e-12) and new[i][j] - old[i][j] == pytest.approx(0.5, abs=1e-9)
    assert sum(x != y for ro, rn in zip(old, new) for x, y in zip(ro, rn)) == 1


# ---------------------------------------------------------------- (2) the report from the committed Liberty

def test_committed_report_from_the_committed_liberty():
    assert calib.check_committed() == []


def _views_copy(tmp_path):
    d = tmp_path / "calibration"
    shutil.copytree(os.path.dirname(COMMITTED), d)
    return str(d)


@pytest.mark.parametrize("at,passes", [(1.2, False), (0.8, True), (-0.8, True), (-1.2, False)])
def test_report_check_edges_through_the_liberty(tmp_path, committed, at, passes):
    """dfbbp_1's area in our committed Liberty (a copy) moved so that its
    ratio to the kit's lies `at` x the tolerance past the committed max (up)
    or min (down) of the area range, dfrbp_1's as committed: 1.2 fails,
    naming the area; 0.8 passes."""
    views = _views_copy(tmp_path)
    name = calib.KIT_FLOPS[1]
    p = calib.ours_path(name, views)
    text = open(p).read()
    m = re.search(r"^(\s*area : )([\d.]+);$", text, re.M)
    ours = float(m.group(2))
    kit = float(calib._kit_group(calib.CORNER, name)[1].attrs["area"])
    r = committed[("ratio", "area")]
    bound = r.hi if at > 0 else r.lo
    ratio = bound + (1 if at > 0 else -1) * abs(at) * calibcmp.RTOL * abs(bound)
    assert abs(ours / kit - bound) <= 0.5 * calibcmp.RTOL * abs(bound)       # as committed: within the rounding
    open(p, "w").write(text[:m.start(2)] + f"{ratio * kit:.10f}" + text[m.end(2):])
    bad = calib.check_committed(views)
    assert (bad == []) == passes, bad
    if not passes:
        assert len(bad) == 1 and "area" in bad[0] and ("max" if at > 0 else "min") in bad[0], bad


def test_report_check_one_value_off_in_the_lists_fails(tmp_path):
    """A pin attribute of ours that the kit lacks (the copy's) changes the
    list 'We have, the kit does not': the check names that section."""
    views = _views_copy(tmp_path)
    name = calib.KIT_FLOPS[0]
    p = calib.ours_path(name, views)
    text = open(p).read()
    i = text.index('pin ("D") {') + len('pin ("D") {')
    open(p, "w").write(text[:i] + "\n            test_only_attr : 1.0;" + text[i:])
    bad = calib.check_committed(views)
    assert len(bad) == 1 and "We have, the kit does not" in bad[0] and "test_only_attr" in bad[0], bad


def _garbled(text):
    """Three garblings of our Liberty: cut short, a table value not a number, a line that is not Liberty."""
    m = re.search(r"values\(\"(-?[\d.]+),", text)
    return {"cut short": text[:len(text) // 2],
            "not a number": text[:m.start(1)] + "0.1x" + text[m.end(1):],
            "not Liberty": text.replace("technology(", "@@@ technology(", 1)}


@pytest.mark.parametrize("how", ["missing", "cut short", "not a number", "not Liberty", "another cell"])
@pytest.mark.parametrize("check", ["report", "bracket"])
def test_committed_liberty_missing_or_garbled_fails_naming_it(tmp_path, how, check):
    """Each check fails on our committed Liberty missing, cut short, garbled
    or of the other kit cell, with an AlderError naming the file (the
    bracket before any simulation: no layout extracted)."""
    views = _views_copy(tmp_path)
    name = calib.KIT_FLOPS[0]
    p = calib.ours_path(name, views)
    text = open(p).read()
    if how == "missing":
        os.remove(p)
    elif how == "another cell":
        shutil.copy(calib.ours_path(calib.KIT_FLOPS[1], views), p)
    else:
        open(p, "w").write(_garbled(text)[how])
    root = tmp_path / "build"
    with pytest.raises(AlderError) as e:
        if check == "report":
            calib.check_committed(views)
        else:
            calib.bracket(name, p, root=str(root))
    assert p in str(e.value), str(e.value)
    if check == "bracket":
        assert not root.exists()


# ---------------------------------------------------------------- the gate's edges (no simulation)

def _moved(rng, key, side, by):
    """A copy of the ranges with one entry type's min or max moved by `by`
    (a ratio: a fraction of |bound|; a difference: in its unit)."""
    r = rng[key]
    v = r.hi if side == "hi" else r.lo
    d = by * abs(v) if key[0] == "ratio" else by
    out = dict(rng)
    out[key] = dataclasses.replace(r, **({"hi": v + d} if side == "hi" else {"lo": v - d}))
    return out


def _keys(committed, section, unit=None):
    return [k for k, r in sorted(committed.items()) if k[0] == section and (unit is None or r.unit == unit)]


def test_committed_report_has_every_kind_of_entry(committed):
    types = {t.split(" [")[0] for _, t in committed}
    want = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power",
            "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width",
            "non_seq_setup_rising", "non_seq_hold_rising"}
    assert want <= types, want - types
    assert {t for _, t in committed} >= {"cell_rise [clock]", "cell_rise [preset]", "cell_fall [clear]"}


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_ratio_past_its_bound_fails_inside_passes(committed, side):
    for key in _keys(committed, "ratio"):
        assert calibcmp.check(committed, committed) == []
        bad = calibcmp.check(_moved(committed, key, side, 0.012), committed)
        assert len(bad) == 1 and key[1] in bad[0] and ("max" if side == "hi" else "min") in bad[0], (key, bad)
        assert calibcmp.check(_moved(committed, key, side, 0.5 * calibcmp.RTOL), committed) == [], key
        r = committed[key]
        inside = min(0.012, (r.hi - r.lo) / 2 / max(abs(r.lo), abs(r.hi)))     # 1.2% in, or half way across
        assert calibcmp.check(_moved(committed, key, side, -inside), committed) == [], key
        assert calibcmp.check(_moved(committed, key, side, 2 * calibcmp.RTOL), committed), key


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_constraint_a_few_ps_past_fails(committed, side):
    keys = _keys(committed, "diff", "ns")
    assert len(keys) >= 7
    for key in keys:
        bad = calibcmp.check(_moved(committed, key, side, 0.003), committed)
        assert len(bad) == 1 and key[1] in bad[0], (key, bad)
        assert calibcmp.check(_moved(committed, key, side, 0.00003), committed) == [], key
        assert calibcmp.check(_moved(committed, key, side, 0.0001), committed), key


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_energy_difference_past_fails(committed, side):
    for key in _keys(committed, "diff", "pJ"):
        assert len(calibcmp.check(_moved(committed, key, side, 0.0002), committed)) == 1, key
        assert calibcmp.check(_moved(committed, key, side, 0.000002), committed) == [], key


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_one_type_off_alone_fails_named(committed, side):
    key = ("ratio", "cell_rise [clock]")
    bad = calibcmp.check(_moved(committed, key, side, 0.012), committed)
    assert bad == [b for b in bad if "cell_rise [clock]" in b] and len(bad) == 1
    key = ("diff", "setup_rising")
    bad = calibcmp.check(_moved(committed, key, side, 0.003), committed)
    assert len(bad) == 1 and "setup_rising" in bad[0]


def test_other_count_fails(committed):
    key = ("ratio", "leakage_power")
    other = dict(committed)
    other[key] = dataclasses.replace(committed[key], count=committed[key].count - 1)
    bad = calibcmp.check(other, committed)
    assert len(bad) == 1 and "entries, committed" in bad[0]


def test_missing_or_new_entry_type_fails(committed):
    key = ("diff", "non_seq_hold_rising")
    less = {k: v for k, v in committed.items() if k != key}
    assert calibcmp.check(less, committed) == [f"{calibcmp.SECTIONS['diff']}: non_seq_hold_rising: in the committed "
                                                "report, not in the fresh calibration"]
    bad = calibcmp.check(committed, less)
    assert len(bad) == 1 and "not in the committed report" in bad[0]


def test_swapped_min_max_fails(committed):
    key = ("ratio", "cell_fall")
    r = committed[key]
    swapped = dict(committed)
    swapped[key] = dataclasses.replace(r, lo=r.hi, hi=r.lo)
    bad = calibcmp.check(swapped, committed)
    assert len(bad) == 1 and "above its max" in bad[0]
    text = open(COMMITTED).read()
    row = next(l for l in text.splitlines() if l.startswith("| cell_fall |"))
    c = row.split("|")
    c[3], c[5] = c[5], c[3]
    with pytest.raises(AlderError, match="cell_fall: min .* above max"):
        calibcmp.parse_report(text.replace(row, "|".join(c)))


def _entry(v, where, kit=1.0, section="ratio", unit=""):
    return calibcmp.Entry(section, "cell_rise", unit, where, v * kit if section == "ratio" else v + kit, kit)


def test_ranges_do_not_depend_on_order():
    es = [_entry(1.10, "b [0][1]"), _entry(0.95, "a [2][2]"), _entry(1.30, "c [6][6]"), _entry(1.00, "d [1][1]")]
    a, b = calibcmp.ranges(es), calibcmp.ranges(list(reversed(es)))
    assert a == b
    r = a[("ratio", "cell_rise")]
    assert (r.count, round(r.lo, 12), r.lo_where, round(r.hi, 12), r.hi_where) == (4, 0.95, "a [2][2]", 1.3, "c [6][6]")
    ties = [_entry(1.2, "y"), _entry(0.9, "x"), _entry(1.2, "w"), _entry(0.9, "z")]
    assert calibcmp.ranges(ties) == calibcmp.ranges(list(reversed(ties)))
    d = [_entry(-0.02, "p", 0.3, "diff", "ns"), _entry(0.05, "q", 0.1, "diff", "ns")]
    assert calibcmp.ranges(d) == calibcmp.ranges(d[::-1])
    assert round(calibcmp.ranges(d)[("diff", "cell_rise")].lo, 12) == -0.02


def test_garbled_report_fails(committed):
    text = open(COMMITTED).read()
    row = next(l for l in text.splitlines() if l.startswith("| setup_rising |"))
    with pytest.raises(AlderError, match="garbled row"):
        calibcmp.parse_report(text.replace(row, row.replace("| ns |", "| ns | x |")))
    with pytest.raises(AlderError, match="garbled row"):
        calibcmp.parse_report(text.replace(row, re.sub(r"\| [-+]?\d+\.\d+ \|", "| 0.1x |", row, count=1)))
    with pytest.raises(AlderError, match="unknown unit"):
        calibcmp.parse_report(text.replace(row, row.replace("| ns |", "| ms |")))
    with pytest.raises(AlderError, match="no section '## Differences"):
        calibcmp.parse_report(text[:text.index("## Differences")])
    with pytest.raises(AlderError, match="no section '## Ratios"):
        calibcmp.parse_report(text.replace("## Ratios (ours / kit)", "## Ratio"))
    with pytest.raises(AlderError, match="lists no entry type"):
        head, rest = text.split("## Ratios (ours / kit)\n")
        body = rest[rest.index("## Differences"):]
        calibcmp.parse_report(head + "## Ratios (ours / kit)\n\n| entry type | count | min | where (min) | max | "
                              "where (max) |\n|---|---|---|---|---|---|\n\n" + body)
    with pytest.raises(AlderError, match="no section"):
        calibcmp.parse_report("")


def test_missing_row_fails_the_gate(committed):
    text = open(COMMITTED).read()
    row = next(l for l in text.splitlines() if l.startswith("| hold_rising |"))
    cut = calibcmp.parse_report(text.replace(row + "\n", ""))
    bad = calibcmp.check(committed, cut)
    assert len(bad) == 1 and "hold_rising: not in the committed report" in bad[0]


def test_missing_report_fails(tmp_path):
    p = str(tmp_path / calib.REPORT)
    with pytest.raises(AlderError, match=re.escape(f"no calibration report {p}")):
        calibcmp.read_report(p)


# ---------------------------------------------------------------- the comparison itself (no simulation)

_KIT = """cell ("x") {
  area : 10.0;
  cell_leakage_power : 0.01;
  leakage_power () { value : 0.02; when : "CLK"; }
  pin ("CLK") { direction : "input"; capacitance : 0.002; rise_capacitance : 0.002; fall_capacitance : 0.0019;
    internal_power () { rise_power ("p") { index_1 ("0.01, 0.5"); values ("0.02, 0.005"); } } }
  pin ("Q") { direction : "output"; function : "IQ";
    internal_power () { related_pin : "CLK"; rise_power ("p") { index_1 ("0.01"); index_2 ("0.001, 0.1");
      values ("0.03, 0.004"); } }
    timing () { related_pin : "CLK"; timing_type : "rising_edge";
      cell_rise ("t") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); values ("0.3, 0.4", "0.5, 0.6"); }
      cell_fall ("t") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); values ("0.3, 0.4", "0.5, 0.6"); } } }
  pin ("D") { direction : "input"; capacitance : 0.002;
    timing () { related_pin : "CLK"; timing_type : "setup_rising";
      rise_constraint ("v") { index_1 ("0.01"); index_2 ("0.01"); values ("0.1"); } } }
}"""


def test_compare_measures_each_entry_type():
    kit = parse(_KIT)
    ours = parse(_KIT.replace('values ("0.3, 0.4", "0.5, 0.6"); }\n      cell_fall',
                              'values ("0.33, 0.4", "0.5, 0.66"); }\n      cell_fall')
                 .replace('values ("0.1")', 'values ("0.13")').replace("capacitance : 0.002;", "capacitance : 0.0022;")
                 .replace('values ("0.03, 0.004")', 'values ("0.036, 0.005")'))
    res = calibcmp.compare("x", ours, kit)
    rng = calibcmp.ranges(res.entries)
    r = rng[("ratio", "cell_rise [clock]")]
    assert (round(r.lo, 9), round(r.hi, 9), r.hi_where) == (1.0, 1.1, "x CLK->Q rising_edge cell_rise[0][0]")
    assert rng[("ratio", "cell_fall")].count == 4
    d = rng[("diff", "setup_rising")]
    assert (d.unit, round(d.lo, 9)) == ("ns", 0.03) and d.lo_where == "x D/CLK setup_rising rise_constraint[0][0]"
    # energy: |kit| 0.03 >= the floor is a ratio, 0.004 below it a difference in pJ
    assert round(rng[("ratio", "rise_power [arc clock]")].lo, 9) == 1.2
    p = rng[("diff", "rise_power [arc clock]")]
    assert (p.unit, p.count, round(p.lo, 9)) == ("pJ", 1, 0.001)
    assert rng[("diff", "rise_power [input pin]")].count == 1 and rng[("ratio", "rise_power [input pin]")].count == 1
    assert rng[("diff", "rise_power [input pin]")].lo_where == "x CLK power rise_power[1]"     # the slew index
    assert round(rng[("ratio", "capacitance")].hi, 9) == 1.1
    assert rng[("ratio", "leakage_power")].count == 1 and rng[("ratio", "area")].count == 1
    assert res.only_kit == res.only_ours == res.differ == []


def test_compare_lists_what_it_cannot_compare():
    kit = parse(_KIT)
    # ours lacks the cell_fall table and the leakage state, has another grid for the energy, a text differs
    ours = parse(_KIT.replace('cell_fall ("t") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); '
                              'values ("0.3, 0.4", "0.5, 0.6"); }', "")
                 .replace('leakage_power () { value : 0.02; when : "CLK"; }', 'leakage_power () { value : 0.02; '
                          'when : "!CLK"; }')
                 .replace('index_2 ("0.001, 0.1");\n      values ("0.03',
                          'index_2 ("0.001, 0.2");\n      values ("0.03')
                 .replace('function : "IQ"', 'function : "IQ_N"'))
    res = calibcmp.compare("x", ours, kit)
    assert "cell(x)/pin(Q)/timing()[related_pin=CLK][timing_type=rising_edge]/cell_fall" in res.only_kit
    assert "cell(x)/leakage_power()[when=CLK]" in res.only_kit
    assert "cell(x)/leakage_power()[when=!CLK]" in res.only_ours
    assert any("internal_power()[related_pin=CLK]/rise_power: not compared" in x and "other grid" in x
               for x in res.differ)
    assert any("function: ours 'IQ_N', kit 'IQ'" in x for x in res.differ)
    rng = calibcmp.ranges(res.entries)
    assert ("ratio", "cell_fall") not in rng and ("ratio", "leakage_power") not in rng
    zero = calibcmp.compare("x", kit, parse(_KIT.replace('values ("0.3, 0.4", "0.5, 0.6"); }\n      cell_fall',
                                                          'values ("0.3, 0.4", "0.5, 0"); }\n      cell_fall')))
    assert [x for x in zero.differ if "cell_rise[1][1]: kit 0, ours 0.6 (no ratio)" in x]
    assert calibcmp.ranges(zero.entries)[("ratio", "cell_rise")].count == 3
    assert ("ratio", "rise_power [arc clock]") not in rng


def test_report_round_trip():
    kit = parse(_KIT)
    res = calibcmp.compare("x", parse(_KIT.replace('values ("0.1")', 'values ("0.13")')), kit)
    meta = dict(command="c", date="d", corner="tt", cells=["x"], netlist="n", characteriser="k")
    back = calibcmp.parse_report(calibcmp.report([res], meta))
    assert calibcmp.check(calibcmp.ranges(res.entries), back) == []
    assert back[("diff", "setup_rising")].unit == "ns"


# ---------------------------------------------------------------- the harness's inputs

def test_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(NoKit, match="^nokit"):
        calib.KitCell(calib.KIT_FLOPS[0], root=str(tmp_path))
    monkeypatch.delenv("PDK")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NoKit, match=f"^nokit: {re.escape(str(tmp_path / 'nokit'))}"):
        calib.KitCell(calib.KIT_FLOPS[0], root=str(tmp_path))


def test_command_says_nokit(tmp_path):
    env = dict(os.environ, PDK="nokit")
    for args in (["calibrate"], ["calibrate", "--leakage", "ss_100C_1v60"]):
        rc, out = alder(*args, env=env)
        assert rc == 3 and "nokit" in out, (args, out)


def test_cell_the_kit_lacks_names_the_file(tmp_path):
    from alder.kit import cell_gds, kit
    name = "sky130_fd_sc_hd__nokit_1"
    with pytest.raises(AlderError, match=re.escape(f"{kit().sc_lib_tt}: no cell {name}")):
        calib.KitCell(name, root=str(tmp_path))
    with pytest.raises(AlderError, match=re.escape(f"{name}.mag: no such kit layout")):
        calib.kit_mag(name)
    with pytest.raises(AlderError, match=re.escape(f"{kit().sc_gds}: no cell {name}")):
        cell_gds(name, str(tmp_path))
    with pytest.raises(AlderError, match=re.escape(f"{kit().sc_spice}: no complete .subckt {name}")):
        calib.kit_schematic(name, str(tmp_path / "x.spice"))


WIRE = ("<< locali >>\nrect 0 0 100 100\n<< labels >>\n"
        "flabel locali s 10 10 50 50 0 FreeSans 400 0 0 0 CLK\nport 1 nsew signal input\n")


@pytest.mark.parametrize("body", ["", WIRE], ids=["nothing", "a wire"])
def test_empty_extraction_names_the_file(tmp_path, body):
    name = calib.KIT_FLOPS[0]
    d = tmp_path / "lay"
    d.mkdir()
    (d / f"{name}.mag").write_text(f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n{body}<< end >>\n")
    c = calib.KitCell(name, root=str(tmp_path / "build"))
    with pytest.raises(AlderError) as e:
        calib.kit_netlist(c, src=str(d / f"{name}.mag"))
    assert str(tmp_path / "build" / name / "pex" / "plain" / f"{name}.c.spice") in str(e.value)
    assert "holds no device" in str(e.value) or "Magic wrote no" in str(e.value)


def test_leakage_unknown_corner(tmp_path):
    with pytest.raises(AlderError, match="unknown corner nokit"):
        calib.leakage("nokit", root=str(tmp_path))


def test_kit_cell_description(tmp_path):
    """The kit cells as our characteriser sees them: pins by the kit Liberty,
    the flop from its ff group (dfbbp_1: set wins while both are active)."""
    a, b = (calib.KitCell(n, root=str(tmp_path)) for n in calib.KIT_FLOPS)
    assert (a.inputs, a.outputs) == (["CLK", "D", "RESET_B"], ["Q", "Q_N"])
    assert (a.flop.clear, a.flop.preset, a.flop.both, a.flop.edge) == ("!RESET_B", None, None, "rising")
    assert (b.flop.clear, b.flop.preset, b.flop.clear_preset_var) == ("!RESET_B", "!SET_B", ("H", "L"))
    from alder.char.kitref import kit_twin
    assert kit_twin(a) == a.name and kit_twin(b) == b.name


def test_leakage_command_runs(tmp_path):
    """`calibrate --leakage ss_100C_1v60`: our leakage deck on each kit
    twin's schematic and extracted netlists, beside the kit Liberty's and our
    committed figures.  A fresh run reproduces the committed report within
    the leakage tolerance of the cross-check (2%); for dfrbp_1 it gives what
    the independent check of issue 15 found (0.014 nW schematic, 0.033 nW
    extracted, its own decks), and the kit Liberty's 21.5 nW stands apart."""
    from alder import datasheet_flop
    corner = "ss_100C_1v60"
    p, rows = calib.write_leakage(corner, root=str(tmp_path), views=None)
    assert [r[0] for r in rows] == ["al_dfbbp2h_1", "al_dfrbp2h_1", "al_maj3_1"]
    assert calib.check_leakage(rows, datasheet_flop.KIT_LEAKAGE.format(corner=corner)) == []
    for ours, name, k, sch, ext, mine in rows:
        assert k > 100 * max(sch, ext)                  # the kit's ss figure is not its netlists'
    d = {r[1]: r for r in rows}["sky130_fd_sc_hd__dfrbp_1"]
    assert d[2] == pytest.approx(21.5214, abs=1e-4)
    assert d[3] == pytest.approx(0.014, rel=0.05) and d[4] == pytest.approx(0.033, rel=0.05)


ROWS = [("al_a", "kit_a", 21.5, 0.014, 0.0334, 0.03), ("al_b", "kit_b", 3.674, 0.0042, 0.0103, 0.0098)]
REPORT = ("# x\n\n- Command: `python3 -m alder calibrate --leakage ss_100C_1v60`\n\n| h |\n|---|\n"
          + "".join(f"| {o} | {n} | {k:.4f} | {s:.4f} (0 .. 1) | {e:.4f} (0 .. 1) | {m:.4f} |\n" for o, n, k, s, e, m in ROWS))


@pytest.mark.parametrize("at,passes", [(1.2, False), (0.8, True), (-0.8, True), (-1.2, False)])
@pytest.mark.parametrize("col", [2, 3, 4, 5])
def test_leakage_report_gate_edges(tmp_path, at, passes, col):
    """A fresh figure 1.2 times its allowance (2% and the printed digit's
    half) off the committed report, either side, fails; 0.8 times passes;
    ONE figure of one kit twin off while the rest agree."""
    p = tmp_path / "r.md"
    p.write_text(REPORT)
    rows = [list(r) for r in ROWS]
    rows[1][col] += at * (calib.LEAK_REL * abs(rows[1][col]) + 5e-5)
    why = calib.check_leakage([tuple(r) for r in rows], str(p))
    assert (why == []) == passes, why
    if not passes:
        assert len(why) == 1 and "kit_b" in why[0], why


def test_leakage_report_gate_garbled(tmp_path):
    """A missing or extra row, a report without its table or command, or no
    report at all, fails."""
    p = tmp_path / "r.md"
    p.write_text(REPORT)
    assert any("no row of kit_c" in w for w in calib.check_leakage(ROWS + [("al_c", "kit_c", 1, 1, 1, 1)], str(p)))
    assert any("a row of kit_b" in w for w in calib.check_leakage(ROWS[:1], str(p)))
    for text in (REPORT.replace("- Command:", "- Commando:"), REPORT.split("| h |")[0]):
        p.write_text(text)
        with pytest.raises(AlderError, match="no command line or no table rows"):
            calib.check_leakage(ROWS, str(p))
    with pytest.raises(OSError):
        calib.check_leakage(ROWS, str(tmp_path / "none.md"))


def test_datasheet_kit_leakage_sentence(tmp_path, monkeypatch):
    """The datasheet's sentence comes from the committed report: its row of
    the peer; a report without that row (or without its command) fails; no
    report, no sentence."""
    from alder import datasheet_flop
    corner = "ss_100C_1v60"
    text = open(datasheet_flop.KIT_LEAKAGE.format(corner=corner)).read()
    lines = datasheet_flop.kit_leakage("sky130_fd_sc_hd__dfrbp_1", corner)
    assert "(21.5214 nW)" in lines[1] and "`python3 -m alder calibrate --leakage ss_100C_1v60`" in lines[1]
    p = tmp_path / f"kit_leakage__{corner}.md"
    monkeypatch.setattr(datasheet_flop, "KIT_LEAKAGE", str(tmp_path / "kit_leakage__{corner}.md"))
    assert datasheet_flop.kit_leakage("sky130_fd_sc_hd__dfrbp_1", corner) == []
    p.write_text(re.sub(r"^\| al_dfrbp2h_1 .*$\n", "", text, flags=re.M))
    with pytest.raises(AlderError, match="no row of sky130_fd_sc_hd__dfrbp_1"):
        datasheet_flop.kit_leakage("sky130_fd_sc_hd__dfrbp_1", corner)
    p.write_text(text.replace("- Command:", "- Commando:"))
    with pytest.raises(AlderError, match="no command line or no table rows"):
        datasheet_flop.kit_leakage("sky130_fd_sc_hd__dfrbp_1", corner)
