"""alder.sim on damaged inputs: a Verilog model wrong in one vector, an
extracted netlist whose output no longer reaches the rails, and stimuli that
miss an (input edge -> output edge) transition.  Damaged copies go to
tmp_path; the reference netlist is the maj3 fixture's build/ output."""
import os
import re

import pytest

from alder import sim
from alder.cell import Cell
from alder.stimulus import Stimulus

WRONG_MODEL = """module al_maj3_1 (input A, input B, input C, output Y);
    assign Y = (A & B) | (B & C);     // majority but for A=1 B=0 C=1
endmodule
"""

PARITY_MODEL = """module al_maj3_1 (input A, input B, input C, output Y);
    assign Y = A ^ B ^ C;
endmodule
"""


def _cell(maj3, tmp_path, model=None):
    """A copy of the cell building into tmp_path, with another Verilog model."""
    c = Cell(maj3.name, build=str(tmp_path / "b"))
    if model:
        c.model = str(tmp_path / "model.v")
        with open(c.model, "w") as f:
            f.write(model)
    return c


def _pex(maj3):
    return os.path.join(maj3.build, "pex", maj3.name + ".pex.spice")


def _stim(tmp_path, vectors):
    """A stimulus for al_maj3_1 with the given vectors ('000', '011', ...)."""
    p = tmp_path / "s.stim"
    p.write_text("cell al_maj3_1\ninputs A B C\nperiod 2n\nslew 50p\nload 5f\n"
                 + "".join(" ".join(v) + "\n" for v in vectors))
    return Stimulus(str(p))


def test_model_wrong_in_one_vector_fails(maj3, tmp_path):
    """Y = AB + BC differs from majority only at A=1 B=0 C=1 (stimulus vectors
    3 and 8): every vector must be compared, not only the first."""
    ok, lines = sim.check(_cell(maj3, tmp_path, WRONG_MODEL), _pex(maj3), corners=("tt",))
    n = len(Stimulus(maj3.stimulus).vectors)
    assert not ok, lines
    assert f"{n - 2}/{n} vectors match" in lines[0] and lines[0].count("(1, 0, 1)") == 2, lines


def _squeezed(netlist, out, k):
    """Copy of the extracted netlist whose output Y is VDD/2 + k (Y_cell - VDD/2):
    the cell's own output node becomes Y_int and an ideal source drives the pin."""
    lines = open(netlist).read().splitlines()
    top = next(i for i, l in enumerate(lines) if l.startswith(".subckt al_maj3_1 "))
    assert "Y" in lines[top].split()
    body = re.sub(r"(?<=\s)Y(?=\s|$)", "Y_int", "\n".join(lines[top + 1:]), flags=re.M)
    assert body.count("Y_int") >= 3
    b = f"Bsqueeze Y VGND V = 0.5*V(VPWR,VGND) + {k}*(V(Y_int,VGND) - 0.5*V(VPWR,VGND))"
    with open(out, "w") as f:
        f.write("\n".join(lines[:top + 1] + [b, body]) + "\n")
    return out


@pytest.mark.parametrize("k,ok", [
    (0.20, False),    # Y swings 0.40 .. 0.60 VDD: sampled 'x', a 50% threshold would pass it
    (0.55, False),    # 0.225 .. 0.775 VDD: just inside the forbidden band on both sides
    (0.65, True),     # 0.175 .. 0.825 VDD: just outside it, a valid 0 and 1
])
def test_output_in_forbidden_band_fails(maj3, tmp_path, k, ok):
    net = _squeezed(_pex(maj3), str(tmp_path / "squeezed.spice"), k)
    got, lines = sim.check(_cell(maj3, tmp_path), net, corners=("tt",))
    assert got == ok, lines
    if not ok:
        n = len(Stimulus(maj3.stimulus).vectors)
        assert f"0/{n} vectors match" in lines[0] and "'x'" in lines[0], lines


# ---- coverage ----------------------------------------------------------------
MAJ3_NEED = ["Y fall on A fall", "Y rise on A rise", "Y fall on B fall",
             "Y rise on B rise", "Y fall on C fall", "Y rise on C rise"]


def test_coverage_reports_a_missing_input_fall(maj3, tmp_path):
    """The reference stimulus without its two 'A falls -> Y falls' steps."""
    lines = open(maj3.stimulus).read().splitlines()
    keep = [l for l in lines if "# A falls" not in l]
    assert len(lines) - len(keep) == 2
    p = tmp_path / "gap.stim"
    p.write_text("\n".join(keep) + "\n")
    assert sim.coverage(maj3, Stimulus(str(p)), str(tmp_path)) == ["Y fall on A fall"]


def test_coverage_keys_on_the_input_edge(maj3, tmp_path):
    """Parity model: A rising can make Y fall, so Y falls 'from A' without
    A ever falling with Y falling; that one (input edge, output edge) is missing.
    Two more steps (111, then A falls: 011) complete it."""
    c = _cell(maj3, tmp_path, PARITY_MODEL)
    steps = ["000", "100", "110", "010", "011", "001", "101", "100", "101", "111", "110", "111", "101"]
    assert sim.coverage(c, _stim(tmp_path, steps), str(tmp_path)) == ["Y fall on A fall"]
    assert sim.coverage(c, _stim(tmp_path, steps + ["111", "011"]), str(tmp_path)) == []


def test_coverage_ignores_changes_of_several_inputs(maj3, tmp_path):
    """Every vector applied, but each step changes two or three inputs: no
    transition of one input alone is covered."""
    s = _stim(tmp_path, ["000", "011", "101", "110", "001", "010", "100", "111", "000"])
    assert sim.coverage(maj3, s, str(tmp_path)) == MAJ3_NEED


def test_coverage_of_the_reference_stimulus(maj3, tmp_path):
    assert sim.coverage(maj3, Stimulus(maj3.stimulus), str(tmp_path)) == []
