"""The cross-check's inputs removed or garbled (issue 26, section 2): the
Liberty or the netlist missing stops the run naming it; a quoted view (the
specify .v, the datasheet .md) missing, or a .v without its specify block or
path delays, is a failing row naming the file, never zero rows.  No
simulation: the quoted rows are judged against no simulated rows."""
import os
import re
import shutil

import pytest

from alder import AlderError, xcheck
from alder.cell import Cell
from alder.xcheck import libview, quoted, seqquoted

TT, SS = "tt_025C_1v80", "ss_100C_1v60"


def _views(tmp_path, name):
    src = Cell(name).views
    d = tmp_path / "views"
    shutil.copytree(src, d)
    return str(d)


def _sections(views, name):
    return {s: libview.View(os.path.join(views, f"{name}__{c}.lib")) for s, c in (("tt", TT), ("ss", SS))}


@pytest.mark.parametrize("name", ["al_maj3_1", "al_dfrbp2h_1"])
def test_liberty_missing_stops_the_run(tmp_path, name):
    d = tmp_path / "empty"
    d.mkdir()
    net = tmp_path / "x.spice"
    net.write_text("* not used\n")
    with pytest.raises(AlderError, match=rf"no Liberty files {name}__\*\.lib in {d}"):
        xcheck.run(Cell(name), views=str(d), netlist=str(net))


def test_netlist_missing_stops_the_run(tmp_path):
    with pytest.raises(AlderError, match=r"no netlist .*nothing\.spice"):
        xcheck.run(Cell("al_maj3_1"), netlist=str(tmp_path / "nothing.spice"))


def _quoted(name, views):
    secs = _sections(views, name)
    if name == "al_maj3_1":
        return quoted.rows(Cell(name), views, secs, [])
    return seqquoted.rows(Cell(name), views, secs, [])


@pytest.mark.parametrize("name,how", [(n, h) for n in ("al_maj3_1", "al_dfrbp2h_1")
                                      for h in ("v missing", "md missing", "v without specify")]
                         + [("al_maj3_1", "v without a path")])     # a flop's block holds its timing checks too
def test_quoted_view_missing_or_empty_fails_naming_it(tmp_path, name, how):
    """Each case adds a failing row naming the file; the copy as committed
    gives none such (its other rows fail only for want of a simulation)."""
    views = _views(tmp_path, name)
    vfile, md = os.path.join(views, name + ".v"), os.path.join(views, name + ".md")
    clean = [r for r in _quoted(name, views) if r.kind == "function" and not r.ok]
    assert clean == [], [r.text() for r in clean]
    text = open(vfile).read()
    if how == "v missing":
        os.remove(vfile)
        want = f"no {vfile}"
    elif how == "md missing":
        os.remove(md)
        want = f"no {md}"
    elif how == "v without specify":
        new = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, count=1, flags=re.M | re.S)
        assert new != text and "`timescale" in new
        open(vfile, "w").write(new)
        want = "has no specify" if name == "al_maj3_1" else f"{vfile} has no specify block"
    else:
        new = re.sub(r"^\s*\(\s*\w+\s*=>\s*\w+\s*\)\s*=.*;\s*$", "", text, flags=re.M)
        assert new != text
        open(vfile, "w").write(new)
        want = "has no specify path delay"
    rows = _quoted(name, views)
    bad = [r for r in rows if r.kind == "function" and not r.ok]
    assert bad and any(want in (r.note or "") for r in bad), [r.text() for r in rows if not r.ok][:5]
