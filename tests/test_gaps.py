"""GAPS.md against the specification's parts (PARTS.md, alder/parts.py): a
row for each part not built, none for a built part, a command in every row;
each term of the verdict on a damaged copy of GAPS.md, and bad input."""
import os
import re

import pytest

from alder import AlderError, parts
from conftest import ROOT

PARTS, GAPS = os.path.join(ROOT, "PARTS.md"), os.path.join(ROOT, "GAPS.md")


def _check(tmp_path, gaps=None, parts_text=None, root=ROOT):
    g, p = tmp_path / "GAPS.md", tmp_path / "PARTS.md"
    g.write_text(open(GAPS).read() if gaps is None else gaps)
    p.write_text(open(PARTS).read() if parts_text is None else parts_text)
    return parts.check(str(p), str(g), root)


def _not_built_rows(text):
    sec = text.split("## Not built yet", 1)[1]
    return [ln for ln in sec.splitlines() if ln.startswith("| `")]


def test_committed_gaps_lists_every_part_not_built():
    assert parts.check(PARTS, GAPS, ROOT) == []


def test_the_list_holds_the_specification_parts():
    """The parts the specification names are in the list, by kind."""
    ps = {p.id: p.kind for p in parts.read_parts(PARTS)}
    cells = ["al_maj3_1", "al_muxc2_1", "al_dfrbp2h_1", "al_dfsbp2h_1", "al_dfbbp2h_1", "al_dicel2h_1",
             "al_dicedff2h_1", "al_dmdff2h_1", "al_tmrdff2h_1"]
    cells += [f"{b}_{d}" for b in ("al_dfrbp2h", "al_dfsbp2h", "al_dfbbp2h", "al_tmrdff2h") for d in (2, 4)]
    assert all(ps.get(c) == "cell" for c in cells), [c for c in cells if ps.get(c) != "cell"]
    assert all(ps.get(f"L{k}") == "lab" for k in range(1, 10))
    assert {"fault-dice-cut", "fault-strike-hold", "fault-lvs-size", "fault-lvs-ports"} <= {
        k for k, v in ps.items() if v == "fault"}
    assert ps.get("block-counter") == "block" and ps.get("corner-ff") == "corner"
    assert {"release-dmtspc", "release-ccdmtspc", "release-fmin", "release-strike-margin",
            "release-make-corners"} <= {k for k, v in ps.items() if v == "release"}


def test_built_parts_are_built():
    """Today's cells, labs and corners count as built (their evidence exists)."""
    ps = {p.id: p for p in parts.read_parts(PARTS)}
    for pid in ("al_maj3_1", "al_dfrbp2h_1", "al_dfbbp2h_1", "L1", "L3", "L5", "fault-strike-plain"):
        assert parts.built(ps[pid], ROOT) == [], pid
    cells = ["al_maj3_1", "al_dfrbp2h_1", "al_dfbbp2h_1"]
    assert parts.built(ps["corner-tt"], ROOT, cells) == [] and parts.built(ps["corner-ss"], ROOT, cells) == []
    assert len(parts.built(ps["corner-ff"], ROOT, cells)) == 3


@pytest.mark.parametrize("pid", ["al_tmrdff2h_1", "fault-dice-cut", "corner-ff", "al_tmrdff2h_4", "release-fmin"])
def test_a_row_missing_fails(tmp_path, pid):
    """One part's id removed from its row (the rest of the row kept; the row
    dropped when it named that part alone): that part is reported, no other."""
    text = open(GAPS).read()
    rows = [r for r in _not_built_rows(text) if f"`{pid}`" in r]
    assert len(rows) == 1
    r = rows[0]
    ids = re.findall(r"`([^`]+)`", r.split("|")[1])
    new = "" if ids == [pid] else r.replace(f"`{pid}`, ", "").replace(f", `{pid}`", "")
    bad = _check(tmp_path, text.replace(r + "\n", new + ("\n" if new else "")))
    assert len(bad) == 1 and f"no 'Not built yet' row for {pid} " in bad[0], bad


@pytest.mark.parametrize("pid", ["al_maj3_1", "L3", "corner-ss", "fault-strike-plain"])
def test_a_row_for_a_built_part_fails(tmp_path, pid):
    text = open(GAPS).read()
    row = f"| `{pid}` | a built part | listed by mistake | `make test` |\n"
    bad = _check(tmp_path, text.rstrip("\n") + "\n" + row)
    assert len(bad) == 1 and f"row for {pid}, which is built" in bad[0], bad


def test_a_part_built_later_must_leave_the_list(tmp_path):
    """A fake root where a listed part's evidence exists: its row must go."""
    root = tmp_path / "root"
    (root / "tests").mkdir(parents=True)
    (root / "tests" / "test_tspc.py").write_text("def test_strike_margin():\n    pass\n")
    ps = "| id | kind | part | evidence |\n|---|---|---|---|\n" \
         "| release-strike-margin | release | strike margin | tests/test_tspc.py::test_strike_margin |\n" \
         "| release-fmin | release | fmin | tests/test_tspc.py::test_min_clock_frequency |\n"
    gaps = "| figure | target | measured | how |\n|---|---|---|---|\n\n## Not built yet\n\n" \
           "| parts | spec | state | how |\n|---|---|---|---|\n" \
           "| `release-strike-margin`, `release-fmin` | x | not built | `pytest tests/test_tspc.py` |\n"
    bad = _check(tmp_path, gaps, ps, str(root))
    assert len(bad) == 1 and "release-strike-margin, which is built" in bad[0], bad
    assert _check(tmp_path, gaps.replace("`release-strike-margin`, ", ""), ps, str(root)) == []


@pytest.mark.parametrize("table", ["figures", "not built"])
def test_a_row_without_a_command_fails(tmp_path, table):
    text = open(GAPS).read()
    lines = text.splitlines()
    if table == "figures":
        i = next(k for k, ln in enumerate(lines) if ln.startswith("| al_dfbbp2h_1 width"))
    else:
        i = next(k for k, ln in enumerate(lines) if ln.startswith("| `release-make-corners`"))
    lines[i] = re.sub(r"`(make|python3 -m|pytest)[^`]*`", "by hand", lines[i])
    bad = _check(tmp_path, "\n".join(lines) + "\n")
    assert len(bad) == 1 and f"GAPS.md:{i + 1}: the row names no command" in bad[0], bad


def test_an_unknown_id_fails(tmp_path):
    text = open(GAPS).read().rstrip("\n") + "\n| `al_nosuch_1` | x | not built | `make test` |\n"
    bad = _check(tmp_path, text)
    assert len(bad) == 1 and "`al_nosuch_1` is not a part" in bad[0], bad


@pytest.mark.parametrize("what,msg", [
    ("short row", r"PARTS.md:\d+: 3 cells, the table's header has 4"),
    ("bad kind", r"PARTS.md:\d+: kind 'cel' is not one of"),
    ("twice", r"PARTS.md:\d+: id al_maj3_1 also on line \d+"),
    ("bad evidence", r"PARTS.md:\d+: evidence 'somewhere' is neither"),
    ("no table", r"PARTS.md: no markdown table"),
])
def test_garbled_parts_list_names_file_and_line(tmp_path, what, msg):
    text = open(PARTS).read()
    row = next(ln for ln in text.splitlines() if ln.startswith("| al_maj3_1 |"))
    new = {"short row": text.replace(row, "| al_maj3_1 | cell | cell |"),
           "bad kind": text.replace(row, row.replace("| cell |", "| cel |", 1)),
           "twice": text.replace(row, row + "\n" + row),
           "bad evidence": text.replace("| make:corners |", "| somewhere |"),
           "no table": "\n".join(ln for ln in text.splitlines() if not ln.startswith("|"))}[what]
    assert new != text
    with pytest.raises(AlderError, match=msg):
        _check(tmp_path, parts_text=new)


@pytest.mark.parametrize("what,msg", [("no section", r"GAPS.md: no section '## Not built yet'"),
                                      ("cut row", r"GAPS.md:\d+: \d cells, the table's header has 4"),
                                      ("missing", r"GAPS.md: no GAPS.md")])
def test_garbled_or_missing_gaps_fails(tmp_path, what, msg):
    text = open(GAPS).read()
    if what == "missing":
        with pytest.raises(AlderError, match=msg):
            parts.check(PARTS, str(tmp_path / "GAPS.md"), ROOT)
        return
    row = _not_built_rows(text)[0]
    new = text.replace("## Not built yet", "## Not yet built") if what == "no section" else \
        text.replace(row, "|".join(row.split("|")[:3]) + "|")
    with pytest.raises(AlderError, match=msg):
        _check(tmp_path, new)


def test_missing_parts_list_fails(tmp_path):
    with pytest.raises(AlderError, match="no parts list"):
        parts.check(str(tmp_path / "PARTS.md"), GAPS, ROOT)
