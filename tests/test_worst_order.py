"""Every reported worst value of the cross-check, the characteriser and the
cost table, on planted unequal inputs given in both orders: a min written
for a max (or the first for the greatest) fails here.  No simulation: the
figures' functions get hand-made result rows (the shapes their decks'
RESULT rows have), the tools they would call stubbed.

- xcheck.worst: the worst |sim/lib - 1| and the worst share of the
  tolerance, whose value counts the absolute part (a damaged copy that
  leaves it out fails test_worst_share_counts_the_absolute_part);
- alder.char.comb.figures: the worst state's delay and transition, the
  worst state's pin capacitance (rise and fall);
- alder.char.flop.figures: the worst state's clock-arc delay and
  transition, the pin capacitance (quiet states and arc events);
- alder.char.libtext.limit_load (max_capacitance): the worst of the tables;
- al_dfrbp2h_1's pulse-width tables: the worst (largest) state's width;
- alder.costs: the longest scope and each scope's span."""
from types import SimpleNamespace

import pytest

from alder import costs, xcheck
from alder.char import comb, flop as flopmod, libtext
from conftest import load_copy

TT = "tt_025C_1v80"
ORDERS = pytest.mark.parametrize("order", [1, -1], ids=["as given", "reversed"])


# ---------------------------------------------------------------- xcheck.worst

def _rows():
    """Three cell_rise rows of one corner: ratios 1.01, 0.97 (the worst
    |sim/lib - 1|, below 1) and 1.015 on a row with an absolute part."""
    R = xcheck.Row
    return [R(TT, "cell_rise", "a", 1e-10, 1.01e-10, True),
            R(TT, "cell_rise", "b", 2e-10, 1.94e-10, False),
            R(TT, "cell_rise", "c", 1e-10, 1.015e-10, True, slack=0.5e-12)]


@ORDERS
def test_worst_ratio_is_the_greatest(order):
    rows = _rows()[::order]
    assert all(r.ok for r in rows), [r.text() for r in rows]
    (k, (w, u)), = xcheck.worst(rows).items()
    assert k == (TT, "cell_rise")
    assert w == pytest.approx(0.03, rel=1e-9)          # |0.97 - 1|; a min would give 0.01
    # shares: 0.01/0.02 = 0.5, 0.06e-10/(0.04 x 2e-10) = 0.75, 0.015e-10/(0.02e-10 + 0.005e-10) = 0.6
    assert u == pytest.approx(0.75, rel=1e-9)


@ORDERS
def test_worst_per_corner_and_type_apart(order):
    """Two corners and a grouped kind: each key its own worst."""
    R = xcheck.Row
    rows = [R(TT, "cell_rise", "a", 1e-10, 1.01e-10, True), R("ss", "cell_rise", "a", 1e-10, 0.985e-10, True),
            R(TT, "cell_rise", "q", 1e-10, 1.018e-10, True, group="datasheet"),
            R(TT, "cell_rise", "b", 1e-10, 1.005e-10, True), R("ss", "cell_rise", "b", 1e-10, 1.002e-10, True)][::order]
    w = xcheck.worst(rows)
    assert set(w) == {(TT, "cell_rise"), ("ss", "cell_rise"), (TT, "cell_rise [datasheet]")}
    assert w[(TT, "cell_rise")][0] == pytest.approx(0.01, rel=1e-9)
    assert w[("ss", "cell_rise")][0] == pytest.approx(0.015, rel=1e-9)
    assert w[(TT, "cell_rise [datasheet]")][0] == pytest.approx(0.018, rel=1e-9)


def _share_of_absolute_row(mod):
    """The share mod.worst reports for one energy row whose tolerance is
    mostly its absolute part (3% of 1e-13 J + 2% of a 1e-12 J scale)."""
    r = mod.Row(TT, "rise_power", "e", 1e-13, 1.2e-13, True, scale=1e-12)
    assert r.ok, r.text()                                # 2e-14 off against 3e-15 + 2e-14
    return mod.worst([r])[(TT, "rise_power")][1]


def test_worst_share_counts_the_absolute_part():
    assert _share_of_absolute_row(xcheck) == pytest.approx(2e-14 / 2.3e-14, rel=1e-9)


def _copy(tmp_path, old, new, why):
    return load_copy(tmp_path, "alder/xcheck/__init__.py", old, new, why, "tests/test_worst_order.py")


def test_share_without_the_absolute_part_is_caught(tmp_path):
    bug = _copy(tmp_path, "used = abs(r.sim - r.lib) / (r.tol * abs(r.lib) + r.slack)",
                "used = abs(r.sim - r.lib) / (r.tol * abs(r.lib))", "the share leaves out the absolute part")
    got = _share_of_absolute_row(bug)
    assert got == pytest.approx(2e-14 / 3e-15, rel=1e-9)             # 667%: what the damage reports
    with pytest.raises(AssertionError):
        assert got == pytest.approx(2e-14 / 2.3e-14, rel=1e-9)


def test_worst_min_for_max_is_caught(tmp_path):
    bug = _copy(tmp_path, "out[k] = (max(a, abs(r.ratio - 1)), max(b, used))",
                "out[k] = (min(a, abs(r.ratio - 1)) if k in out else abs(r.ratio - 1), min(b, used) if k in out "
                "else used)", "the least of a type reported for its worst")
    for order in (1, -1):
        (w, u), = bug.worst(_rows()[::order]).values()
        assert w == pytest.approx(0.01, rel=1e-9) and u == pytest.approx(0.5, rel=1e-9)


# ---------------------------------------------------------------- the characteriser: a gate

def _comb_results(vals):
    """comb.figures' inputs for one arc (pin A) in two states at one grid
    point; vals: per state (cell_rise, cell_fall, rise_tr, fall_tr ns,
    rise charge, fall charge fC)."""
    cell = SimpleNamespace(name="al_fake_1", inputs=["A"])
    plan = dict(arcs={"A": dict(sense="positive_unate", sens=["s0", "s1"])}, slews=[0.1], loads=[0.01], pslews=[0.1])
    vdd = 1.8
    d, meta = {}, []
    for k, (dr, df, tr, tf, qa, qb) in enumerate(vals):
        meta.append((k, "A", f"s{k}", "positive_unate"))
        d.update({f"dr{k}": dr * 1e-9, f"df{k}": df * 1e-9, f"tr{k}": tr * 1e-9, f"tf{k}": tf * 1e-9,
                  f"ea{k}": -1e-14 / vdd, f"eb{k}": -2e-14 / vdd, f"qa{k}": -qa * 1e-15, f"qb{k}": qb * 1e-15})
    results = [(TT, ("tt_delay0", "", 1, "delay", meta, 1), [(0, 0, 1.0, d)]),
               (TT, ("tt_leak", "", 1, "leak", [(0,), (1,)], 1), [(0, 0, 1.0, {})])]
    return cell, plan, results


COMB_STATES = [(0.10, 0.31, 0.22, 0.05, 1.9, 2.6), (0.20, 0.12, 0.11, 0.08, 2.7, 1.8)]


@ORDERS
def test_comb_worst_state(monkeypatch, order):
    monkeypatch.setattr(comb.leakage, "comb_figures", lambda name, vecs, d, vdd: [((0,), 1.0), ((1,), 3.0)])
    cell, plan, results = _comb_results(COMB_STATES[::order])
    fig = comb.figures(cell, TT, plan, results)
    a, p = fig["arcs"]["A"], fig["pins"]["A"]
    got = {n: a[n][0][0] for n in comb.TIMING}
    assert got == pytest.approx({"cell_rise": 0.20, "cell_fall": 0.31, "rise_transition": 0.22,
                                 "fall_transition": 0.08}, rel=1e-9), got
    vdd = 1.8
    assert p["rise_capacitance"] == pytest.approx(2.7e-3 / vdd, rel=1e-9)       # pF, the larger charge
    assert p["fall_capacitance"] == pytest.approx(2.6e-3 / vdd, rel=1e-9)
    assert p["capacitance"] == pytest.approx((2.7e-3 + 2.6e-3) / 2 / vdd, rel=1e-9)
    assert len(a["per_state"]) == 2


# ---------------------------------------------------------------- the characteriser: a flop

FLOP = SimpleNamespace(clock="CLK", edge="rising", asyncs=[], outputs={"Q": "IQ"}, clocked_on="CLK", next_state="D",
                       clear=None, preset=None, clear_preset_var=None)


def _flop_fig(monkeypatch, arcs, quiet_rise, quiet_fall):
    """flop.figures on one clock arc of Q at one grid point: arcs [(q1,
    delay ns, transition ns, charge fC)] its windows (states); the pins'
    quiet-state capacitances (pF) planted."""
    vdd = 1.8
    mid = 0
    monkeypatch.setattr(flopmod.pins, "figures", lambda *a: {
        "CLK": dict(rise_power=[0.0], fall_power=[0.0], states_rise_capacitance=list(quiet_rise),
                    states_fall_capacitance=list(quiet_fall)),
        "D": dict(rise_power=[0.0], fall_power=[0.0], states_rise_capacitance=[1e-3], states_fall_capacitance=[1e-3])})
    monkeypatch.setattr(flopmod.leakage, "flop_figures", lambda *a: [("CLK&D", 1.0)])
    monkeypatch.setattr(flopmod.arcstate, "arc_tstop", lambda *a: 0.0)
    monkeypatch.setattr(flopmod, "_checks", lambda *a: [])
    monkeypatch.setattr(flopmod.kitref, "kit_twin", lambda cell: "kit_twin")
    wins, d = [], {}
    for n, (q1, dl, tr, q) in enumerate(arcs):
        wins.append(("CLK", 1, False, ("clk", 1 - q1, q1), "clk"))
        d.update({f"d{n}_0": dl * 1e-9, f"t{n}_0": tr * 1e-9, f"e{n}_0": -1e-14 / vdd, f"q{n}_0": -q * 1e-15})
    grid = dict(outputs={"Q": ([0.1], [0.01])}, pslews=[0.1], related=[0.1], constrained=[0.1], pulse=[0.1])
    plan = dict(flop=FLOP, grid=grid, slews=[0.1], outs=["Q"])
    results = [(TT, ("tt_pins0", "", 1, "pins", [], 1), []),
               (TT, ("tt_leak", "", 1, "leak", [], 1), [(0, 0, 1.0, {})]),
               (TT, ("tt_arc0", "", 1, "delay", (["Q"], wins, 0, list(range(len(arcs)))), 1),
                [(mid, 0, 1.0, d)])]
    return flopmod.figures(SimpleNamespace(name="al_fake_1", outputs=["Q"]), TT, plan, results)


FLOP_ARCS = [(1, 0.30, 0.09, 1.0), (1, 0.34, 0.07, 1.2), (0, 0.41, 0.05, 0.9), (0, 0.38, 0.06, 1.1)]


@ORDERS
def test_flop_worst_state_delay_and_transition(monkeypatch, order):
    fig = _flop_fig(monkeypatch, FLOP_ARCS[::order], [1e-3], [1e-3])
    a = fig["outputs"]["Q"]["arcs"]["CLK"]
    got = {n: a[n][0][0] for n in flopmod.TABLES}
    assert got == pytest.approx({"cell_rise": 0.34, "rise_transition": 0.09, "cell_fall": 0.41,
                                 "fall_transition": 0.06}, rel=1e-9), got


@ORDERS
@pytest.mark.parametrize("where", ["quiet state", "arc event"])
def test_flop_pin_capacitance_worst(monkeypatch, order, where):
    """The pin's capacitance is the largest of its quiet states and its arc
    events (either order, either the greatest; the arcs are CLK's rising
    edges, so they feed its rise capacitance only)."""
    vdd = 1.8
    quiet = [0.3e-3, 2.0e-3, 1.1e-3] if where == "quiet state" else [0.3e-3, 0.2e-3, 0.5e-3]
    fig = _flop_fig(monkeypatch, FLOP_ARCS[::order], quiet[::order], quiet[::-order])
    e = fig["pins"]["CLK"]
    events = [q * 1e-3 / vdd for *_, q in FLOP_ARCS]          # pF: the largest 1.2 fC / 1.8 V
    want = max(quiet + events)
    assert want == (2.0e-3 if where == "quiet state" else 1.2e-3 / vdd)
    assert e["rise_capacitance"] == pytest.approx(want, rel=1e-9)
    assert e["fall_capacitance"] == pytest.approx(max(quiet), rel=1e-9)


# ---------------------------------------------------------------- max_capacitance

@ORDERS
def test_limit_load_takes_the_worst_table(order):
    """The load where the worst of the tables reaches the limit: table B
    (1.5 ns at the middle load) crosses first; a min would take A's."""
    loads = [0.01, 0.1, 0.2]
    a = [[0.2, 0.9, 1.3], [0.3, 1.0, 1.45]]
    b = [[0.25, 1.1, 1.9], [0.3, 1.2, 2.1]]
    got = libtext.limit_load(loads, [a, b][::order], limit=1.5)
    assert got == pytest.approx(0.1 + (1.5 - 1.2) / (2.1 - 1.2) * 0.1, rel=1e-12)
    assert libtext.limit_load(loads, [a][::order], limit=1.5) == 0.2        # A alone never reaches it


# ---------------------------------------------------------------- al_dfrbp2h_1's constraint tables

@ORDERS
def test_rb_pulse_width_is_the_worst_state(order):
    """al_dfrbp2h_1's min_pulse_width points take the largest of their
    states (CLK: its two captured values per level; RESET_B: its four
    CLK/D states), in either order of the searches."""
    from alder.cell import Cell
    from alder.char import constraint, kitref
    cell = Cell("al_dfrbp2h_1")
    f = cell.flop
    grid = kitref.flop_grid(TT, cell, f)
    ss = constraint.searches(cell, f, grid)
    clk = {(1, 0): 0.05, (1, 1): 0.02, (0, 0): 0.01, (0, 1): 0.04}                  # (level, e)
    rst = {(0, 0): 0.003, (0, 1): 0.031, (1, 0): -0.01, (1, 1): 0.017}             # (data, phase)

    def value(s):
        base = 0.1 * s["i"] + 0.01 * s["j"]
        if s["kind"] == "pulse" and s["pin"] == "CLK":
            return base + clk[(s["level"], s["e"])]
        if s["kind"] == "pulse":
            return base + rst[(s["data"], s["phase"])]
        return base
    cons = [(s, value(s)) for s in ss][::order]
    n = len(grid["pulse"]) if isinstance(grid["pulse"], list) else 3
    ch = {(p, c["type"]): c for p in ("CLK", "RESET_B") for c in flopmod._checks(f, p, cons, grid)}
    mpw = ch[("CLK", "min_pulse_width")]
    assert mpw["rise_constraint"] == pytest.approx([0.1 * i + 0.05 for i in range(n)], rel=1e-9)   # high pulse
    assert mpw["fall_constraint"] == pytest.approx([0.1 * i + 0.04 for i in range(n)], rel=1e-9)
    assert ch[("RESET_B", "min_pulse_width")]["fall_constraint"] == \
        pytest.approx([0.1 * i + 0.031 for i in range(n)], rel=1e-9)


# ---------------------------------------------------------------- the cost table's longest scope

def _rec(scope, t0, wall, cpu=1.0):
    return dict(nodeid=f"{scope}::t", module=scope.rsplit("/", 1)[-1], scope=scope, phase="call", cpu_s=cpu,
                wall_s=wall, t0=t0, cell="other", kind="other", worker="gw0")


# scope a: 5 .. 45 (40 s, its first record not its earliest); b: 0 .. 30; c: 50 .. 52
RECS = [_rec("tests/a.py", 20, 25), _rec("tests/a.py", 5, 3), _rec("tests/b.py", 0, 30), _rec("tests/a.py", 10, 2),
        _rec("tests/c.py", 50, 2)]


@ORDERS
def test_scope_walls_span_first_start_to_last_end(order):
    assert costs.scope_walls(RECS[::order]) == pytest.approx({"tests/a.py": 40, "tests/b.py": 30, "tests/c.py": 2})


@ORDERS
def test_cost_table_names_the_longest_scope(order):
    lines, _ = costs.table(RECS[::order], dict(wall_s=100, cores=8, workers=1), tcount=lambda c: None)
    text = "\n".join(lines)
    assert "longest scope (one worker, serial): tests/a.py 40.0 s wall, 40% of the run's wall" in text, text


# ---------------------------------------------------------------- the strike's bisection bracket

@pytest.mark.parametrize("steps", ["descending", "ascending"])
def test_strike_bracket_lowest_flip_highest_hold(steps):
    """alder.strike.run._bracket: Qcrit lies in (lo, hi], hi the lowest
    charge that flipped, lo the highest below it that held, whatever the
    order of the bisection's probes; a hold above hi (on the grid) is kept
    apart, not taken for lo."""
    from alder.strike import deck as dk, run as srun
    s = SimpleNamespace(qlo=1e-15, qmax=16e-15, steps=3)
    g = dk.grid(s.qlo, s.qmax)
    assert len(g) == 9 and g[4] == pytest.approx(4e-15)
    scan = [(q, 4e-15 * (1 - 1e-9) < q and k != 7) for k, q in enumerate(g)]     # flips from 4 fC; 11.3 fC holds
    bis = [(3.9e-15, True), (3.5e-15, True), (3.0e-15, False)]
    pr = scan + (bis if steps == "descending" else bis[::-1])
    lo, hi, above = srun._bracket(s, "n1", pr, (3.0e-15, 3.5e-15), "test")
    assert (lo, hi) == (3.0e-15, 3.5e-15)
    assert above == (g[7],)
    with pytest.raises(srun.AlderError, match="is not the probes'"):
        srun._bracket(s, "n1", pr, (2.83e-15, 4e-15), "test")


# ---------------------------------------------------------------- the committed runs' worst values, checked by hand

@pytest.mark.parametrize("damage", ["none", "min for max", "share without the absolute part"])
def test_worst_reasons_catches_a_wrong_worst(tmp_path, damage):
    """tests/test_xcheck_seq.worst_reasons (which the flops' clean runs'
    worst values must pass): empty on xcheck.worst of planted rows, either
    order; a reason naming the key on a damaged copy's worst."""
    from test_xcheck_seq import worst_reasons
    R = xcheck.Row
    rows = _rows() + [R(TT, "rise_power", "e", 1e-13, 1.2e-13, True, scale=1e-12)]
    mod = xcheck
    if damage == "min for max":
        mod = _copy(tmp_path, "out[k] = (max(a, abs(r.ratio - 1)), max(b, used))",
                    "out[k] = (min(a, abs(r.ratio - 1)) if k in out else abs(r.ratio - 1), min(b, used) if k in out "
                    "else used)", "the least of a type reported for its worst")
    elif damage == "share without the absolute part":
        mod = _copy(tmp_path, "used = abs(r.sim - r.lib) / (r.tol * abs(r.lib) + r.slack)",
                    "used = abs(r.sim - r.lib) / (r.tol * abs(r.lib))", "the share leaves out the absolute part")
    for order in (1, -1):
        why = worst_reasons(rows[::order], mod.worst(rows[::order]))
        if damage == "none":
            assert why == []
        else:
            key = "cell_rise" if damage == "min for max" else "rise_power"
            assert why and all(key in w for w in why) and "the rows' worst is" in why[0], why
