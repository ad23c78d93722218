"""Pin capacitance = the mean of the worst rise and the worst fall
capacitance, on a constructed figure set whose rise and fall differ by far
more than the cross-check's capacitance tolerance (alder.xcheck.TOL
capacitance: 1% on the grid, 2% off it).

The hole it closes: capacitance written as min(rise, fall) (or max) passed
every test, because al_maj3_1's real rise and fall capacitances differ by at
most 1.2%, so min lies within 0.6% of the mean.  Here every pin's quiet
states give rise 0.0020 pF and fall 0.0018 pF (the mean 0.0019; min and max
5.3% off it).  The made-up RESULT rows go through the product's own
combining code (alder.char.comb.figures for al_maj3_1, alder.char.flop.figures
for both flops) and writer; the Liberty is read by the cross-check's reader
(alder.xcheck.libview) and judged by its capacitance comparison:
al_maj3_1's through alder.xcheck.pins.rows itself, its measured charges
(the simulation) made up to match the figures; a flop's by the same Row
(kind capacitance, the mean of the worst rise and fall charges, as
alder.xcheck.seqpins.rows forms it).  Copies of comb.py and flop.py with
min (or max) for the mean, imported from tmp_path, fail."""
import os
import types

import pytest

from alder import AlderError, xcheck
from alder.cell import Cell
from alder.char import comb, core, deck, delay, kitref, writer
from alder.char.deck import CORNERS
from alder.xcheck import arcs as xarcs, pins as xpins
from alder.xcheck.libview import View
import libedit as E
from conftest import load_copy
from test_holes_labels import FLOPS, make_figs, sch

TT, SS = "tt_025C_1v80", "ss_100C_1v60"
RISE, FALL = 0.0020, 0.0018          # pF, every pin's worst state
OTHER = 0.9                          # the other sensitising states: this part of the worst
MEAN = "(pins[p][\"rise_capacitance\"] + pins[p][\"fall_capacitance\"]) / 2"
COMB_LINE = f"        pins[p][\"capacitance\"] = {MEAN}\n"
FLOP_LINE = "        e[\"capacitance\"] = (e[\"rise_capacitance\"] + e[\"fall_capacitance\"]) / 2\n"
BUGS = {     # (product file, its line, the damaged line)
    ("comb", "min"): ("alder/char/comb.py", COMB_LINE,
                      "        pins[p][\"capacitance\"] = min(pins[p][\"rise_capacitance\"], pins[p][\"fall_capacitance\"])\n"),
    ("comb", "max"): ("alder/char/comb.py", COMB_LINE,
                      "        pins[p][\"capacitance\"] = max(pins[p][\"rise_capacitance\"], pins[p][\"fall_capacitance\"])\n"),
    ("flop", "min"): ("alder/char/flop.py", FLOP_LINE,
                      "        e[\"capacitance\"] = min(e[\"rise_capacitance\"], e[\"fall_capacitance\"])\n"),
    ("flop", "max"): ("alder/char/flop.py", FLOP_LINE,
                      "        e[\"capacitance\"] = max(e[\"rise_capacitance\"], e[\"fall_capacitance\"])\n"),
}


def bug(tmp_path, which, how):
    rel, old, new = BUGS[(which, how)]
    return load_copy(tmp_path, rel, old, new, f"pin capacitance written as {how}(rise, fall), not their mean",
                     "tests/test_holes_cap.py")


# ---------------------------------------------------------------- al_maj3_1: made-up RESULT rows

def comb_results(cell, corner, caps):
    """(plan, results) of comb.jobs with made-up rows: every sensitising
    state's input charge, the worst state's at caps[pin] = (rise, fall) pF,
    the others OTHER of it; no pin-power deck."""
    vdd = CORNERS[corner]["vdd"]
    plan = comb.jobs(cell, corner, deck.netlist(cell, sch(cell.name)))
    dj = [j for j in plan["jobs"] if j[3] == "delay"]
    duts = dj[0][4]
    assert all(j[4] == duts for j in dj)
    seen, rows = set(), []
    for i, s in enumerate(plan["slews"]):
        for j, load in enumerate(plan["loads"]):
            tend = (0.1 + 2 * delay.tstop_tw(s, load, corner)[1]) * 1e-9
            d = {}
            for k, p, st, sense in duts:
                x = 1.0 if p not in seen else OTHER
                seen.add(p)
                r, f = caps[p]
                d.update({f"dr{k}": (0.1 + 0.1 * s + 4 * load) * 1e-9, f"df{k}": (0.09 + 0.1 * s + 3 * load) * 1e-9,
                          f"tr{k}": (0.03 + 0.3 * s + 6 * load) * 1e-9, f"tf{k}": (0.02 + 0.3 * s + 5 * load) * 1e-9,
                          f"ea{k}": -1e-14, f"eb{k}": -1e-14,
                          f"qa{k}": -r * x * vdd * 1e-12, f"qb{k}": f * x * vdd * 1e-12})
            seen.clear()
            rows.append((i, j, tend, d))
    res = [(corner, dj[0], rows)] + [(corner, j, []) for j in dj[1:]]
    lj = next(j for j in plan["jobs"] if j[3] == "leak")
    res.append((corner, lj, [(0, 0, 0.0, {f"{x}{k}": -1e-11 for k in range(len(lj[4])) for x in ("la", "l")})]))
    return plan, res


def comb_fig(cell, corner, module=comb, caps=None):
    caps = caps or {p: (RISE, FALL) for p in cell.inputs}
    plan, res = comb_results(cell, corner, caps)
    fig = module.figures(cell, corner, plan, res)
    fig.update(cell=cell.name, corner=corner, vdd=CORNERS[corner]["vdd"], temp=CORNERS[corner]["temp"],
               area=core.area(cell), source="parasitic netlist", run={}, function=plan["fn"],
               output=cell.outputs[0], kit=dict(name=kitref.kit_twin(cell)))
    return fig


@pytest.fixture(scope="module")
def maj(tmp_path_factory):
    """al_maj3_1 with a build folder of this module's own (its logic run)."""
    return Cell("al_maj3_1", build=str(tmp_path_factory.mktemp("maj3build")))


def write(tmp_path, cell, fig, text=None):
    p = os.path.join(str(tmp_path), f"{cell.name}__{fig['corner']}.lib")
    with open(p, "w") as f:
        f.write(text if text is not None else writer.liberty_text(fig))
    return p


def xcheck_pin_rows(path, caps, monkeypatch, drop=()):
    """The cross-check's pin rows (alder.xcheck.pins.rows) of the file,
    the simulated charges made up: each pin's states at caps[pin] (pF; the
    worst, and OTHER of it), none for the pins in drop."""
    v = View(path)
    ctx = types.SimpleNamespace(view=v)

    def figures(ctx_, waves, label, slew, load):
        out = {}
        for p, (r, f) in caps.items():
            if p not in drop:
                out[(p, "qrise")] = [r * x * 1e-12 * v.vdd for x in (OTHER, 1.0)]
                out[(p, "qfall")] = [f * x * 1e-12 * v.vdd for x in (1.0, OTHER)]
        return out
    monkeypatch.setattr(xarcs, "figures", figures)
    rows = []
    xpins.rows(ctx, None, lambda *a, **k: rows.append(xcheck.Row(v.corner, *a, **k)))
    return rows


CAPS3 = {p: (RISE, FALL) for p in ("A", "B", "C")}


@pytest.mark.parametrize("corner", [TT, SS])
def test_comb_mean_passes(maj, tmp_path, monkeypatch, corner):
    fig = comb_fig(maj, corner)
    for p in maj.inputs:
        e = fig["pins"][p]
        assert (e["rise_capacitance"], e["fall_capacitance"]) == pytest.approx((RISE, FALL), rel=1e-12)
        assert e["capacitance"] == pytest.approx((RISE + FALL) / 2, rel=1e-12)
    rows = xcheck_pin_rows(write(tmp_path, maj, fig), CAPS3, monkeypatch)
    caps = [r for r in rows if r.kind == "capacitance"]
    assert len(caps) == 6 and {r.grid for r in caps} == {True, False}       # 3 pins, grid and off grid
    assert rows and all(r.ok for r in rows), "\n".join(r.text() for r in rows)


@pytest.mark.parametrize("how", ["min", "max"])
@pytest.mark.parametrize("corner", [TT, SS])
def test_comb_min_or_max_fails(maj, tmp_path, monkeypatch, corner, how):
    """A copy of comb.py combining by min (max): its capacitance is 5.3%
    off the mean, every pin's capacitance row fails (grid and off grid),
    its rise and fall rows pass (only the combination is wrong)."""
    fig = comb_fig(maj, corner, module=bug(tmp_path, "comb", how))
    assert all(fig["pins"][p]["capacitance"] == pytest.approx({"min": FALL, "max": RISE}[how], rel=1e-12)
               for p in maj.inputs)
    rows = xcheck_pin_rows(write(tmp_path, maj, fig), CAPS3, monkeypatch)
    bad = [r for r in rows if not r.ok]
    assert {(r.kind, r.key[0]) for r in bad} == {("capacitance", p) for p in maj.inputs}, \
        "\n".join(r.text() for r in rows)
    assert len(bad) == 6


# ---------------------------------------------------------------- the gate's edges and its garbled input

@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
def test_comb_capacitance_edges(maj, tmp_path, monkeypatch, at):
    """The written capacitance of A moved to 1.2x (fails) / 0.8x (passes)
    of the grid row's band around the made-up mean, above and below."""
    fig = comb_fig(maj, TT)
    p = write(tmp_path, maj, fig)
    rows = xcheck_pin_rows(p, CAPS3, monkeypatch)
    (r,) = [r for r in rows if r.kind == "capacitance" and r.grid and r.key[0] == "A"]
    lo, hi = r.band()
    target = r.sim + abs(at) * ((hi if at > 0 else lo) - r.sim)
    E.edit_file(p, lambda t: E.figure("capacitance", "A")(lambda x: target * 1e12)(t))
    rows = xcheck_pin_rows(p, CAPS3, monkeypatch)
    (r2,) = [r for r in rows if r.kind == "capacitance" and r.grid and r.key[0] == "A"]
    assert abs(r2.lib - target) <= 1e-6 * target          # the file holds 10 decimals of pF
    assert r2.ok == (abs(at) < 1), r2.text()


def test_comb_no_charges_fails(maj, tmp_path, monkeypatch):
    fig = comb_fig(maj, TT)
    rows = xcheck_pin_rows(write(tmp_path, maj, fig), CAPS3, monkeypatch, drop=("B",))
    bad = [r for r in rows if not r.ok]
    assert bad and all(r.key[0] == "B" and r.note == "pin drives no arc" for r in bad), \
        "\n".join(r.text() for r in rows)


@pytest.mark.parametrize("how", ["removed", "garbled"])
def test_comb_capacitance_attribute_missing_fails(maj, tmp_path, how):
    fig = comb_fig(maj, TT)
    p = write(tmp_path, maj, fig)
    old = f"capacitance : {fig['pins']['A']['capacitance']:.10f};"
    E.edit_file(p, lambda t: t.replace(old, "" if how == "removed" else "capacitance : 0.00l9;", 1))
    with pytest.raises(AlderError, match=r"pin A capacitance is .*not a number"):
        View(p)


# ---------------------------------------------------------------- the flops

def flop_caps(cell):
    return {p: (RISE, FALL) for p in cell.inputs}


def flop_rows(path, caps):
    """The cross-check's capacitance Row of each pin at its grid slew: the
    file's value against the mean of the worst rise and worst fall charge."""
    v = View(path)
    return [xcheck.Row(v.corner, "capacitance", p, e["capacitance"], (caps[p][0] + caps[p][1]) / 2 * 1e-12, True,
                       key=(p, "grid")) for p, e in sorted(v.inputs.items())]


@pytest.mark.parametrize("name", FLOPS)
@pytest.mark.parametrize("corner", [TT, SS])
def test_flop_mean_passes(tmp_path, name, corner):
    cell = Cell(name)
    fig = make_figs(cell, corner, caps=flop_caps(cell))
    for p in cell.inputs:
        e = fig["pins"][p]
        assert (e["rise_capacitance"], e["fall_capacitance"]) == pytest.approx((RISE, FALL), rel=1e-12)
    rows = flop_rows(write(tmp_path, cell, fig), flop_caps(cell))
    assert len(rows) == len(cell.inputs) and all(r.ok for r in rows), "\n".join(r.text() for r in rows)


@pytest.mark.parametrize("how", ["min", "max"])
@pytest.mark.parametrize("name", FLOPS)
def test_flop_min_or_max_fails(tmp_path, name, how):
    cell = Cell(name)
    fig = make_figs(cell, TT, module=bug(tmp_path, "flop", how), caps=flop_caps(cell))
    rows = flop_rows(write(tmp_path, cell, fig), flop_caps(cell))
    assert rows and not any(r.ok for r in rows), "\n".join(r.text() for r in rows)

