"""CI rebuilds every committed Liberty from the layout.

Each cell (every folder under cells/: a new cell joins by being there) is
built from its layout script (GDS, R+C netlist) and run once per test run
and corner in the bracket mode on its committed files (conftest.fresh_figs,
shared across xdist workers by conftest.once): every figure simulated again
but a flop's constraints, each probed at its committed value f +- t
(alder.char.bracket, t = max(1% of |f|, 0.5 ps)); every committed
views/<cell>/<cell>__<corner>.lib must lie within 1% of that run and each
of its constraints within its bracket (alder.char.check.check_fresh with
the fresh figures handed in).  Every other test that needs fresh figures
uses the same run.

The gate's edges, on copies of the committed files in tmp_path: one figure
1.2% off fails and 0.8% off passes (a delay, a transition, an output and an
input-pin energy, a capacitance, a leakage, on every cell; and the flops'
clear/preset arcs); a constraint (setup, hold, recovery, removal, pulse
width, non-seq) 1.2 t off fails and 0.8 t off passes, high and low (t its
bracket tolerance: the bracket's own edge); one item off in one corner, or
on one port, or in one state of several, is the only reason given; a
swapped label fails; a file cut short, unbalanced or missing, and probe
output removed or garbled, fail with their reason."""
import os
import re
import shutil

import pytest

from alder import AlderError, liberty
from alder.cell import Cell
from alder.char import bracket, deck, kitref
from alder.char.check import check_fresh
from alder.char.libparse import cut_short
from alder.char.deck import CORNERS
from conftest import built, cells, fresh_figs, once
from libedit import edit_file, point, set_values, swap_checks, timing_span

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
CELLS = cells()
FACTORS = [1.012, 1.008, 0.992, 0.988]
# a constraint moves by its bracket tolerance t (alder.char.bracket.tolerance:
# max(1% of |f|, 0.5 ps)), not by 1%: 1.2 t / 0.8 t high and low
T_MOVES = {1.012: 1.2, 1.008: 0.8, 0.992: -0.8, 0.988: -1.2}


def move(constraint, factor):
    """The edit of one figure: a constraint by T_MOVES[factor] * t, any
    other figure by factor."""
    if constraint:
        return lambda x: x + T_MOVES[factor] * bracket.tolerance(x)
    return lambda x: x * factor


@pytest.fixture(scope="module")
def fresh():
    """get(name, corners=None) -> {corner: figures}: this run's fresh runs,
    loaded as each (cell, corner) is first asked for."""
    cache = {}

    def get(name, corners=tuple(CORNERS)):
        for c in corners:
            if (name, c) not in cache:
                cache[(name, c)] = fresh_figs(name, (c,))[c]
        return {c: cache[(name, c)] for c in corners}
    return get


def committed(name, views=None, build=None):
    c = Cell(name, build=build)
    return c, {k: liberty.committed(c, k, views or c.views) for k in CORNERS}


def own_build(name, tmp_path):
    """A build folder of this test's own, holding a copy of the run's R+C
    netlist of the cell: the checks' tools (OpenSTA, iverilog, an off-grid
    simulation) work there, never in build/<cell> beside another module's."""
    src = built(name).build
    d = str(tmp_path / "build")
    shutil.copytree(os.path.join(src, "pex"), os.path.join(d, "pex"))
    return d


def new_reasons(check, edit):
    """The reasons check() gives after edit() that it did not give before
    it: the committed files' own bracket misses (the gate's test,
    test_committed_liberty_is_fresh, fails naming them) left aside, so that
    a test of an edit asks about that edit alone."""
    before = check()
    edit()
    return [w for w in check() if w not in before]


def copy(name, tmp_path, corners=tuple(CORNERS)):
    """Copies of the cell's committed Liberty files in tmp_path/views."""
    c, paths = committed(name, build=own_build(name, tmp_path))
    d = str(tmp_path / "views")
    os.makedirs(d)
    for k in corners:
        shutil.copy(paths[k], d)
    return c, {k: liberty.committed(c, k, d) for k in corners}, d


# ---------------------------------------------------------------- once()

def test_once_runs_its_function_once_across_processes(tmp_path):
    """Three processes (as xdist workers) ask for one key at once: the function
    runs in one of them, all get its result; a failing function fails every
    caller, the later ones with its message, and is not run again."""
    import multiprocessing as mp
    log = tmp_path / "runs"

    def work(n):
        def fn():
            with open(log, "a") as f:
                f.write(f"{n}\n")
            import time
            time.sleep(0.5)
            return {"by": n}
        (tmp_path / f"got{n}").write_text(repr(once(f"selftest-{tmp_path.name}", fn)))
    ctx = mp.get_context("fork")
    ps = [ctx.Process(target=work, args=(n,)) for n in range(3)]
    for p in ps:
        p.start()
    for p in ps:
        p.join(60)
    assert [p.exitcode for p in ps] == [0, 0, 0]
    runs = log.read_text().split()
    assert len(runs) == 1
    assert {(tmp_path / f"got{n}").read_text() for n in range(3)} == {repr({"by": int(runs[0])})}
    calls = []

    def bad():
        calls.append(1)
        raise ValueError("deliberate")
    with pytest.raises(ValueError, match="deliberate"):
        once(f"selftest-bad-{tmp_path.name}", bad)
    with pytest.raises(RuntimeError, match="failed in another worker of this run:\nValueError: deliberate"):
        once(f"selftest-bad-{tmp_path.name}", bad)
    assert calls == [1]


def test_every_cell_is_gated():
    assert {"al_maj3_1", "al_dfrbp2h_1", "al_dfbbp2h_1"} <= set(CELLS)


# ---------------------------------------------------------------- the gate

@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", CELLS)
def test_committed_liberty_is_fresh(fresh, name, corner):
    """The committed file of each cell and corner within 1% of this run's
    characterisation of the parasitic netlist, every text equal."""
    c, paths = committed(name)
    assert check_fresh(c, {corner: paths[corner]}, fresh(name, (corner,))) == []


@pytest.mark.parametrize("name", CELLS)
def test_committed_liberty_passes_its_check(fresh, name, tmp_path):
    """liberty.check on the committed files with this run's figures handed
    in: fresh, OpenSTA clean, and a flop's model consistency and STA paths
    (a combinational cell: its off-grid point)."""
    ok, why = liberty.check(Cell(name, build=own_build(name, tmp_path)), figs=fresh(name))
    assert ok, why


# ---------------------------------------------------------------- the edges, on every cell

NUM = r"-?\d+\.\d+(?:[eE][-+]?\d+)?"
# kind: (first group or attribute of this pattern in the file, its name in the reasons)
KINDS = {
    "delay": (r'cell_rise \("\w+"\) \{.*?values\((.*?)\);', "cell_rise"),
    "transition": (r'fall_transition \("\w+"\) \{.*?values\((.*?)\);', "fall_transition"),
    "constraint": (r'rise_constraint \("\w+"\) \{.*?values\((.*?)\);', "rise_constraint"),
    "output energy": (r'rise_power \("power_outputs_1"\) \{.*?values\((.*?)\);', "rise_power"),
    "pin energy": (r'fall_power \("power_inputs_1"\) \{.*?values\((.*?)\);', "fall_power"),
    "capacitance": (r"\n\s*capacitance : (" + NUM + ");", "capacitance"),
    "leakage": (r"leakage_power \(\) \{\s*value : (" + NUM + ");", "leakage_power"),
    "cell leakage": (r"\n\s*cell_leakage_power : (" + NUM + ");", "cell_leakage_power"),
    "max_capacitance": (r"\n\s*max_capacitance : (" + NUM + ");", "max_capacitance"),
}


def nudge(text, kind, f):
    """One figure of `kind` (a middle non-zero value of the first such table,
    or the first such attribute) replaced by f(value)."""
    m = re.compile(KINDS[kind][0], re.S).search(text)
    nums = [n for n in re.finditer(NUM, m.group(1)) if float(n.group(0)) != 0]
    n = nums[len(nums) // 2]
    a, b = m.start(1) + n.start(), m.start(1) + n.end()
    return text[:a] + f"{f(float(n.group(0))):.10f}" + text[b:]


def _kinds(name):
    """The kinds the cell's committed tt file has (all of them if it is
    missing: the tests then fail on the missing file)."""
    p = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "views", name, f"{name}__{TT}.lib")
    text = open(p).read() if os.path.isfile(p) else ""
    return [k for k in sorted(KINDS) if not text or re.compile(KINDS[k][0], re.S).search(text)]


@pytest.mark.parametrize("factor", FACTORS)
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name,kind", [(n, k) for n in CELLS for k in _kinds(n)])
def test_edges(fresh, tmp_path, name, kind, corner, factor):
    """One committed figure 1.2% off the fresh run fails (that figure alone),
    0.8% off passes; a constraint 1.2 t / 0.8 t off (t its bracket
    tolerance; the flops' first rise_constraint table is the clock's high
    pulse width, its middle point on its floor, the full-swing ramp)."""
    c, paths, _ = copy(name, tmp_path, (corner,))
    figs = fresh(name, (corner,))
    why = new_reasons(lambda: check_fresh(c, paths, figs),
                      lambda: edit_file(paths[corner], lambda t: nudge(t, kind, move(kind == "constraint", factor))))
    if abs(factor - 1) > 0.01:
        assert len(why) == 1 and why[0].startswith(corner) and KINDS[kind][1] in why[0], why
    else:
        assert why == [], why


# ---------------------------------------------------------------- the edges, on the flops' own figures

# flop: [(pin, timing_type, related pin or None, table, i, j)]
FLOP_FIGURES = {
    "al_dfrbp2h_1": [("D", "setup_rising", None, "rise_constraint", 0, 0), ("D", "hold_rising", None, "fall_constraint", 1, 2),
                     ("RESET_B", "recovery_rising", None, "rise_constraint", 2, 1),
                     ("RESET_B", "removal_rising", None, "rise_constraint", 1, 1),
                     ("CLK", "min_pulse_width", None, "rise_constraint", 0, 0),
                     ("Q_N", "rising_edge", None, "cell_fall", 3, 3), ("Q_N", "preset", None, "cell_rise", 3, 3),
                     ("Q", "clear", None, "fall_transition", 2, 5)],
    "al_dfbbp2h_1": [("SET_B", "recovery_rising", "CLK", "rise_constraint", 1, 0),
                     ("SET_B", "removal_rising", "CLK", "rise_constraint", 0, 0),
                     ("RESET_B", "non_seq_setup_rising", "SET_B", "rise_constraint", 1, 1),
                     ("RESET_B", "non_seq_hold_rising", "SET_B", "rise_constraint", 2, 2),
                     ("SET_B", "non_seq_setup_rising", "RESET_B", "rise_constraint", 0, 0),
                     ("SET_B", "non_seq_hold_rising", "RESET_B", "rise_constraint", 1, 1),
                     ("SET_B", "min_pulse_width", "SET_B", "fall_constraint", 0, 1),
                     ("Q", "preset", "SET_B", "cell_rise", 3, 3), ("Q_N", "clear", "SET_B", "fall_transition", 3, 3)],
}


@pytest.mark.parametrize("factor", FACTORS)
@pytest.mark.parametrize("name,where", [(n, w) for n, ws in FLOP_FIGURES.items() for w in ws])
def test_flop_edges(fresh, tmp_path, name, where, factor):
    """A committed clear/preset figure 1.2% off the fresh run fails, 0.8%
    off passes; a constraint or non-seq figure 1.2 t off (t its bracket
    tolerance) fails, 0.8 t off passes, high and low."""
    pin, ttype, related, table, i, j = where
    c, paths, _ = copy(name, tmp_path, (TT,))
    figs = fresh(name, (TT,))
    fn = point(move(table.endswith("_constraint"), factor), i, j)
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(
        paths[TT], lambda t: set_values(t, timing_span(t, pin, ttype, related), table, fn)))
    if abs(factor - 1) > 0.01:
        assert len(why) == 1 and f"pin({pin})" in why[0] and table in why[0] and ttype in why[0], why
    else:
        assert why == [], why


# ---------------------------------------------------------------- one item off, the rest passes

FLOPS = sorted(FLOP_FIGURES)


@pytest.mark.parametrize("name", FLOPS)
def test_one_corner_off(fresh, tmp_path, name):
    """Only ss damaged (its CLK->Q rise 2% up): the one reason is ss's, tt passes."""
    c, paths, d = copy(name, tmp_path)
    figs = fresh(name)
    base = liberty.check(c, d, figs=figs)[1]
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(
        paths[SS], lambda t: set_values(t, timing_span(t, "Q", "rising_edge"), "cell_rise", point(lambda x: x * 1.02, 3, 3))))
    assert len(why) == 1 and why[0].startswith(SS + ":") and "pin(Q)" in why[0] and "[3][3]" in why[0], why
    ok, why = liberty.check(c, d, figs=figs)
    why = [w for w in why if w not in base]
    assert not ok and [w for w in why if w.startswith(SS + ":")] and not [w for w in why if w.startswith(TT)], why


@pytest.mark.parametrize("name", FLOPS)
def test_one_port_off(fresh, tmp_path, name):
    """Only Q_N damaged (its CLK->Q_N fall 2% down): the one reason names Q_N, Q passes."""
    c, paths, _ = copy(name, tmp_path)
    figs = fresh(name)
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(
        paths[TT], lambda t: set_values(t, timing_span(t, "Q_N", "rising_edge"), "cell_fall", point(lambda x: x * 0.98, 3, 3))))
    assert len(why) == 1 and why[0].startswith(TT + ":") and "pin(Q_N)" in why[0] and "pin(Q)" not in why[0], why


# ---------------------------------------------------------------- garbled or missing input

def _cut_mid_number(t):
    m = re.compile(r'pin \("Q"\) \{.*?values\("(' + NUM + ")", re.S).search(t) or re.search(r'values\("(' + NUM + ")", t)
    return t[:m.start(1) + 4]


def _cut_after_group(t):
    """Just after the closing brace of the first pin group (a whole group, the cell still open)."""
    a = t.index('pin ("')
    depth = 0
    for k in range(t.index("{", a), len(t)):
        depth += {"{": 1, "}": -1}.get(t[k], 0)
        if depth == 0:
            return t[:k + 1] + "\n"


CUTS = {"mid-number": _cut_mid_number, "after a group": _cut_after_group,
        "mid-attribute": lambda t: t[:t.index("cell_leakage_power : ") + 10]}


@pytest.mark.parametrize("how", sorted(CUTS))
@pytest.mark.parametrize("name", CELLS)
def test_cut_short_fails(fresh, tmp_path, name, how):
    """The committed file cut short inside its cell group fails with that
    reason alone (not as a list of missing entries)."""
    c, paths, d = copy(name, tmp_path)
    figs = fresh(name)
    base = liberty.check(c, d, figs=figs)[1]
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(paths[SS], CUTS[how]))
    assert len(why) == 1 and why[0].startswith(SS + ":") and "is cut short" in why[0], why
    ok, why = liberty.check(c, d, figs=figs)
    why = [w for w in why if w not in base]
    assert not ok and any("cut short" in w for w in why), why


def test_cut_short_edges():
    """The whole file is whole; one brace less (cut) or one more fails."""
    text = open(committed("al_dfrbp2h_1")[1][TT]).read()
    assert cut_short(text) is None and cut_short(text.rstrip()[:-1]).startswith("cut short: 1 group(s)")
    assert "closes no group" in cut_short(text + "}\n")
    assert cut_short(text.replace('when : "', 'when : "{', 1)) is None      # a brace inside a string is text


@pytest.mark.parametrize("name", CELLS)
def test_unbalanced_fails(fresh, tmp_path, name):
    c, paths, _ = copy(name, tmp_path)
    figs = fresh(name)
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(paths[TT], lambda t: t + "}\n"))
    assert len(why) == 1 and why[0].startswith(TT + ":") and "closes no group" in why[0], why


@pytest.mark.parametrize("name", CELLS)
def test_missing_file_fails(fresh, tmp_path, name):
    c, paths, d = copy(name, tmp_path)
    why = new_reasons(lambda: check_fresh(c, paths, fresh(name)), lambda: os.remove(paths[SS]))
    assert why == [f"{SS}: missing committed Liberty {paths[SS]}"], why
    ok, why = liberty.check(c, d, figs=fresh(name))
    assert not ok and why == [f"missing committed Liberty {paths[SS]}"], why


@pytest.mark.parametrize("name", ["al_dfrbp2h_1"])      # named: it runs in that cell's scope (tests/ciplugin.py SPLIT)
def test_corner_without_fresh_figures_fails(fresh, tmp_path, name):
    c, paths, _ = copy(name, tmp_path)
    figs = fresh(name)
    base = check_fresh(c, paths, figs)
    why = [w for w in check_fresh(c, paths, {TT: figs[TT]}) if w not in base]
    assert len(why) == 1 and why[0].startswith(SS + ": no fresh figures"), why


# ---------------------------------------------------------------- the bracket's own edges

def _entry(name, corner, pin, ttype, related, key, i, j):
    c, paths = committed(name)
    grid = kitref.flop_grid(corner, c, c.flop)
    ents = bracket.entries(c, grid, paths[corner])
    return next(e for e in ents if (e["pin"], e["type"], e["related"], e["key"], e["i"], e["j"]) ==
                (pin, ttype, related, key, i, j))


def _probe(tag, ok, **state):
    return dict(search=dict(kind="nonseq_setup", i=0, j=0, **state), tag=tag, x=0.1, ok=ok, ref=None, dq=None, why=None)


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_takes_every_state_in_either_order(order):
    """f + t must pass in every state, f - t fail in at least one: with two
    states, one failing at f - t (the worst) and one passing, the point
    holds; one state failing at f + t misses (both fail), whichever state
    comes first; every state passing at f - t misses (both pass)."""
    e = dict(f=0.1, t=0.001, floor=None)
    a, b = dict(phase=0, data=0), dict(phase=1, data=0)
    good = [_probe("hi", True, **a), _probe("lo", False, **a), _probe("hi", True, **b), _probe("lo", True, **b)]
    late = [_probe("hi", True, **a), _probe("lo", True, **a), _probe("hi", False, **b), _probe("lo", False, **b)]
    high = [_probe("hi", True, **a), _probe("lo", True, **a), _probe("hi", True, **b), _probe("lo", True, **b)]
    assert bracket._verdict(dict(e, probes=good[::order]))[0]
    ok, why = bracket._verdict(dict(e, probes=late[::order]))
    assert not ok and "both fail" in why and "phase=1 data=0: fails" in why and "phase=0 data=0: fails" not in why
    ok, why = bracket._verdict(dict(e, probes=high[::order]))
    assert not ok and "both pass" in why


@pytest.mark.parametrize("factor", FACTORS)
def test_one_corner_of_two_constraint_off(fresh, tmp_path, factor):
    """A setup point moved 1.2 t / 0.8 t in ss alone: ss's one reason, or none."""
    c, paths, _ = copy("al_dfrbp2h_1", tmp_path)
    figs = fresh("al_dfrbp2h_1")
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(
        paths[SS], lambda t: set_values(t, timing_span(t, "D", "setup_rising"), "rise_constraint", point(move(True, factor), 1, 1))))
    if abs(factor - 1) > 0.01:
        assert len(why) == 1 and why[0].startswith(SS + ": pin(D) setup_rising") and "[1][1]" in why[0], why
    else:
        assert why == [], why


@pytest.mark.parametrize("name,corner", [("al_dfbbp2h_1", TT)])   # in the scope that runs that fresh run
def test_one_state_of_several(fresh, tmp_path, name, corner):
    """A non-seq point (the worst of four CLK/D states) moved 1.2 t low: f + t
    fails in the worst state alone, the other states pass there: the point
    misses, naming that state."""
    c, paths, _ = copy("al_dfbbp2h_1", tmp_path, (TT,))
    figs = fresh("al_dfbbp2h_1", (TT,))
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(
        paths[TT], lambda t: set_values(t, timing_span(t, "RESET_B", "non_seq_setup_rising", "SET_B"), "rise_constraint",
                                        point(move(True, 0.988), 1, 1))))
    assert len(why) == 1 and "pin(RESET_B) non_seq_setup_rising related to SET_B rise_constraint[1][1]" in why[0], why
    assert "both fail" in why[0] and why[0].count(": fails") >= 1, why
    e = _entry("al_dfbbp2h_1", TT, "RESET_B", "non_seq_setup_rising", "SET_B", "rise_constraint", 1, 1)
    f = e["f"] - 1.2 * bracket.tolerance(e["f"])
    got, = bracket.recheck(c, TT, kitref.flop_grid(TT, c, c.flop), {(e["pin"], e["related"], e["type"], e["key"], 1, 1): f})
    hi = [p["ok"] for p in got["probes"] if p["tag"] == "hi"]
    assert len(hi) == 4 and hi.count(False) == 1, got["probes"]


@pytest.mark.parametrize("name", FLOPS)
def test_swapped_labels_fail_the_bracket(fresh, tmp_path, name):
    """The recovery and removal tables swapped (labels kept, as a writer
    swapping them writes): each point of both tables is probed at the other
    kind's value and misses."""
    c, paths, _ = copy(name, tmp_path, (TT,))
    figs = fresh(name, (TT,))
    why = new_reasons(lambda: check_fresh(c, paths, figs), lambda: edit_file(
        paths[TT], lambda t: swap_checks(t, "RESET_B", "recovery_rising", "removal_rising")))
    for t in ("recovery_rising", "removal_rising"):
        assert len([w for w in why if f"pin(RESET_B) {t} related to CLK" in w]) == 9, why
    assert all("RESET_B" in w for w in why), why


PROBE_EDITS = {
    "PROBE line removed": (lambda t: re.sub(r"^PROBE 0 x1 .*\n", "", t, flags=re.M), "its PROBE line is missing"),
    "reference not measured": (lambda t: re.sub(r"^(PROBE 0 ref \S+) \S+", r"\1 1e+99", t, flags=re.M),
                               "the reference delay was not measured"),
    "verdict garbled": (lambda t: re.sub(r"^(PROBE 0 x0) \S+", r"\1 nan", t, flags=re.M), "unreadable verdict"),
    "transient stopped": (lambda t: re.sub(r"^(PROBE 0 x0 \S+ \S+) \S+", r"\1 1", t, flags=re.M),
                          "stopped early"),
}


@pytest.mark.parametrize("how", sorted(PROBE_EDITS) + ["RESULT line removed"])
def test_garbled_probe_output_fails(tmp_path, how):
    """One setup point's probes run for real (the reference, f + t, f - t),
    then their log edited: a probe line removed, the reference's delay not
    measured, a verdict garbled, a transient stopped early each fail naming
    the probe; a RESULT line removed fails the deck."""
    c = built("al_dfrbp2h_1")
    grid = kitref.flop_grid(TT, c, c.flop)
    e = _entry("al_dfrbp2h_1", TT, "D", "setup_rising", "CLK", "rise_constraint", 1, 1)
    ents = bracket.entries(c, grid, None, {(e["pin"], e["related"], e["type"], e["key"], 1, 1): e["f"]})
    jobs = bracket.jobs(c, TT, deck.netlist(c), grid, ents)
    wd = str(tmp_path)
    res, _ = deck.run_all({TT: dict(jobs=jobs)}, wd)
    bracket.judge(ents, res, wd)
    assert ents[0]["ok"], ents[0]["why"]
    log = os.path.join(wd, jobs[0][0] + ".log")
    text = open(log).read()
    if how == "RESULT line removed":
        with pytest.raises(AlderError, match="0/1 points"):
            deck._rows(wd, jobs[0][0], dict(stdout=re.sub(r"^RESULT .*\n", "", text, flags=re.M), returncode=0,
                                            wall_s=0, cpu_s=0), 1)
        return
    edit, want = PROBE_EDITS[how]
    assert edit(text) != text
    open(log, "w").write(edit(text))
    bracket.judge(ents, res, wd)
    assert not ents[0]["ok"] and "did not run or could not be measured" in ents[0]["why"] and want in ents[0]["why"], \
        ents[0]["why"]


@pytest.mark.parametrize("at", [0, 0.8, 1.2, -0.8, -1.2])
def test_pulse_probes_around_its_floor(at):
    """A pulse width on its floor (the full-swing ramp) is probed there in
    every state; 0.8 t above or below it only at f + t (the boundary is never
    under the floor); 1.2 t above at f + t and f - t; 1.2 t below misses
    without a run (f + t under the floor)."""
    s = [dict(kind="pulse", pin="CLK", level=1, e=e, i=1, j=0, slews=(0.5, 0.5)) for e in (1, 0)]
    fl = 0.5 / deck.SLEW_FRAC
    f = fl + at * bracket.tolerance(fl)
    e = dict(f=f, t=bracket.tolerance(f), floor=fl, states=s)
    tags = sorted({tag for _, tag, _ in bracket._wanted(e)})
    assert tags == {0: ["floor"], 0.8: ["hi"], -0.8: ["hi"], 1.2: ["hi", "lo"], -1.2: []}[at], tags
    if at == -1.2:
        ok, why = bracket._verdict(dict(e, probes=[]))
        assert not ok and "below the pulse's floor" in why, why
