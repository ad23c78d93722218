"""The al_tmr_reg block: one ORFS run from scratch per pytest session
(module-scoped fixture; nothing is reused across sessions), every sign-off
check must pass; plus cheap negative controls on that run's own files."""
import os

import pytest

from alder import block
from alder.kit import NoKit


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
                 "STA: nothing about al_maj3_1"):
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
