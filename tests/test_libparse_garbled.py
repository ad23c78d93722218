"""A Liberty parse error that cut_short does not see (braces balanced, a
junk line inside a pin group) fails the freshness gate as unreadable,
naming the token; the unjunked file passes the same path.  No simulation:
the fresh text stands in as the committed file's own (writer and
provenance stubbed)."""
import os

import pytest

from alder.cell import Cell
from alder.char import check
from alder.char.libparse import cut_short

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = "tt_025C_1v80"


@pytest.mark.parametrize("junk", [False, True])
def test_junk_line_fails_freshness_as_unreadable(tmp_path, monkeypatch, junk):
    old = open(os.path.join(ROOT, "views", "al_maj3_1", f"al_maj3_1__{TT}.lib")).read()
    text = old.replace('direction : "input";', 'direction : "input";\n  this is not liberty ;', 1) if junk else old
    assert (text != old) == junk and cut_short(text) is None
    p = tmp_path / "x.lib"
    p.write_text(text)
    monkeypatch.setattr(check.writer, "liberty_text", lambda fig: old)
    monkeypatch.setattr(check, "provenance", lambda a, b: [])
    why = check.check_fresh(Cell("al_maj3_1"), {TT: str(p)}, figs={TT: {}})
    if not junk:
        assert why == []
    else:
        assert why == [f"{TT}: committed file unreadable: Liberty: unexpected 'is' after 'this'"], why
