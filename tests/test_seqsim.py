"""A sequential cell through the function check: the flop's stimulus covers
the model's reachable state graph (every state, every single-input change),
deleting any vector is caught, an x from the model is a mismatch, and ngspice
matches the Verilog model at tt and ss on the hand schematic and on the
extracted (R+C) netlist of the reference layout, with period margin at ss.
Damaged layouts caught by the L3 grader are in test_damage.py."""
import dataclasses
import os
import re

import pytest

from alder import AlderError, sim
from alder.cell import Cell
from alder.stimulus import Stimulus

NAME = "al_dfrbp2h_1"
INPUTS = ["CLK", "D", "RESET_B"]
_BUILT = []


def built_flop():
    """al_dfrbp2h_1 built from its reference script into build/al_dfrbp2h_1
    (GDS and R+C netlist), once per test run (conftest.built)."""
    if not _BUILT:
        from conftest import built
        _BUILT.append(built(NAME))
    return _BUILT[0]


def pex(c):
    return os.path.join(c.build, "pex", c.name + ".pex.spice")


@pytest.fixture(scope="module")
def flop():
    return Cell(NAME)


@pytest.fixture(scope="module")
def dfr():
    return built_flop()


def _copy(tmp_path, text, name="s.stim"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def _vector_lines(text):
    return [i for i, l in enumerate(text.splitlines()) if l.split("#")[0].strip()[:1] in ("0", "1")]


def _model(tmp_path, text, name="model.v"):
    """A cell al_dfrbp2h_1 whose Verilog model is text (building into tmp_path)."""
    c = Cell(NAME, build=str(tmp_path / "b"))
    c.model = str(tmp_path / name)
    with open(c.model, "w") as f:
        f.write(text)
    return c


# ---- the model's state graph and the committed stimulus ------------------------
def test_state_graph_of_the_flop(flop, tmp_path):
    """12 states (RESET_B low: Q=0 only), 3 single-input steps from each; the
    reset dominates the clock in every order the model defines."""
    paths, steps = sim.state_graph(flop, INPUTS, 2e-9, str(tmp_path))
    assert len(paths) == 12 and len(steps) == 36
    assert all(o == ("0", "1") for (v, o) in paths if v[2] == 0)
    d = {sim.describe(flop, INPUTS, s, k): t for (s, k), t in steps.items()}
    assert d["CLK rise with D=1 RESET_B=0, Q=0 Q_N=1"] == ((1, 1, 0), ("0", "1"))    # reset held across an edge
    assert d["RESET_B rise with CLK=1 D=1, Q=0 Q_N=1"] == ((1, 1, 1), ("0", "1"))    # released after the edge
    assert d["CLK rise with D=1 RESET_B=1, Q=0 Q_N=1"] == ((1, 1, 1), ("1", "0"))    # capture 1
    assert d["D fall with CLK=1 RESET_B=1, Q=1 Q_N=0"] == ((1, 0, 1), ("1", "0"))    # D toggles, no change


def test_committed_stimulus_has_full_coverage(flop):
    s = Stimulus(flop.stimulus)
    assert s.flop.clock == "CLK" and len(s.vectors) == 53
    assert sim.coverage(flop, s, flop.sub("sim")) == []


def deletions(flop, tmp_path):
    """Each vector of the flop's stimulus deleted in turn: ([line numbers of
    the copies nothing catches], {how the others were caught: count}): the
    reader refuses the copy (naming it) or coverage names what is missing."""
    text = open(flop.stimulus).read()
    lines = text.splitlines()
    uncaught, how = [], {"read": 0, "coverage": 0}
    for i in _vector_lines(text):
        p = _copy(tmp_path, "\n".join(lines[:i] + lines[i + 1:]) + "\n")
        try:
            miss = sim.coverage(flop, Stimulus(p), str(tmp_path / "w"))
        except AlderError as e:
            assert f"{p}:" in str(e)
            how["read"] += 1
            continue
        how["coverage"] += 1
        if not miss:
            uncaught.append(i + 1)
    return uncaught, how


def test_deleting_any_vector_is_caught(flop, tmp_path):
    """Each of the 53 vectors deleted in turn: the reader refuses the copy (a
    clock race, no reset first) or coverage names what is missing."""
    uncaught, how = deletions(flop, tmp_path)
    assert uncaught == [], uncaught
    assert how["read"] and how["coverage"], how


def test_coverage_names_the_missing_step(flop, tmp_path):
    """The last vector (RESET_B falls with CLK=1 while Q=1) deleted."""
    lines = open(flop.stimulus).read().splitlines()
    assert "reset asserted with CLK=1, stored Q=1" in lines[-1]
    p = _copy(tmp_path, "\n".join(lines[:-1]) + "\n")
    assert sim.coverage(flop, Stimulus(p), str(tmp_path)) == ["RESET_B fall with CLK=1 D=0, Q=1 Q_N=0"]


def test_coverage_names_a_state_never_reached(flop, tmp_path):
    """A stimulus that never stores a 1 (and visits 3 of the 12 states) misses
    the other 9, the states with Q=1 among them, and every step from them."""
    p = _copy(tmp_path, "cell al_dfrbp2h_1\ninputs CLK D RESET_B\nperiod 2n\nslew 100p\nload 5f\n"
                        "0 0 0\n0 0 1\n1 0 1\n0 0 1\n")
    miss = sim.coverage(flop, Stimulus(p), str(tmp_path))
    never = [m for m in miss if m.startswith("state ")]
    assert len(never) == 9 and "state CLK=1 D=1 RESET_B=1, Q=1 Q_N=0 never reached" in never, never
    assert "RESET_B fall with CLK=0 D=1, Q=1 Q_N=0" in miss


# ---- an x from the model ----------------------------------------------------------
class NoReset(Cell):
    """The flop described without its clear: the stimulus reader then lets a
    stimulus start without a reset, so the model's x reaches the check."""
    @property
    def flop(self):
        return dataclasses.replace(Cell.flop.fget(self), clear_pin=None, clear_level=None)


def test_model_x_is_a_mismatch(tmp_path):
    text = open(Cell(NAME).stimulus).read()
    first = _vector_lines(text)[0]
    lines = text.splitlines()
    lines.insert(first, "  0 1 1        # no reset yet: the model says x")
    c = NoReset(NAME, stimulus=_copy(tmp_path, "\n".join(lines) + "\n"), build=str(tmp_path / "b"))
    ok, out = sim.check(c, c.schematic, corners=("tt",))
    assert not ok and "53/54 vectors match" in out[0] and "model ('x', 'x')" in out[0], out
    miss = sim.coverage(c, Stimulus(c.stimulus, cell=c), str(tmp_path))
    assert miss == [f"line {first + 1}: the model's outputs are x (its state is unknown; begin by resetting)"]


# ---- the same code for other flops ------------------------------------------------
PRESET = """module al_dfrbp2h_1 (input CLK, input D, input SET_B, output Q, output Q_N);
    reg q;
    always @(posedge CLK or negedge SET_B)
        if (!SET_B) q <= 1'b1;
        else        q <= D;
    assign Q = q;
    assign Q_N = ~q;
endmodule
"""
NEGEDGE = PRESET.replace("posedge CLK", "negedge CLK").replace("SET_B", "RESET_B").replace("1'b1", "1'b0")


def test_preset_flop(tmp_path):
    c = _model(tmp_path, PRESET)
    assert c.flop.preset == "!SET_B" and c.flop.clear is None
    paths, steps = sim.state_graph(c, ["CLK", "D", "SET_B"], 2e-9, str(tmp_path))
    assert len(paths) == 12 and len(steps) == 36
    assert all(o == ("1", "0") for (v, o) in paths if v[2] == 0)
    p = _copy(tmp_path, "cell al_dfrbp2h_1\ninputs CLK D SET_B\nperiod 2n\nslew 100p\nload 5f\n0 0 1\n")
    with pytest.raises(AlderError, match=re.escape(f"{p}:6: the first vector must assert SET_B=0")):
        Stimulus(p, cell=c)


def test_negative_edge_flop(flop, tmp_path):
    """Captures on the falling edge: its graph differs, and the positive-edge
    flop's stimulus misses steps of it (CLK fall with D=1 RESET_B=1 stores 1)."""
    c = _model(tmp_path, NEGEDGE)
    assert c.flop.edge == "falling" and c.flop.clear == "!RESET_B"
    paths, steps = sim.state_graph(c, INPUTS, 2e-9, str(tmp_path))
    assert len(paths) == 12 and len(steps) == 36
    d = {sim.describe(c, INPUTS, s, k): t for (s, k), t in steps.items()}
    assert d["CLK fall with D=1 RESET_B=1, Q=0 Q_N=1"] == ((0, 1, 1), ("1", "0"))
    miss = sim.coverage(c, Stimulus(flop.stimulus, cell=c), str(tmp_path))
    assert miss and all("never reached" in m or " with " in m for m in miss), miss


def test_batch_equals_one_run_per_sequence(flop, tmp_path):
    seqs = [[(0, 1, 0), (0, 1, 1), (1, 1, 1)], [(1, 0, 0)], [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 1, 1), (0, 1, 1)]]
    batch = sim.model_runs(flop, INPUTS, seqs, 2e-9, str(tmp_path), tag="batch")
    assert batch == [sim.model_runs(flop, INPUTS, [s], 2e-9, str(tmp_path), tag=f"one{i}")[0]
                     for i, s in enumerate(seqs)]
    assert batch[0] == [("0", "1"), ("0", "1"), ("1", "0")]


# ---- ngspice on the netlist against the model ---------------------------------------
def test_schematic_matches_model_tt_ss(flop):
    ok, lines = sim.check(flop, flop.schematic)
    assert ok, lines
    assert lines == ["tt: 53/53 vectors match the model; ngspice ran at 1.8000 V, 25.000 C",
                     "ss: 53/53 vectors match the model; ngspice ran at 1.6000 V, 100.000 C"]


def test_extracted_matches_model_tt_ss(dfr):
    ok, lines = sim.check(dfr, pex(dfr))
    assert ok, lines
    assert lines == ["tt: 53/53 vectors match the model; ngspice ran at 1.8000 V, 25.000 C",
                     "ss: 53/53 vectors match the model; ngspice ran at 1.6000 V, 100.000 C"]


def _period(tmp_path, per):
    text = re.sub(r"(?m)^period\s+\S+", f"period  {per}", open(Cell(NAME).stimulus).read())
    return Cell(NAME, stimulus=_copy(tmp_path, text, f"p{per}.stim"), build=str(tmp_path / f"b{per}"))


@pytest.mark.parametrize("frac,ok", [(0.6, True), (0.25, False)])
def test_period_margin_at_ss(dfr, tmp_path, frac, ok):
    """Every timing relation in the stimulus (setup, hold, recovery, removal:
    one period each; clk->Q and Q_N before the sample: 0.98 period less half
    the slew) scales with the period.  At 0.6 of its period the extracted
    netlist still matches at ss, so each has at least 40% of the period
    (0.8 ns of 2 ns) as slack; at a quarter of it the check sees the outputs
    late (measured: 1.1 ns passes, 1.0 ns fails on Q_N after a capture of 0)."""
    per = Stimulus(dfr.stimulus).period * frac
    c = _period(tmp_path, f"{per * 1e9:.3f}n")
    got, lines = sim.check(c, pex(dfr), corners=("ss",))
    assert got == ok, lines


def _damaged(tmp_path, edits):
    text = open(Cell(NAME).schematic).read()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return _copy(tmp_path, text, "damaged.spice")


SCH_DAMAGE = {
    # the slave's NAND no longer sees RESET_B: a reset with CLK=0 leaves Q=1
    "slave reset cut": [("XN11 n10 RESET_B VGND", "XN11 n10 VPWR VGND"), ("XP11 sn RESET_B VPWR", "XP11 sn VPWR VPWR")],
    # the master's feedback no longer sees RESET_B: reset with CLK=1, released
    # with CLK=1, Q comes back as the master's old 1
    "master reset cut": [("XN8 n7 RESET_B VGND", "XN8 n7 VPWR VGND"), ("XP8 p6 RESET_B VPWR", "XP8 p6 VPWR VPWR")],
    # clock phases swapped everywhere: a falling-edge flop
    "clock phases swapped": [("XN4 m ckb n3", "XN4 m ck n3"), ("XP4 m ck p3", "XP4 m ckb p3"),
                             ("XN6 m ck n6", "XN6 m ckb n6"), ("XP6 m ckb p6", "XP6 m ck p6"),
                             ("XN9 s ck mb", "XN9 s ckb mb"), ("XP9 s ckb mb", "XP9 s ck mb"),
                             ("XN12 s ckb n12", "XN12 s ck n12"), ("XP12 s ck p12", "XP12 s ckb p12")],
}


@pytest.mark.parametrize("kind", sorted(SCH_DAMAGE))
def test_damaged_schematic_fails(flop, tmp_path, kind):
    net = _damaged(tmp_path, SCH_DAMAGE[kind])
    c = Cell(NAME, build=str(tmp_path / "b"))
    ok, lines = sim.check(c, net, corners=("tt",))
    assert not ok and "line " in lines[0], lines
