"""alder.xcheck on the flip-flop al_dfrbp2h_1: the Liberty under test passes
the independent cross-check; damaged copies (made in tmp_path) fail it on
the entry meant: a setup swapped with a hold, recovery with removal, a clear
arc labelled preset, a clk->Q halved, a min_pulse_width halved, the CLK pin
power halved or its sign swapped, rise and fall constraints swapped, two
leakage `when`s swapped, the best state's figure written for the worst; and
each new tolerance gate fails just past its limit on each side and passes
just inside.  Simulations are cached per deck: only damage that changes
what is simulated (a label that changes a stimulus) costs a run.

The Liberty under test and the netlist it describes (subject()): the
committed views/al_dfrbp2h_1 (before they exist, a development copy in
build/al_dfrbp2h_1/xcheck/lib, never committed) with the netlist its header
names (the hand schematic while the cell has no layout) or the cell's R+C
netlist.  XCHECK_LIB and XCHECK_NETLIST override both.
"""
import glob
import os
import re
import shutil

import pytest

import libedit as E
from alder import ROOT, AlderError, xcheck
from alder.cell import Cell
from alder.xcheck import cons, seqarcs

NAME = "al_dfrbp2h_1"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
CORNERS = [TT, SS]


def subject(cell):
    """(folder with the Liberty files under test, netlist to simulate): the
    folder is XCHECK_LIB, else views/<cell> when it holds the Liberty, else
    the development copy build/<cell>/xcheck/lib; the netlist is
    XCHECK_NETLIST, else the development netlist the Liberty's header names
    (alder.char writes "from the development netlist <path>" while the cell
    has no layout), else the cell's R+C netlist (built if missing)."""
    lib = os.environ.get("XCHECK_LIB")
    if not lib:
        lib = cell.views if glob.glob(os.path.join(cell.views, NAME + "__*.lib")) else \
            os.path.join(cell.build, "xcheck", "lib")
    files = sorted(glob.glob(os.path.join(lib, NAME + "__*.lib")))
    if not files:
        raise AlderError(f"{NAME}: no Liberty under test: neither views/{NAME}/ nor {lib} has {NAME}__*.lib")
    net = os.environ.get("XCHECK_NETLIST")
    if not net:
        head = open(files[0]).read(2000)
        m = re.search(r"from the development netlist (\S+)", head[:head.find("library (")])
        net = os.path.join(ROOT, m.group(1)) if m else None
    if not net:
        net = os.path.join(cell.build, "pex", NAME + ".pex.spice")
        if not os.path.isfile(net):
            from alder import extract
            from alder.steps import step_gds
            step_gds(None, cell)
            extract.pex_netlist(cell.gds, cell.name, cell.sub("pex"))
    return lib, net


@pytest.fixture(scope="module")
def flop():
    c = Cell(NAME)
    views, net = subject(c)
    return c, views, net


@pytest.fixture(scope="module")
def clean(flop):
    c, views, net = flop
    return xcheck.run(c, views, netlist=net)


def lib_path(views, corner):
    return os.path.join(views, f"{NAME}__{corner}.lib")


def damaged(flop, tmp_path, corner, edit):
    """A copy of the Liberty files with `corner`'s edited."""
    c, views, net = flop
    d = os.path.join(str(tmp_path), "views")
    os.makedirs(d)
    for p in glob.glob(os.path.join(views, NAME + "__*.lib")):
        shutil.copy(p, d)
    p = lib_path(d, corner)
    text = open(p).read()
    new = edit(text)
    assert new != text, "the damage changed nothing"
    open(p, "w").write(new)
    return d


def run(flop, views):
    c, _, net = flop
    return xcheck.run(c, views, netlist=net)


def _id(r):
    return r.corner, r.kind, r.group, r.key


def fails(flop, views, kinds, corner, clean):
    """The damaged copy fails on a row of one of `kinds` that the Liberty
    under test passes (a row failing already proves nothing)."""
    ok, rows = run(flop, views)
    was_ok = {_id(r) for r in clean[1] if r.ok}
    bad = [r for r in rows if not r.ok and r.corner == corner]
    new = [r for r in bad if _id(r) in was_ok]
    assert not ok and new, "the damaged copy fails nowhere the Liberty under test passes"
    got = {r.kind for r in new}
    assert got & set(kinds), f"expected a failing {kinds}, got:\n" + "\n".join(r.text() for r in new[:12])
    return new


# ---------------------------------------------------------------- the Liberty under test

SEQ_KINDS = [("setup_rising", None), ("hold_rising", None), ("recovery_rising", None), ("removal_rising", None),
             ("min_pulse_width", None), ("cell_rise", "clock"), ("cell_fall", "clock"), ("rise_transition", "clock"),
             ("fall_transition", "clock"), ("rise_power", "clock"), ("fall_power", "clock"), ("cell_fall", "async"),
             ("cell_rise", "async"), ("fall_transition", "async"), ("rise_transition", "async"),
             ("fall_power", "async"), ("rise_power", "async"), ("pin_rise_power", "clock"),
             ("pin_fall_power", "clock"), ("pin_rise_power", None), ("pin_fall_power", None), ("capacitance", None),
             ("rise_capacitance", None), ("fall_capacitance", None), ("leakage", None), ("cell_leakage_power", None),
             ("max_capacitance", None), ("function", None)]


def test_flop_passes(clean):
    ok, rows = clean
    assert ok, "\n".join(r.text() for r in rows if not r.ok)
    have = {(r.corner, r.kind, r.group) for r in rows}
    for corner in CORNERS:
        for k, g in SEQ_KINDS:
            assert (corner, k, g) in have, f"{corner} {k} [{g}] not checked"


def test_every_check_has_grid_and_offgrid_points(clean):
    ok, rows = clean
    for corner in CORNERS:
        for k in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width",
                  "cell_rise", "cell_fall", "pin_rise_power"):
            rs = [r for r in rows if r.corner == corner and r.kind == k]
            assert any(r.grid for r in rs) and any(not r.grid for r in rs), (corner, k)


def test_report_worst_ratio_per_type(clean):
    """The worst |sim/lib - 1| per entry type, printed (the issue note quotes
    it); every new entry type has one at both corners."""
    ok, rows = clean
    w = xcheck.worst(rows)
    print("\n" + "\n".join(f"{c} {k}: {a:.2%} ({u:.0%} of its tolerance)" for (c, k), (a, u) in sorted(w.items())))
    for corner in CORNERS:
        for k in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width",
                  "cell_rise [clock]", "cell_fall [async]", "pin_rise_power [clock]"):
            assert (corner, k) in w, (corner, k)


# ---------------------------------------------------------------- damaged copies

def _swap_whens(text):
    """The two leakage states whose values differ most exchange their `when`."""
    pairs = re.findall(r'leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : "([^"]+)";', text)
    (va, a), (vb, b) = min(pairs, key=lambda p: float(p[0])), max(pairs, key=lambda p: float(p[0]))
    return text.replace(f'"{a}"', "@@").replace(f'"{b}"', f'"{a}"').replace("@@", f'"{b}"')


def _scale(where, name, f):
    return lambda t: E.scale_table(t, where, name, f)


DAMAGE = {
    "setup swapped with hold": (lambda t: E.swap_attrs(t, ("check", "D", "setup_rising"), ("check", "D", "hold_rising"),
                                                       "timing_type"), ["setup_rising", "hold_rising"]),
    "recovery swapped with removal": (lambda t: E.swap_attrs(t, ("check", "RESET_B", "recovery_rising"),
                                                             ("check", "RESET_B", "removal_rising"), "timing_type"),
                                      ["recovery_rising", "removal_rising"]),
    "clear arc labelled preset": (lambda t: E.edit_attr(t, ("arc", "Q", "RESET_B"), "timing_type", lambda v: "preset"),
                                  ["function", "cell_rise", "cell_fall"]),
    "clear arc sense inverted": (lambda t: E.edit_attr(t, ("arc", "Q", "RESET_B"), "timing_sense",
                                                       lambda v: "negative_unate"), ["function", "cell_fall"]),
    "clk->Q rise halved": (_scale(("arc", "Q", "CLK"), "cell_rise", 0.5), ["cell_rise"]),
    "clk->Q_N fall halved": (_scale(("arc", "Q_N", "CLK"), "cell_fall", 0.5), ["cell_fall"]),
    "clk->Q rise and fall swapped": (lambda t: E.swap_tables(t, ("arc", "Q", "CLK"), "cell_rise", "cell_fall"),
                                     ["cell_rise", "cell_fall"]),
    "clear arc delay halved": (_scale(("arc", "Q", "RESET_B"), "cell_fall", 0.5), ["cell_fall"]),
    "CLK high min_pulse_width halved": (_scale(("check", "CLK", "min_pulse_width"), "rise_constraint", 0.5),
                                        ["min_pulse_width"]),
    "CLK low min_pulse_width halved": (_scale(("check", "CLK", "min_pulse_width"), "fall_constraint", 0.5),
                                       ["min_pulse_width"]),
    "RESET_B min_pulse_width halved": (_scale(("check", "RESET_B", "min_pulse_width"), "fall_constraint", 0.5),
                                       ["min_pulse_width"]),
    "CLK high and low pulse swapped": (lambda t: E.swap_tables(t, ("check", "CLK", "min_pulse_width"),
                                                               "rise_constraint", "fall_constraint"), ["min_pulse_width"]),
    "CLK pin rise power halved": (_scale(("pin_power", "CLK"), "rise_power", 0.5), ["pin_rise_power"]),
    "CLK pin fall power halved": (_scale(("pin_power", "CLK"), "fall_power", 0.5), ["pin_fall_power"]),
    "CLK pin power sign swapped": (_scale(("pin_power", "CLK"), "rise_power", -1), ["pin_rise_power"]),
    "CLK pin rise and fall power swapped": (lambda t: E.swap_tables(t, ("pin_power", "CLK"), "rise_power", "fall_power"),
                                            ["pin_rise_power", "pin_fall_power"]),
    "clk->Q energy halved": (_scale(("arc_power", "Q", "CLK"), "rise_power", 0.5), ["rise_power"]),
    "setup rise and fall constraint swapped": (lambda t: E.swap_tables(t, ("check", "D", "setup_rising"),
                                                                       "rise_constraint", "fall_constraint"),
                                               ["setup_rising"]),
    "hold rise and fall constraint swapped": (lambda t: E.swap_tables(t, ("check", "D", "hold_rising"),
                                                                      "rise_constraint", "fall_constraint"),
                                              ["hold_rising"]),
    "setup halved": (_scale(("check", "D", "setup_rising"), "fall_constraint", 0.5), ["setup_rising"]),
    "removal halved": (_scale(("check", "RESET_B", "removal_rising"), "rise_constraint", 0.5), ["removal_rising"]),
    "two leakage whens swapped": (_swap_whens, ["leakage"]),
    "a leakage state doubled": (lambda t: E.edit_attr(t, ("leakage", "RESET_B&CLK&D&Q&!Q_N"), "value",
                                                      lambda v: 2 * float(v)), ["leakage"]),
    "CLK capacitance halved": (lambda t: E.edit_attr(t, ("pin", "CLK"), "capacitance", lambda v: float(v) / 2),
                               ["capacitance"]),
    "D rise capacitance doubled": (lambda t: E.edit_attr(t, ("pin", "D"), "rise_capacitance",
                                                         lambda v: 2 * float(v)), ["rise_capacitance"]),
    "clk->Q_N transitions swapped": (lambda t: E.swap_tables(t, ("arc", "Q_N", "CLK"), "rise_transition",
                                                             "fall_transition"), ["rise_transition", "fall_transition"]),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("what", sorted(DAMAGE))
def test_damage_fails(flop, clean, tmp_path, what, corner):
    edit, kinds = DAMAGE[what]
    fails(flop, damaged(flop, tmp_path, corner, edit), kinds, corner, clean)


# ---------------------------------------------------------------- the best state's figure for the worst

def _variants(flop, corner):
    """{(pin, table, label): [value per variant]} of the cross-check's own pulse searches."""
    c, views, net = flop
    from alder.xcheck import bench, libview
    v = libview.View(lib_path(views, corner))
    ctx = bench.Ctx(NAME, net, v, os.path.join(c.build, "xcheck", corner))
    hist, refs, errs, reqs = cons._walk(ctx, _waves(flop, ctx))
    assert not reqs
    out = {}
    for s in hist:
        if s.kind == "min_pulse_width":
            out.setdefault((s.c["pin"], s.table, s.label, s.ij), []).append(cons.value(s, hist[s])[0])
    return out


def _waves(flop, ctx):
    """The waveforms of the cross-check's decks (from the cache)."""
    from alder.xcheck import bench
    waves = {}
    while True:
        reqs = [r for m in (seqarcs, cons) for r in m.requests(ctx, waves) if (ctx.view.corner, r[1]) not in waves]
        if not reqs:
            return waves
        waves.update(bench.run_all(reqs))


@pytest.mark.parametrize("corner", CORNERS)
def test_pulse_width_of_the_better_case_fails(flop, clean, tmp_path, corner):
    """min_pulse_width is the worse of storing 1 and storing 0 (clock) or of
    the two clock levels (RESET_B); the better one written instead fails."""
    var = _variants(flop, corner)
    (pin, table, label, ij), vals = max(((k, v) for k, v in var.items() if k[3] is not None),
                                        key=lambda kv: max(kv[1]) - min(kv[1]))
    assert max(vals) > 1.2 * min(vals), f"the variants of {pin} {table} {label} hardly differ: {vals}"
    edit = lambda t: E.edit_point(t, ("check", pin, "min_pulse_width"), table, ij[0], None,
                                  lambda x: min(vals) * 1e9)
    fails(flop, damaged(flop, tmp_path, corner, edit), ["min_pulse_width"], corner, clean)


@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_of_the_best_state_fails(flop, clean, tmp_path, corner):
    """Pin capacitance is the worst (largest) state's; the best state's
    (smallest) written instead fails, on the pin whose states differ most
    (of those whose figure passes as it is)."""
    from alder.xcheck import bench, libview, seqpins
    c, views, net = flop
    v = libview.View(lib_path(views, corner))
    ctx = bench.Ctx(NAME, net, v, os.path.join(c.build, "xcheck", corner))
    waves = bench.run_all(seqpins.requests(ctx) + seqarcs.requests(ctx))
    f, items = seqpins._plan(v)
    passing = {r.key for r in clean[1] if r.corner == corner and r.kind == "rise_capacitance" and r.ok}
    spread = {}
    for p in v.inputs:
        label, slew, i = seqpins.slews(v, p)[0]
        if (p, label) not in passing:
            continue
        caps = [seqarcs.charge(w, st, st.tagged(1)[0], t) / v.vdd
                for (pin, lab, _, _, lv, iq, st, t), w in zip(items, waves[(v.corner, "seqpins")])
                if pin == p and lab == label] + seqpins.arc_charges(ctx, waves, slew).get((p, "rise"), [])
        spread[p] = (max(caps) / min(caps), min(caps))
    p, (ratio, best) = max(spread.items(), key=lambda kv: kv[1][0])
    assert ratio > 1.02, spread                          # twice the tolerance
    edit = lambda t: E.edit_attr(t, ("pin", p), "rise_capacitance", lambda x: best * 1e12)
    fails(flop, damaged(flop, tmp_path, corner, edit), ["rise_capacitance"], corner, clean)


# ---------------------------------------------------------------- each new gate, just past and just inside

LIMITS = {   # (kind, group): (row key, Liberty where, table or attribute, (i, j) or None)
    ("setup_rising", None): (("D", "rise_constraint", "grid[1][1]"), ("check", "D", "setup_rising"), "rise_constraint", (1, 1)),
    ("hold_rising", None): (("D", "fall_constraint", "grid[1][1]"), ("check", "D", "hold_rising"), "fall_constraint", (1, 1)),
    ("recovery_rising", None): (("RESET_B", "rise_constraint", "grid[1][1]"), ("check", "RESET_B", "recovery_rising"),
                                "rise_constraint", (1, 1)),
    ("removal_rising", None): (("RESET_B", "rise_constraint", "grid[1][1]"), ("check", "RESET_B", "removal_rising"),
                               "rise_constraint", (1, 1)),
    ("min_pulse_width", None): (("CLK", "fall_constraint", "grid[0]"), ("check", "CLK", "min_pulse_width"),
                                "fall_constraint", (0, None)),
    ("cell_rise", "clock"): (("CLK->Q", "grid[3][3]"), ("arc", "Q", "CLK"), "cell_rise", (3, 3)),
    ("cell_fall", "async"): (("RESET_B->Q", "grid[3][3]"), ("arc", "Q", "RESET_B"), "cell_fall", (3, 3)),
    ("rise_power", "clock"): (("CLK->Q", "grid[3][3]"), ("arc_power", "Q", "CLK"), "rise_power", (3, 3)),
    ("pin_rise_power", "clock"): (("CLK", "grid[3]"), ("pin_power", "CLK"), "rise_power", (3, None)),
    ("capacitance", None): (("CLK", "grid[3]"), ("pin", "CLK"), "capacitance", None),
    ("leakage", None): (("RESET_B&CLK&D&Q&!Q_N", None), ("leakage", "RESET_B&CLK&D&Q&!Q_N"), "value", None),
    ("cell_leakage_power", None): ((None, None), ("cell",), "cell_leakage_power", None),
}
UNIT = {"capacitance": 1e-12, "rise_power": 1e-12, "pin_rise_power": 1e-12, "leakage": 1e-9,
        "cell_leakage_power": 1e-9}      # pF, pJ, nW; the rest ns


def _edit(where, name, ij, value):
    if ij is None:
        return lambda t: E.edit_attr(t, where, name, lambda v: value)
    return lambda t: E.edit_point(t, where, name, ij[0], ij[1], lambda x: value)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("kind", sorted(LIMITS, key=str))
def test_tolerance_edges(flop, clean, tmp_path, kind, at, corner):
    """The figure set just past (1.2x) and just inside (0.8x) the tolerance
    band around the simulated value, above and below: fails / passes."""
    ok, rows = clean
    key, where, name, ij = LIMITS[kind]
    (r,) = [r for r in rows if r.corner == corner and (r.kind, r.group) == kind and r.key == key]
    lo, hi = r.band()
    target = r.sim + abs(at) * ((hi if at > 0 else lo) - r.sim)
    d = damaged(flop, tmp_path, corner, _edit(where, name, ij, target / UNIT.get(kind[0], 1e-9)))
    ok2, rows2 = run(flop, d)
    (r2,) = [x for x in rows2 if x.corner == corner and (x.kind, x.group) == kind and x.key == key]
    assert abs(r2.lib - target) <= 1e-6 * abs(target) + 1e-25
    if abs(at) > 1:
        assert not r2.ok, r2.text()
    else:
        assert r2.ok, r2.text()


@pytest.mark.parametrize("factor,passes", [(1.04, False), (1.01, True), (0.99, True), (0.96, False)])
def test_max_capacitance_edges(flop, clean, tmp_path, factor, passes):
    """max_capacitance of Q moved 4% (the worst transition there then misses
    max_transition by about as much, past the 2% tolerance) fails; moved 1%
    passes."""
    edit = lambda t: E.edit_attr(t, ("pin", "Q"), "max_capacitance", lambda v: float(v) * factor)
    ok, rows = run(flop, damaged(flop, tmp_path, TT, edit))
    (r,) = [r for r in rows if r.corner == TT and r.kind == "max_capacitance" and r.key == ("Q", None)]
    assert r.ok == passes, r.text()


def test_max_capacitance_halved_fails(flop, clean, tmp_path):
    edit = lambda t: E.edit_attr(t, ("pin", "Q_N"), "max_capacitance", lambda v: float(v) / 2)
    fails(flop, damaged(flop, tmp_path, SS, edit), ["max_capacitance"], SS, clean)


@pytest.mark.parametrize("corner", CORNERS)
def test_pulse_probes_start_settled(corner):
    """A min_pulse_width probe starts from a settled state: the data edge
    at least seqarcs.SD, the clock edge that sets an async pulse's phase at
    least probe.SP before the first measured ramp (0.3 ns put the clock
    pulse inside the setup time and the clear pulse into the clock edge's
    wake, 14% and 5% off the widest pulse needed at ss)."""
    from alder.xcheck import libview, probe
    path = os.path.join(Cell(NAME).views, f"{NAME}__{corner}.lib")
    found = 0
    for s in cons.searches(libview.View(path)):
        if s.kind != "min_pulse_width":
            continue
        st, tstop, i, want = s.probe(s.lo)
        pin = s.c["pin"]
        t50, _, _, r0, _ = [e for e in st.events if e[1] == pin][-2]      # the pulse's first edge
        t0 = t50 - r0 / 2
        last = {}
        for t, p, lvl, r, tag in st.events:
            if t + r / 2 <= t0:
                last[p] = max(last.get(p, 0.0), t)
        if pin == s.f.clock:
            assert t0 - last[s.f.data] >= seqarcs.SD - 1e-15, s.name
        else:
            assert t0 - last[s.f.clock] >= probe.SP - 1e-15, s.name
        found += 1
    assert found >= 6
