"""The freshness gate's bracket tolerance, t = max(1% of |f|, 0.5 ps)
(alder.char.bracket): the entry's verdict from its two probes, each run
answered by a planted monotone boundary b (a probe at x passes when x >= b),
no simulation.  Where 0.5 ps decides (|f| < 50 ps, either sign) b set 1.2 t
past f on each side fails, 0.8 t inside passes; where 1% decides (f = 0.2
ns) likewise with its own t; a boundary 0.8 x 0.5 ps off a small figure
passes, which a gate of 1% alone fails."""
import pytest

from alder.char import bracket

PS = 1e-3          # ns


def verdict(f, b):
    """(ok, why) of one constraint entry at committed f (ns), one state, its
    true boundary at b (ns)."""
    s = dict(kind="setup", e=1, i=1, j=1, slews=(0.1, 0.1))
    e = dict(pin="D", related="CLK", type="setup_rising", key="rise_constraint", i=1, j=1, f=f,
             t=bracket.tolerance(f), floor=None, states=[s], ok=None, why="not judged", probes=[])
    for st, tag, x in bracket._wanted(e):
        e["probes"].append(dict(search={k: v for k, v in st.items() if k != "slews"}, tag=tag, x=x, ok=x >= b - 1e-15,
                                dq=None, ref=None, why=None))
    return bracket._verdict(e)


@pytest.mark.parametrize("f", [20 * PS, -20 * PS, 0.0, 49 * PS])
def test_half_ps_term_decides_small_figures(f):
    assert bracket.tolerance(f) == 0.5 * PS


@pytest.mark.parametrize("f", [0.2, -0.2, 51 * PS])
def test_one_percent_decides_large_figures(f):
    assert bracket.tolerance(f) == pytest.approx(0.01 * abs(f), rel=1e-12)


@pytest.mark.parametrize("f", [20 * PS, -20 * PS, 0.2])
@pytest.mark.parametrize("at", [1.2, 0.8, -0.8, -1.2])
def test_bracket_edges(f, at):
    """The true boundary at f + at t: past t (|at| 1.2) on either side the
    entry misses (above: both probes fail, optimistic; below: both pass,
    pessimistic), inside (0.8) it holds."""
    t = bracket.tolerance(f)
    ok, why = verdict(f, f + at * t)
    assert ok == (abs(at) < 1), why
    if at > 1:
        assert "both fail (optimistic" in why, why
    elif at < -1:
        assert "both pass (pessimistic" in why, why
    assert f"t {t:.3g} ns" in why, why


@pytest.mark.parametrize("at", [0.8, -0.8])
def test_half_ps_inside_needs_the_term(at):
    """f = 20 ps, the boundary 0.4 ps off: within 0.5 ps (passes), past 1%
    of f (0.2 ps): a gate without the 0.5 ps term would miss it."""
    f = 20 * PS
    b = f + at * 0.5 * PS
    assert abs(b - f) > 0.01 * f
    ok, why = verdict(f, b)
    assert ok, why
