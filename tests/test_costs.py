"""alder.costs: the cost table from hand-made records (per-cell sums, totals
and the 17-cell projection against figures computed by hand), its bad
inputs (a garbled line named by file and line, an empty folder, no run
record), the cell/kind mapping, and the build/ write-conflict rule."""
import json
import os
import subprocess
import sys

import pytest

from alder import costs
from alder.costs import CostError
from conftest import ROOT

CELLS = {"al_maj3_1", "al_dfrbp2h_1", "al_dfbbp2h_1"}
LABS = {"L1": "al_maj3_1", "L3": "al_dfrbp2h_1", "L5": "al_dfbbp2h_1"}


def rec(cell, kind, cpu, phase="call", scope="tests/test_x.py", t0=0.0, wall=1.0, worker="gw0"):
    return dict(nodeid=f"{scope}::t", module=scope.rsplit("/", 1)[-1], scope=scope, phase=phase, cpu_s=cpu,
                wall_s=wall, t0=t0, cell=cell, kind=kind, worker=worker)


RECS = [rec("al_maj3_1", "sign-off", 10), rec("al_maj3_1", "characterisation", 15, "setup"),
        rec("al_maj3_1", "characterisation", 5),
        rec("al_dfrbp2h_1", "characterisation", 100, worker="gw1"), rec("al_dfrbp2h_1", "cross-check", 50, worker="gw1"),
        rec("al_dfbbp2h_1", "characterisation", 200, scope="tests/test_big.py", t0=10, wall=60),
        rec("al_dfbbp2h_1", "strike", 50, scope="tests/test_big.py", t0=75, wall=5),
        rec("block", "block", 300, worker="gw1"), rec("other", "sign-off", 5), rec("other", "other", 15)]
RUN = dict(wall_s=100, cores=8, workers=2)
T = {"al_maj3_1": 12, "al_dfrbp2h_1": 30, "al_dfbbp2h_1": 36}


def write(folder, recs=RECS, run=RUN):
    os.makedirs(folder, exist_ok=True)
    for w in sorted({r["worker"] for r in recs}):
        with open(os.path.join(folder, f"{w}.jsonl"), "w") as f:
            f.write("".join(json.dumps(r) + "\n" for r in recs if r["worker"] == w))
    if run is not None:
        json.dump(run, open(os.path.join(folder, "run.json"), "w"))
    return str(folder)


def test_sums_totals_and_projection_by_hand(tmp_path):
    recs, run = costs.load(write(tmp_path / "cost"))
    lines, n = costs.table(recs, run, tcount=T.get)
    s = n["sums"]
    assert s["al_maj3_1"]["characterisation"] == 20 and s["al_maj3_1"]["sign-off"] == 10
    assert sum(s["al_dfrbp2h_1"].values()) == 150 and sum(s["al_dfbbp2h_1"].values()) == 250
    assert s["block"]["block"] == 300 and sum(s["other"].values()) == 20
    assert n["total"] == 750 and n["util"] == 750 / 800
    proj = {cell: c for _, cell, c, _ in n["projection"]}
    assert len(proj) == 17
    # measured: as measured; L2 like al_maj3_1; flops: mean (150+250)/2 = 200 x 1, 2 (DICE, dual), 3 (TMR)
    assert proj == {"al_maj3_1": 30, "al_muxc2_1": 30, "al_dfrbp2h_1": 150, "al_dfsbp2h_1": 200, "al_dfbbp2h_1": 250,
                    "al_dicel2h_1": 400, "al_dicedff2h_1": 400, "al_dmdff2h_1": 400, "al_tmrdff2h_1": 600,
                    "al_dfrbp2h_2": 200, "al_dfrbp2h_4": 200, "al_dfsbp2h_2": 200, "al_dfsbp2h_4": 200,
                    "al_dfbbp2h_2": 200, "al_dfbbp2h_4": 200, "al_tmrdff2h_2": 600, "al_tmrdff2h_4": 600}
    assert n["projected"] == 4860 + 320
    assert n["wall"][2] == pytest.approx(5180 / (2 * 0.9375)) and n["wall"][8] == pytest.approx(5180 / (8 * 0.9375))
    text = "\n".join(lines)
    assert "total" in text and "750.0" in text and "46.0 min on 2 cores" in text and "11.5 min on 8 cores" in text
    assert "tests/test_big.py 70.0 s wall, 70% of the run's wall" in text      # longest scope: 10 .. 80 s
    assert "these tests at that utilisation: 6.7 min on 2 cores, 1.7 min on 8 cores" in text   # 750 / (n x 0.9375)


def test_projection_scales_by_transistors_where_known():
    t = dict(T, al_muxc2_1=24, al_tmrdff2h_1=66)
    proj = {cell: (c, how) for _, cell, c, how in costs.projection({"al_maj3_1": 30, "al_dfrbp2h_1": 150,
                                                                      "al_dfbbp2h_1": 250}, tcount=t.get)}
    assert proj["al_muxc2_1"] == (60, "al_maj3_1 x 24/12 transistors")
    assert proj["al_tmrdff2h_1"][0] == pytest.approx(200 * 66 / 33)
    assert proj["al_tmrdff2h_2"] == (600, "flop mean x 3 (rule)")


def test_projection_needs_the_cells_measured():
    with pytest.raises(CostError, match="needs al_maj3_1 and a flop"):
        costs.projection({"al_maj3_1": 30}, tcount=T.get)


def test_transistor_count_of_the_schematics():
    assert (costs.transistors("al_maj3_1"), costs.transistors("al_dfrbp2h_1"), costs.transistors("al_nokit")) == \
        (12, 30, None)


@pytest.mark.parametrize("line,what", [("{\"nodeid\": ", "not a JSON record"), ("[1, 2]", "without a valid"),
                                       (json.dumps(dict(rec("other", "other", 1), cpu_s="3")), "cpu_s"),
                                       (json.dumps(dict(rec("other", "lunch", 1))), "unknown kind")])
def test_garbled_line_names_file_and_line(tmp_path, line, what):
    d = write(tmp_path / "cost")
    p = os.path.join(d, "gw1.jsonl")
    lines = open(p).read().splitlines()
    open(p, "w").write("\n".join(lines[:1] + [line] + lines[1:]) + "\n")
    with pytest.raises(CostError) as e:
        costs.load(d)
    assert f"{p}:2:" in str(e.value) and what in str(e.value), str(e.value)


def test_empty_cost_folder_fails(tmp_path):
    d = tmp_path / "cost"
    d.mkdir()
    with pytest.raises(CostError, match="no cost records"):
        costs.load(str(d))
    with pytest.raises(CostError, match="no cost folder"):
        costs.load(str(tmp_path / "none"))


@pytest.mark.parametrize("run", [None, dict(wall_s=0, cores=8, workers=1), dict(wall_s=5, workers=1)])
def test_run_record_missing_or_bad_fails(tmp_path, run):
    with pytest.raises(CostError, match="run.json"):
        costs.load(write(tmp_path / "cost", run=run))


def test_main_exit_codes(tmp_path):
    env = dict(os.environ, PYTHONPATH=ROOT)
    good = subprocess.run([sys.executable, "-m", "alder.costs", write(tmp_path / "good")], env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (tmp_path / "empty").mkdir()
    empty = subprocess.run([sys.executable, "-m", "alder.costs", str(tmp_path / "empty")], env=env, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert good.returncode == 0 and "projection" in good.stdout, good.stdout
    assert empty.returncode == 1 and "FAIL" in empty.stdout and "no cost records" in empty.stdout


# ---------------------------------------------------------------- cell and kind of a test
@pytest.mark.parametrize("module,params,fixtures,name,want", [
    ("test_maj3.py", [], ["maj3"], None, ("al_maj3_1", "sign-off")),
    ("test_liberty.py", [], ["cell", "figs", "maj3_figs"], "al_maj3_1", ("al_maj3_1", "characterisation")),
    ("test_seqlib.py", ["al_dfbbp2h_1"], ["anycell"], "al_dfrbp2h_1", ("al_dfbbp2h_1", "characterisation")),
    ("test_seqlib_bb.py", [], ["cell"], "al_dfbbp2h_1", ("al_dfbbp2h_1", "characterisation")),
    ("test_xcheck_seq.py", ["al_dfrbp2h_1"], ["flop"], None, ("al_dfrbp2h_1", "cross-check")),
    ("test_xcheck_quoted.py", ["al_dfbbp2h_1", 1.2], ["flop"], None, ("al_dfbbp2h_1", "cross-check")),
    ("test_grade.py", ["L3"], ["flop_stub"], None, ("al_dfrbp2h_1", "sign-off")),
    ("test_grade.py", [], [], None, ("other", "sign-off")),
    ("test_damage_flop.py", [], ["dfb", "tmp_path"], None, ("al_dfbbp2h_1", "damage")),
    ("test_strike.py", [], ["src"], "al_dfrbp2h_1", ("al_dfrbp2h_1", "strike")),
    ("test_badinput.py", [{"PDK_ROOT": None}], ["tmp_path"], None, ("other", "damage")),
    ("test_block.py", ["al_dfrbp2h_1"], ["signoff"], None, ("block", "block")),
    ("test_dh_infra.py", [], ["dh"], "al_dh_standin", ("other", "sign-off")),
    ("test_seqsim_bb.py", [], ["flop"], "al_dfbbp2h_1", ("al_dfbbp2h_1", "sign-off")),
    ("test_ci.py", [], [], None, ("other", "other")),
])
def test_categorise(module, params, fixtures, name, want):
    assert costs.categorise(module, params, fixtures, name, cells=CELLS, labs=LABS) == want


def test_lab_cells_from_the_stubs():
    assert costs.lab_cells() == LABS


# ---------------------------------------------------------------- write conflicts
def W(files=(), cwds=()):
    return {"files": set(files), "cwds": set(cwds)}


@pytest.mark.parametrize("a,b,why", [
    (W(["/b/c/lib/x.v"]), W(["/b/c/lib/x.v"]), "both write it"),                          # the same file
    (W(cwds=["/b/c/lib/logic"]), W(cwds=["/b/c/lib/logic"]), "both run a tool in it"),   # the same tool folder
    (W(cwds=["/b/c/lef"]), W(["/b/c/lef/c.lef"]), "writes it in"),                       # a file in the other's tool folder
    (W(["/b/c/lef/c.lef"]), W(cwds=["/b/c/lef"]), "writes it in"),                       # ... either way round
])
def test_conflict_found(a, b, why):
    got = costs.conflicts({"tests/test_a.py": a, "once:gds-x": b})
    assert len(got) == 1 and why in got[0][3], got


@pytest.mark.parametrize("a,b", [
    (W(["/b/c/lib/x.v"]), W(["/b/c/lib/y.v"])),                  # other files of one folder
    (W(cwds=["/b/c/lib"]), W(["/b/c/lib/logic/x.v"])),           # below the other's tool folder, not in it
    (W(cwds=["/b/c/lib/a"]), W(cwds=["/b/c/lib/b"])),
])
def test_no_conflict_just_inside(a, b):
    assert costs.conflicts({"tests/test_a.py": a, "tests/test_b.py": b}) == []


def test_one_owner_never_conflicts_with_itself():
    assert costs.conflicts({"tests/test_a.py": W(["/b/x"], ["/b"])}) == []


def test_write_records_merged_and_garbled_fails(tmp_path):
    json.dump({"tests/test_a.py": {"files": ["/b/x"], "cwds": []}}, open(tmp_path / "gw0.json", "w"))
    json.dump({"tests/test_a.py": {"files": ["/b/y"], "cwds": ["/b"]}}, open(tmp_path / "gw1.json", "w"))
    assert costs.load_writes(str(tmp_path)) == {"tests/test_a.py": W(["/b/x", "/b/y"], ["/b"])}
    open(tmp_path / "gw2.json", "w").write('{"tests/test_b.py": {"files": ["/b/x"]')
    with pytest.raises(CostError, match="gw2.json"):
        costs.load_writes(str(tmp_path))


def test_once_of_one_scope_alone_never_conflicts_with_it():
    """A once() computation asked for by one scope only runs while that scope
    waits for it; asked for by a second scope too, it may run beside either."""
    once = dict(W(["/b/f/xcheck/a.sp"], ["/b/f/xcheck"]), users={"tests/test_a.py[f]"})
    mine = W(["/b/f/xcheck/a.sp"], ["/b/f/xcheck"])
    assert costs.conflicts({"once:clean-f": once, "tests/test_a.py[f]": mine}) == []
    shared = dict(once, users={"tests/test_a.py[f]", "tests/test_b.py"})
    assert costs.conflicts({"once:clean-f": shared, "tests/test_a.py[f]": mine})


def test_model_subset_files_are_no_write_conflict():
    """alder.models writes a file named by its content whole and renames it
    into place (two writers leave the same bytes): the write recorder leaves
    build/models out; any other build/ path it keeps."""
    import ciplugin
    assert ciplugin._path(os.path.join(ciplugin.BUILD, "models", "tt-0123.lib.spice")) is None
    kept = os.path.join(ciplugin.BUILD, "al_maj3_1", "lib", "logic", "tt_tb.v")
    assert ciplugin._path(kept) == kept
