"""The package's import graph: no module of alder/ imports, directly or through
others, a module that imports it back (imports at the top and inside
functions alike; `from alder import x` names the module alder/x.py when
there is one, else the package)."""
import ast
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def modules(root=ROOT):
    """{dotted name: path} of every .py file under alder/ (a package's __init__: the package)."""
    out = {}
    for d, _, fs in os.walk(os.path.join(root, "alder")):
        for f in fs:
            if f.endswith(".py"):
                name = os.path.relpath(os.path.join(d, f), root)[:-3].replace(os.sep, ".")
                out[name[:-len(".__init__")] if name.endswith(".__init__") else name] = os.path.join(d, f)
    return out


def graph(mods):
    """{module: {alder modules it imports}}."""
    g = {}
    for name, path in mods.items():
        deps = set()
        for n in ast.walk(ast.parse(open(path).read(), path)):
            if isinstance(n, ast.ImportFrom) and n.module and n.level == 0 and n.module.split(".")[0] == "alder":
                deps |= {f"{n.module}.{a.name}" if f"{n.module}.{a.name}" in mods else n.module for a in n.names}
            elif isinstance(n, ast.Import):
                deps |= {a.name for a in n.names if a.name.split(".")[0] == "alder"}
        g[name] = deps - {name}
    return g


def cycle(g):
    """One import circle of g as [a, b, ..., a], or None."""
    done = set()

    def visit(m, path):
        if m in path:
            return path[path.index(m):] + [m]
        if m in done:
            return None
        for x in sorted(g.get(m, ())):
            c = visit(x, path + [m])
            if c:
                return c
        done.add(m)
        return None
    return next((c for m in sorted(g) for c in [visit(m, [])] if c), None)


def test_no_import_cycle_outside_xcheck():
    """Every module of alder/ but alder.xcheck's (whose circle is the listed
    miss below): no circle.  alder.steps <-> alder.block / alder.grade was
    one (their shared step_gds now lives below all three: alder.cell.build_gds)."""
    mods = modules()
    assert {"alder.steps", "alder.block", "alder.grade", "alder.cell", "alder.strike.run"} <= set(mods)
    g = {m: {d for d in deps if not d.startswith("alder.xcheck")}
         for m, deps in graph(mods).items() if not m.startswith("alder.xcheck")}
    assert "alder.cell" in g["alder.grade"] and "alder.steps" not in g["alder.block"] | g["alder.grade"]
    assert cycle(g) is None, " -> ".join(cycle(g))


def test_no_import_cycle_in_alder():
    """The whole package, alder.xcheck too: its verdict types (TOL, Row, Run,
    tolerance) live in alder/xcheck/rows.py, below the package that runs its
    modules and re-exports them (they imported them back from the package)."""
    g = graph(modules())
    assert "alder.xcheck.rows" in g["alder.xcheck.cons"] and "alder.xcheck" not in g["alder.xcheck.cons"]
    assert cycle(g) is None, " -> ".join(cycle(g))


def test_cycle_finder_finds_a_planted_circle(tmp_path):
    """The finder on a planted package (a deliberate test bug: three modules
    importing round, one of them inside a function) reports the circle."""
    d = tmp_path / "alder"
    d.mkdir()
    (d / "__init__.py").write_text("X = 1\n")
    (d / "a.py").write_text("from alder import b\n")
    (d / "b.py").write_text("import alder.c\n")
    (d / "c.py").write_text("from alder import X\n\n\ndef f():\n    from alder.a import g\n")
    mods = modules(str(tmp_path))
    g = graph(mods)
    assert g["alder.c"] == {"alder", "alder.a"}
    assert cycle(g) == ["alder.a", "alder.b", "alder.c", "alder.a"]
    (d / "c.py").write_text("from alder import X\n")
    assert cycle(graph(modules(str(tmp_path)))) is None
