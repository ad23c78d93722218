"""al_maj3_1 through every sign-off step of the reference layout."""
import os

from alder import area, drc, lef, lvs, sim
from alder.stimulus import Stimulus


def test_drc_both_tools_both_harnesses(maj3):
    res = drc.check(maj3.gds, maj3.name, maj3.sub("drc"))
    assert [(k, t) for k, t, _, _ in res] == [("tap", "magic"), ("tap", "klayout"),
                                             ("array", "magic"), ("array", "klayout"), ("cell", "npc-edge")]
    assert all(n == 0 for _, _, n, _ in res), res


def test_lvs(maj3):
    ok, bad, out = lvs.check(maj3)
    assert ok, bad


def test_extracted_sim_matches_model_tt_ss(maj3):
    ok, lines = sim.check(maj3, os.path.join(maj3.build, "pex", maj3.name + ".pex.spice"))
    assert ok, lines
    assert len(lines) == 2


def test_stimulus_covers_every_vector_and_transition(maj3):
    assert sim.coverage(maj3, Stimulus(maj3.stimulus), maj3.sub("sim")) == []


def test_stimulus_coverage_check_catches_a_gap(maj3, tmp_path):
    s = open(maj3.stimulus).read().replace("  1 1 1\n", "")
    p = tmp_path / "gap.stim"
    p.write_text(s)
    miss = sim.coverage(maj3, Stimulus(str(p)), str(tmp_path))
    assert "vector 111" in miss


def test_lef_equals_fresh_and_pins_on_shapes(maj3):
    ok, bad = lef.check(maj3)
    assert ok, bad


def test_area_within_kit_maj3(maj3):
    w, h = area.gds_size(maj3.gds, maj3.name)
    assert (area.sites(w), h) == (area.sites(area.lef_size(os.path.join(maj3.views, "al_maj3_1.lef"), "al_maj3_1")[0]), 2.72)
    assert area.sites(w) <= area.kit_sites("sky130_fd_sc_hd__maj3_1") == 8


def test_datasheet_is_current(maj3):
    from alder import datasheet
    fresh = open(datasheet.write(maj3)).read()
    assert fresh == open(os.path.join(maj3.views, "al_maj3_1.md")).read()
    assert os.path.getsize(os.path.join(maj3.build, "al_maj3_1.png")) > 1000
    assert "| al_maj3_1 | 8 |" in fresh and "sky130_fd_sc_hd__maj3_1 (kit LEF) | 8 |" in fresh


def _gap(name):
    return name in open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "GAPS.md")).read()


def test_figures_met_or_listed_in_gaps(maj3):
    """Issue figures: width <= 8 sites; A->Y delay at the kit's mid slew/load
    within 10% of the kit maj3_1 or better (tt and ss).  A figure not met must
    have its row in GAPS.md."""
    from alder import datasheet, liberty
    w, _ = area.gds_size(maj3.gds, maj3.name)
    assert area.sites(w) <= 8 or _gap("al_maj3_1 width")
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        ours = datasheet._arc_figures(liberty.read(liberty.committed(maj3, corner)), maj3.name, "A")[2]
        theirs = datasheet._arc_figures(liberty.kit_cell(corner, "sky130_fd_sc_hd__maj3_1")[1],
                                        "sky130_fd_sc_hd__maj3_1", "A")[2]
        for k in ("cell_rise", "cell_fall"):
            assert ours[k] <= 1.10 * theirs[k] or _gap("al_maj3_1 A->Y delay"), (corner, k, ours[k], theirs[k])
