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

STEPS = ["gds", "mag", "drc", "lvs", "pex", "sim", "xor", "lef", "lib", "verilog", "datasheet", "block"]


def _env(**kw):
    e = dict(os.environ)
    for k, v in kw.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return e


@pytest.mark.parametrize("env", [dict(PDK_ROOT=None), dict(PDK_ROOT="/nonexistent"), dict(PDK="sky130B")],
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


@pytest.mark.parametrize("env", [dict(PDK_ROOT=None), dict(PDK="sky130B")], ids=["unset", "unknown"])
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
