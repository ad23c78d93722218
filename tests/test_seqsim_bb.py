"""The flop with both asynchronous controls, al_dfbbp2h_1, through the
function check: alder.seq reads its set, clear and which wins off the model;
the model's state graph has set and reset dominating the clock in every
order (each asserted in both clock phases, both together, released in both
orders, held across clock edges); the committed stimulus covers it and
deleting any vector is caught; the hand schematic matches the model at tt
and ss, and damaged schematics or a model without its level-sensitive set
release fail.  The extracted netlist is checked by `make sim` and the L5
grader."""
import re

import pytest

from alder import AlderError, sim
from alder.cell import Cell
from alder.stimulus import Stimulus
from tests.test_seqsim import _copy, deletions

NAME = "al_dfbbp2h_1"
INPUTS = ["CLK", "D", "SET_B", "RESET_B"]


@pytest.fixture(scope="module")
def flop():
    return Cell(NAME)


def _model(tmp_path, text):
    c = Cell(NAME, build=str(tmp_path / "b"))
    c.model = str(tmp_path / "model.v")
    with open(c.model, "w") as f:
        f.write(text)
    return c


def test_flop_description(flop):
    f = flop.flop
    assert (f.clock, f.edge, f.data) == ("CLK", "rising", "D")
    assert (f.clear, f.preset, f.both, f.clear_preset_var) == ("!RESET_B", "!SET_B", 1, ("H", "L"))
    assert f.asyncs == [("RESET_B", 0, 0), ("SET_B", 0, 1)]
    assert f.outputs == {"Q": "IQ", "Q_N": "IQ_N"}


def test_reset_winning_model_is_read(flop, tmp_path):
    """The same flop with reset first in the model: reset wins (var1 L)."""
    text = open(flop.model).read()
    text = text.replace("if (!SET_B)        q <= 1'b1;\n        else if (!RESET_B) q <= 1'b0;",
                        "if (!RESET_B)      q <= 1'b0;\n        else if (!SET_B)   q <= 1'b1;")
    f = _model(tmp_path, text).flop
    assert (f.clear, f.preset, f.both, f.clear_preset_var) == ("!RESET_B", "!SET_B", 0, ("L", "H"))


@pytest.mark.parametrize("old, new", [
    ("if (!SET_B)       ", "if (!SET_B & D)"),
    ("if (!SET_B)       ", "if (!SET_B | !RESET_B)"),
    ("else if (!RESET_B) q <= 1'b0;", "else if (!RESET_B) q <= 1'b1;"),      # two presets
])
def test_odd_set_clear_logic_is_refused(flop, tmp_path, old, new):
    """Set/clear logic that is not one clear and one preset pin: a clear
    error naming the model (yosys's own, or alder.seq's)."""
    text = open(flop.model).read()
    assert text.count(old) == 1
    text = text.replace(old, new)
    with pytest.raises(AlderError, match=re.escape(str(tmp_path / "model.v") + ": ")):
        _model(tmp_path, text).flop


def test_state_graph_set_and_reset_dominate(flop, tmp_path):
    """20 states, 4 single-input steps from each; every order of set, reset
    and clock the model defines."""
    paths, steps = sim.state_graph(flop, INPUTS, 2e-9, str(tmp_path))
    assert len(paths) == 20 and len(steps) == 80
    assert all(o == ("1", "0") for (v, o) in paths if v[2] == 0)                    # set: Q=1, both low too
    assert all(o == ("0", "1") for (v, o) in paths if v[2] == 1 and v[3] == 0)     # reset alone: Q=0
    d = {sim.describe(flop, INPUTS, s, k): t for (s, k), t in steps.items()}
    for ck in (0, 1):
        assert d[f"SET_B fall with CLK={ck} D=0 RESET_B=1, Q=0 Q_N=1"] == ((ck, 0, 0, 1), ("1", "0"))
        assert d[f"RESET_B fall with CLK={ck} D=1 SET_B=1, Q=1 Q_N=0"] == ((ck, 1, 1, 0), ("0", "1"))
        assert d[f"RESET_B fall with CLK={ck} D=0 SET_B=0, Q=1 Q_N=0"] == ((ck, 0, 0, 0), ("1", "0"))
        # released in both orders: the control still held decides
        assert d[f"SET_B rise with CLK={ck} D=1 RESET_B=0, Q=1 Q_N=0"] == ((ck, 1, 1, 0), ("0", "1"))
        assert d[f"RESET_B rise with CLK={ck} D=0 SET_B=0, Q=1 Q_N=0"] == ((ck, 0, 0, 1), ("1", "0"))
    # held across a clock edge
    assert d["CLK rise with D=0 SET_B=0 RESET_B=1, Q=1 Q_N=0"] == ((1, 0, 0, 1), ("1", "0"))
    assert d["CLK rise with D=1 SET_B=1 RESET_B=0, Q=0 Q_N=1"] == ((1, 1, 1, 0), ("0", "1"))
    assert d["CLK rise with D=1 SET_B=1 RESET_B=1, Q=0 Q_N=1"] == ((1, 1, 1, 1), ("1", "0"))


def test_committed_stimulus_has_full_coverage(flop):
    s = Stimulus(flop.stimulus)
    assert s.flop.clock == "CLK" and len(s.vectors) == 93
    assert sim.coverage(flop, s, flop.sub("sim")) == []


def test_deleting_any_vector_is_caught(flop, tmp_path):
    uncaught, how = deletions(flop, tmp_path)
    assert uncaught == [], uncaught


def test_schematic_matches_model_tt_ss(flop):
    ok, lines = sim.check(flop, flop.schematic)
    assert ok, lines
    assert lines == ["tt: 93/93 vectors match the model; ngspice ran at 1.8000 V, 25.000 C",
                     "ss: 93/93 vectors match the model; ngspice ran at 1.6000 V, 100.000 C"]


def _no_level_release(flop, tmp_path):
    """The model without its second always block: it keeps Q=1 when SET_B
    rises while RESET_B is low, where the circuit (and the kit's UDP) hands
    over to the reset."""
    text = re.sub(r"`ifndef SYNTHESIS.*?`endif\n", "", open(flop.model).read(), flags=re.S)
    c = _model(tmp_path, text)
    c.stimulus = flop.stimulus
    return c, flop.schematic


SCH_DAMAGE = {
    # the output NAND no longer sees SET_B: with both low Q follows the reset
    "output set cut": [("XN18 n14 SET_B VGND", "XN18 n14 VPWR VGND"), ("XP18 Q SET_B VPWR", "XP18 Q VPWR VPWR")],
    # the slave feedback no longer sees SET_B: a set released with CLK=0 after
    # a stored 0 comes back as 0
    "slave set cut": [("XN17 n13 SET_B VGND", "XN17 n13 VPWR VGND"), ("XP17 p12 SET_B VPWR", "XP17 p12 VPWR VPWR")],
    # the master forward gate no longer sees SET_B: a set with CLK=1 released
    # with CLK=1 leaves the master's old 0
    "master set cut": [("XN16 n5 SET_B VGND", "XN16 n5 VPWR VGND"), ("XP16 mb SET_B VPWR", "XP16 mb VPWR VPWR")],
    # SET_B and RESET_B swapped on every device, the pins kept
    "controls swapped": "swap",
}


def _damaged(flop, tmp_path, kind):
    text = open(flop.schematic).read()
    if SCH_DAMAGE[kind] == "swap":
        head, body = text.split("\n.subckt", 1)
        first, rest = body.split("\n", 1)
        rest = re.sub(r"\b(SET_B|RESET_B)\b", lambda m: {"SET_B": "RESET_B", "RESET_B": "SET_B"}[m[1]], rest)
        text = head + "\n.subckt" + first + "\n" + rest
    else:
        for old, new in SCH_DAMAGE[kind]:
            assert text.count(old) == 1, old
            text = text.replace(old, new)
    return Cell(NAME, build=str(tmp_path / "b")), _copy(tmp_path, text, "damaged.spice")


@pytest.fixture(scope="module")
def damaged_runs(flop, tmp_path_factory):
    """Every damaged case at tt, run side by side (one ngspice each)."""
    from concurrent.futures import ThreadPoolExecutor
    cases = {k: _damaged(flop, tmp_path_factory.mktemp(k.replace(" ", "_")), k) for k in SCH_DAMAGE}
    cases["model without level-sensitive set release"] = _no_level_release(flop, tmp_path_factory.mktemp("model"))
    from alder.cores import pool
    with ThreadPoolExecutor(max_workers=pool(len(cases))) as ex:
        futs = {k: ex.submit(sim.check, c, net, ("tt",)) for k, (c, net) in cases.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("kind", sorted(SCH_DAMAGE) + ["model without level-sensitive set release"])
def test_damaged_schematic_or_model_fails(damaged_runs, kind):
    ok, lines = damaged_runs[kind]
    assert not ok and "line " in lines[0], lines
