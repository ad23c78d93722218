"""The single-event strike harness (alder.strike) on al_dfrbp2h_1, the plain
MS-DFF: the flop flips at the test charge on its worst net and holds at a
tenth of its Qcrit; damaged decks are caught (wrong polarity, TD2 left at its
default, a strike that never reaches the net, Q read after tstop, Q read at a
fixed time whatever the charge); the charge, reach, settle, read-time, corner
and figure gates just past and just inside their limits; the scan grid and
bisection (a net that flips only above 200 fC, a non-monotonic net, the
bracket's faults); the hold scan (every net and charge struck, each flip
named).  Both flops' committed reports are struck at their own figures, never
searched again (alder.strike.committed: each Qcrit bracketed, each `-` scanned
from the test charge to 10 pC), one class per flop and one for the kit
references' tables the two reports share, so that loadscope spreads them."""
import concurrent.futures as cf
import os
import re
import subprocess
import sys

import pytest

from alder import AlderError
from alder.cell import Cell
from alder.char.deck import pool_size
from alder.kit import kit
from alder.strike import deck as dk
from alder.strike import committed, nodes, report, run, suite
from conftest import ROOT

NAME = "al_dfrbp2h_1"


@pytest.fixture(scope="module")
def cell():
    return Cell(NAME)


@pytest.fixture(scope="module")
def src(cell):
    """Our flop's extracted R+C netlist (built into build/<cell>, once per test run: conftest.built)."""
    from conftest import built
    built(NAME)
    p = os.path.join(cell.build, "pex", cell.name + ".pex.spice")
    return run.source(NAME, p, NAME, cell.flop, cell.schematic)


@pytest.fixture(scope="module")
def charge():
    return report.read_charge()


def _one(src, charge, charges=()):
    (s,) = run.sessions(src, [charge["net"]], mode="scan", charges=charges, phases=(charge["phase"],),
                        values=(charge["value"],))
    return s


DAMAGED = dict(net="m", phase="H", value=0)     # m holds 1 (a rail) in H with 0 stored


def _runs(wd, decks):
    """Run decks {name: (session, text)} in parallel; {name: (session, ngspice output)}."""
    os.makedirs(wd, exist_ok=True)
    from alder.tools import spiceinit
    spiceinit(wd)
    with cf.ThreadPoolExecutor(pool_size()) as ex:
        futs = {n: (s, ex.submit(run._ngspice, wd, n, t)) for n, (s, t) in decks.items()}
        return {n: (s, f.result()[0]) for n, (s, f) in futs.items()}


# ---------------------------------------------------------------- nodes

def test_nets_classified(cell, src):
    """Clock nets are the local clock inverters' outputs, every other internal
    net (stack nodes too) a storage net; the schematic names the extracted nets."""
    for s in (src, suite.ours(cell, src.netlist.path)[1]):        # R+C, C-only
        assert s.clock == ["ck", "ckb"]
        assert s.storage == ["m", "mb", "n10", "n12", "n3", "n6", "n7", "p12", "p3", "p6", "s", "sn"]
    k = nodes.nets(kit().sc_spice, suite.KIT_REFS[0])
    st, ck = nodes.classify(k, run.kit_flop(suite.KIT_REFS[0]))
    assert ck == ["a_193_47", "a_27_47"] and len(st) == 11


# ---------------------------------------------------------------- the test charge

def test_flips_at_test_charge_holds_at_a_tenth(src, charge, tmp_path):
    qs = (0.1 * charge["qcrit_fC"] * 1e-15, charge["charge_fC"] * 1e-15)
    (r,), _ = run.run([(src, _one(src, charge, charges=qs))], str(tmp_path))
    pol = {v: k for k, v in report.POL.items()}[charge["current"]]
    at = lambda q, x: abs(q / x - 1) < 1e-4     # noqa: E731  (the deck echoes 6 digits)
    pr = r.probes[charge["net"]]
    assert [f for q, f, _ in pr if at(q, qs[0])] and not any(f for q, f, _ in pr if at(q, qs[0]))
    assert [f for q, f, p in pr if at(q, qs[1]) and p == pol] == [True]


# ---------------------------------------------------------------- damaged decks

def _damage(text, s, what):
    t1, t2 = s.taus
    ts, tstop, tread = dk.times(s.taus)
    net = s.nodes[0][1]
    if what == "polarity":      # each polarity's guard the wrong way round
        new = re.sub(r"^if \$vp0 ([<>]) ", lambda m: "if $vp0 " + {"<": ">", ">": "<"}[m.group(1)] + " ", text, flags=re.M)
    elif what == "td2":         # TD2 = 0: ngspice's default TD1 + TSTEP
        new = text.replace(f"{ts:.6e} {t1:.6e} {ts:.6e} {t2:.6e} ]", f"{ts:.6e} {t1:.6e} 0 {t2:.6e} ]")
    elif what == "reach":       # ammeter and clamps on a node the cell does not touch
        new = re.sub(rf"^(Vm0|Dp0|Dn0) (.*)\b{net}\b", rf"\1 \2{net}_x", text, flags=re.M)
    elif what == "early read":  # Q read at a fixed time after the strike, whatever the charge (before issue 16)
        new = re.sub(r"^let tread = \S+ \+ tdec$", f"let tread = {tread:.6e}", text, flags=re.M)
    else:                       # the probes read Q after tstop: the measure fails
        head, tail = text.split("destroy all", 1)
        new = head + "destroy all" + tail.replace("find v(q) at=$tread", "find v(q) at=1e-6")
    assert new != text
    return new


@pytest.mark.parametrize("what,why", [("polarity", "wrong polarity"), ("td2", "injected charge"),
                                      ("reach", "does not reach"), ("late read", "was not read"),
                                      ("early read", "Q read at")])
def test_damaged_deck_caught(src, charge, tmp_path, what, why):
    q = dk.QMAX if what == "reach" else charge["charge_fC"] * 1e-15
    s = _one(src, DAMAGED, charges=(q,))
    good = run.deck_text(src, s)
    out = _runs(str(tmp_path), {"good": (s, good), "bad": (s, _damage(good, s, what))})
    run.check(s, src.flop, out["good"][1], "good")           # the undamaged deck passes
    if what in ("polarity", "reach"):                      # ... and would have counted as a hold
        assert re.search(r"^PROBE 0 \S+ \S+ 0 ", out["bad"][1], re.M), what
    with pytest.raises(AlderError, match=why):
        run.check(s, src.flop, out["bad"][1], "bad")


# ---------------------------------------------------------------- gates on synthetic output

def _probe(q, qi, qr=0.0, vlo=0.2, vhi=1.8, pol=1, qc=None, tries=1, k=0, taus=dk.TAUS, vpk=None, w=1.8, want=1):
    """A PROBE line as the deck echoes it (Q read at the time the deck computes;
    the net at t_peak 0.1 V from the quiet run's w toward the other rail)."""
    qc = qr if qc is None else qc
    vpk = w - pol * 0.1 if vpk is None else vpk
    return (f"PROBE {k} {pol} {q:.6e} {int((qr < 0.9) == (want == 1))} {qi:.6e} {qr} {vlo} {vhi} {qc} "
            f"{dk.read_time(taus, q, late=tries == 2):.6e} {tries} {vpk}\n")


CORNER = "CORNER_TEMP 25\nCORNER_VDD 1.8 1.8\n"


def _out(q, qi, qr=0.0, vpre=1.8, vlo=0.2, vhi=1.8, qc=None, tries=1, vpk=None):
    return f"QUIET 1.8 1.8\n{CORNER}VPRE 0 {vpre} 1.8\n" + _probe(q, qi, qr, vlo, vhi, qc=qc, tries=tries, vpk=vpk)


SYN = dk.Session("H", 1, [("m", "m")], mode="scan", charges=(50e-15,))


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_gate(cell, sign):
    q = 50e-15
    run.check(SYN, cell.flop, _out(q, q * (1 + sign * 0.8 * run.QTOL)), "inside")
    with pytest.raises(AlderError, match="injected charge"):
        run.check(SYN, cell.flop, _out(q, q * (1 + sign * 1.2 * run.QTOL)), "past")


def test_reach_gate(cell):
    """A hold at REACH_Q must have driven the net past mid-rail; every probe
    must move its net REACH_V toward the other rail against the quiet run
    (1.2x and 0.8x of REACH_V, both polarities; moved away fails)."""
    q = run.REACH_Q
    s = dk.Session("H", 1, [("m", "m")], mode="scan", charges=(q,))
    run.check(s, cell.flop, _out(q, q, qr=1.8, vlo=0.8), "crossed")
    with pytest.raises(AlderError, match="does not reach"):
        run.check(s, cell.flop, _out(q, q, qr=1.8, vlo=1.0), "not crossed")
    for pol, vpre in ((1, 1.8), (-1, 0.0)):
        for f, ok in ((1.2, True), (0.8, False), (-1.2, False)):
            line = _probe(50e-15, pol * 50e-15, 1.8 * (pol > 0), 0.0, 1.8, pol=pol, w=vpre,
                          vpk=vpre - pol * f * run.REACH_V, want=int(pol > 0))
            out = f"QUIET 1.8 1.8\n{CORNER}VPRE 0 {vpre} {vpre}\n" + line
            s1 = dk.Session("H", 0 if pol < 0 else 1, [("m", "m")], mode="scan", charges=(50e-15,))
            if pol < 0:     # stored 0: Q must stay at 0
                out = out.replace("QUIET 1.8 1.8", "QUIET 0 0")
            if ok:
                run.check(s1, cell.flop, out, "reached")
            else:
                with pytest.raises(AlderError, match="does not reach"):
                    run.check(s1, cell.flop, out, "not reached")


def test_quiet_and_polarity_gates(cell):
    """The quiet cell must hold Q (else no strike is judged); a net between
    the bands must be struck both ways, a net at a rail one way only."""
    q = 50e-15
    with pytest.raises(AlderError, match="quiet cell does not hold"):
        run.check(SYN, cell.flop, _out(q, q).replace("QUIET 1.8 1.8", "QUIET 1.8 0.6"), "quiet")
    run.check(SYN, cell.flop, _out(q, q, vpre=1.4), "near 1")
    with pytest.raises(AlderError, match=r"polarities \[1\], not \[-1, 1\]"):
        run.check(SYN, cell.flop, _out(q, q, vpre=1.3), "between")
    both = _out(q, q, vpre=1.3) + _probe(q, -q, 1.8, 1.3, 1.6, pol=-1)
    run.check(SYN, cell.flop, both, "both ways")


@pytest.mark.parametrize("lines,msg", [
    ("CORNER_TEMP 27\nCORNER_VDD 1.8 1.8\n", "ngspice ran at 27"),
    ("CORNER_TEMP 25\nCORNER_VDD 1.6 1.6\n", "VPWR 1.60000"),
    ("CORNER_TEMP 25\n", "no CORNER_VDD line"), ("CORNER_TEMP 25\nCORNER_VDD  \n", "garbled CORNER_VDD")])
def test_strike_run_confirms_its_corner(cell, lines, msg):
    """The strike deck reads back the temperature and supply it ran at (as
    alder.sim): another corner's, or none, fails."""
    q = 50e-15
    with pytest.raises(AlderError, match=msg):
        run.check(SYN, cell.flop, _out(q, q, qr=1.8).replace(CORNER, lines), "corner")


# ---------------------------------------------------------------- when Q is read

def test_read_time_follows_the_charge():
    """Q is read T_SETTLE after the strike's current falls below I_END; a
    10 pC strike is read later than a 1 pC one, which is read later than the
    least (T_AFTER after the strike); the second try T_LONG later."""
    ts, _, tmin = dk.times(dk.TAUS)
    t_tiny, t_small, t_1p, t_10p = (dk.read_time(dk.TAUS, q) for q in (0.05e-15, dk.QLO, 1e-12, 10e-12))
    assert t_tiny == tmin == ts + dk.T_AFTER < t_small
    ipk = 10e-12 / (dk.TAUS[1] - dk.TAUS[0])
    assert abs(t_10p - (ts + dk.TAUS[1] * __import__("math").log(ipk / dk.I_END) + dk.T_SETTLE)) < 1e-15
    assert t_10p > t_1p + 0.2e-9 > tmin
    assert dk.read_time(dk.TAUS, 1e-12, late=True) == t_1p + dk.T_LONG


@pytest.mark.parametrize("qc,qr,ok", [
    (1.8, 1.8, True), (0.0, 0.0, True),
    (1.8 * (1 - 0.8 * dk.SETTLED), 1.8, True), (1.8 * (1 - 1.2 * dk.SETTLED), 1.8, False),   # first reading
    (1.8, 1.8 * 0.8 * dk.SETTLED, False), (0.0, 1.8 * 0.8 * dk.SETTLED, True),               # second reading
    (0.0, 1.8 * 1.2 * dk.SETTLED, False), (1.8, 0.0, False)])                                # on two rails
def test_settle_gate(cell, qc, qr, ok):
    """Both readings within SETTLED of one rail, else 'has not settled' (just
    past and just inside each reading's band, and the two on different rails)."""
    q = 50e-15
    out = _out(q, q, qr=qr, qc=qc, vlo=0.2)
    if ok:
        run.check(SYN, cell.flop, out, "settled")
    else:
        with pytest.raises(AlderError, match="has not settled"):
            run.check(SYN, cell.flop, out, "unsettled")


@pytest.mark.parametrize("tries,shift,ok", [(1, 1.0, True), (2, 1.0, True), (1, 1.0 + 2e-4, False),
                                            (1, 1.0 - 2e-4, False), (3, 1.0, False)])
def test_read_time_gate(cell, tries, shift, ok):
    """The deck's read time must be the one read_time computes for its try."""
    q = 50e-15
    line = _probe(q, q, 1.8, tries=min(tries, 2))
    f = line.split()
    f[10] = f"{float(f[10]) * shift:.9e}"
    f[11] = str(tries)
    out = "QUIET 1.8 1.8\n" + CORNER + "VPRE 0 1.8 1.8\n" + " ".join(f) + "\n"
    if ok:
        run.check(SYN, cell.flop, out, "read time")
    else:
        with pytest.raises(AlderError, match="Q read at"):
            run.check(SYN, cell.flop, out, "read time")


# ---------------------------------------------------------------- the scan grid and the bisection

BIS = dk.Session("H", 1, [("m", "m")])


def _bisect_out(qcrit, holds_again=(), say=None, drop=None):
    """A bisection session's output for a net at 1 whose Q flips at and above
    qcrit except inside holds_again ((lo, hi) windows): the grid, then the
    steps, then the QCRIT line (say: what the deck claims instead)."""
    flips = lambda q: q >= qcrit and not any(a <= q <= b for a, b in holds_again)   # noqa: E731
    L = ["QUIET 1.8 1.8", CORNER.strip(), "VPRE 0 1.8 1.8"]
    g = dk.grid()
    lo, hi = g[0], None
    for q in g:
        L.append(_probe(q, q, 0.0 if flips(q) else 1.8, vlo=0.0).strip())
        if flips(q) and hi is None:
            hi = q
        elif hi is None:
            lo = q
    if hi is not None:
        for _ in range(BIS.steps):
            q = (lo * hi) ** 0.5
            L.append(_probe(q, q, 0.0 if flips(q) else 1.8, vlo=0.0).strip())
            lo, hi = (lo, q) if flips(q) else (q, hi)
    said = say or (lo, hi)
    L.append(f"QCRIT 0 1 {said[0]:.6e} " + ("none" if said[1] is None else f"{said[1]:.6e}"))
    if drop is not None:
        del L[drop]
    return "\n".join(L) + "\n"


def test_a_net_flipping_only_above_200_fC_gets_a_figure(cell):
    """Planted: a net that holds up to 200 fC and flips above (on the old
    bisection's 1 pC range too; here anywhere up to 10 pC): its Qcrit, not '-'."""
    for qcrit in (201e-15, 1.5e-12, 9.9e-12):
        _, _, br = run.check(BIS, cell.flop, _bisect_out(qcrit), "planted")
        lo, hi, above = br["m"][1]
        assert lo < qcrit <= hi and hi / lo <= dk.GRID ** (1 / 2 ** dk.STEPS) + 1e-9 and above == ()
    _, _, br = run.check(BIS, cell.flop, _bisect_out(20e-12), "never")
    assert br["m"][1] == (dk.QMAX, None, ())


def test_a_non_monotonic_net_is_found(cell):
    """Planted: flips from 250 fC but holds again between 0.9 and 3 pC (and
    the opposite shape, a flip window that closes above): the figure is the
    lowest flip, and the holds above it are kept and reported."""
    _, _, br = run.check(BIS, cell.flop, _bisect_out(250e-15, [(0.9e-12, 3e-12)]), "window")
    lo, hi, above = br["m"][1]
    assert lo < 250e-15 <= hi and above and all(0.9e-12 <= q <= 3e-12 for q in above)
    _, _, br = run.check(BIS, cell.flop, _bisect_out(250e-15, [(1e-12, 20e-12)]), "closes")
    assert br["m"][1][2] and min(br["m"][1][2]) >= 1e-12
    src_ = run.Source("planted", None, cell.flop, ["m"], [])
    r = run.Result("planted", BIS, {"m": 1.8}, {}, br, "deck")
    t = suite.tabulate([r])["planted"]
    t = {"m": {pv: t["m"][(BIS.phase, BIS.value)] for pv in suite.PHASES}}
    text = "\n".join(report.table(src_, t))
    assert re.search(r"\| m \| storage \| 2\d\d\.\d\d\* \|", text) and "m (H, stores 1) holds again at 1" in text


@pytest.mark.parametrize("what,msg", [
    ("lowest flips", "flips at the lowest charge"), ("deck says other", "the deck's bracket"),
    ("deck says none", "the deck's bracket"), ("no QCRIT", "the deck's bracket"),
    ("a probe lost", "not the scan grid"), ("no steps", "no bisection of")])
def test_bisection_gates(cell, what, msg):
    out = {"lowest flips": lambda: _bisect_out(dk.QLO / 2),
           "deck says other": lambda: _bisect_out(300e-15, say=(100e-15, 110e-15)),
           "deck says none": lambda: _bisect_out(300e-15, say=(dk.QMAX, None)),
           "no QCRIT": lambda: _bisect_out(300e-15, drop=-1),
           "a probe lost": lambda: _bisect_out(300e-15, drop=5),
           "no steps": lambda: "\n".join(ln for ln in _bisect_out(300e-15).splitlines()
                                         if not ln.startswith("PROBE") or ln.split()[3] in
                                         {f"{q:.6e}" for q in dk.grid()}) + "\n"}[what]()
    with pytest.raises(AlderError, match=msg):
        run.check(BIS, cell.flop, out, what)


def test_grid_has_no_step_wider_than_grid():
    g = dk.grid()
    assert g[0] == dk.QLO and abs(g[-1] / dk.QMAX - 1) < 1e-12
    assert max(b / a for a, b in zip(g, g[1:])) <= dk.GRID * (1 + 1e-12)
    assert dk.QMAX >= 10e-12       # the hold scan of the hardened cells reaches 10 pC


@pytest.mark.parametrize("f,ok", [(1.012, True), (0.988, False)])
def test_figure_gate(f, ok):
    ref = 8e-15
    assert suite.figure(0.9 * ref * f, ref)[0] is ok


# ---------------------------------------------------------------- bad input

GOOD = "cell = al_dfrbp2h_1\nnet = m\nphase = H\nvalue = 0\ncurrent = out\ntau1_ps = 5\ntau2_ps = 100\n" \
       "qcrit_fC = 7.5\nresolution = 0.004\ncharge_fC = 75\n"


@pytest.mark.parametrize("old,new,line", [("phase = H", "phase H", 3), ("tau1_ps = 5", "tau1_ps = five", 6),
                                          ("value = 0", "value = 2", 4), ("net = m\n", "", 9),
                                          ("charge_fC = 75", "charge_fC = 70", 10), ("cell =", "cel =", 1),
                                          ("value = 0", "value = 0\nvalue = 1", 5), ("= out", "= up", 5)])
def test_bad_charge_file_names_file_and_line(tmp_path, old, new, line):
    p = tmp_path / "charge.txt"
    p.write_text(GOOD)
    assert report.read_charge(str(p))["charge_fC"] == 75
    p.write_text(GOOD.replace(old, new))
    with pytest.raises(AlderError, match=rf"{re.escape(str(p))}:{line}: "):
        report.read_charge(str(p))


def test_no_kit_says_nokit(src, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AlderError, match="^nokit"):
        run.deck_text(src, run.sessions(src, ["m"])[0])


def test_small_modules_no_cycles():
    import ast
    d = os.path.join(ROOT, "alder", "strike")
    graph = {}
    for f in sorted(os.listdir(d)):
        if f.endswith(".py"):
            text = open(os.path.join(d, f)).read()
            assert len(text.splitlines()) <= 300, f
            graph[f[:-3]] = {a.name for n in ast.walk(ast.parse(text)) if isinstance(n, ast.ImportFrom)
                             and n.module == "alder.strike" for a in n.names} | \
                            {n.module.rsplit(".", 1)[1] for n in ast.walk(ast.parse(text))
                             if isinstance(n, ast.ImportFrom) and (n.module or "").startswith("alder.strike.")}
    seen = set()

    def visit(m, path):
        assert m not in path, path + [m]
        if m not in seen:
            seen.add(m)
            for x in graph.get(m, ()):
                visit(x, path + [m])
    for m in graph:
        visit(m, [])


# ---------------------------------------------------------------- a scan's probes forked from one paused run

FORKED = {"n6": (10.44e-15, 10.66e-15, 118e-15, 10e-12), "m": (118e-15, 1e-12), "ckb": (37.6e-15, 38.4e-15)}


def _lines(out):
    return [ln for ln in out.splitlines() if ln.split()[:1] and ln.split()[0] in
            ("QUIET", "CORNER_TEMP", "CORNER_VDD", "VPRE", "PROBE")]


def test_forked_scan_gives_the_lines_of_runs_of_their_own(src, tmp_path):
    """A scan's deck runs once up to its pause (midway from D's edge to the
    strike) and forks each probe from there (alder/strike/forkhost.py); the
    same session with every probe a run of its own from time 0 (as a bisection
    runs) gives the same output, digit for digit: the quiet run, each net's
    value before the strike, and every probe (n6 in H, stores 0: struck both
    ways, holding and flipping; m and ckb beside it), and both pass run.check."""
    (s,) = run.sessions(src, None, mode="scan", phases=("H",), values=(0,), charges=FORKED)
    forked, own = run.deck_text(src, s), run.deck_text(src, s, fork=False)
    assert f"\n{dk.FORK}\n" in forked and forked.count("\ntran ") == 2 and f"\n{dk.FORK}\n" not in own
    out = _runs(str(tmp_path), {"forked": (s, forked), "own": (s, own)})
    for name in out:
        run.check(s, src.flop, out[name][1], name)
    a, b = _lines(out["forked"][1]), _lines(out["own"][1])
    assert len([ln for ln in a if ln.startswith("PROBE 5 ")]) == 8 and a == b, "\n".join(
        f"forked {x}\nown    {y}" for x, y in zip(a, b) if x != y)


@pytest.mark.parametrize("what,msg", [("a probe quits before its line", "the scan's probes are not its charges"),
                                      ("a probe fails", r"ngspice failed on .*\(exit 1\)")])
def test_forked_probe_lost_fails(src, tmp_path, monkeypatch, what, msg):
    """A forked probe that ends without its PROBE line, or with a failing exit
    status, fails the session (deliberately damaged copies of the deck); a
    bisection's deck cannot fork (its next charge needs the last probe)."""
    (s,) = run.sessions(src, ["n6"], mode="scan", phases=("H",), values=(0,), charges={"n6": (10.44e-15, 118e-15)})
    text = run.deck_text(src, s)
    # a deliberate test bug: the probe at 118 fC quits (status 0 or 1) before it echoes its result
    bad = text.replace("\necho PROBE 0 1 ", f"\nif $q = {118e-15:.6e}\nquit {int(what == 'a probe fails')}\nend"
                                            "\necho PROBE 0 1 ", 1)
    assert bad != text
    monkeypatch.setattr(run, "deck_text", lambda *a, **k: bad)
    with pytest.raises(AlderError, match=msg):
        run.run([(src, s)], str(tmp_path))
    monkeypatch.undo()
    with pytest.raises(ValueError, match="only a scan's probes fork"):
        run.deck_text(src, run.sessions(src, ["n6"])[0], fork=True)


# ---------------------------------------------------------------- the hold scan (suite.hold_scan)

def _fake_run(plant=None, drop=None):
    """A stand-in for run.run (its sessions' results made up, no ngspice): every
    strike holds but the planted one (label, net, phase, value, q), which flips
    (or each strike plant(label, net, phase, value, q) says flips);
    drop: 'all' (no result), 'net' (the first session's last net unstruck) or
    'charge' (its first net's last charge unstruck)."""
    def fake(jobs, wd):
        seen.extend(jobs)
        res = []
        for src_, s in jobs:
            flips = plant if callable(plant) else lambda *key: key == plant      # noqa: E731
            probes = {n: [(q, bool(flips(src_.label, n, s.phase, s.value, q)), 1) for q in s.charges_of(k)]
                      for k, (n, _) in enumerate(s.nodes)}
            res.append(run.Result(src_.label, s, {}, probes, {}, "made up"))
        if drop == "all":
            return [], {}
        if drop == "net":
            del res[0].probes[jobs[0][1].nodes[-1][0]]
        if drop == "charge":
            res[0].probes[jobs[0][1].nodes[0][0]].pop()
        return res, {}
    seen = []
    return fake, seen


def test_hold_scan_covers_the_grid_on_both_extractions(cell, src, monkeypatch):
    """The hardened cells' hold scan strikes every net of both our extractions
    at every charge of the grid, 0.5 fC to 10 pC (made-up results, every one a hold)."""
    fake, seen = _fake_run()
    monkeypatch.setattr(run, "run", fake)
    srcs = suite.ours(cell, src.netlist.path)
    assert suite.hold_scan(srcs, "unused") == []
    assert {s.label for s, _ in seen} == {NAME, NAME + suite.C_ONLY} and len(seen) == 8
    for s, x in seen:
        assert x.mode == "scan" and [n for n, _ in x.nodes] == s.storage + s.clock
        assert x.node_charges == (tuple(dk.grid()),) * len(x.nodes)


def test_hold_scan_strikes_the_chosen_nets_in_the_suites_deck(cell, src, monkeypatch):
    """A scan of some nets (only=) keeps every net of the netlist in its decks,
    as the suite's decks do (each net's source, ammeter and clamp diodes: a
    deck with fewer clamps moved the kit dfxtp_1's a_1059_315 (L, stores 0)
    from (28.32, 28.40] fC to (27.94, 28.09]), and strikes only the chosen."""
    fake, seen = _fake_run()
    monkeypatch.setattr(run, "run", fake)
    srcs = suite.ours(cell, src.netlist.path)
    assert suite.hold_scan(srcs[:1], "unused", charges=[1e-13, 1e-12], only={NAME: {("L", 0): ["s", "ck"]}}) == []
    ((s, x),) = seen
    assert (x.phase, x.value) == ("L", 0) and [n for n, _ in x.nodes] == s.storage + s.clock
    assert {n: q for (n, _), q in zip(x.nodes, x.node_charges) if q} == {"s": (1e-13, 1e-12), "ck": (1e-13, 1e-12)}
    text = run.deck_text(s, x)
    assert all(f"\nDp{k} " in text for k in range(len(x.nodes))) and text.count("\nforeach q ") == 2 * 2


@pytest.mark.parametrize("drop,msg", [("all", "8 strike sessions run, 0 results"), ("net", "was not struck"),
                                      ("charge", "29 strikes, not one at each of its 30 charges")])
def test_hold_scan_without_a_result_fails(cell, src, monkeypatch, drop, msg):
    """No result, a net of the scan or a charge of the grid without a strike: no hold."""
    monkeypatch.setattr(run, "run", _fake_run(drop=drop)[0])
    with pytest.raises(AlderError, match=msg):
        suite.hold_scan(suite.ours(cell, src.netlist.path), "unused")


def test_hold_scan_reports_one_flip(cell, src, monkeypatch):
    """One strike planted to flip (C-only extraction, net s, L, stores 0, the
    grid's 20th charge) while every other holds: that one is reported, named."""
    q = dk.grid()[20]
    plant = (NAME + suite.C_ONLY, "s", "L", 0, q)
    monkeypatch.setattr(run, "run", _fake_run(plant=plant)[0])
    flips = suite.hold_scan(suite.ours(cell, src.netlist.path), "unused")
    assert flips == [plant]
    assert suite.flip_text(flips[0]) == f"{NAME} (C-only extraction): net s (L, stores 0) flips at {q * 1e15:.4g} fC"


# ---------------------------------------------------------------- the committed reports, read back

def _view(name=NAME):
    return os.path.join(ROOT, "views", name, name + ".strike.md")


def _copy(tmp_path, edits, name=NAME, fname="copy.strike.md"):
    """A copy of the committed report with edits [(old, new)] (each old once, in order)."""
    text = open(_view(name)).read()
    for old, new in edits:
        assert text.count(old) >= 1, old
        text = text.replace(old, new, 1)
    p = tmp_path / fname
    p.write_text(text)
    return str(p)


N6 = ("| n6 | storage | 27.43 | 10.55 | - | - |", "| n6 | storage | 27.43 | {} | - | - |")   # R+C, H stores 0
CKB = ("| ckb | clock | 56.06 | 37.98 | 24.52 | 26.14 |", "| ckb | clock | 56.06 | 37.98 | {} | 26.14 |")   # R+C, L 1
N10 = ("| n10 | storage | - | - | 169.19 | - |", "| n10 | storage | - | - | {} | - |")   # R+C, L stores 1
STAR = [(N10[0], N10[1].format("169.19*")),
        ("| ckb | clock | 56.06 | 37.98 | 24.52 | 26.14 |\n",
         "| ckb | clock | 56.06 | 37.98 | 24.52 | 26.14 |\n\n`*` non-monotonic: n10 (L, stores 1) holds again at 1289, "
         "1813 fC.\n")]




def _pick(path, net, ph, v, label=NAME):
    """The table entry of net (phase ph, stored v) of label in the report at path."""
    rep = report.read(path)
    fc = rep.tables[label][net][1][(ph, v)][0]
    (e,) = [e for e in committed.entries([rep], [label]) if (e.net, e.phase, e.value, e.taus, e.fc) ==
            (net, ph, v, dk.TAUS, fc)]
    return e


def test_reports_read_back():
    """Each table of both committed reports read back: its nets in the
    suite's order, the worst nets and the pulse shapes, the report
    consistent with itself."""
    for name in (NAME, "al_dfbbp2h_1"):
        rep = report.read(_view(name))
        assert list(rep.tables) == [name, name + suite.C_ONLY] + [k + " (kit netlist)" for k in suite.KIT_REFS] + \
            [suite.FIGURE_REF]
        assert rep.tables[name]["ckb"][0] == "clock" and rep.worst == report.summary(_view(name))
        assert len(rep.pulse) == 10 and committed.faults(rep) == []
    rep = report.read(_view())
    assert rep.tables[NAME]["n6"][1][("H", 0)] == (10.55, False) and rep.tables[NAME]["n3"][1][("L", 1)] == (None, False)
    assert rep.worst[NAME]["storage"] == ("n6", "H", 0, "out", 10.55)


@pytest.mark.parametrize("what,edits,msg", [
    ("no worst-nets section", [("## Worst nets", "## Worst")], "no '## Worst nets' section"),
    ("no pulse-shape section", [("## Pulse shape", "## Pulse")], "no '## Pulse shape' section"),
    ("garbled number", [(N6[0], N6[1].format("10.5x"))], r":\d+: garbled Qcrit '10.5x'"),
    ("a cell lost", [(N6[0], "| n6 | storage | 27.43 | 10.55 | - |")], r":\d+: 5 cells, not 6"),
    ("garbled holds-again list", STAR[:1] + [(STAR[1][0], STAR[1][1].replace("1289", "12,89"))],
     r":\d+: garbled charge '12,89'"),
    ("columns swapped", [("| H, stores 1 | H, stores 0 |", "| H, stores 0 | H, stores 1 |")], "table head"),
    ("garbled worst net", [("| n6 (H, stores 0, out) | 10.55 |", "| n6 (H, stores 0) | 10.55 |")], "garbled net"),
    ("garbled pulse row", [("| 7.83 | 10.55 | 13.71 |", "| 7.83 | 10.55 | 13,71 |")], "garbled Qcrit '13,71'")])
def test_bad_report_fails(tmp_path, what, edits, msg):
    with pytest.raises(AlderError, match=msg):
        report.read(_copy(tmp_path, edits))


def test_no_report_fails(tmp_path):
    with pytest.raises(AlderError, match="no strike report"):
        report.read(str(tmp_path / "none.strike.md"))


def test_no_charge_file_fails(tmp_path):
    with pytest.raises(AlderError, match="no test charge file"):
        report.read_charge(str(tmp_path / "strike_charge.txt"))


def test_worst_row_is_the_least_either_order(tmp_path):
    """The worst storage row must name the least committed Qcrit of its
    table's storage nets: with n6 (H, 0) below m (H, 0) the committed row
    (n6) passes; with the two swapped, a row naming m passes and the
    committed row fails, as does a row naming the greater of the two."""
    m = ("| m | storage | 17.06 | 10.67 | - | - |", "| m | storage | 17.06 | {} | - | - |")
    row = "| al_dfrbp2h_1 | n6 (H, stores 0, out) | 10.55 |"
    assert committed.faults(report.read(_view())) == []
    swapped = [(m[0], m[1].format("10.55")), (N6[0], N6[1].format("10.67"))]
    ok = committed.faults(report.read(_copy(tmp_path, swapped + [(row, row.replace("n6", "m"))], fname="a.md")))
    assert ok == [], ok
    for fname, more in (("b.md", []), ("c.md", [(row, row.replace("10.55", "10.67"))])):
        bad = committed.faults(report.read(_copy(tmp_path, swapped + more, fname=fname)))
        assert len(bad) == 1 and "worst storage net ('n6', 'H', 0)" in bad[0] and \
            "least storage Qcrit of the table is 10.55 fC (m, H, stores 0)" in bad[0], bad


@pytest.mark.parametrize("what,edits,msg", [
    ("star without list", [(N10[0], N10[1].format("169.19*"))], r"`\*` on \[\('n10', 'L', 1\)\]"),
    ("extractions", [("| n5 | H, stores 0 | 1453.02 | 642.27 |", "| n5 | H, stores 0 | 1453.02 | 642.28 |")],
     "section '## Our two extractions' is not what")])
def test_report_inconsistent_with_itself(tmp_path, what, edits, msg):
    name = "al_dfbbp2h_1" if what == "extractions" else NAME
    bad = committed.faults(report.read(_copy(tmp_path, edits, name=name)))
    assert len(bad) == 1 and re.search(msg, bad[0]), bad


@pytest.mark.parametrize("key,val,ok", [
    ("net", "m", False), ("current", "in", False), ("value", "1", False),
    ("qcrit_fC", "10.5560", False), ("qcrit_fC", "10.5440", False),      # 1.2x the 0.005 fC of rounding
    ("qcrit_fC", "10.5540", True), ("qcrit_fC", "10.5460", True)])        # 0.8x
def test_charge_file_against_the_report(key, val, ok):
    """The charge file names the report's worst storage net of our R+C table
    (net, phase, value, current) with its figure, to the report's 2 decimals
    (0.005 fC); the report's test-charge section states the file."""
    rep, ch = report.read(_view()), report.read_charge()
    assert committed.charge_faults(rep, ch) == []
    bad = dict(ch, **{key: type(ch[key])(val)})
    bad["charge_fC"] = 10 * bad["qcrit_fC"]
    faults = committed.charge_faults(rep, bad)
    assert faults and "section '## Test charge' does not state" in faults[-1], faults
    named = [f for f in faults if f"gives {NAME}'s worst storage net as ('n6', 'H', 0, 'out', 10.55)" in f]
    assert len(named) == (0 if ok else 1), faults


def test_charge_is_ten_times_its_qcrit():
    ch = report.read_charge()
    assert abs(ch["charge_fC"] / (10 * ch["qcrit_fC"]) - 1) < 1e-3
    bad = committed.charge_faults(report.read(_view()), dict(ch, charge_fC=ch["charge_fC"] * 1.002))
    assert any("is not 10 x qcrit_fC" in f for f in bad), bad


# ---------------------------------------------------------------- brackets, judged on made-up probes

def _probes(e, flips, pol=1):
    """Made-up probes [(q, flip, pol)] of entry e at its bracket and the grid; flips(q) -> bool."""
    q = e.fc * 1e-15
    return [(x, flips(x), pol) for x in sorted({q * 0.99, q * 1.01, *dk.grid()})]


def test_bracket_miss_names_everything(tmp_path):
    """A bracket whose two strikes agree fails, naming the netlist, net,
    phase, value, polarity, the committed figure and both results."""
    e = _pick(_view(), "n6", "H", 0)
    assert committed.judge(e, _probes(e, lambda x: x > 10.55e-15)) == []
    for flips, said in ((lambda x: True, "out flips and at 10.66 fC out flips"),
                        (lambda x: x > 11e-15, "out holds and at 10.66 fC out holds")):
        (m,) = committed.judge(e, _probes(e, flips))
        assert m == f"{NAME}: net n6 (H, stores 0), current out (the report: out): committed Qcrit 10.55 fC, but at 10.44 fC " \
                    f"{said} (must hold, then flip)", m


def test_bracket_both_ways_and_named_polarity():
    """A net struck both ways: below the figure both must hold, above it one
    must flip, the one the report names where it names one."""
    e = committed.Entry(NAME, "p3", "H", 1, 20.0)
    both = lambda f_out, f_in: [(x, f_out(x), 1) for x in (19.8e-15, 20.2e-15)] + \
        [(x, f_in(x), -1) for x in (19.8e-15, 20.2e-15)]      # noqa: E731
    assert committed.judge(e, both(lambda x: x > 20e-15, lambda x: False)) == []
    assert committed.judge(e, both(lambda x: False, lambda x: x > 20e-15)) == []
    assert committed.judge(e, both(lambda x: x > 20e-15, lambda x: True)) != []
    e.pol = -1
    (m,) = committed.judge(e, both(lambda x: x > 20e-15, lambda x: False))
    assert "current out/in (the report: in)" in m and "out flips, in holds" in m


def test_a_non_monotonic_entry_keeps_its_full_scan(tmp_path, cell, src, monkeypatch):
    """A `*` entry (planted on n10, L, stores 1, with the charges it holds
    again at) is struck at its bracket and at every charge of the grid; a
    made-up net that holds again at exactly those charges passes; one that
    flips at one of them, flips below its figure, or holds at a grid charge
    the report does not list, fails; a listed charge off the grid fails."""
    p = _copy(tmp_path, STAR)
    assert committed.faults(report.read(p)) == []
    e = _pick(p, "n10", "L", 1)
    assert e.star and e.above == (1289.0, 1813.0)
    g = dk.grid()
    good = lambda q: q > 169.19e-15 and not any(abs(q / y - 1) < 1e-9 for y in (g[23], g[24]))   # noqa: E731
    assert abs(g[23] * 1e15 - 1289) < 0.5 and abs(g[24] * 1e15 - 1813) < 0.5
    fake, seen = _fake_run(plant=lambda *key: good(key[-1]))
    monkeypatch.setattr(run, "run", fake)
    srcs = {s.label: s for s in suite.ours(cell, src.netlist.path)}
    assert committed.verify([e], srcs, str(tmp_path), 105e-15) == []
    (x,) = [x for _, x in seen]
    assert {n: q for (n, _), q in zip(x.nodes, x.node_charges) if q} == \
        {"n10": tuple(sorted({169.19e-15 * 0.99, 169.19e-15 * 1.01, *dk.grid()}))}
    assert committed.judge(e, _probes(e, good)) == []
    for bad, where in ((lambda q: good(q) or abs(q / g[23] - 1) < 1e-9, "at 1289 fC out flips"),
                       (lambda q: good(q) or abs(q / g[5] - 1) < 1e-9, f"at {g[5] * 1e15:.4g} fC out flips"),
                       (lambda q: good(q) and abs(q / g[27] - 1) > 1e-9, f"at {g[27] * 1e15:.4g} fC out holds")):
        ms = committed.judge(e, _probes(e, bad))
        assert len(ms) == 1 and where in ms[0] and "non-monotonic, committed Qcrit 169.19 fC" in ms[0], ms
    off = _pick(_copy(tmp_path, STAR[:1] + [(STAR[1][0], STAR[1][1].replace("1289", "1300"))], fname="off.md"),
                "n10", "L", 1)
    assert any("1300 fC, the report says, which is no charge of the scan grid" in m
               for m in committed.judge(off, _probes(off, good)))


# ---------------------------------------------------------------- the committed reports, struck at their figures

def _ours(name):
    from conftest import built
    c = built(name)
    return {s.label: s for s in suite.ours(c, os.path.join(c.build, "pex", name + ".pex.spice"))}


def _check_ours(name, tmp_path):
    """Our two extractions' entries of the committed report, each struck at its
    figure (alder.strike.committed), and the report consistent with itself."""
    rep = report.read(_view(name))
    es = committed.entries([rep], [name, name + suite.C_ONLY])
    misses = committed.faults(rep) + committed.verify(es, _ours(name), str(tmp_path),
                                                      report.read_charge()["charge_fC"] * 1e-15)
    assert misses == [], "\n".join(misses)


class TestDfrReport:
    """al_dfrbp2h_1's committed report (the plain flop: the test charge's basis)."""

    @pytest.mark.parametrize("name", [NAME])
    def test_committed_report_holds_its_figures(self, name, tmp_path):
        rep = report.read(_view(name))
        assert committed.charge_faults(rep, report.read_charge()) == []
        _check_ours(name, tmp_path)

    @pytest.mark.parametrize("name", [NAME])
    def test_planted_figures_just_past_and_inside(self, name, tmp_path):
        """Copies of the committed report with n6 (H, stores 0: 10.55 fC) and
        ckb (L, stores 1: 24.52 fC) moved 1.2% up and down (each fails) and
        0.8% up and down (each passes); a copy with n6 alone moved 2% up
        among the other figures of its session (m, mb, ckb: they pass); a copy
        that says `-` for n10 (L, stores 1: 169.19 fC), which flips from the
        test charge's grid on (each flip named)."""
        es, want = [], {}
        for f, ok in ((1.012, False), (0.988, False), (1.008, True), (0.992, True)):
            p = _copy(tmp_path, [(N6[0], N6[1].format(f"{10.55 * f:.4f}")), (CKB[0], CKB[1].format(f"{24.52 * f:.4f}"))],
                      fname=f"f{f}.md")
            for net, ph, v in (("n6", "H", 0), ("ckb", "L", 1)):
                es.append(_pick(p, net, ph, v))
                want[str(es[-1])[len(NAME):] + f"{es[-1].fc:.2f}"] = ok
        p = _copy(tmp_path, [(N6[0], N6[1].format(f"{10.55 * 1.02:.4f}"))], fname="one.md")
        one = [_pick(p, net, "H", 0) for net in ("n6", "m", "mb", "ckb")]
        p = _copy(tmp_path, [(N10[0], N10[1].format("-"))], fname="dash.md")
        dash = _pick(p, "n10", "L", 1)
        misses = committed.verify(es + one + [dash], _ours(name), str(tmp_path), report.read_charge()["charge_fC"] * 1e-15)
        for e in es:
            hit = [m for m in misses if m.startswith(f"{e}, current ") and f": committed Qcrit {e.fc:.2f} fC, but" in m]
            assert len(hit) == (0 if want[str(e)[len(NAME):] + f"{e.fc:.2f}"] else 1), (e.fc, misses)
        n6 = f": committed Qcrit {10.55 * 1.02:.2f} fC, but"
        assert len([m for m in misses if m.startswith(f"{NAME}: net n6 (H, stores 0)") and n6 in m]) == 1, misses
        assert not [m for m in misses if re.match(rf"{NAME}: net (m|mb|ckb) \(H, stores 0\)", m)], misses
        flips = [m for m in misses if m.startswith(f"{NAME}: net n10 (L, stores 1) flips at")]
        assert flips and all(m.endswith("committed `-` (no flip up to 10000 fC)") for m in flips), misses
        assert len(misses) == 4 + 1 + len(flips), misses

    @pytest.mark.parametrize("name", [NAME])
    def test_deck_output_garbled_or_ngspice_failing(self, name, tmp_path, monkeypatch):
        """One committed figure (n6, H, stores 0) struck: it passes; the same
        deck's output without its QUIET line, with a PROBE line cut short, or
        ngspice failing, each fails naming it (deliberately damaged outputs)."""
        e = _pick(_view(name), "n6", "H", 0)
        srcs, charge = _ours(name), report.read_charge()["charge_fC"] * 1e-15
        real, kept = run._ngspice, []

        def keep(wd, name_, text, t_start=None):
            kept.append(real(wd, name_, text, t_start))
            return kept[-1]
        monkeypatch.setattr(run, "_ngspice", keep)
        assert committed.verify([e], srcs, str(tmp_path / "good"), charge) == []
        out = kept[0][0]
        probe = next(ln for ln in out.splitlines() if ln.startswith("PROBE"))
        for what, bad, rc, msg in (
                ("no QUIET line", "\n".join(ln for ln in out.splitlines() if not ln.startswith("QUIET")), 0,
                 "no quiet run in the output"),
                ("short PROBE line", out.replace(probe, probe.rsplit(" ", 1)[0]), 0, "unreadable line 'PROBE"),
                ("ngspice failing", out + "\nsimulation interrupted\n", 1, r"ngspice failed on .*\(exit 1\)")):
            def damaged(wd, name_, text, t_start=None, bad=bad, rc=rc):
                # a deliberate test bug: the run's output replaced by a damaged copy
                if t_start is not None:
                    t_start[name_] = __import__("time").time()
                return bad, rc, 0.0, 0.0
            monkeypatch.setattr(run, "_ngspice", damaged)
            with pytest.raises(AlderError, match=msg):
                committed.verify([e], srcs, str(tmp_path / "bad"), charge)


class TestDfbReport:
    """al_dfbbp2h_1's committed report (before issue 25 checked by hand only)."""

    @pytest.mark.parametrize("name", ["al_dfbbp2h_1"])
    def test_committed_report_holds_its_figures(self, name, tmp_path):
        _check_ours(name, tmp_path)


class TestKitReferences:
    """The kit references' tables, in both flops' committed reports (struck
    once where the two give the same figure)."""

    def test_committed_kit_figures_hold(self, tmp_path):
        reps = [report.read(_view(n)) for n in (NAME, "al_dfbbp2h_1")]
        srcs = {s.label: s for s in suite.kit_sources(str(tmp_path))}
        es = committed.entries(reps, list(srcs))
        assert all(len(e.reports) == 2 for e in es)       # the two reports agree on each
        misses = committed.verify(es, srcs, str(tmp_path), report.read_charge()["charge_fC"] * 1e-15)
        assert misses == [], "\n".join(misses)


def test_forkhost_without_the_library_fails(tmp_path):
    """A copy of alder/strike/forkhost.py edited to load a library that does
    not exist (a deliberate test bug in the copy): exit 1, naming the
    shared library, and no line of the deck run."""
    src = open(os.path.join(os.path.dirname(dk.__file__), "forkhost.py")).read()
    assert 'find_library("ngspice")' in src and '"libngspice.so"' in src
    (tmp_path / "forkhost.py").write_text(src.replace('find_library("ngspice")', 'find_library("nongspice_x")')
                                          .replace('"libngspice.so"', '"libnongspice_x.so"'))
    (tmp_path / "d.sp").write_text("* d\n.control\necho RAN\nquit\n.endc\n.end\n")
    p = subprocess.run([sys.executable, "forkhost.py", "d.sp", dk.FORK.split()[1], dk.FORK_CHILD], cwd=tmp_path,
                       text=True, capture_output=True, timeout=60)
    assert p.returncode == 1 and "shared library cannot be loaded" in p.stdout and "RAN" not in p.stdout, p.stdout
