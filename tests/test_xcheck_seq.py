"""alder.xcheck on the flip-flops al_dfrbp2h_1 (one asynchronous control)
and al_dfbbp2h_1 (SET_B and RESET_B, set wins while both are low): the
Liberty under test passes the independent cross-check; damaged copies (made
in tmp_path) fail it on the entry meant: a setup swapped with a hold,
recovery with removal, a clear arc labelled preset (and a preset arc
labelled clear), a swapped sense, a clk->Q halved, a min_pulse_width
halved, the CLK pin power halved or its sign swapped, rise and fall
swapped, two leakage `when`s swapped, clear_preset_var swapped, a
non_seq setup swapped with its hold, the best state's figure written for
the worst; and each new tolerance gate fails just past its limit on each
side and passes just inside.  The bracketed figures (constraints,
max_capacitance: two runs at the figure +- its tolerance): 1.2 t past the
boundary this test's own probes find fails on each side, 0.8 t inside
passes; the worst state decides; one corner damaged beside a clean one;
a run whose output is missing or garbled fails, named.  Simulations are
cached per trial of a sweep (alder.xcheck.bench): only damage that changes
what is simulated (a bracketed figure that moves its probes) costs a
run, and only of the trials it changes; a label, a sense or
clear_preset_var never changes a stimulus.

The Liberty under test and the netlist it describes (subject()): the
committed views/<cell> (before they exist, a development copy in
build/<cell>/xcheck/lib, never committed) with the netlist its header
names (the hand schematic while the cell has no layout) or the cell's R+C
netlist.  XCHECK_LIB and XCHECK_NETLIST override both (for one cell: set
XCHECK_CELL to its name).
"""
import glob
import os
import re
import shutil

import pytest

import libedit as E
from conftest import unlisted_failures
from alder import ROOT, AlderError, xcheck
from alder.cell import Cell
from alder.xcheck import cons, seqarcs
from alder.xcheck.flop import Flop

RB, BB = "al_dfrbp2h_1", "al_dfbbp2h_1"
NAMES = [RB, BB]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
CORNERS = [TT, SS]


def each(*names):
    """Parametrise a test over flops (the module-scoped `flop` fixture)."""
    return pytest.mark.parametrize("flop", names, indirect=True)


def subject(cell):
    """(folder with the Liberty files under test, netlist to simulate): the
    folder is XCHECK_LIB, else views/<cell> when it holds the Liberty, else
    the development copy build/<cell>/xcheck/lib; the netlist is
    XCHECK_NETLIST, else the development netlist the Liberty's header names
    (alder.char writes "from the development netlist <path>" while the cell
    has no layout), else the cell's R+C netlist (built once per test run)."""
    name = cell.name
    mine = os.environ.get("XCHECK_CELL", name) == name
    lib = os.environ.get("XCHECK_LIB") if mine else None
    if not lib:
        lib = cell.views if glob.glob(os.path.join(cell.views, name + "__*.lib")) else \
            os.path.join(cell.build, "xcheck", "lib")
    files = sorted(glob.glob(os.path.join(lib, name + "__*.lib")))
    if not files:
        raise AlderError(f"{name}: no Liberty under test: neither views/{name}/ nor {lib} has {name}__*.lib")
    net = os.environ.get("XCHECK_NETLIST") if mine else None
    if not net:
        head = open(files[0]).read(2000)
        m = re.search(r"from the development netlist (\S+)", head[:head.find("library (")])
        net = os.path.join(ROOT, m.group(1)) if m else None
    if not net:
        from conftest import built
        built(name)                               # once per test run, whichever worker asks first
        net = os.path.join(cell.build, "pex", name + ".pex.spice")
    return lib, net


@pytest.fixture(scope="module")
def flop(request):
    c = Cell(request.param)
    views, net = subject(c)
    return c, views, net


@pytest.fixture(scope="module")
def clean(flop):
    """The flop's clean cross-check, once per test run (conftest.once: it
    writes build/<flop>/xcheck); every later run of the same decks in this
    worker is a cache hit.  tests/ciplugin.py makes each flop's tests of this
    module and of test_xcheck_quoted (which shares the run and the deck
    cache) one scope, on one worker: the two flops run on two workers at once."""
    import hashlib
    from conftest import once
    c, views, net = flop
    key = f"xcheck-clean-{c.name}-{hashlib.sha1(f'{views} {net}'.encode()).hexdigest()[:8]}"
    return once(key, lambda: xcheck.run(c, views, netlist=net), cells=c.name, kind="cross-check")


def lib_path(views, corner, name):
    return os.path.join(views, f"{name}__{corner}.lib")


def damaged(flop, tmp_path, corner, edit):
    """A copy of `corner`'s Liberty file, edited (alone in its folder: the
    cross-check of the copy checks that corner only)."""
    c, views, net = flop
    d = os.path.join(str(tmp_path), "views")
    os.makedirs(d)
    shutil.copy(lib_path(views, corner, c.name), d)
    p = lib_path(d, corner, c.name)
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
NONSEQ = [("non_seq_setup_rising", None), ("non_seq_hold_rising", None)]
GRIDDED = ["setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width", "cell_rise",
           "cell_fall", "pin_rise_power"]


def kinds_of(c):
    return SEQ_KINDS + (NONSEQ if c.name == BB else [])


@each(*NAMES)
def test_flop_passes(flop, clean):
    """Every row passes but those GAPS.md lists (by conftest.gap_key), which
    keep the release blocked."""
    ok, rows = clean
    bad = unlisted_failures(rows, flop[0].name)
    assert not bad, "\n".join(r.text() for r in bad)
    have = {(r.corner, r.kind, r.group) for r in rows}
    for corner in CORNERS:
        for k, g in kinds_of(flop[0]):
            assert (corner, k, g) in have, f"{corner} {k} [{g}] not checked"


@each(*NAMES)
def test_every_check_has_grid_and_offgrid_points(flop, clean):
    ok, rows = clean
    for corner in CORNERS:
        for k in GRIDDED + [k for k, _ in kinds_of(flop[0]) if k.startswith("non_seq")]:
            rs = [r for r in rows if r.corner == corner and r.kind == k]
            assert any(r.grid for r in rs) and any(not r.grid for r in rs), (corner, k)


def worst_reasons(rows, w):
    """Why w is not xcheck.worst(rows) as this test works it out from the
    rows: per (corner, kind [group]) of the simulated rows, the greatest
    |sim/lib - 1| and the greatest share |sim - lib| / (tol |lib| + its
    absolute part); a key whose rows all pass used at most all of its
    tolerance (share <= 1, ratio <= the largest relative tolerance plus
    absolute part over |lib|)."""
    want, bound, allok = {}, {}, {}
    for r in rows:
        if not r.lib or r.sim is None or r.kind == "function":
            continue
        k = (r.corner, r.kind if r.group is None else f"{r.kind} [{r.group}]")
        a, u = abs(r.sim / r.lib - 1), abs(r.sim - r.lib) / (r.tol * abs(r.lib) + r.slack)
        a0, u0 = want.get(k, (a, u))
        want[k] = (max(a0, a), max(u0, u))
        bound[k] = max(bound.get(k, 0.0), r.tol + r.slack / abs(r.lib))
        allok[k] = allok.get(k, True) and r.ok
    bad = [f"{k}: reported, no simulated row has it" for k in sorted(set(w) - set(want))]
    bad += [f"{k}: not reported" for k in sorted(set(want) - set(w))]
    for k in sorted(set(w) & set(want)):
        (a, u), (wa, wu) = w[k], want[k]
        if abs(a - wa) > 1e-12 + 1e-9 * wa or abs(u - wu) > 1e-12 + 1e-9 * wu:
            bad.append(f"{k}: reported ({a:.6g}, {u:.6g}), the rows' worst is ({wa:.6g}, {wu:.6g})")
        elif allok[k] and (u > 1 + 1e-9 or a > bound[k] * (1 + 1e-9)):
            bad.append(f"{k}: every row passes, yet the worst uses {u:.3g} of the tolerance ({a:.3g})")
    return bad


@each(*NAMES)
def test_report_worst_ratio_per_type(flop, clean):
    """The worst |sim/lib - 1| per simulated entry type and the brackets met
    per bracketed one, printed (the issue note quotes them); every new entry
    type has one at both corners, each the worst of its rows (worst_reasons)."""
    ok, rows = clean
    w, b = xcheck.worst(rows), xcheck.verdicts(rows)
    assert worst_reasons(rows, w) == []
    print(f"\n{flop[0].name}\n" + "\n".join(f"{c} {k}: {a:.2%} ({u:.0%} of its tolerance)"
                                          for (c, k), (a, u) in sorted(w.items())) +
          "\n" + "\n".join(f"{c} {k}: {m} of {n} brackets met" for (c, k), (m, n) in sorted(b.items())))
    brackets = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width",
                "max_capacitance") + (("non_seq_setup_rising", "non_seq_hold_rising") if flop[0].name == BB else ())
    for corner in CORNERS:
        for k in ("cell_rise [clock]", "cell_fall [async]", "pin_rise_power [clock]") + \
                (("cell_rise [async]",) if flop[0].name == BB else ()):
            assert (corner, k) in w, (corner, k)
        for k in brackets:
            assert (corner, k) in b and (corner, k) not in w, (corner, k)


# ---------------------------------------------------------------- damaged copies

def _swap_whens(pick=None):
    """The two leakage states whose values differ most exchange their `when`
    (pick(when) -> True: one of them must be such a state)."""
    def edit(text):
        pairs = re.findall(r'leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : "([^"]+)";', text)
        cand = [(p, q) for p in pairs for q in pairs if pick is None or pick(p[1])]
        (va, a), (vb, b) = max(cand, key=lambda pq: abs(float(pq[0][0]) - float(pq[1][0])))
        return text.replace(f'"{a}"', "@@").replace(f'"{b}"', f'"{a}"').replace("@@", f'"{b}"')
    return edit


def _scale(where, name, f):
    return lambda t: E.scale_table(t, where, name, f)


def _relabel(where, renames):
    """Tables of one group renamed (cell_rise -> cell_fall, ...)."""
    def edit(text):
        a, b = E.span(text, where)
        body = text[a:b]
        for old, new in renames:
            body = body.replace(f"{old} (", f"{new} (")
        return text[:a] + body + text[b:]
    return edit


def _attr(where, name, value):
    return lambda t: E.edit_attr(t, where, name, lambda v: value)


def _cpv(v1, v2):
    return lambda t: re.sub(r'clear_preset_var2 : "\w"', f'clear_preset_var2 : "{v2}"',
                            re.sub(r'clear_preset_var1 : "\w"', f'clear_preset_var1 : "{v1}"', t))


BOTH_LOW = lambda w: w.startswith("!SET_B&!RESET_B&")      # noqa: E731

DAMAGE = {   # name: (flops, edit, kinds that must fail)
    "setup swapped with hold": ((RB,), lambda t: E.swap_attrs(t, ("check", "D", "setup_rising"),
                                                              ("check", "D", "hold_rising"), "timing_type"),
                                ["setup_rising", "hold_rising"]),
    "recovery swapped with removal": ((RB, BB), lambda t: E.swap_attrs(t, ("check", "RESET_B", "recovery_rising"),
                                                                       ("check", "RESET_B", "removal_rising"),
                                                                       "timing_type"),
                                      ["recovery_rising", "removal_rising"]),
    "clear arc labelled preset": ((RB, BB), _attr(("arc", "Q", "RESET_B"), "timing_type", "preset"),
                                  ["function", "cell_rise", "cell_fall"]),
    "clear arc sense inverted": ((RB,), _attr(("arc", "Q", "RESET_B"), "timing_sense", "negative_unate"),
                                 ["function", "cell_fall"]),
    "clk->Q rise halved": ((RB,), _scale(("arc", "Q", "CLK"), "cell_rise", 0.5), ["cell_rise"]),
    "clk->Q_N fall halved": ((RB,), _scale(("arc", "Q_N", "CLK"), "cell_fall", 0.5), ["cell_fall"]),
    "clk->Q rise and fall swapped": ((RB,), lambda t: E.swap_tables(t, ("arc", "Q", "CLK"), "cell_rise", "cell_fall"),
                                     ["cell_rise", "cell_fall"]),
    "clear arc delay halved": ((RB, BB), _scale(("arc", "Q", "RESET_B"), "cell_fall", 0.5), ["cell_fall"]),
    "CLK high min_pulse_width halved": ((RB,), _scale(("check", "CLK", "min_pulse_width"), "rise_constraint", 0.5),
                                        ["min_pulse_width"]),
    "CLK low min_pulse_width halved": ((RB,), _scale(("check", "CLK", "min_pulse_width"), "fall_constraint", 0.5),
                                       ["min_pulse_width"]),
    "RESET_B min_pulse_width halved": ((RB,), _scale(("check", "RESET_B", "min_pulse_width"), "fall_constraint", 0.5),
                                       ["min_pulse_width"]),
    "CLK high and low pulse swapped": ((RB,), lambda t: E.swap_tables(t, ("check", "CLK", "min_pulse_width"),
                                                                      "rise_constraint", "fall_constraint"),
                                       ["min_pulse_width"]),
    "CLK pin rise power halved": ((RB,), _scale(("pin_power", "CLK"), "rise_power", 0.5), ["pin_rise_power"]),
    "CLK pin fall power halved": ((RB,), _scale(("pin_power", "CLK"), "fall_power", 0.5), ["pin_fall_power"]),
    "CLK pin power sign swapped": ((RB,), _scale(("pin_power", "CLK"), "rise_power", -1), ["pin_rise_power"]),
    "CLK pin rise and fall power swapped": ((RB,), lambda t: E.swap_tables(t, ("pin_power", "CLK"), "rise_power",
                                                                           "fall_power"),
                                            ["pin_rise_power", "pin_fall_power"]),
    "clk->Q energy halved": ((RB,), _scale(("arc_power", "Q", "CLK"), "rise_power", 0.5), ["rise_power"]),
    "setup rise and fall constraint swapped": ((RB,), lambda t: E.swap_tables(t, ("check", "D", "setup_rising"),
                                                                              "rise_constraint", "fall_constraint"),
                                               ["setup_rising"]),
    "hold rise and fall constraint swapped": ((RB,), lambda t: E.swap_tables(t, ("check", "D", "hold_rising"),
                                                                             "rise_constraint", "fall_constraint"),
                                              ["hold_rising"]),
    "setup halved": ((RB,), _scale(("check", "D", "setup_rising"), "fall_constraint", 0.5), ["setup_rising"]),
    "removal halved": ((RB,), _scale(("check", "RESET_B", "removal_rising"), "rise_constraint", 0.5),
                       ["removal_rising"]),
    "two leakage whens swapped": ((RB,), _swap_whens(), ["leakage"]),
    "a leakage state doubled": ((RB,), lambda t: E.edit_attr(t, ("leakage", "RESET_B&CLK&D&Q&!Q_N"), "value",
                                                             lambda v: 2 * float(v)), ["leakage"]),
    "CLK capacitance halved": ((RB,), lambda t: E.edit_attr(t, ("pin", "CLK"), "capacitance", lambda v: float(v) / 2),
                               ["capacitance"]),
    "D rise capacitance doubled": ((RB,), lambda t: E.edit_attr(t, ("pin", "D"), "rise_capacitance",
                                                                lambda v: 2 * float(v)), ["rise_capacitance"]),
    "clk->Q_N transitions swapped": ((RB,), lambda t: E.swap_tables(t, ("arc", "Q_N", "CLK"), "rise_transition",
                                                                    "fall_transition"),
                                     ["rise_transition", "fall_transition"]),
    # al_dfbbp2h_1: SET_B, the pair of controls, their race
    "preset arc delay halved": ((BB,), _scale(("arc", "Q", "SET_B"), "cell_rise", 0.5), ["cell_rise"]),
    "SET_B->Q_N clear delay doubled": ((BB,), _scale(("arc", "Q_N", "SET_B"), "cell_fall", 2), ["cell_fall"]),
    "SET_B->Q_N clear transition halved": ((BB,), _scale(("arc", "Q_N", "SET_B"), "fall_transition", 0.5),
                                           ["fall_transition"]),
    "preset arc energy halved": ((BB,), _scale(("arc_power", "Q", "SET_B"), "rise_power", 0.5), ["rise_power"]),
    "preset arc rise written as fall": ((BB,), _relabel(("arc", "Q", "SET_B"), [("cell_rise", "cell_fall"),
                                                                               ("rise_transition", "fall_transition")]),
                                        ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]),
    "preset arc labelled clear": ((BB,), _attr(("arc", "Q", "SET_B"), "timing_type", "clear"),
                                  ["function", "cell_rise", "cell_fall"]),
    "Q_N preset arc labelled clear": ((BB,), _attr(("arc", "Q_N", "RESET_B"), "timing_type", "clear"),
                                      ["function", "cell_rise", "cell_fall"]),
    "preset arc sense inverted": ((BB,), _attr(("arc", "Q", "SET_B"), "timing_sense", "positive_unate"),
                                  ["function", "cell_rise"]),
    "clear_preset_var swapped": ((BB,), _cpv("L", "H"), ["function", "leakage"]),
    "clear_preset_var both H": ((BB,), _cpv("H", "H"), ["function"]),
    "a both-low leakage when swapped": ((BB,), _swap_whens(BOTH_LOW), ["leakage"]),
    "a both-low leakage state doubled": ((BB,), lambda t: E.edit_attr(t, ("leakage", "!SET_B&!RESET_B&CLK&D&Q&!Q_N"),
                                                                      "value", lambda v: 2 * float(v)), ["leakage"]),
    "RESET_B non-seq setup swapped with hold": ((BB,), lambda t: E.swap_attrs(
        t, ("check", "RESET_B", "non_seq_setup_rising"), ("check", "RESET_B", "non_seq_hold_rising"), "timing_type"),
        ["non_seq_setup_rising", "non_seq_hold_rising"]),
    "SET_B non-seq setup swapped with hold": ((BB,), lambda t: E.swap_attrs(
        t, ("check", "SET_B", "non_seq_setup_rising"), ("check", "SET_B", "non_seq_hold_rising"), "timing_type"),
        ["non_seq_setup_rising", "non_seq_hold_rising"]),
    "non-seq hold halved": ((BB,), _scale(("check", "RESET_B", "non_seq_hold_rising"), "rise_constraint", 0.5),
                            ["non_seq_hold_rising"]),
    "non-seq setup halved": ((BB,), _scale(("check", "SET_B", "non_seq_setup_rising"), "rise_constraint", 0.5),
                             ["non_seq_setup_rising"]),
    "non-seq table not transposed": ((BB,), lambda t: E.edit_table(t, ("check", "SET_B", "non_seq_setup_rising"),
                                                                   "rise_constraint",
                                                                   lambda rows: [list(r) for r in zip(*rows)]),
                                     ["non_seq_setup_rising"]),
    "SET_B recovery halved": ((BB,), _scale(("check", "SET_B", "recovery_rising"), "rise_constraint", 0.5),
                              ["recovery_rising"]),
    "SET_B removal halved": ((BB,), _scale(("check", "SET_B", "removal_rising"), "rise_constraint", 0.5),
                             ["removal_rising"]),
    "SET_B recovery swapped with removal": ((BB,), lambda t: E.swap_attrs(t, ("check", "SET_B", "recovery_rising"),
                                                                          ("check", "SET_B", "removal_rising"),
                                                                          "timing_type"),
                                            ["recovery_rising", "removal_rising"]),
    "SET_B min_pulse_width halved": ((BB,), _scale(("check", "SET_B", "min_pulse_width"), "fall_constraint", 0.5),
                                     ["min_pulse_width"]),
    "SET_B capacitance halved": ((BB,), lambda t: E.edit_attr(t, ("pin", "SET_B"), "capacitance",
                                                              lambda v: float(v) / 2), ["capacitance"]),
    # SET_B's release under RESET_B held (Q falls, Q_N rises): the ff group shows the edge, so the Liberty must hold it
    "SET_B->Q release delay removed": ((BB,), lambda t: E.drop_table(t, ("arc", "Q", "SET_B"), "cell_fall"),
                                       ["cell_fall"]),
    "SET_B->Q_N release transition removed": ((BB,), lambda t: E.drop_table(t, ("arc", "Q_N", "SET_B"),
                                                                             "rise_transition"), ["rise_transition"]),
    "SET_B->Q release energy scalar": ((BB,), lambda t: E.scalar_table(t, ("arc_power", "Q", "SET_B"), "fall_power"),
                                       ["fall_power"]),
    "SET_B->Q_N release energy halved": ((BB,), _scale(("arc_power", "Q_N", "SET_B"), "rise_power", 0.5),
                                         ["rise_power"]),
    "SET_B->Q release delay halved": ((BB,), _scale(("arc", "Q", "SET_B"), "cell_fall", 0.5), ["cell_fall"]),
    "SET_B->Q preset and release delays swapped": ((BB,), lambda t: E.swap_tables(t, ("arc", "Q", "SET_B"), "cell_rise",
                                                                                  "cell_fall"),
                                                   ["cell_rise", "cell_fall"]),
    "SET_B pin rise and fall power swapped": ((BB,), lambda t: E.swap_tables(t, ("pin_power", "SET_B"), "rise_power",
                                                                             "fall_power"),
                                              ["pin_rise_power", "pin_fall_power"]),
}


# Damage that changes what is simulated (a constraint's timing_type or
# figure, which moves its bracket's probes): the copy's cross-check runs new
# transients.  Each such damage is tried on one corner, tt and ss by turns;
# every other damage on both: a value, a label (timing_type, timing_sense,
# which table an edge is written in) or clear_preset_var changes nothing
# simulated (an arc's trials follow the ff group; a table that misses at its
# grid points has nothing simulated around its off-grid point; the releases
# under a held pin wait for the leakage deck): cached runs
# (test_damage_runs_nothing_new).
RESIM = {"setup swapped with hold", "recovery swapped with removal",
         # a bracketed figure moved: its bracket's probes run anew
         "CLK high min_pulse_width halved", "CLK low min_pulse_width halved", "RESET_B min_pulse_width halved",
         "CLK high and low pulse swapped", "setup rise and fall constraint swapped",
         "hold rise and fall constraint swapped", "setup halved", "removal halved", "non-seq hold halved",
         "non-seq setup halved", "non-seq table not transposed", "SET_B recovery halved", "SET_B removal halved",
         "SET_B min_pulse_width halved", "RESET_B non-seq setup swapped with hold",
         "SET_B non-seq setup swapped with hold", "SET_B recovery swapped with removal"}


def _damage_cases():
    out, turn = [], 0
    for n in NAMES:
        for w in sorted(DAMAGE):
            if n not in DAMAGE[w][0]:
                continue
            if w in RESIM:
                out.append((n, w, CORNERS[turn % 2]))
                turn += 1
            else:
                out += [(n, w, c) for c in CORNERS]
    return out


@pytest.mark.parametrize("flop,what,corner", _damage_cases(), indirect=["flop"])
def test_damage_fails(flop, clean, tmp_path, what, corner):
    _, edit, kinds = DAMAGE[what]
    fails(flop, damaged(flop, tmp_path, corner, edit), kinds, corner, clean)


# ---------------------------------------------------------------- the brackets: the worst state, each side, garbled runs

def _ctx(flop, corner):
    from alder.xcheck import bench, libview
    c, views, net = flop
    v = libview.View(lib_path(views, corner, c.name))
    return bench.Ctx(c.name, net, v, os.path.join(c.build, "xcheck", corner))


def _waves(flop, ctx):
    """The waveforms of the cross-check's decks (from the cache)."""
    from alder.xcheck import bench
    waves = {}
    while True:
        reqs = [r for m in (seqarcs, cons) for r in m.requests(ctx, waves) if (ctx.view.corner, r[1]) not in waves]
        if not reqs:
            return waves
        waves.update(bench.run_all(reqs))


def _metrics(ctx, members, xs):
    """{(state, x): metric (or None, or the text why none)} of each member's
    probes at xs, run by this test (one sweep, cached per trial like the
    cross-check's own) with the members' reference probes."""
    from alder.xcheck import bench
    v, want = ctx.view, {}
    for m in members:
        p = cons.prober(m)
        for x in list(xs) + ([] if p.kind in cons.NOREF else [p.hi]):
            want.setdefault((p, x), None)
    items = [(p, x, *p.probe(x)) for p, x in want]
    req = bench.sweep(ctx, "edge", bench.Dut({}), [(st.drives(), cons.loads(v), tstop, cons.TMAX)
                                                   for p, x, st, tstop, i, w in items], cons.OPTIONS)
    ws = bench.run_all([req])[(v.corner, "edge")]
    res = {(p, x): p.measure(w, st, tstop, i, wt) for (p, x, st, tstop, i, wt), w in zip(items, ws)}
    return {(cons.state(m), x): cons.metric(m, x, res) for m in members for x in xs}


def _crossing(ctx, m, level, a, b, t):
    """Where member m's metric crosses `level` in [a, b] (it passes, metric
    <= level, from there up): 8 probes over [a, b], then 6 in the bracket
    of the last failing and the next passing one, until it is narrower than
    t / 20 (a quarter of the 0.2 t between a case and the boundary); the
    metric interpolated linearly in it."""
    n = 8
    while True:
        xs = [a + (b - a) * k / (n - 1) for k in range(n)]
        got = _metrics(ctx, [m], xs)
        ys = [got[(cons.state(m), x)] for x in xs]
        assert not any(isinstance(y, str) for y in ys), ys
        fail = [k for k, y in enumerate(ys) if y is None or y > level]
        assert fail and fail[-1] < n - 1, f"{m.name} {cons.state(m)}: no crossing of {level} in {xs}: {ys}"
        k = fail[-1]
        a, b, n = xs[k], xs[k + 1], 6
        if b - a < t / 20:
            ya, yb = ys[k], ys[k + 1]
            return a + (b - a) * ((ya - level) / (ya - yb) if ya is not None else 0.5)


_BOUNDS = {}


def _bounds(flop, corner, key):
    """(x+, x-, f, t, members) of a constraint point: over its states, the
    largest x where the metric crosses +allowance (the safe side passes from
    there) and -allowance (the other side fails below it)."""
    k = (flop[0].name, corner, key)
    if k not in _BOUNDS:
        ctx = _ctx(flop, corner)
        ms = cons.groups(ctx.view)[key]
        f, t = cons.figure(ms[0])
        got = []
        for sign in (1, -1):
            got.append(max(_crossing(ctx, m, sign * (0.0 if cons.prober(m).kind == "removal" else cons.EPS),
                                     max(f - 2 * t, m.lo) if m.kind == "min_pulse_width" else f - 2 * t, f + 2 * t, t)
                           for m in ms))
        _BOUNDS[k] = (*got, f, t, ms)
    return _BOUNDS[k]


def _at(x, k, s):
    """The figure f' = x + k t(f') of constraint member s (t: its tolerance at f')."""
    g, _, floor = xcheck.TOL[s.c["type"]]
    c = floor * (s.hi - s.lo)
    f = (x + k * c) / (1 - k * g)
    f = f if f >= 0 else (x + k * c) / (1 + k * g)
    assert abs(f - x - k * xcheck.tolerance(s.c["type"], True, f, s.hi - s.lo)) < 1e-18
    return f


EDGE_POINTS = {   # one grid point a flop: its constraint with the push-out allowance (RB), and a jump (BB)
    RB: ("D", "setup_rising", "CLK", "rise_constraint", "grid[1][1]", (1, 1)),
    BB: ("SET_B", "removal_rising", "CLK", "rise_constraint", "grid[0][0]", (0, 0)),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@each(*NAMES)
def test_constraint_bracket_edges(flop, clean, tmp_path, at, corner):
    """The figure set 1.2 t past the boundary the bracket's runs find, and
    0.8 t inside, above (the other side's x- + k t: that run then passes
    too, "both pass") and below (x+ - k t: the safe side then fails):
    1.2 fails, 0.8 passes.  x+ and x-: where this test's own probes cross
    +- the allowance (the allowance is the bracket's: a value whose push-out
    is within 10% +- EPS passes)."""
    pin, ttype, rel, table, label, (i, j) = EDGE_POINTS[flop[0].name]
    xp, xm, f, t, ms = _bounds(flop, corner, (pin, ttype, rel, table, label))
    target = _at(xm if at > 0 else xp, at, ms[0])
    edit = lambda text: E.edit_point(text, ("check", pin, ttype), table, i, j, lambda x: target * 1e9)
    ok, rows = run(flop, damaged(flop, tmp_path, corner, edit))
    (r,) = [x for x in rows if x.corner == corner and x.kind == ttype and x.key == (pin, table, label)]
    assert abs(r.lib - target) < 1e-19 and r.sim is None and len(r.runs) == 2
    assert r.ok == (abs(at) < 1), r.text()
    if abs(at) > 1:
        assert r.note.startswith("both pass" if at > 0 else "both fail"), r.text()


def _mixed(rows, corner):
    """A clean min_pulse_width grid row whose other side fails in one state
    and passes in the other: the point's figure is its worst state's."""
    for r in rows:
        if r.corner == corner and r.kind == "min_pulse_width" and r.grid and r.ok and len(r.runs) == 2 and \
                set(r.runs[1].outcomes.values()) == {True, False}:
            return r
    return None


@pytest.mark.parametrize("corner", CORNERS)
@each(*NAMES)
def test_worst_state_decides(flop, clean, tmp_path, corner):
    """min_pulse_width is the worse of its two states (storing 1 or 0; the
    clock's level for RESET_B, SET_B).  A clean row whose other side fails in
    the worst state only passes (it fails in one); the figure moved so that
    its safe side lies between the two states' boundaries (the best state's
    figure written for the worst) fails, the safe side failing in the worst
    state alone."""
    r = _mixed(clean[1], corner)
    assert r is not None, "no min_pulse_width row whose states differ at its other side"
    worst = next(st for st, o in r.runs[1].outcomes.items() if o is False)
    best = next(st for st, o in r.runs[1].outcomes.items() if o is True)
    assert r.ok and r.runs[0].outcomes == {worst: True, best: True}, r.text()
    pin, table, label = r.key
    ctx = _ctx(flop, corner)
    ms = cons.groups(ctx.view)[(pin, "min_pulse_width", pin, table, label)]
    f, t = cons.figure(ms[0])
    lo = max(m.lo for m in ms)
    xs = [lo + (f + t - lo) * k / 9 for k in range(10)]
    got = _metrics(ctx, ms, xs)
    split = [x for x in xs if x - t > lo and got[(best, x)] is not None and got[(best, x)] <= cons.EPS and
             (got[(worst, x)] is None or got[(worst, x)] > cons.EPS)]
    assert split, f"no probe between the two states' boundaries: {got}"
    target = _at(split[len(split) // 2], -1, ms[0])          # its safe side at that probe
    i = int(label[5:-1])
    edit = lambda text: E.edit_point(text, ("check", pin, "min_pulse_width"), table, i, None, lambda x: target * 1e9)
    ok, rows = run(flop, damaged(flop, tmp_path, corner, edit))
    (r2,) = [x for x in rows if x.corner == corner and x.kind == "min_pulse_width" and x.key == r.key]
    assert not r2.ok and r2.runs[0].outcomes == {worst: False, best: True}, r2.text()


@each(RB)
def test_one_corner_damaged(flop, clean, tmp_path):
    """Both corners' files under test, tt's setup at one point halved: that
    row fails, every ss row is as in the clean run."""
    c, views, net = flop
    d = str(tmp_path / "views")
    os.makedirs(d)
    for corner in CORNERS:
        shutil.copy(lib_path(views, corner, c.name), d)
    E.edit_file(lib_path(d, TT, c.name), lambda t: E.edit_point(t, ("check", "D", "setup_rising"), "rise_constraint",
                                                                1, 1, lambda x: x / 2))
    ok, rows = run(flop, d)
    key = ("D", "rise_constraint", "grid[1][1]")
    was = {_id(r): r.ok for r in clean[1] if r.group not in ("specify", "datasheet")}
    new = [r for r in rows if r.group not in ("specify", "datasheet") and not r.ok and was.get(_id(r))]
    assert [(r.corner, r.kind, r.key) for r in new] == [(TT, "setup_rising", key)], "\n".join(x.text() for x in new)
    assert new[0].note.startswith("both fail"), new[0].text()
    ss = [r for r in rows if r.corner == SS and r.group not in ("specify", "datasheet")]
    assert ss and all(r.ok == was[_id(r)] for r in ss)


def _garbled(ws, pick):
    """A copy of a sweep's waveforms, the one at index pick without the
    watched outputs' columns (the cache's objects stay whole)."""
    import copy
    out = list(ws)
    w = copy.copy(ws[pick])
    w.cols = {k: x for k, x in w.cols.items() if not k.startswith("v(out")}
    w.__dict__.pop("memo", None)
    out[pick] = w
    return out


def _cons_rows(ctx, waves):
    got = []
    cons.rows(ctx, waves, lambda *a, **k: got.append(xcheck.Row(ctx.view.corner, *a, **k)))
    return got


@pytest.mark.parametrize("flop,kind,how", [(RB, "setup_rising", h) for h in ("deck missing", "safe side not measured",
                                                                           "reference not measured")] +
                         [(BB, "non_seq_hold_rising", h) for h in ("deck missing", "safe side not measured")],
                         indirect=["flop"])     # (a race has no reference probe)
def test_bracket_probe_garbled_fails(flop, kind, how):
    """A constraint's (and a non-seq race's) bracket whose runs lost their
    output: the corner's whole sweep missing fails every row ("no
    waveform"); one probe's waveform without its output columns fails the
    rows that use it, named, the others as before."""
    from alder.xcheck import bench
    ctx = _ctx(flop, TT)
    waves = bench.run_all(cons.requests(ctx))
    base = {(r.kind, r.key): r.ok for r in _cons_rows(ctx, waves)}
    if how == "deck missing":
        rows = _cons_rows(ctx, {k: w for k, w in waves.items() if k[1] != "cons"})
        assert len(rows) == len(base) and all(not r.ok and "no waveform" in r.note for r in rows), \
            [r.text() for r in rows if r.ok]
        return
    pts, items, _, _ = cons._plan(ctx)
    key, ms, f, t, sd = next(p for p in pts if p[0][1] == kind and p[0][4] == "grid[1][1]")
    p = cons.prober(ms[0])
    x = p.hi if how.startswith("reference") else sd[0][1]
    n = next(k for k, it in enumerate(items) if it[0] is p and it[1] == x)
    rows = _cons_rows(ctx, {**waves, (TT, "cons"): _garbled(waves[(TT, "cons")], n)})
    uses = {(k[1], (k[0], k[3], k[4])) for k, mm, *_ in pts if any(cons.prober(m) is p for m in mm)}
    (r,) = [r for r in rows if (r.kind, r.key) == (kind, (key[0], key[3], key[4]))]
    assert not r.ok and "not measured: KeyError" in r.note, r.text()
    assert ("relaxed reference" in r.note) == how.startswith("reference"), r.text()
    others = [r for r in rows if (r.kind, r.key) not in uses]
    assert others and all(r.ok == base[(r.kind, r.key)] for r in others)


@each(RB)
def test_max_capacitance_run_garbled_fails(flop):
    """A flop's max_capacitance bracket whose run lost Q's output (one
    trial's waveform without its output columns, or the whole sweep
    missing): Q's row fails, naming it; Q_N's passes."""
    from alder.xcheck import bench
    ctx = _ctx(flop, TT)
    waves = bench.run_all([r for r in seqarcs.requests(ctx) if r[1].startswith("seqmax")])
    for how, ws in (("not measured: KeyError", {**waves, (TT, "seqmax_Q"): _garbled(waves[(TT, "seqmax_Q")], 0)}),
                    ("no waveform", {k: w for k, w in waves.items() if k[1] != "seqmax_Q"})):
        got = []
        seqarcs.rows(ctx, ws, lambda *a, **k: got.append(xcheck.Row(TT, *a, **k)))
        (r,) = [r for r in got if r.kind == "max_capacitance" and r.key == ("Q", None)]
        assert not r.ok and how in r.note, r.text()
        (q,) = [r for r in got if r.kind == "max_capacitance" and r.key == ("Q_N", None)]
        assert q.ok, q.text()


@pytest.mark.parametrize("corner", CORNERS)
@each(*NAMES)
def test_capacitance_of_the_best_state_fails(flop, clean, tmp_path, corner):
    """Pin capacitance is the worst (largest) state's; the best state's
    (smallest) written instead fails, on the pin whose states differ most
    (of those whose figure passes as it is)."""
    from alder.xcheck import bench, seqpins
    ctx = _ctx(flop, corner)
    v = ctx.view
    waves = {**_waves(flop, ctx), **bench.run_all(seqpins.requests(ctx))}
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


@pytest.mark.parametrize("corner", CORNERS)
@each(*NAMES)
def test_async_arc_of_the_best_state_fails(flop, clean, tmp_path, corner):
    """A clear / preset delay or transition is the worst CLK/D state's; the
    best state's written instead fails, at the grid point and figure whose
    states differ most (of those whose figure passes as it is)."""
    ctx = _ctx(flop, corner)
    v = ctx.view
    _, res = seqarcs.results(ctx, _waves(flop, ctx))
    passing = {(r.kind, r.key) for r in clean[1] if r.corner == corner and r.group == "async" and r.grid and r.ok}
    best = None
    for (o, p, t, label), got in res.items():
        if t not in seqarcs.ASYNC or not label.startswith("grid"):
            continue
        for n in seqarcs.TIMING:
            vals = [x[n] for x in got if not isinstance(x, str) and n in x]
            if vals and (n, (f"{p}->{o}", label)) in passing and (best is None or max(vals) / min(vals) > best[0]):
                best = (max(vals) / min(vals), min(vals), o, p, t, n, label)
    ratio, low, o, p, t, n, label = best
    assert ratio > 1.04, best                            # twice the grid tolerance
    i, j = (int(x) for x in re.findall(r"\d+", label))
    edit = lambda text: E.edit_point(text, ("arc", o, p, t), n, i, j, lambda x: low * 1e9)
    fails(flop, damaged(flop, tmp_path, corner, edit), [n], corner, clean)


@pytest.mark.xfail(strict=True, reason="listed miss (GAPS.md): since issue 15 no clean row of today's flops passes by "
                                      "the allowance alone; SET_B->Q rise_transition off[2.5][4.5] passes within 4%")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@each(BB)
def test_off_grid_allowance_edges(flop, clean, tmp_path, at, corner):
    """SET_B->Q rise_transition off the grid: the kit's grid cannot follow
    the curve there (Q follows SET_B's slow ramp at small loads), so the row
    allows the table's own interpolation error, our values at the four grid
    points around interpolated as the table is.  The four table values
    scaled so that the interpolated value lies 1.2x past the band (with the
    allowance) above and below fails; 0.8x inside passes."""
    key = ("SET_B->Q", "off[2.5][4.5]")
    (r,) = [r for r in clean[1] if r.corner == corner and (r.kind, r.group) == ("rise_transition", "async")
            and r.key == key]
    assert r.ok and abs(r.sim - r.lib) > r.tol * abs(r.lib), r.text()     # passes by the allowance alone
    lo, hi = r.band()
    target = r.sim + abs(at) * ((hi if at > 0 else lo) - r.sim)

    def edit(text):
        for i, j in ((2, 4), (2, 5), (3, 4), (3, 5)):
            text = E.edit_point(text, ("arc", "Q", "SET_B"), "rise_transition", i, j, lambda x: x * target / r.lib)
        return text
    ok, rows = run(flop, damaged(flop, tmp_path, corner, edit))
    (r2,) = [x for x in rows if x.corner == corner and (x.kind, x.group) == ("rise_transition", "async")
             and x.key == key]
    assert abs(r2.lib - target) <= 1e-6 * abs(target)
    assert r2.ok == (abs(at) < 1), r2.text()


# ---------------------------------------------------------------- each new gate, just past and just inside

LIMITS = {   # (flop, kind, group): (row key, Liberty where, table or attribute, (i, j) or None); the bracketed
             # constraints' edges: test_constraint_bracket_edges, max_capacitance's: test_max_capacitance_edges
    (RB, "cell_rise", "clock"): (("CLK->Q", "grid[3][3]"), ("arc", "Q", "CLK"), "cell_rise", (3, 3)),
    (RB, "cell_fall", "async"): (("RESET_B->Q", "grid[3][3]"), ("arc", "Q", "RESET_B"), "cell_fall", (3, 3)),
    (RB, "rise_power", "clock"): (("CLK->Q", "grid[3][3]"), ("arc_power", "Q", "CLK"), "rise_power", (3, 3)),
    (RB, "pin_rise_power", "clock"): (("CLK", "grid[3]"), ("pin_power", "CLK"), "rise_power", (3, None)),
    (RB, "capacitance", None): (("CLK", "grid[3]"), ("pin", "CLK"), "capacitance", None),
    (RB, "leakage", None): (("RESET_B&CLK&D&Q&!Q_N", None), ("leakage", "RESET_B&CLK&D&Q&!Q_N"), "value", None),
    (RB, "cell_leakage_power", None): ((None, None), ("cell",), "cell_leakage_power", None),
    # al_dfbbp2h_1's new entries: SET_B's arcs, energy and pin, a both-low state
    (BB, "cell_rise", "async"): (("SET_B->Q", "grid[3][3]"), ("arc", "Q", "SET_B"), "cell_rise", (3, 3)),
    (BB, "fall_power", "async"): (("SET_B->Q_N", "grid[3][3]"), ("arc_power", "Q_N", "SET_B"), "fall_power", (3, 3)),
    (BB, "pin_fall_power", None): (("SET_B", "grid[3]"), ("pin_power", "SET_B"), "fall_power", (3, None)),
    (BB, "capacitance", None): (("SET_B", "grid[3]"), ("pin", "SET_B"), "capacitance", None),
    (BB, "leakage", None): (("!SET_B&!RESET_B&CLK&D&Q&!Q_N", None), ("leakage", "!SET_B&!RESET_B&CLK&D&Q&!Q_N"),
                            "value", None),
}
UNIT = {"capacitance": 1e-12, "rise_power": 1e-12, "fall_power": 1e-12, "pin_rise_power": 1e-12,
        "pin_fall_power": 1e-12, "leakage": 1e-9, "cell_leakage_power": 1e-9}      # pF, pJ, nW; the rest ns


def _edit(where, name, ij, value):
    if ij is None:
        return lambda t: E.edit_attr(t, where, name, lambda v: value)
    return lambda t: E.edit_point(t, where, name, ij[0], ij[1], lambda x: value)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("flop,kind", [(k[0], k[1:]) for n in NAMES for k in sorted(LIMITS, key=str) if k[0] == n],
                         indirect=["flop"])
def test_tolerance_edges(flop, clean, tmp_path, kind, at, corner):
    """The figure set just past (1.2x) and just inside (0.8x) the tolerance
    band around the simulated value, above and below: fails / passes."""
    ok, rows = clean
    key, where, name, ij = LIMITS[(flop[0].name,) + kind]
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


def _worst_transition(ctx, out, load):
    """The worst transition of every arc into `out` at `load` (the bracket's
    slews and trials), run by this test."""
    from alder.xcheck import bench
    v = ctx.view
    f, items = Flop(v), []
    for a in [a for a in v.arcs if a["out"] == out]:
        for slew in seqarcs._maxcap_slews(v, out):
            items += [(a, tl, st, t) for tl, st, t in seqarcs.trials(f, a, slew, load, full=False)]
    req = bench.sweep(ctx, "capedge", bench.Dut({}), [(st.drives(), {out: load}, t, seqarcs.tmax(load))
                                                      for a, tl, st, t in items])
    ws = bench.run_all([req])[(v.corner, "capedge")]
    trs = [seqarcs.measure(v, f, a, tl, st, t, w, load) for (a, tl, st, t), w in zip(items, ws)]
    return max(x for r in trs for x in (r.get("rise_transition"), r.get("fall_transition")) if x is not None)


def load_at_limit(worst, l0, limit):
    """The load where worst(load) reaches limit: secant from l0 (transition
    ~ load) until within 1e-4 of the limit."""
    a, b = l0 * 0.98, l0 * 1.02
    ya, yb = worst(a) - limit, worst(b) - limit
    for _ in range(6):
        c = b - yb * (b - a) / (yb - ya)
        yc = worst(c) - limit
        if abs(yc) < 1e-4 * limit:
            return c
        a, ya, b, yb = b, yb, c, yc
    raise AssertionError(f"no load within 1e-4 of the limit: {c}, {yc}")


@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@each(RB)
def test_max_capacitance_edges(flop, clean, tmp_path, at):
    """Q's max_capacitance L set 1.2 t past (fails) and 0.8 t inside (passes)
    the load L0 where this test finds the worst transition at max_transition
    (t = 2% of L: L = L0 / (1 - k 0.02)), above ("both fail") and below ("both
    pass").  The gate (alder.xcheck.maxcap) is one for every flop."""
    ctx = _ctx(flop, TT)
    e = ctx.view.outputs["Q"]
    l0 = load_at_limit(lambda x: _worst_transition(ctx, "Q", x), e["max_capacitance"], e["max_transition"])
    target = l0 / (1 - at * xcheck.TOL["max_capacitance"][0])
    edit = lambda t: E.edit_attr(t, ("pin", "Q"), "max_capacitance", lambda v: target * 1e12)
    ok, rows = run(flop, damaged(flop, tmp_path, TT, edit))
    (r,) = [r for r in rows if r.corner == TT and r.kind == "max_capacitance" and r.key == ("Q", None)]
    assert abs(r.lib - target) < 1e-21 and len(r.runs) == 2
    assert r.ok == (abs(at) < 1), r.text()
    if abs(at) > 1:
        assert r.note.startswith("both fail" if at > 0 else "both pass"), r.text()


@each(*NAMES)
def test_max_capacitance_halved_fails(flop, clean, tmp_path):
    edit = lambda t: E.edit_attr(t, ("pin", "Q_N"), "max_capacitance", lambda v: float(v) / 2)
    fails(flop, damaged(flop, tmp_path, SS, edit), ["max_capacitance"], SS, clean)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", NAMES)
def test_pulse_probes_start_settled(name, corner):
    """A min_pulse_width probe starts from a settled state: the data edge
    at least seqarcs.SD, the clock edge that sets an async pulse's phase at
    least probe.SP before the first measured ramp (0.3 ns put the clock
    pulse inside the setup time and the clear pulse into the clock edge's
    wake, 14% and 5% off the widest pulse needed at ss)."""
    from alder.xcheck import libview, probe
    c = Cell(name)
    path, _ = subject(c)
    found = 0
    for s in cons.searches(libview.View(lib_path(path, corner, name))):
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
        if pin == s.f.clock:                 # no edge before: at its level from the operating point on
            assert t0 - last.get(s.f.data, 0.0) >= seqarcs.SD - 1e-15, s.name
        else:
            assert t0 - last.get(s.f.clock, 0.0) >= probe.SP - 1e-15, s.name
        found += 1
    assert found >= 6


def test_xcheck_modules_small_no_cycles():
    """Every module of alder.xcheck under 300 lines, and no import cycle
    among them."""
    from test_seqlib import _cycle, _imports
    files = sorted(glob.glob(os.path.join(ROOT, "alder", "xcheck", "*.py")))
    graph = {}
    for path in files:
        n = len(open(path).read().splitlines())
        assert n <= 300, f"{path}: {n} lines"
        mod = "alder.xcheck." + os.path.basename(path)[:-3]
        graph[mod] = {m for m in _imports(path) if m.startswith("alder.xcheck.")}
    assert _cycle(graph) is None, _cycle(graph)


@pytest.mark.parametrize("listed", [RB, BB, None])
def test_unlisted_failure_fails(tmp_path, monkeypatch, listed):
    """A failing row passes test_flop_passes only while GAPS.md names it for
    that flop: a row listed for the other flop does not excuse it."""
    import conftest
    row = xcheck.Row(TT, "cell_rise", "CLK->Q grid[1][1] slew 0.1 ns", 2e-10, 1e-10, True)
    ok_row = xcheck.Row(TT, "cell_rise", "CLK->Q grid[2][2]", 1e-10, 1e-10, True)
    gaps = tmp_path / "GAPS.md"
    gaps.write_text("| x | y | `" + conftest.gap_key(row, listed) + "` |\n" if listed else "| x | y | z |\n")
    monkeypatch.setattr(conftest, "ROOT", str(tmp_path))
    assert not row.ok and ok_row.ok
    assert conftest.unlisted_failures([row, ok_row], RB) == ([] if listed == RB else [row])
    assert conftest.unlisted_failures([row, ok_row], BB) == ([] if listed == BB else [row])


# ---------------------------------------------------------------- what damage costs: nothing new where nothing simulated moves

def _grid_arc(vals):
    """A made-up async arc on a 7 x 7 grid whose cell_rise is 1 ns everywhere,
    and results {key: [{cell_rise: ...}]} with `vals` at its two checked grid
    points (grid[3][3], grid[5][1]) and 1 ns at the off-grid point."""
    from alder.xcheck import libview
    axis = [1e-11 * 2 ** k for k in range(7)]
    t = libview.Table(axis, [1e-15 * 2 ** k for k in range(7)], [[1e-9] * 7 for _ in range(7)])
    a = dict(pin="SET_B", out="Q", type="preset", sense="negative_unate", tables={"cell_rise": t}, power={})
    res = {("Q", "SET_B", "preset", lab): [{"cell_rise": x}] for lab, x in zip(("grid[3][3]", "grid[5][1]"), vals)}
    res[("Q", "SET_B", "preset", "off[2.5][4.5]")] = [{"cell_rise": 1e-9}]
    return a, res


@pytest.mark.parametrize("at,which,passes", [(0.8, 0, True), (0.8, 1, True), (1.2, 0, False), (1.2, 1, False),
                                             (-0.8, 0, True), (-1.2, 1, False), (None, 0, False)])
def test_allowance_premise_grid_points(at, which, passes):
    """The off-grid interpolation allowance applies only where the table
    passes at its checked grid points (alder.xcheck.seqinterp.grid_pass):
    one grid point 1.2 t off (above or below) while the other is right
    takes it away, 0.8 t keeps it; a grid point not measured (None) too."""
    from alder.xcheck import seqinterp

    class V:
        corner = TT
        vdd = 1.8
    t = xcheck.TOL["cell_rise"][0] * 1e-9
    vals = [1e-9, 1e-9]
    vals[which] = "no waveform" if at is None else 1e-9 + at * t
    a, res = _grid_arc(vals)
    if at is None:
        res[("Q", "SET_B", "preset", ("grid[3][3]", "grid[5][1]")[which])] = ["no waveform"]
    assert seqinterp.grid_pass(V, a, "cell_rise", res) == passes


def _plans_equal(view_a, view_b, out):
    """The drives of every arc trial into `out` planned for two views of one flop, in order."""
    def drives(v):
        _, decks = seqarcs._plan_of(v)
        return [(d, lab, tl, st.drives(), t) for d, items in sorted(decks.items()) if d.endswith(out)
                for a, lab, _, _, tl, st, t in items]
    return drives(view_a) == drives(view_b)


@pytest.mark.parametrize("flop,what,out", [(RB, "clear arc labelled preset", "Q"), (RB, "clear arc sense inverted", "Q"),
                                           (BB, "preset arc labelled clear", "Q"),
                                           (BB, "Q_N preset arc labelled clear", "Q_N"),
                                           (BB, "preset arc sense inverted", "Q")], indirect=["flop"])
def test_async_label_changes_no_stimulus(flop, tmp_path, what, out):
    """An asynchronous arc's trials follow the ff group, not its timing_type
    or timing_sense: the mislabelled copy plans the same transients (so it
    costs no run) and its function row names the label."""
    from alder.xcheck import libview
    c, views, _ = flop
    d = damaged(flop, tmp_path, TT, DAMAGE[what][1])
    clean_v, bad_v = libview.View(lib_path(views, TT, c.name)), libview.View(lib_path(d, TT, c.name))
    assert _plans_equal(clean_v, bad_v, out)
    f = Flop(bad_v)
    bad = [seqarcs.consistency(f, a) for a in bad_v.arcs if a["out"] == out and a["type"] in seqarcs.ASYNC]
    assert any(bad), bad
    assert not any(seqarcs.consistency(Flop(clean_v), a) for a in clean_v.arcs)


CHEAP = [(BB, "SET_B->Q release delay halved", SS), (BB, "SET_B->Q_N clear transition halved", TT),
         (BB, "SET_B->Q_N clear delay doubled", TT), (BB, "preset arc labelled clear", TT),
         (BB, "clear_preset_var swapped", TT), (BB, "clear_preset_var both H", SS), (RB, "clear arc delay halved", SS)]


@pytest.mark.parametrize("flop,what,corner", CHEAP, indirect=["flop"])
def test_damage_runs_nothing_new(flop, clean, tmp_path, what, corner):
    """Damage that moves no probe (a table scaled, a label, clear_preset_var)
    fails as test_damage_fails asks with every transient from the clean
    run's cache: not one new trial or deck.  A halved table's off-grid row
    says it had no interpolation allowance (nothing around simulated);
    clear_preset_var wrong: the releases under a held pin are not run, their
    figures fail naming the state the leakage deck found."""
    from alder.xcheck import bench
    c, views, net = flop
    xcheck.run(c, views, netlist=net)                       # the clean run's decks in this process
    n = (len(bench._TRIALS), len(bench._CACHE))
    _, edit, kinds = DAMAGE[what]
    new = fails(flop, damaged(flop, tmp_path, corner, edit), kinds, corner, clean)
    assert (len(bench._TRIALS), len(bench._CACHE)) == n, "the damaged copy ran new transients"
    if "halved" in what or "doubled" in what:
        off = [r for r in new if r.key and str(r.key[1]).startswith("off")]
        assert off and all("no interpolation allowance" in r.where for r in off), [r.text() for r in off]
    if what.startswith("clear_preset_var"):
        rel = [r for r in new if r.note and r.note.startswith("not simulated: with")]
        assert rel and all("clear_preset_var gives" in r.note for r in rel), [r.text() for r in new][:8]


@each(BB)
def test_release_gate_input_garbled_fails(flop, clean):
    """The gate on the releases under a held pin (seqleak.both_wrong) with
    the leakage deck missing, or one both-asserted state's output columns
    removed: it names the leakage deck as not measured (the releases are
    then not run and their figures fail with it); with the clean run's deck
    it lets them run."""
    import copy
    from alder.xcheck import bench, seqleak
    ctx = _ctx(flop, TT)
    waves = bench.run_all(seqleak.requests(ctx))
    assert seqleak.both_wrong(ctx, waves) is None
    assert "leakage deck not measured: KeyError" in seqleak.both_wrong(ctx, {})
    ws = waves[(TT, "seqleak")]
    both = [k for k, (lv, iq) in enumerate(seqleak._plan(ctx.view)[2]) if not lv["SET_B"] and not lv["RESET_B"]]
    w = copy.copy(ws[both[0]])
    w.cols = {k: x for k, x in w.cols.items() if not k.startswith("v(out")}
    garbled = ws[:both[0]] + [w] + ws[both[0] + 1:]
    assert "leakage deck not measured: KeyError" in seqleak.both_wrong(ctx, {(TT, "seqleak"): garbled})
