"""Bad input: a missing or unknown kit stops every command with 'nokit'; a
malformed stimulus or rule table is an error naming FILE:LINE, and earlier
build output is left intact."""
import hashlib
import os
import re

import pytest

from alder import AlderError
from alder.kit import Kit, NoKit, kit
from alder.stimulus import Stimulus
from conftest import ROOT, alder

STEPS = ["gds", "mag", "drc", "lvs", "pex", "sim", "xor", "lef", "lib", "verilog", "datasheet", "strike", "block"]


def _env(**kw):
    e = dict(os.environ)
    for k, v in kw.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return e


@pytest.mark.parametrize("env", [dict(PDK_ROOT=None), dict(PDK_ROOT="/nonexistent"), dict(PDK="nokit")],
                         ids=["unset", "missing", "unknown"])
def test_every_command_says_nokit(env, tmp_path):
    for step in STEPS + ["grade --lab L1 --src labs/L1/al_maj3_1.py"]:
        rc, out = alder(*step.split(), "--build", str(tmp_path), env=_env(**env)) if step != "block" and not step.startswith("grade") \
            else alder(*step.split(), env=_env(**env))
        assert rc == 3 and "nokit" in out, (step, rc, out)


def test_make_says_nokit(tmp_path):
    import subprocess
    p = subprocess.run(["make", "-s", "drc", f"PY={os.sys.executable}"], cwd=ROOT, env=_env(PDK_ROOT=None),
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert p.returncode != 0 and "nokit" in p.stdout


def _digest(p):
    return hashlib.sha256(open(p, "rb").read()).hexdigest()


@pytest.fixture
def built(tmp_path):
    b = tmp_path / "b"
    rc, out = alder("gds", "--build", str(b))
    assert rc == 0, out
    return b


def test_broken_rule_table_names_file_and_line_and_keeps_gds(built, tmp_path):
    gds = built / "al_maj3_1.gds"
    before = _digest(gds)
    text = open(os.path.join(ROOT, "tech", "sky130_rules.py")).read().splitlines()
    n = next(i for i, l in enumerate(text) if l.startswith('rule("poly.2"'))
    text[n] = 'rule("poly.2",       "0.21x", "min poly spacing")'
    bad = tmp_path / "rules_bad.py"
    bad.write_text("\n".join(text) + "\n")
    rc, out = alder("gds", "--build", str(built), env=_env(ALDER_RULES=str(bad)))
    assert rc == 2, out
    assert f"{bad}:{n + 1}:" in out and "poly.2" in out, out
    assert _digest(gds) == before


@pytest.mark.parametrize("line,fault", [
    ("  1 0 2", "must be 3 values of 0 or 1"),
    ("  1 0", "must be 3 values of 0 or 1"),
    ("period  fast", "'period' needs one positive value"),
    ("nonsense 1 2 3", "vector before 'inputs' (or unknown keyword"),
])
def test_malformed_stimulus_names_file_and_line_and_keeps_output(line, fault, built, tmp_path):
    rc, out = alder("pex", "--build", str(built))
    assert rc == 0, out
    keep = {p: _digest(os.path.join(built, p)) for p in ("al_maj3_1.gds", "pex/al_maj3_1.pex.spice")}
    good = open(os.path.join(ROOT, "tests", "cases", "al_maj3_1.stim")).read().splitlines()
    if line.startswith(("period", "nonsense")):
        at = next(i for i, l in enumerate(good) if l.startswith("period")) if line.startswith("period") else 0
        good[at] = line
    else:
        at = next(i for i, l in enumerate(good) if l.strip() == "0 0 1")
        good[at] = line
    bad = tmp_path / "bad.stim"
    bad.write_text("\n".join(good) + "\n")
    rc, out = alder("sim", "--build", str(built), "--stim", str(bad))
    assert rc == 2, out
    assert f"{bad}:{at + 1}:" in out and fault in out, out
    assert {p: _digest(os.path.join(built, p)) for p in keep} == keep


def test_stimulus_without_vectors(tmp_path):
    p = tmp_path / "empty.stim"
    p.write_text("cell al_maj3_1\ninputs A B C\nperiod 2n\nslew 50p\nload 5f\n")
    with pytest.raises(AlderError, match="no vectors"):
        Stimulus(str(p))


def test_broken_layout_script_keeps_gds(built, tmp_path):
    gds = built / "al_maj3_1.gds"
    before = _digest(gds)
    src = open(os.path.join(ROOT, "cells", "al_maj3_1", "al_maj3_1.py")).read()
    bad = tmp_path / "broken.py"
    bad.write_text(src.replace("c = Cell(NAME, SITES)", "c = Cell(NAME, SITES)\n    raise RuntimeError('half drawn')"))
    rc, out = alder("gds", "--build", str(built), "--src", str(bad))
    assert rc == 2 and "half drawn" in out, out
    assert _digest(gds) == before


@pytest.mark.parametrize("env", [dict(PDK_ROOT=None), dict(PDK="nokit")], ids=["unset", "unknown"])
def test_test_run_without_kit_fails_with_nokit(env):
    import subprocess
    import sys
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_xor.py"],
                       cwd=ROOT, env=_env(**env), text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert p.returncode != 0 and "nokit" in p.stdout, p.stdout


# ---- a kit folder lacking one file the project reads ---------------------------
_PROBE = Kit("/R", "sky130A")
KIT_FILES = sorted(n for n, v in vars(_PROBE).items() if isinstance(v, str) and v.startswith("/R/sky130A/"))


def _fake_kit(tmp_path, skip=None):
    """A PDK_ROOT in tmp_path with a symlink to every kit file but skip's."""
    real = kit()
    root = tmp_path / "pdk"
    for n in KIT_FILES:
        if n != skip:
            dst = root / os.path.relpath(getattr(real, n), real.root)
            dst.parent.mkdir(parents=True, exist_ok=True)
            dst.symlink_to(getattr(real, n))
    return str(root)


def test_kit_files_are_the_path_attributes():
    assert sorted(_PROBE.files()) == sorted(getattr(_PROBE, n) for n in KIT_FILES)
    assert "lyp" in KIT_FILES and len(KIT_FILES) >= 12


@pytest.mark.parametrize("attr", KIT_FILES)
def test_kit_lacking_one_file_says_nokit(tmp_path, monkeypatch, attr):
    """Every kit path attribute (files() must list each) is checked by kit()."""
    root = _fake_kit(tmp_path, skip=attr)
    monkeypatch.setenv("PDK_ROOT", root)
    with pytest.raises(NoKit) as e:
        kit()
    assert str(e.value) == f"nokit: the kit under {root} lacks {getattr(Kit(root, 'sky130A'), attr)}"


def test_kit_with_every_file_is_accepted(tmp_path, monkeypatch):
    root = _fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", root)
    assert kit().root == root


def _kit_path_literals(path):
    """String constants (docstrings aside) that spell a path inside the kit."""
    import ast
    tree = ast.parse(open(path).read())
    docs = {id(n.body[0].value) for n in ast.walk(tree)
            if isinstance(n, (ast.Module, ast.FunctionDef, ast.ClassDef)) and n.body
            and isinstance(n.body[0], ast.Expr) and isinstance(n.body[0].value, ast.Constant)}
    return [n.value for n in ast.walk(tree) if isinstance(n, ast.Constant) and isinstance(n.value, str)
            and id(n) not in docs and re.search(r"libs\.(tech|ref)\b", n.value)]


def test_kit_paths_only_in_kit_module():
    """alder/ and tests/ reach kit files only through alder.kit.Kit, so that
    kit()'s check covers every file they read."""
    import glob
    found = {p: _kit_path_literals(p) for p in glob.glob(os.path.join(ROOT, "alder", "*.py"))
             + glob.glob(os.path.join(ROOT, "tests", "*.py")) if not p.endswith(os.path.join("alder", "kit.py"))}
    assert {p: v for p, v in found.items() if v} == {}
    assert _kit_path_literals(os.path.join(ROOT, "alder", "kit.py"))     # the scan sees them


# ---- a sequential cell's stimulus: the clock changes alone; reset first --------
FLOP_STIM = os.path.join(ROOT, "tests", "cases", "al_dfrbp2h_1.stim")


def _flop_stim(tmp_path, edit):
    """A copy of the flop's stimulus with edit(vector lines, all lines) applied;
    returns (path, 1-based line numbers of the vectors)."""
    lines = open(FLOP_STIM).read().splitlines()
    vec = [i for i, l in enumerate(lines) if l.split("#")[0].strip()[:1] in ("0", "1")]
    edit(vec, lines)
    p = tmp_path / "flop.stim"
    p.write_text("\n".join(lines) + "\n")
    return str(p), vec


def _set(lines, i, v):
    lines[i] = "  " + "   ".join(v) + "        # edited"


def _first_clock_step(vec, lines):
    """Index into vec of the first vector that changes CLK."""
    clk = [lines[i].split()[0] for i in vec]
    return next(j for j in range(1, len(vec)) if clk[j] != clk[j - 1])


@pytest.mark.parametrize("other,value", [("D", 1), ("RESET_B", 2)])
def test_flop_stimulus_clock_changing_with_another_input(tmp_path, other, value):
    """The first CLK edge of the stimulus, with D (or RESET_B) flipped in the
    same vector: a race; the error names the line and both pins."""
    at = {}

    def edit(vec, lines):
        j = _first_clock_step(vec, lines)
        v = lines[vec[j]].split()[:3]
        v[value] = "1" if v[value] == "0" else "0"
        _set(lines, vec[j], v)
        at["line"] = vec[j] + 1
    p, _ = _flop_stim(tmp_path, edit)
    with pytest.raises(AlderError) as e:
        Stimulus(p)
    assert f"{p}:{at['line']}:" in str(e.value)
    assert f"changes the clock CLK together with {other}" in str(e.value), e.value


def test_flop_stimulus_clock_alone_and_d_with_reset_are_allowed(tmp_path):
    """Just inside the rule: an extra vector that changes D and RESET_B
    together (no clock change), and one that then changes the clock alone."""
    def edit(vec, lines):
        a = lines[vec[0]].split()[:3]                     # CLK=0 D=1 RESET_B=0
        assert a == ["0", "1", "0"], a
        b = [a[0], "0", "1"]                               # D and RESET_B change together
        c = ["1", "0", "1"]                                # then the clock alone
        lines[vec[0] + 1:vec[0] + 1] = ["  " + "   ".join(b), "  " + "   ".join(c), "  " + "   ".join(b)]
    p, _ = _flop_stim(tmp_path, edit)
    s = Stimulus(p)
    assert len(s.vectors) == len(Stimulus(FLOP_STIM).vectors) + 3


@pytest.mark.parametrize("first,fault", [("0 1 1", True), ("1 1 1", True), ("1 1 0", False), ("0 0 0", False)])
def test_flop_stimulus_must_begin_by_resetting(tmp_path, first, fault):
    """A vector put before the stimulus's first (CLK=0 D=1 RESET_B=0): with
    RESET_B high it is refused at its line, with RESET_B low (either clock
    level) accepted."""
    def edit(vec, lines):
        lines.insert(vec[0], "  " + first)
    p, vec = _flop_stim(tmp_path, edit)
    if fault:
        with pytest.raises(AlderError) as e:
            Stimulus(p)
        assert f"{p}:{vec[0] + 1}:" in str(e.value) and "must assert RESET_B=0" in str(e.value), e.value
    else:
        Stimulus(p)


def test_flop_stimulus_without_the_clock(tmp_path):
    def edit(vec, lines):
        n = next(i for i, l in enumerate(lines) if l.startswith("inputs"))
        lines[n] = "inputs  D RESET_B CLKX"
    p, _ = _flop_stim(tmp_path, edit)
    n = next(i for i, l in enumerate(open(p).read().splitlines()) if l.startswith("inputs"))
    with pytest.raises(AlderError, match=re.escape(f"{p}:{n + 1}: 'inputs' lacks the clock CLK")):
        Stimulus(p)


def test_stimulus_for_an_unknown_cell(tmp_path):
    p = tmp_path / "x.stim"
    p.write_text("# a comment\ncell al_nonesuch_1\ninputs A\nperiod 2n\nslew 50p\nload 5f\n0\n")
    with pytest.raises(AlderError, match=re.escape(f"{p}:2: no cell al_nonesuch_1")):
        Stimulus(str(p))


def test_flop_stimulus_race_stops_sim_before_anything_runs(tmp_path):
    """sim.check on a racing stimulus: the error names FILE:LINE, and what was
    already in the build folder is left as it was."""
    from alder import sim
    from alder.cell import Cell

    def edit(vec, lines):
        j = _first_clock_step(vec, lines)
        v = lines[vec[j]].split()[:3]
        v[1] = "1" if v[1] == "0" else "0"
        _set(lines, vec[j], v)
    p, _ = _flop_stim(tmp_path, edit)
    c = Cell("al_dfrbp2h_1", stimulus=p, build=str(tmp_path / "b"))
    keep = c.sub("sim", "tt", "earlier.log")
    open(keep, "w").write("earlier run\n")
    with pytest.raises(AlderError, match=re.escape(p) + r":\d+: .*changes the clock CLK together with D"):
        sim.check(c, c.schematic)
    assert open(keep).read() == "earlier run\n"
    assert sorted(os.listdir(os.path.dirname(keep))) == ["earlier.log"]


def test_flop_stimulus_race_through_make_keeps_gds_and_pex(tmp_path):
    """`alder sim --cell al_dfrbp2h_1 --stim BAD`: exit 2 naming FILE:LINE;
    the GDS and R+C netlist built before it are left as they were."""
    b = tmp_path / "b"
    rc, out = alder("pex", "--cell", "al_dfrbp2h_1", "--build", str(b))
    assert rc == 0, out
    keep = {p: _digest(os.path.join(b, p)) for p in ("al_dfrbp2h_1.gds", "pex/al_dfrbp2h_1.pex.spice")}
    at = {}

    def edit(vec, lines):
        j = _first_clock_step(vec, lines)
        v = lines[vec[j]].split()[:3]
        v[1] = "1" if v[1] == "0" else "0"
        _set(lines, vec[j], v)
        at["line"] = vec[j] + 1
    p, _ = _flop_stim(tmp_path, edit)
    rc, out = alder("sim", "--cell", "al_dfrbp2h_1", "--build", str(b), "--stim", p)
    assert rc == 2, out
    assert f"{p}:{at['line']}:" in out and "changes the clock CLK together with D" in out, out
    assert {q: _digest(os.path.join(b, q)) for q in keep} == keep
