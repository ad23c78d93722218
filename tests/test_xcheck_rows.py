"""The cross-check's Row gate (alder.xcheck.Row) on planted values, for the
entry types whose edges no run of tests/test_xcheck.py tries: cell_fall,
the transitions (a flop's clock and clear arcs are judged by the same
rows), fall_power, pin_fall_power, rise_capacitance, fall_capacitance.
The band is worked out here from the stated tolerances
(tests/test_holes_tol.STATED), not from Row.band: a file value 1.2x the
tolerance past the simulated one fails, above and below, 0.8x inside
passes, on the grid and off it; the relative term alone (no absolute part)
and the absolute term alone (an energy of 0 in the file, whose relative
part is 0) each decide one case."""
import pytest

from alder import xcheck
from test_holes_tol import STATED

TT = "tt_025C_1v80"
SIM = {"cell_fall": 2.5e-10, "rise_transition": 1.8e-10, "fall_transition": 1.3e-10, "fall_power": 4e-15,
       "pin_fall_power": 2e-15, "rise_capacitance": 2.2e-15, "fall_capacitance": 1.9e-15}
SCALE = 5e-14        # an energy type's natural scale (J): its floor is STATED[kind][2] of it


def lib_at(kind, grid, sim, at, scale=None):
    """The file value at `at` x the stated tolerance from sim (at > 0:
    above, < 0 below): |sim - lib| = at (rel |lib| + floor)."""
    g, o, fl = STATED[kind]
    rel, f = (g if grid else o), fl * (scale or 0.0)
    k = abs(at)
    # lib = sim + s k (rel |lib| + f), sim > 0 and lib > 0: lib (1 - s k rel) = sim + s k f
    s = 1 if at > 0 else -1
    return (sim + s * k * f) / (1 - s * k * rel)


@pytest.mark.parametrize("grid", [True, False], ids=["grid", "off grid"])
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("kind", sorted(SIM))
def test_relative_edges(kind, at, grid):
    """No absolute part (scale None): the relative term alone decides."""
    sim = SIM[kind]
    lib = lib_at(kind, grid, sim, at)
    r = xcheck.Row(TT, kind, "planted", lib, sim, grid)
    assert r.ok == (abs(at) < 1), r.text()
    if not r.ok:
        assert r.note.startswith("differs by"), r.text()


@pytest.mark.parametrize("grid", [True, False], ids=["grid", "off grid"])
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("kind", ["fall_power", "pin_fall_power"])
def test_floor_and_relative_edges(kind, at, grid):
    """Both terms: the band's edges move by the absolute part."""
    sim = SIM[kind]
    lib = lib_at(kind, grid, sim, at, SCALE)
    r = xcheck.Row(TT, kind, "planted", lib, sim, grid, scale=SCALE)
    assert r.ok == (abs(at) < 1), r.text()


@pytest.mark.parametrize("grid", [True, False], ids=["grid", "off grid"])
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
@pytest.mark.parametrize("kind", ["fall_power", "pin_fall_power"])
def test_floor_term_alone(kind, at, grid):
    """A file energy of 0: its relative part is 0, the absolute part (the
    stated floor x the scale) alone decides, the simulation either sign."""
    f = STATED[kind][2] * SCALE
    r = xcheck.Row(TT, kind, "planted", 0.0, at * f, grid, scale=SCALE)
    assert r.ok == (abs(at) < 1), r.text()


@pytest.mark.parametrize("kind", ["fall_power", "pin_fall_power"])
def test_floor_needs_its_scale(kind):
    """Without a scale the same 0.8 x floor difference fails (no absolute part)."""
    f = STATED[kind][2] * SCALE
    assert not xcheck.Row(TT, kind, "planted", 0.0, 0.8 * f, True).ok
