"""Issue figures of the flops, from their committed views beside their kit
twins (kit LEF and tt Liberty): al_dfrbp2h_1 beside sky130_fd_sc_hd__dfrbp_1
(width, CLK->Q, setup + hold window), al_dfbbp2h_1 beside dfbbp_1 (width,
CLK->Q).  A figure not met must have its row in GAPS.md; the gate itself is
tested on both sides of its limit with damaged numbers."""
import os

import pytest

from alder import area, liberty
from alder.cell import Cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = "tt_025C_1v80"
# cell: (kit twin, most double-height sites)
FLOPS = {"al_dfrbp2h_1": ("sky130_fd_sc_hd__dfrbp_1", 11),    # kit dfrbp_1: 23 single-height = 11.5
         "al_dfbbp2h_1": ("sky130_fd_sc_hd__dfbbp_1", 12)}    # kit dfbbp_1: 26 single-height = 13
DELAY_MARGIN = 1.10     # CLK->Q within 10% of the kit's, or better
WINDOW_MARGIN = 1.10    # setup + hold window no wider than the kit's + 10%


def _gap(name):
    return name in open(os.path.join(ROOT, "GAPS.md")).read()


def _pin(cellgroup, name):
    return next(p for p in cellgroup.all("pin") if p.args[0].strip('"') == name)


def _timing(pin, related, ttype):
    return next(t for t in pin.all("timing")
                if t.attrs.get("related_pin", "").strip('"') == related
                and t.attrs.get("timing_type", "").strip('"') == ttype)


def clk_q(cellgroup, out="Q"):
    """(cell_rise, cell_fall) of CLK->out at the middle of the 7x7 grid."""
    t = _timing(_pin(cellgroup, out), "CLK", "rising_edge")
    return tuple(t.one(k).nums("values")[3][3] for k in ("cell_rise", "cell_fall"))


def windows(cellgroup):
    """{(edge, i, j): setup + hold} of D against CLK, edge 'rise'/'fall'."""
    d = _pin(cellgroup, "D")
    su, ho = _timing(d, "CLK", "setup_rising"), _timing(d, "CLK", "hold_rising")
    out = {}
    for edge in ("rise", "fall"):
        a, b = su.one(edge + "_constraint").nums("values"), ho.one(edge + "_constraint").nums("values")
        for i, row in enumerate(a):
            for j, x in enumerate(row):
                out[(edge, i, j)] = x + b[i][j]
    return out


def delay_misses(ours, kit):
    return [k for k, o, t in zip(("rise", "fall"), ours, kit) if o > DELAY_MARGIN * t]


def window_misses(ours, kit):
    return sorted(k for k in ours if ours[k] > WINDOW_MARGIN * kit[k])


def _libs(name):
    c = Cell(name)
    ours = liberty.read(liberty.committed(c, TT)).one("cell")
    return c, ours, liberty.kit_cell(TT, FLOPS[name][0])[1]


@pytest.fixture(scope="module")
def libs():
    return _libs("al_dfrbp2h_1")


@pytest.mark.parametrize("name", sorted(FLOPS))
def test_width_met_or_listed(name):
    w, h = area.lef_size(os.path.join(ROOT, "views", name, name + ".lef"), name)
    assert h == 5.44
    assert area.sites(w) <= FLOPS[name][1] or _gap(f"{name} width")


@pytest.mark.parametrize("name", sorted(FLOPS))
def test_clk_q_met_or_listed(name):
    _, ours, kit = _libs(name)
    for out in ("Q",):
        assert not delay_misses(clk_q(ours, out), clk_q(kit, out)) or _gap(f"{name} CLK->Q")


def test_window_met_or_listed(libs):
    _, ours, kit = libs
    miss = window_misses(windows(ours), windows(kit))
    assert not miss or _gap("al_dfrbp2h_1 setup + hold window"), miss


@pytest.mark.parametrize("factor, fails", [(1.10 * 1.012, True), (1.10 * 0.988, False)])
def test_delay_gate_edges(factor, fails):
    for kit in ((0.4211, 0.4719), (0.5633, 0.4850)):     # kit dfrbp_1, dfbbp_1 at tt mid
        for k in range(2):
            ours = list(kit)
            ours[k] = kit[k] * factor
            assert bool(delay_misses(ours, kit)) == fails


@pytest.mark.parametrize("factor, fails", [(1.10 * 1.012, True), (1.10 * 0.988, False)])
def test_window_gate_edges(libs, factor, fails):
    _, _, kit = libs
    kw = windows(kit)
    for key in (("rise", 0, 0), ("fall", 2, 1)):
        ours = dict(kw)
        ours[key] = kw[key] * factor
        assert bool(window_misses(ours, kw)) == fails
