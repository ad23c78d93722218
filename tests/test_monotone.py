"""alder.char.monotone: every cell_rise / cell_fall / rise_transition /
fall_transition row rises with load (index_2), or is listed with its reason
in cells/<cell>/<cell>.monotone.  Small synthetic Liberty texts written to
tmp, then every cell's committed views with its exceptions file."""
import os
import re
import shutil

import pytest

from alder import cell as cellmod
from alder.cell import Cell
from alder.char import check as libcheck, monotone, seqcheck
from conftest import ROOT

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
NAME = "tcell"
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1, 0.2]
TABLES = monotone.TABLES
# the synthetic cell's arcs: (output, related pin, timing_type or None)
ARCS = [("Y", "A", None), ("Y", "B", "preset"), ("Z", "A", "clear")]


def base(i, j, k=0):
    """A value of a monotone table: rises along the load (j) and the slew (i)."""
    return round(0.1 + 0.01 * k + 0.02 * i + 0.05 * j, 10)


def grid(k=0):
    return [[base(i, j, k) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def table_text(kind, vals, index_2=None):
    rows = ", \\\n".join('"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in vals)
    i2 = LOADS if index_2 is None else index_2
    return (f'        {kind} ("del_3_4") {{\n'
            f'          index_1("{", ".join(f"{x:.10f}" for x in SLEWS)}");\n'
            f'          index_2("{", ".join(f"{x:.10f}" for x in i2)}");\n'
            f'          values({rows});\n        }}\n')


def lib_text(edit=None, corner=TT):
    """Liberty text of cell tcell: every arc of ARCS with all four tables;
    edit(out, rel, kind, vals) -> vals changes one table."""
    s = (f'library ("{NAME}__{corner}") {{\n  time_unit : "1ns";\n'
         '  lu_table_template ("del_3_4") { variable_1 : "input_net_transition"; '
         'variable_2 : "total_output_net_capacitance"; }\n'
         f'  cell ("{NAME}") {{\n')
    for p in ("A", "B"):
        s += f'    pin ("{p}") {{ direction : "input"; capacitance : 0.002; }}\n'
    for out in ("Y", "Z"):
        s += f'    pin ("{out}") {{\n      direction : "output";\n'
        for k, (o, rel, ttype) in enumerate(ARCS):
            if o != out:
                continue
            s += f'      timing () {{\n        related_pin : "{rel}";\n'
            if ttype:
                s += f'        timing_type : "{ttype}";\n'
            for kind in TABLES:
                vals = grid(k)
                if edit:
                    vals = edit(o, rel, kind, vals) or vals
                s += table_text(kind, vals)
            s += "      }\n"
        s += "    }\n"
    return s + "  }\n}\n"


def write_libs(tmp_path, texts):
    """{corner: text} -> {corner: path} named <cell>__<corner>.lib."""
    out = {}
    for c, t in texts.items():
        p = tmp_path / f"{NAME}__{c}.lib"
        p.write_text(t)
        out[c] = str(p)
    return out


def run(tmp_path, texts=None, exceptions=""):
    """monotone.check on the libs (default both corners clean) and an
    exceptions file with this text (None: no file)."""
    paths = write_libs(tmp_path, texts or {TT: lib_text(), SS: lib_text(corner=SS)})
    exc = tmp_path / f"{NAME}.monotone"
    if exceptions is not None:
        exc.write_text(exceptions)
    return monotone.check(NAME, paths, exceptions=str(exc)), str(exc)


def at(out, rel, kind, row, j, fn):
    """An edit: value [row][j] of one table set to fn(values of that row)."""
    def edit(o, r, k, vals):
        if (o, r, k) == (out, rel, kind):
            vals[row][j] = round(fn(vals[row]), 10)
        return vals
    return edit


# ---------------------------------------------------------------- the limit

def test_clean_tables_pass(tmp_path):
    assert run(tmp_path)[0] == []
    assert run(tmp_path, exceptions=None)[0] == []          # a missing exceptions file: no exceptions


@pytest.mark.parametrize("j", [1, len(LOADS) - 1])
def test_drop_of_a_millionth_fails(tmp_path, j):
    """1e-6 ns below its predecessor fails (the first and the last pair of a row)."""
    why, _ = run(tmp_path, {TT: lib_text(at("Y", "A", "cell_rise", 1, j, lambda r: r[j - 1] - 1e-6)),
                            SS: lib_text(corner=SS)})
    assert len(why) == 1 and f"{NAME}__{TT}.lib" in why[0] and "Y cell_rise related to A" in why[0] \
        and "row 1 " in why[0] and f"at load index {j} " in why[0] and "not listed" in why[0], why


@pytest.mark.parametrize("j", [1, len(LOADS) - 1])
@pytest.mark.parametrize("step", [0.0, 1e-6])
def test_equal_or_a_millionth_more_passes(tmp_path, j, step):
    """Equal to its predecessor passes, and so does 1e-6 ns above it."""
    why, _ = run(tmp_path, {TT: lib_text(at("Y", "A", "cell_rise", 1, j, lambda r: r[j - 1] + step)),
                            SS: lib_text(corner=SS)})
    assert why == [], why


@pytest.mark.parametrize("corner", [TT, SS])
@pytest.mark.parametrize("kind", TABLES)
@pytest.mark.parametrize("j", [1, len(LOADS) - 1])
def test_one_row_of_one_table_of_one_corner_off(tmp_path, corner, kind, j):
    """Only that row fails, named with its file, output, related pin,
    timing_type, table and row; the other corner and tables pass."""
    other = SS if corner == TT else TT
    texts = {corner: lib_text(at("Y", "B", kind, 2, j, lambda r: r[j - 1] * 0.9), corner=corner),
             other: lib_text(corner=other)}
    why, _ = run(tmp_path, texts)
    assert len(why) == 1, why
    assert why[0].startswith(f"{NAME}__{corner}.lib: Y {kind} related to B (preset), row 2 (slew 1 ns)"), why
    assert f"(`{corner} Y B preset {kind} 2: <reason>`)" in why[0], why


def test_every_drop_of_a_row_is_named(tmp_path):
    def edit(o, r, k, vals):
        if (o, r, k) == ("Z", "A", "fall_transition"):
            vals[0] = [0.5, 0.4, 0.4, 0.3]
        return vals
    why, _ = run(tmp_path, {TT: lib_text(edit), SS: lib_text(corner=SS)})
    assert len(why) == 1 and "(clear), row 0" in why[0] and "to 0.4 ns at load index 1 " in why[0] \
        and "to 0.4 ns at load index 2 " not in why[0] and "to 0.3 ns at load index 3 " in why[0], why


# ---------------------------------------------------------------- exceptions

def _off():
    return {TT: lib_text(at("Y", "B", "rise_transition", 2, 2, lambda r: r[1] - 0.01)), SS: lib_text(corner=SS)}


def test_listed_exception_passes(tmp_path):
    exc = ("# comment\n\n   # an indented comment\n"
           f"{TT} Y B preset rise_transition 2: two-stage rise, found by a study: real\n")
    assert run(tmp_path, _off(), exc)[0] == []


def test_exception_of_a_combinational_arc(tmp_path):
    """A timing group without timing_type is named `combinational`."""
    texts = {TT: lib_text(at("Y", "A", "cell_fall", 0, 3, lambda r: r[2] - 0.001)), SS: lib_text(corner=SS)}
    assert len(run(tmp_path, texts)[0]) == 1
    assert run(tmp_path, texts, f"{TT} Y A combinational cell_fall 0: a reason\n")[0] == []


@pytest.mark.parametrize("line", [
    f"{SS} Y B preset rise_transition 2: the other corner",
    f"{TT} Y B preset rise_transition 1: the next row",
    f"{TT} Y B preset fall_transition 2: another table",
    f"{TT} Y B clear rise_transition 2: another timing_type",
    f"{TT} Y A preset rise_transition 2: another related pin",
    f"{TT} Z B preset rise_transition 2: another output"])
def test_exception_of_another_row_is_stale_and_excuses_nothing(tmp_path, line):
    why, exc = run(tmp_path, _off(), "# one line\n" + line + "\n")
    assert len(why) == 2, why
    assert any("not listed" in w and "rise_transition related to B (preset), row 2" in w for w in why), why
    assert any(w.startswith(f"{exc}:2: stale exception: {line.split(':')[0]}") for w in why), why


def test_stale_exception_fails(tmp_path):
    """Listed, but the row rises now: fails, naming the file's line."""
    why, exc = run(tmp_path, exceptions=f"\n{TT} Y B preset rise_transition 2: it used to dip\n")
    assert why == [f"{exc}:2: stale exception: {TT} Y B preset rise_transition 2 is not a "
                   f"non-monotone row of {NAME}__{TT}.lib"], why


def test_exception_beyond_the_rows_is_stale(tmp_path):
    why, _ = run(tmp_path, exceptions=f"{TT} Y B preset rise_transition 7: no such row\n")
    assert len(why) == 1 and "stale exception" in why[0], why


@pytest.mark.parametrize("line, what", [
    (f"{TT} Y B preset rise_transition 2 a reason without its colon", "expected `<corner>"),
    (f"{TT} Y B preset rise_transition 2:no space after the colon", "expected `<corner>"),
    (f"{TT} Y B rise_transition 2: five fields", "expected `<corner>"),
    (f"{TT} Y B preset rise_transition 2 extra: seven fields", "expected `<corner>"),
    (f"{TT} Y B preset rise_transition 2:   ", "no reason"),
    (f"{TT} Y B preset rise_transition 2:", "no reason"),
    (f"{TT} Y B preset rise_transition 2: \t", "no reason"),
    ("nokit Y B preset rise_transition 2: an unknown corner", "unknown corner 'nokit'"),
    (f"{TT} Y B preset rise_power 2: not a delay or transition table", "unknown table 'rise_power'"),
    (f"{TT} Y B preset rise_transition two: a row by name", "row index 'two'"),
    (f"{TT} Y B preset rise_transition -1: a negative row", "row index '-1'")])
def test_malformed_line_fails_naming_file_and_line(tmp_path, line, what):
    why, exc = run(tmp_path, _off(), f"# header\n{TT} Y B preset rise_transition 2: real\n{line}\n")
    bad = [w for w in why if "malformed" in w]
    assert len(bad) == 1 and bad[0].startswith(f"{exc}:3: malformed exception: ") and what in bad[0], why


def test_second_line_for_one_row_is_malformed(tmp_path):
    exc = f"{TT} Y B preset rise_transition 2: real\n{TT} Y B preset rise_transition 2: said again\n"
    why, path = run(tmp_path, _off(), exc)
    assert why == [f"{path}:2: malformed exception: the same row as line 1 "
                   f"({TT} Y B preset rise_transition 2)"], why


def test_files_named_from_the_repository():
    """The committed exceptions file is named relative to the repository."""
    assert monotone._show(monotone.exceptions_path("al_dfbbp2h_1")) == "cells/al_dfbbp2h_1/al_dfbbp2h_1.monotone"


def test_exceptions_of_a_corner_not_checked_are_not_judged(tmp_path):
    paths = write_libs(tmp_path, {TT: lib_text()})
    exc = tmp_path / "e.monotone"
    exc.write_text(f"{SS} Y B preset rise_transition 2: judged with the ss file only\n")
    assert monotone.check(NAME, paths, exceptions=str(exc)) == []
    paths = write_libs(tmp_path, {TT: lib_text(), SS: lib_text(corner=SS)})
    assert len(monotone.check(NAME, paths, exceptions=str(exc))) == 1


# ---------------------------------------------------------------- garbled or missing input

def _short_row(o, r, k, vals):
    if (o, r, k) == ("Y", "A", "cell_fall"):
        vals[1] = vals[1][:-1]
    return vals


def _long_row(o, r, k, vals):
    if (o, r, k) == ("Z", "A", "rise_transition"):
        vals[2] = vals[2] + [9.0]
    return vals


def _one_row_less(o, r, k, vals):
    if (o, r, k) == ("Y", "B", "fall_transition"):
        return vals[:-1]
    return vals


GARBLED = {
    "unparsable": (lambda t: t.replace('related_pin : "B";', 'related_pin : "B" ;;'), "unreadable Liberty: "
                                                                                         "Liberty: unexpected"),
    "cut short": (lambda t: t[:t.index('related_pin : "B"')], "unreadable Liberty: cut short"),
    "one brace more": (lambda t: t + "}\n", "unreadable Liberty: unbalanced"),
    "a row shorter than index_2": (lambda t: lib_text(_short_row), "Y cell_fall related to A (combinational): "
                                                                    "row 1 has 3 values, index_2 has 4"),
    "a row longer than index_2": (lambda t: lib_text(_long_row), "row 2 has 5 values, index_2 has 4"),
    "fewer rows than index_1": (lambda t: lib_text(_one_row_less), "2 rows of values, index_1 has 3"),
    "a value not a number": (lambda t: t.replace("0.1500000000", "0.15x", 1), "values is not a list of numbers"),
    "no index_2": (lambda t: re.sub(r"index_2\([^)]*\);", "", t, count=1), "no index_2"),
    "no values": (lambda t: re.sub(r"values\([^)]*\);", "", t, count=1), "no values"),
    "index_2 falling": (lambda t: t.replace(", ".join(f"{x:.10f}" for x in LOADS),
                                            ", ".join(f"{x:.10f}" for x in LOADS[::-1]), 1), "index_2"),
    "another cell": (lambda t: t.replace(f'cell ("{NAME}")', 'cell ("other")'), "expected one cell(tcell)"),
    "no tables": (lambda t: re.sub(r"timing \(\) \{.*?\n      \}\n", "", t, flags=re.S), "has no cell_rise"),
    "two groups one name": (lambda t: t.replace('related_pin : "B";\n        timing_type : "preset";',
                                                'related_pin : "A";'), "could not tell them apart"),
}


@pytest.mark.parametrize("how", sorted(GARBLED))
def test_garbled_liberty_fails(tmp_path, how):
    fn, what = GARBLED[how]
    why, _ = run(tmp_path, {TT: lib_text(), SS: fn(lib_text(corner=SS))})
    assert why and all(w.startswith(f"{NAME}__{SS}.lib") for w in why) and any(what in w for w in why), why


def test_garbled_file_is_not_read_for_stale_exceptions(tmp_path):
    """A file not read whole fails as such; its exceptions are not reported stale."""
    why, _ = run(tmp_path, {TT: lib_text()[:200], SS: lib_text(corner=SS)},
                 f"{TT} Y B preset rise_transition 2: real\n")
    assert len(why) == 1 and "cut short" in why[0], why


def test_missing_liberty_fails(tmp_path):
    paths = write_libs(tmp_path, {TT: lib_text()})
    paths[SS] = str(tmp_path / "nowhere" / f"{NAME}__{SS}.lib")
    why = monotone.check(NAME, paths, exceptions=str(tmp_path / "none.monotone"))
    assert why == [f"{SS}: missing committed Liberty {paths[SS]}"], why


def test_no_liberty_at_all_fails(tmp_path):
    assert monotone.check(NAME, {}, exceptions=str(tmp_path / "none.monotone")) == [f"{NAME}: no Liberty file to check"]


def test_paths_as_a_list(tmp_path):
    paths = write_libs(tmp_path, {TT: lib_text(), SS: lib_text(corner=SS)})
    assert monotone.check(NAME, list(paths.values()), exceptions=str(tmp_path / "none.monotone")) == []
    odd = tmp_path / "odd.lib"
    odd.write_text(lib_text())
    why = monotone.check(NAME, [str(odd)], exceptions=str(tmp_path / "none.monotone"))
    assert why == [f"{odd}: not named {NAME}__<corner>.lib: its corner is unknown"], why


def test_unreadable_exceptions_file_fails(tmp_path):
    d = tmp_path / "adir.monotone"
    d.mkdir()
    paths = write_libs(tmp_path, {TT: lib_text()})
    why = monotone.check(NAME, paths, exceptions=str(d))
    assert len(why) == 1 and "cannot read the exceptions file" in why[0], why


# ---------------------------------------------------------------- the committed views

def _committed(name):
    return {c: os.path.join(ROOT, "views", name, f"{name}__{c}.lib") for c in (TT, SS)}


@pytest.mark.parametrize("name", cellmod.names())
def test_committed_views_pass_with_their_exceptions(name):
    assert monotone.check(name, _committed(name)) == []


def test_exceptions_today():
    """What the committed views need listed today: nothing.  Until issue 15
    al_dfbbp2h_1's SET_B->Q rise_transition at the slowest slew, tt and ss,
    was listed (its study: cells/al_dfbbp2h_1/monotone-study.md); with the
    RESET_B-held state measured too those rows rise with load, and its
    exceptions file holds only comments; no other cell has one."""
    found = {}
    for name in cellmod.names():
        for c, p in _committed(name).items():
            rows, bad = monotone.rows(name, c, p)
            assert bad == []
            found.update(rows)
    assert sorted(found) == [], sorted(found)
    exc, bad = monotone.read_exceptions(monotone.exceptions_path("al_dfbbp2h_1"))
    assert bad == [] and sorted(exc) == sorted(found)
    assert [n for n in cellmod.names() if os.path.exists(monotone.exceptions_path(n))] == ["al_dfbbp2h_1"]


def test_committed_row_off_fails(tmp_path):
    """A copy of al_dfrbp2h_1's tt file with one CLK->Q cell_rise value
    below its predecessor fails; the exceptions file unchanged."""
    name = "al_dfrbp2h_1"
    paths = _committed(name)
    text = open(paths[TT]).read()
    m = re.search(r'cell_rise \("\w+"\) \{.*?values\("([^"]*)"', text, re.S)
    row = [float(x) for x in m.group(1).split(",")]
    row[3] = row[2] - 1e-6
    new = text[:m.start(1)] + ", ".join(f"{x:.10f}" for x in row) + text[m.end(1):]
    p = tmp_path / os.path.basename(paths[TT])
    p.write_text(new)
    why = monotone.check(name, {TT: str(p), SS: paths[SS]})
    assert len(why) == 1 and "cell_rise" in why[0] and "row 0 " in why[0] and "load index 3 " in why[0], why


def test_liberty_check_runs_it(tmp_path, monkeypatch):
    """alder.char.check.check (make lib) reports a non-monotone row: the
    other checks stubbed out, a copy of al_maj3_1's views with one row off."""
    cell = Cell("al_maj3_1")
    d = tmp_path / "views"
    shutil.copytree(cell.views, d)
    p = d / f"al_maj3_1__{SS}.lib"
    text = p.read_text()
    m = re.search(r'fall_transition \("\w+"\) \{.*?values\("[^"]*", \\\s*"([^"]*)"', text, re.S)
    row = [float(x) for x in m.group(1).split(",")]
    row[-1] = row[-2] * 0.5
    p.write_text(text[:m.start(1)] + ", ".join(f"{x:.10f}" for x in row) + text[m.end(1):])
    for f in ("check_fresh", "check_offgrid"):
        monkeypatch.setattr(libcheck, f, lambda *a, **k: [])
    monkeypatch.setattr(libcheck, "check_sta", lambda *a, **k: [])
    monkeypatch.setattr(seqcheck, "check", lambda *a, **k: [])
    ok, why = libcheck.check(cell, str(d), figs={})
    assert not ok and len(why) == 1 and "fall_transition" in why[0] and "row 1 " in why[0] \
        and "not listed in cells/al_maj3_1/al_maj3_1.monotone" in why[0], why
    ok, why = libcheck.check(cell, cell.views, figs={})
    assert ok, why
