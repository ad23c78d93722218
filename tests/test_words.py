"""Words and switches: what the product's text claims, and what its code lets
one turn on.

1. No switch in the product plants a bug.  The project's rule: a planted bug
   is a patch a test applies to a copy, never a switch in the product, and the
   patch's first line says it is a deliberate test bug.  switches() lists every
   name the product lets a user or a test set: environment variables (string
   constants in env-var form, `$env(...)`, `$(...)`), command-line options
   (`--...`), function parameters and the keyword arguments passed to calls,
   module- and class-level names and attributes assigned (Python); variables
   and macros of the Makefile, Tcl, SDC, Verilog and SPICE files.  A name that
   contains one of BUG_WORDS is such a switch and fails.  Function names and
   local variables are not switches (alder.stimulus.first_fault names a rule
   violation, not a toggle), nor are comments and docstrings.
2. Every planted-bug text in tests/ starts with a line saying it is a
   deliberate test bug: a patch or diff file, any other non-Python file holding
   the phrase, and every Python string holding it.
3. 'verified', 'reviewed' and 'covered by' stand in README.md and the
   generated views (views/**/*.md; also the labs' and cells' notes) only where
   that was done in full: each use must be on ALLOWED with its justification.
4. Every section of a datasheet (views/<cell>/<cell>.md) that holds figures
   names the `make` command that made them.
"""
import ast
import os
import re

import pytest

from alder import AlderError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- 1. switches
PRODUCT = ("alder", "cells", "labs", "block", "Makefile")
# each word is what a bug toggle is called; 'plant' but not 'implant' (a mask layer), 'fault' but not 'default'
BUG_WORDS = re.compile(r"bug|(?<!im)plant|mutat|damag|(?<!de)fault|sabotag|inject|corrupt|tamper|poison|wrong|"
                       r"broken|cheat|fake", re.I)
_ENVLIKE = re.compile(r"^[A-Z][A-Z0-9]*(?:_[A-Z0-9]+)+$")
_TEXT_SUFFIXES = (".mk", ".tcl", ".sdc", ".v", ".spice", ".json", ".monotone")


def product_files(root=ROOT):
    """The product's source files: Python and the tool inputs (.md notes are
    text, not switches).  A product folder or file that is missing fails."""
    out = []
    for top in PRODUCT:
        p = os.path.join(root, top)
        if os.path.isfile(p):
            out.append(p)
            continue
        if not os.path.isdir(p):
            raise AlderError(f"product path {p} is missing: the switch scan cannot run")
        for d, dirs, files in os.walk(p):
            dirs[:] = [x for x in dirs if x != "__pycache__"]
            out += [os.path.join(d, f) for f in files if f.endswith(".py") or f.endswith(_TEXT_SUFFIXES)]
    return sorted(out)


def _py_switches(path, text):
    tree = ast.parse(text, filename=path)      # a file Python cannot read fails the scan
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.arguments):
            names += [a.arg for a in node.posonlyargs + node.args + node.kwonlyargs]
            names += [a.arg for a in (node.vararg, node.kwarg) if a is not None]
        elif isinstance(node, ast.keyword) and node.arg:
            names.append(node.arg)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            s = node.value
            if _ENVLIKE.match(s) or re.match(r"^--?[A-Za-z][\w-]*$", s):
                names.append(s)
            # Tcl or shell text held in a Python string: $env(NAME), $NAME, ${NAME}
            names += [a or b for a, b in re.findall(r"\$env\((\w+)\)|\$\{?([A-Z][A-Z0-9_]+)\}?", s)]
        elif isinstance(node, ast.Attribute) and isinstance(node.ctx, ast.Store):
            names.append(node.attr)
    for scope in [tree] + [n for n in ast.walk(tree) if isinstance(n, ast.ClassDef)]:
        for st in scope.body:
            targets = st.targets if isinstance(st, ast.Assign) else [st.target] if isinstance(st, (ast.AnnAssign, ast.AugAssign)) else []
            for t in targets:
                names += [n.id for n in ast.walk(t) if isinstance(n, ast.Name)]
    return names


def _strip_comments(path, text):
    if path.endswith(".v"):
        return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if path.endswith(".spice"):
        return "\n".join(re.sub(r"[;$].*", "", l) for l in text.splitlines() if not l.lstrip().startswith("*"))
    if path.endswith(".json"):
        return text
    return re.sub(r"#[^\n]*", "", text)          # Makefile, .mk, .tcl, .sdc, .monotone


def _text_switches(path, text):
    t = _strip_comments(path, text)
    pats = [r"^\s*(?:export\s+|override\s+)?([A-Za-z_]\w*)\s*(?:\?|:|\+|::)?=",      # make variables
            r"\$[({]([A-Za-z_]\w*)[)}]", r"\$env\((\w+)\)", r"\bset\s+(\w+)", r"\$(\w+)",  # make, Tcl
            r"`(?:define|ifdef|ifndef|elsif)\s+(\w+)", r"\b(?:parameter|localparam)\s+(?:\[[^]]*\]\s*)?(\w+)",
            r"\$(?:test|value)\$plusargs\(\"(\w+)", r"^\s*\.param\s+(\w+)", r"\"(\w+)\"\s*:"]
    return [m for p in pats for m in re.findall(p, t, re.M | re.I)]


def switches(files):
    """{(file, name)} of every switch name in the files (see the module docstring)."""
    out = set()
    for path in files:
        with open(path, encoding="utf-8") as f:      # a file that is not text fails the scan
            text = f.read()
        names = _py_switches(path, text) if path.endswith(".py") else _text_switches(path, text)
        out |= {(path, n) for n in names}
    return out


def bug_switches(files):
    return sorted((os.path.relpath(p, ROOT), n) for p, n in switches(files) if BUG_WORDS.search(n))


def test_no_switch_plants_a_bug():
    """The product holds no environment variable, option, parameter or
    setting named for a bug, a plant, a mutation, damage, a fault, an
    injection ... (BUG_WORDS): a planted bug is a patch a test applies to a
    copy, never a switch in the product."""
    files = product_files()
    assert len([f for f in files if f.endswith(".py")]) > 50 and any(f.endswith("Makefile") for f in files), files
    found = switches(files)
    assert {"PDK_ROOT", "ALDER_CHAR_NETLIST", "CELL", "--corner"} <= {n for _, n in found}   # the scan sees switches
    assert bug_switches(files) == []


PLANTED = {
    "alder/x.py": '''"""A corner-table bug is caught here (a docstring: not a switch)."""
import os
DAMAGE_MODE = False                       # a module-level toggle
def build(c, plant_bug=False, *, inject=None):
    faults = []                           # a local variable: not a switch
    if os.environ.get("ALDER_MUTATE"):
        c.fake_output = 1
    return build_it(c, wrong_corner=True)
def first_fault(v, default=None):         # a function name: not a switch; 'default' is no fault
    return v
def _implants(c):
    return c
''',
    "alder/cli.py": 'import argparse\nap = argparse.ArgumentParser()\nap.add_argument("--inject-short")\nap.add_argument("--corner")\n',
    "Makefile": "# BUG here in a comment is no switch\nPY ?= python3\nSABOTAGE ?= 0\nall:\n\techo $(CELL) $(TAMPERED)\n",
    "block/x.tcl": "# FAULT in a comment\nset poisoned 1\nputs $env(ALDER_BROKEN)\n",
    "cells/c/c.v": "// `define BUG in a comment\n`ifdef CORRUPT_Q\n`endif\nmodule c; parameter CHEAT = 0; endmodule\n",
    "cells/c/c.spice": "* .param bug=1 in a comment\n.param damaged=0\nX1 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    "labs/L1/x.py": "IMPLANT = 1\n",
}
PLANTED_NAMES = {"DAMAGE_MODE", "plant_bug", "inject", "ALDER_MUTATE", "fake_output", "wrong_corner", "--inject-short",
                 "SABOTAGE", "TAMPERED", "poisoned", "ALDER_BROKEN", "CORRUPT_Q", "CHEAT", "damaged"}


def _tree(tmp_path, files):
    for rel, text in files.items():
        p = tmp_path / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return str(tmp_path)


def test_switch_scan_finds_planted_switches(tmp_path):
    """A made-up product tree: every planted switch is found, in Python
    (parameter, keyword-only parameter, keyword argument, module-level name,
    attribute, environment variable, option), the Makefile, Tcl, Verilog and
    SPICE; comments, docstrings, function names, local variables and
    'implant' are not switches."""
    root = _tree(tmp_path, PLANTED)
    got = {n for _, n in switches(product_files(root)) if BUG_WORDS.search(n)}
    assert got == PLANTED_NAMES, (got - PLANTED_NAMES, PLANTED_NAMES - got)


def test_switch_scan_on_garbled_or_missing_input_fails(tmp_path):
    """A Python file that does not parse, a file that is not text, a product
    folder that is missing: the scan stops (never an empty, passing list)."""
    root = _tree(tmp_path, dict(PLANTED, **{"alder/bad.py": "def build(c, plant_bug=False:\n"}))
    with pytest.raises(SyntaxError):
        switches(product_files(root))
    os.remove(os.path.join(root, "alder", "bad.py"))
    with open(os.path.join(root, "block", "bin.tcl"), "wb") as f:
        f.write(b"set x \xff\xfe\n")
    with pytest.raises(UnicodeDecodeError):
        switches(product_files(root))
    os.remove(os.path.join(root, "block", "bin.tcl"))
    os.rename(os.path.join(root, "labs"), os.path.join(root, "labs_gone"))
    with pytest.raises(AlderError, match="labs is missing"):
        product_files(root)


# ---------------------------------------------------------------- 2. planted-bug texts
PHRASE = re.compile(r"deliberate test bug", re.I)


def _docstrings(tree):
    return {id(n.body[0].value) for n in ast.walk(tree)
            if isinstance(n, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and n.body
            and isinstance(n.body[0], ast.Expr) and isinstance(n.body[0].value, ast.Constant)}


def planted_texts(tests_dir, skip=()):
    """[(where, text)] of every planted-bug text under tests_dir: patch and
    diff files, other non-Python files holding the phrase, and the Python
    string constants holding it that are not docstrings (a docstring that
    says a test plants a bug is no planted text).  skip: files left out
    (this module, whose strings are the check's own made-up cases)."""
    out = []
    for d, dirs, files in os.walk(tests_dir):
        dirs[:] = [x for x in dirs if x != "__pycache__"]
        for f in sorted(files):
            p = os.path.join(d, f)
            if f.endswith(".pyc") or os.path.abspath(p) in skip:
                continue
            with open(p, encoding="utf-8") as fh:          # a file that is not text fails
                text = fh.read()
            if f.endswith(".py"):
                tree = ast.parse(text, filename=p)
                docs = _docstrings(tree)
                for node in ast.walk(tree):
                    if isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in docs \
                            and PHRASE.search(node.value):
                        out.append((f"{p}:{node.lineno}", node.value))
            elif f.endswith((".patch", ".diff")) or PHRASE.search(text):
                out.append((p, text))
    return out


def not_saying_so_first(texts):
    return [w for w, t in texts if not PHRASE.search((t.lstrip("\n").splitlines() or [""])[0])]


def test_planted_bug_texts_say_so_first():
    """Each planted-bug text in tests/ starts with a line saying it is a
    deliberate test bug (the project's rule for planted bugs)."""
    texts = planted_texts(os.path.join(ROOT, "tests"), skip=(os.path.abspath(__file__),))
    assert texts, "no planted-bug text found in tests/ (tests/test_models.py holds one): the search is broken"
    assert not_saying_so_first(texts) == []


def test_planted_bug_check_edges(tmp_path):
    """The phrase on the first line passes; on the second line, or missing
    from a patch file, fails; a Python string with it on its second line
    fails; a file that is not text stops the check."""
    t = tmp_path / "t"
    t.mkdir()
    (t / "ok.patch").write_text("deliberate test bug: ss at 1.80 V\n--- a\n+++ b\n")
    (t / "late.patch").write_text("--- a\n+++ b\n# deliberate test bug\n")
    (t / "none.diff").write_text("--- a\n+++ b\n")
    (t / "note.txt").write_text("a table\nwith a deliberate test bug in it\n")
    (t / "t.py").write_text('"""A module that plants a deliberate test bug (a docstring: not a planted text)."""\n'
                            'A = """* DELIBERATE TEST BUG: first line\\nbody"""\nB = """body\\n* deliberate test bug"""\n')
    texts = planted_texts(str(t))
    assert sorted(os.path.basename(w) for w in not_saying_so_first(texts)) == ["late.patch", "none.diff", "note.txt", "t.py:3"]
    (t / "bin.patch").write_bytes(b"\xff\xfe")
    with pytest.raises(UnicodeDecodeError):
        planted_texts(str(t))


# ---------------------------------------------------------------- 3. claim words
CLAIM = re.compile(r"\b(?:verif(?:y|ied|ies|ication)|review(?:ed|s)?|covered\s+by)\b", re.I)
# {(file relative to the repository, the exact sentence fragment): why that was done in full}
ALLOWED = {}


def doc_files(root=ROOT):
    """README.md, every Markdown file under views/, labs/ and cells/; a
    missing README or views folder fails."""
    out = [os.path.join(root, "README.md")]
    if not os.path.isfile(out[0]) or not os.path.isdir(os.path.join(root, "views")):
        raise AlderError(f"{root}: no README.md or no views/: the word check cannot run")
    for top in ("views", "labs", "cells"):
        for d, _, files in os.walk(os.path.join(root, top)):
            out += [os.path.join(d, f) for f in sorted(files) if f.endswith(".md")]
    return out


def claims(files, allowed, root=ROOT):
    """([(file, line, words)] not on the allow-list, [allow-list entries
    without a justification or matching nothing])."""
    bad, used = [], set()
    for p in files:
        rel = os.path.relpath(p, root)
        text = open(p, encoding="utf-8").read()
        for m in CLAIM.finditer(text):
            line = text.count("\n", 0, m.start()) + 1
            hit = [k for k in allowed if k[0] == rel and k[1] in text and
                   text.index(k[1]) <= m.start() < text.index(k[1]) + len(k[1])]
            if hit and allowed[hit[0]].strip():
                used.add(hit[0])
            else:
                bad.append((rel, line, m.group(0)))
    stale = [k for k in allowed if k not in used or not allowed[k].strip()]
    return bad, stale


def test_claim_words_only_where_done_in_full():
    """'verified', 'reviewed', 'covered by' (and verify, verification,
    review) in README.md and views/**/*.md only on ALLOWED, each with why it
    was done in full (the project's rule: never claim 'verified' unless done
    in full)."""
    files = doc_files()
    assert len(files) >= 8, files
    assert claims(files, ALLOWED) == ([], [])


def test_claim_word_check_edges(tmp_path):
    """Flagged: each word, any case, 'covered' and 'by' across a line break;
    not flagged: 'unverified', 'recovery', 'cover'; an allowed use with its
    reason passes, without one it fails, an entry matching nothing fails; a
    missing README stops the check."""
    (tmp_path / "views").mkdir()
    (tmp_path / "README.md").write_text("Verified by hand.\nThe recovery is unverified; we cover it.\n"
                                        "Every arc is covered\nby a test. Reviewed. verification\n")
    (tmp_path / "views" / "r.md").write_text("The LVS was verified in full (netgen, every net).\n")
    files = doc_files(str(tmp_path))
    bad, stale = claims(files, {}, str(tmp_path))
    assert [(f, n, w.replace("\n", " ")) for f, n, w in bad] == [
        ("README.md", 1, "Verified"), ("README.md", 3, "covered by"), ("README.md", 4, "Reviewed"),
        ("README.md", 4, "verification"), ("views/r.md", 1, "verified")] and stale == []
    why = {("views/r.md", "The LVS was verified in full"): "netgen compared every net and device"}
    assert claims(files[1:], why, str(tmp_path)) == ([], [])
    assert claims(files[1:], {("views/r.md", "The LVS was verified in full"): " "}, str(tmp_path))[0] == \
        [("views/r.md", 1, "verified")]
    assert claims(files[1:], {**why, ("views/r.md", "no such text"): "x"}, str(tmp_path))[1] == \
        [("views/r.md", "no such text")]
    os.remove(tmp_path / "README.md")
    with pytest.raises(AlderError, match="no README.md"):
        doc_files(str(tmp_path))


# ---------------------------------------------------------------- 4. datasheet sections name their command
_NUMBER = re.compile(r"(?<![\w.])-?\d+\.\d+(?![\w.])")


def sections_without_make(path):
    """Titles of the datasheet's sections (the part before the first '## '
    counts as one) that hold figures (a decimal number, or a table cell that
    is a number, outside code spans) but name no `make ...` command."""
    text = open(path, encoding="utf-8").read()
    parts = re.split(r"(?m)^(?=## )", text)
    if len(parts) < 3:
        raise AlderError(f"{path}: not a datasheet (fewer than two '## ' sections)")
    out = []
    for part in parts:
        title = part.splitlines()[0] if part.strip() else ""
        plain = re.sub(r"`[^`]*`", "", part)
        cells = [c.strip() for l in plain.splitlines() if l.startswith("|") for c in l.strip("|").split("|")]
        figures = _NUMBER.search(plain) or any(re.fullmatch(r"-?\d+(\.\d+)?", c) for c in cells)
        if figures and not re.search(r"`make [^`]+`", part):
            out.append(title)
    return out


def datasheets(root=ROOT):
    d = os.path.join(root, "cells")
    names = sorted(n for n in os.listdir(d) if os.path.isdir(os.path.join(d, n)))
    return [os.path.join(root, "views", n, n + ".md") for n in names]


@pytest.mark.parametrize("path", datasheets(), ids=lambda p: os.path.basename(p))
def test_datasheet_sections_name_their_make_command(path):
    """Each section of a committed datasheet that holds figures names the
    `make` command that made them (alder/datasheet.py and
    alder/datasheet_flop.py write those sentences; views/ is regenerated from
    them)."""
    assert sections_without_make(path) == []


def test_datasheet_section_check_edges(tmp_path):
    """A section with a decimal figure, or a table of counts, and no `make`
    fails; with one it passes; a section without figures needs none (a
    version number in code does not count); a file that is not a datasheet
    stops the check."""
    p = tmp_path / "d.md"
    p.write_text("# c\n\n*Layout (`make CELL=c datasheet`).*\n\n## Function\n\n`Y = A` (`yosys 0.38`)\n\n"
                 "## Size\n\n| cell | sites |\n|---|---|\n| c | 8 |\n\n"
                 "## Delay\n\n| a | 0.2161 |\n\nOurs from `views/c.lib` (`make CELL=c views`).\n\n"
                 "## Leakage\n\nLeakage 0.0046 nW.\n")
    assert sections_without_make(str(p)) == ["## Size", "## Leakage"]
    p.write_text("# c\n\nno sections\n")
    with pytest.raises(AlderError, match="not a datasheet"):
        sections_without_make(str(p))
