"""Lab L1 grader: the reference passes, the stub fails with a clear report,
the reference grown by one site fails the area regression, and a voter input
contact removed fails LVS."""
import os


from conftest import ROOT, alder

REF = os.path.join(ROOT, "cells", "al_maj3_1", "al_maj3_1.py")
STUB = os.path.join(ROOT, "labs", "L1", "al_maj3_1.py")


def _grade(src):
    rc, out = alder("grade", "--lab", "L1", "--src", str(src))
    lines = {l[6:].strip(): l[:4] for l in out.splitlines() if l[:4] in ("PASS", "FAIL")}
    return rc, out, lines


def _variant(tmp_path, name, old, new):
    src = open(REF).read()
    assert src.count(old) == 1, old
    p = tmp_path / name
    p.write_text(src.replace(old, new))
    return p


def test_reference_passes():
    rc, out, lines = _grade(REF)
    assert rc == 0, out
    assert len(lines) == 6 and set(lines.values()) == {"PASS"}, out
    assert "8 sites" in out and "sky130_fd_sc_hd__maj3_1: 8" in out


def test_stub_fails_clearly():
    rc, out, lines = _grade(STUB)
    assert rc == 1, out
    assert lines["layout script runs"] == "PASS"
    assert lines["LVS against the schematic"] == "FAIL"
    assert lines["extracted ngspice (tt, ss) matches the Verilog model"] == "FAIL"
    assert "FAIL" in out.splitlines()[-1]


def test_grown_by_one_site_fails_area(tmp_path):
    p = _variant(tmp_path, "grown.py", "SITES = 8\n", "SITES = 9\n")
    rc, out, lines = _grade(p)
    assert rc == 1, out
    assert lines["area no larger than the reference"] == "FAIL", out
    assert "9 sites" in out
    assert lines["LVS against the schematic"] == "PASS"


def test_voter_input_contact_removed_fails(tmp_path):
    p = _variant(tmp_path, "nocontact.py", "    for x in (g1, g4):\n        c.poly_contact(x, t3)",
                 "    for x in (g1,):\n        c.poly_contact(x, t3)")
    rc, out, lines = _grade(p)
    assert rc == 1, out
    assert lines["LVS against the schematic"] == "FAIL", out
