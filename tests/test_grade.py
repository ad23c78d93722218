"""Lab graders.  L1: the reference passes, the stub fails with a clear
report, the reference grown by one site fails the area regression, and a
voter input contact removed fails LVS.  The double-height flop labs, L3
(al_dfrbp2h_1) and L5 (al_dfbbp2h_1), each: the reference passes every
check, the stub fails clearly, a one-row cell fails the LEF and area checks,
the reference grown by one site fails the area check, and the area is shown
in double-height and unithd sites beside the kit's flops.  Their damaged
layouts are in test_damage.py."""
import os
import re

import pytest

from conftest import ROOT, alder

REF = os.path.join(ROOT, "cells", "al_maj3_1", "al_maj3_1.py")
STUB = os.path.join(ROOT, "labs", "L1", "al_maj3_1.py")


def _grade(src, lab="L1"):
    rc, out = alder("grade", "--lab", lab, "--src", str(src))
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
    assert len(lines) == 7 and set(lines.values()) == {"PASS"}, out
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


# ---- the double-height flop labs ---------------------------------------------------
# lab: (cell, its pins as the LEF check lists them, vectors in its stimulus)
FLOP_LABS = {"L3": ("al_dfrbp2h_1", "CLK D Q Q_N RESET_B VGND VNB VPB VPWR", 53),
             "L5": ("al_dfbbp2h_1", "CLK D Q Q_N RESET_B SET_B VGND VNB VPB VPWR", 93)}
KIT_FLOPS = {"sky130_fd_sc_hd__dfrtp_1": (20, "10"), "sky130_fd_sc_hd__dfstp_1": (21, "10.5"),
             "sky130_fd_sc_hd__dfbbp_1": (26, "13")}


def _ref(lab):
    name = FLOP_LABS[lab][0]
    return os.path.join(ROOT, "cells", name, name + ".py")


def _stub(lab):
    return os.path.join(ROOT, "labs", lab, FLOP_LABS[lab][0] + ".py")


def _sites(script):
    return int(re.search(r"^SITES = (\d+)$", open(script).read(), re.M).group(1))


@pytest.fixture(scope="module", params=sorted(FLOP_LABS))
def flop_stub(request):
    """(lab, the grader's report on its stub)."""
    return request.param, _grade(_stub(request.param), request.param)


def test_flop_lab_stub_fails_clearly(flop_stub):
    lab, (rc, out, lines) = flop_stub
    assert rc == 1, out
    assert len(lines) == 7, out
    assert lines["layout script runs"] == "PASS"
    assert lines["LVS against the schematic"] == "FAIL"
    assert lines["extracted ngspice (tt, ss) matches the Verilog model"] == "FAIL"
    assert lines["LEF: pins on their shapes, SITE and height"] == "FAIL"
    assert "pin CLK is not in the LEF" in out
    assert "FAIL" in out.splitlines()[-1]


def test_flop_lab_area_in_both_counts_beside_the_kit_flops(flop_stub):
    """The stub (the template, as wide as the reference's SITES) passes the
    area check; the report counts it and the kit's flops both ways."""
    lab, (rc, out, lines) = flop_stub
    assert lines["area no larger than the reference"] == "PASS", out
    n = _sites(_ref(lab))
    assert _sites(_stub(lab)) == n
    assert f"{n} double-height sites = {2 * n} unithd sites ({n * 0.46:.2f} x 5.44 um)" in out, out
    for m, (one, dbl) in KIT_FLOPS.items():
        assert f"{m}: {one} unithd = {dbl} double-height" in out, out


@pytest.mark.parametrize("lab", sorted(FLOP_LABS))
def test_flop_lab_single_height_fails_lef_and_area(tmp_path, lab):
    """The stub drawn one row tall: its LEF is a consistent unithd cell, but
    not the lab's double-height cell; the area check refuses the height."""
    src = open(_stub(lab)).read()
    assert src.count("rows=2") == 1
    p = tmp_path / "onerow.py"
    p.write_text(src.replace("rows=2", "rows=1"))
    rc, out, lines = _grade(p, lab)
    assert rc == 1, out
    assert lines["LEF: pins on their shapes, SITE and height"] == "FAIL", out
    assert "height 2.72 um: the lab's cell is 2 rows (5.44 um)" in out, out
    assert lines["area no larger than the reference"] == "FAIL", out


@pytest.mark.parametrize("lab", sorted(FLOP_LABS))
def test_flop_lab_reference_passes(lab):
    name, pins, nvec = FLOP_LABS[lab]
    rc, out, lines = _grade(_ref(lab), lab)
    assert rc == 0, out
    assert len(lines) == 7 and set(lines.values()) == {"PASS"}, out
    n = _sites(_ref(lab))
    assert f"{n} double-height sites = {2 * n} unithd sites" in out
    assert f"tt: {nvec}/{nvec} vectors match the model" in out and f"ss: {nvec}/{nvec} vectors match the model" in out
    assert "SITE alder2h, " in out and f" x 5.44 um, pins {pins} on their shapes" in out


@pytest.mark.parametrize("lab", sorted(FLOP_LABS))
def test_flop_lab_grown_by_one_site_fails_area(tmp_path, lab):
    n = _sites(_ref(lab))
    src = open(_ref(lab)).read()
    assert src.count(f"SITES = {n}\n") == 1
    p = tmp_path / "grown.py"
    p.write_text(src.replace(f"SITES = {n}\n", f"SITES = {n + 1}\n"))
    rc, out, lines = _grade(p, lab)
    assert rc == 1, out
    assert lines["area no larger than the reference"] == "FAIL", out
    assert f"{n + 1} double-height sites = {2 * n + 2} unithd sites" in out
    assert f"reference {n} double-height sites" in out


def test_unknown_lab_fails(tmp_path):
    """A lab that does not exist: the grader stops at once naming it (exit 2), building nothing."""
    rc, out, lines = _grade(REF, lab="L9")
    assert rc == 2 and "alder grade: error: no lab L9 (expected labs/L9/<cell>.py, the stub)" in out, out
    assert not lines and not os.path.exists(os.path.join(ROOT, "build", "grade", "L9"))


def test_missing_source_fails(tmp_path):
    """A layout script that does not exist: the grader stops naming it (exit 2), no check passes."""
    rc, out, lines = _grade(tmp_path / "none.py")
    assert rc == 2 and f"alder grade: error: no layout script {tmp_path / 'none.py'}" in out, out
    assert not lines
