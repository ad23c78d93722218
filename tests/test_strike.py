"""The single-event strike harness (alder.strike) on al_dfrbp2h_1, the plain
MS-DFF: the test charge file agrees with a fresh bisection; the flop flips at
the test charge on its worst net and holds at a tenth of its Qcrit; damaged
decks are caught (wrong polarity, TD2 left at its default, a strike that
never reaches the net, Q read after tstop); the charge, reach and figure
gates just past and just inside their limits; the committed report is fresh."""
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

def test_nets_classified(src):
    """Clock nets are the local clock inverters' outputs, every other internal
    net (stack nodes too) a storage net; the schematic names the extracted nets."""
    assert src.clock == ["ck", "ckb"]
    assert src.storage == ["m", "mb", "n10", "n12", "n3", "n6", "n7", "p12", "p3", "p6", "s", "sn"]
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
    else:                       # the probes read Q after tstop: the measure fails
        head, tail = text.split("destroy all", 1)
        new = head + "destroy all" + tail.replace(f"find v(q) at={tread:.6e}", f"find v(q) at={tstop + 1e-9:.6e}")
    assert new != text
    return new


@pytest.mark.parametrize("what,why", [("polarity", "wrong polarity"), ("td2", "injected charge"),
                                      ("reach", "does not reach"), ("late read", "was not read")])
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

def _out(q, qi, qr=0.0, vpre=1.8, vlo=0.2, vhi=1.8):
    return f"QUIET 1.8 1.8\nVPRE 0 {vpre}\nPROBE 0 1 {q} {int(qr < 0.9)} {qi} {qr} {vlo} {vhi}\n"


SYN = dk.Session("H", 1, [("m", "m")], mode="scan", charges=(50e-15,))


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_gate(cell, sign):
    q = 50e-15
    run.check(SYN, cell.flop, _out(q, q * (1 + sign * 0.8 * run.QTOL)), "inside")
    with pytest.raises(AlderError, match="injected charge"):
        run.check(SYN, cell.flop, _out(q, q * (1 + sign * 1.2 * run.QTOL)), "past")


def test_reach_gate(cell):
    q = run.REACH_Q
    s = dk.Session("H", 1, [("m", "m")], mode="scan", charges=(q,))
    run.check(s, cell.flop, _out(q, q, qr=1.8, vlo=0.8), "crossed")
    with pytest.raises(AlderError, match="does not reach"):
        run.check(s, cell.flop, _out(q, q, qr=1.8, vlo=1.0), "not crossed")
    with pytest.raises(AlderError, match="does not reach"):      # moved away more than toward
        run.check(SYN, cell.flop, _out(50e-15, 50e-15, qr=1.8, vlo=1.7, vhi=2.0), "away")


def test_quiet_and_polarity_gates(cell):
    """The quiet cell must hold Q (else no strike is judged); a net between
    the bands must be struck both ways, a net at a rail one way only."""
    q = 50e-15
    with pytest.raises(AlderError, match="quiet cell does not hold"):
        run.check(SYN, cell.flop, _out(q, q).replace("QUIET 1.8 1.8", "QUIET 1.8 0.6"), "quiet")
    run.check(SYN, cell.flop, _out(q, q, vpre=1.4), "near 1")
    with pytest.raises(AlderError, match=r"polarities \[1\], not \[-1, 1\]"):
        run.check(SYN, cell.flop, _out(q, q, vpre=1.3), "between")
    both = _out(q, q, vpre=1.3) + f"PROBE 0 -1 {q} 0 {-q} 1.8 1.3 1.6\n"
    run.check(SYN, cell.flop, both, "both ways")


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
    """Our netlist's whole suite (every net, both phases and values) gives the
    committed table and worst nets; views/<cell>/<cell>.strike.md also holds
    the kit references' tables and the test charge."""
    res, _ = run.run([(src, s) for s in run.sessions(src)], str(tmp_path))
    t = suite.tabulate(res)[NAME]
    text = open(os.path.join(cell.views, NAME + ".strike.md")).read()
    assert "\n".join(report.table(src, t)) + "\n\n## " in text
    w = suite.worst(t, src.storage)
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
