"""The single-event strike harness (alder.strike) on al_dfrbp2h_1, the plain
MS-DFF: the test charge file agrees with a fresh bisection; the flop flips at
the test charge on its worst net and holds at a tenth of its Qcrit; damaged
decks are caught (wrong polarity, TD2 left at its default, a strike that
never reaches the net, Q read after tstop, Q read at a fixed time whatever the
charge); the charge, reach, settle, read-time, corner and figure gates just
past and just inside their limits; the scan grid and bisection (a net that
flips only above 200 fC, a non-monotonic net, the bracket's faults); a real
net that flips only above 1 pC (al_dfbbp2h_1's n5); the committed report is
fresh."""
import concurrent.futures as cf
import os
import re

import pytest

from alder import AlderError
from alder.cell import Cell
from alder.char.deck import pool_size
from alder.kit import kit
from alder.strike import deck as dk
from alder.strike import nodes, report, run, suite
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


def _one(src, charge, mode="scan", charges=()):
    (s,) = run.sessions(src, [charge["net"]], mode=mode, charges=charges, phases=(charge["phase"],),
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

def test_charge_file_agrees_with_a_rebisection(src, charge, tmp_path):
    assert charge["cell"] == NAME and (charge["tau1_ps"], charge["tau2_ps"]) == (5, 100)
    (r,), _ = run.run([(src, _one(src, charge, mode="bisect"))], str(tmp_path))
    q = r.qc(charge["net"]) * 1e15
    assert abs(q / charge["qcrit_fC"] - 1) <= charge["resolution"], (q, charge)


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


def test_a_real_net_flipping_only_above_200_fC(tmp_path):
    """al_dfbbp2h_1's n5 (the master NAND's stack node), phase H, stores 0,
    flips only from about 1.5 pC: before issue 16 the suite called it '-' (no
    flip up to 1 pC, Q read 0.95 ns after the strike while it still held,
    flipping later).  A bisection finds it, and the committed report gives it."""
    from conftest import built
    name = "al_dfbbp2h_1"
    built(name)
    c = Cell(name)
    s = run.source(name, os.path.join(c.build, "pex", name + ".pex.spice"), name, c.flop, c.schematic)
    (x,) = run.sessions(s, ["n5"], phases=("H",), values=(0,))
    (r,), _ = run.run([(s, x)], str(tmp_path))
    q = r.qc("n5")
    assert 1.2e-12 < q < 2e-12 and r.holds_above("n5") == (), r.brackets
    text = open(os.path.join(c.views, name + ".strike.md")).read()
    ours = text.split(f"\n## {name}\n", 1)[1].split("\n## ", 1)[0]       # the R+C table
    (row,) = [ln for ln in ours.splitlines() if ln.startswith("| n5 |")]
    committed = float(row.split("|")[4])      # H, stores 0
    assert abs(committed / (q * 1e15) - 1) < 0.01, (committed, q)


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


def test_hold_scan_covers_the_grid_on_both_extractions(cell, src, monkeypatch):
    """The hardened cells' hold scan strikes every net of both our extractions
    at every charge of the grid, 0.5 fC to 10 pC (its decks captured, not run)."""
    seen = []
    monkeypatch.setattr(run, "run", lambda jobs, wd: (seen.extend(jobs), ([], {}))[1])
    srcs = suite.ours(cell, src.netlist.path)
    assert suite.hold_scan(srcs, "unused") == []
    assert {s.label for s, _ in seen} == {NAME, NAME + suite.C_ONLY} and len(seen) == 8
    for s, x in seen:
        assert x.mode == "scan" and list(x.charges) == dk.grid() and [n for n, _ in x.nodes] == s.storage + s.clock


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


# ---------------------------------------------------------------- the committed report

def test_committed_report_is_fresh(cell, src, charge, tmp_path):
    """Our two extractions' whole suite (every net, both phases and values, R+C
    and C-only) gives the committed tables, the worst nets and the comparison
    of the two; views/<cell>/<cell>.strike.md also holds the kit references'
    tables and the test charge."""
    srcs = [src, suite.ours(cell, src.netlist.path)[1]]
    res, _ = run.run([(s, x) for s in srcs for x in run.sessions(s)], str(tmp_path))
    tabs = suite.tabulate(res)
    text = open(os.path.join(cell.views, NAME + ".strike.md")).read()
    for s in srcs:
        assert "\n".join(report.table(s, tabs[s.label])) + "\n\n## " in text, s.label
    assert "\n".join(report.extractions(tabs[NAME], tabs[NAME + suite.C_ONLY], NAME)) + "\n" in text
    w = suite.worst(tabs[NAME], src.storage)
    assert report.summary(os.path.join(cell.views, NAME + ".strike.md"))[NAME]["storage"] == \
        (w.net, w.phase, w.value, report.POL[w.pol], round(w.q * 1e15, 2))
    assert (w.net, w.phase, w.value, report.POL[w.pol]) == \
        (charge["net"], charge["phase"], charge["value"], charge["current"])
    for k in suite.KIT_REFS:
        assert f"## {k} (kit netlist)" in text
    assert f"## {suite.FIGURE_REF}" in text and "tests/cases/strike_charge.txt" in text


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
