"""The build and check steps behind `python3 -m alder STEP` and the Makefile.
Each returns True (pass) or False (a check failed, reasons printed)."""
import os
import shutil
import subprocess
import sys
import tempfile

from alder import AlderError, ROOT
from alder.cell import Cell


def names():
    return sorted(n[5:] for n in globals() if n.startswith("step_"))


def _cell(a):
    return Cell(a.cell, script=a.src, build=a.build)


def _report(title, ok, lines=()):
    print(f"[{'PASS' if ok else 'FAIL'}] {title}")
    for l in lines:
        print(f"       {l}")
    return ok


def step_gds(a, cell=None):
    """Run the layout script into a temporary file; replace the GDS only when
    the script succeeded (earlier build output survives a broken script)."""
    c = cell or _cell(a)
    os.makedirs(c.build, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=c.build)
    os.close(fd)
    env = dict(os.environ)
    env["PYTHONPATH"] = ROOT + os.pathsep + env.get("PYTHONPATH", "")
    p = subprocess.run([sys.executable, c.script, "-o", tmp], env=env, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if p.returncode != 0 or os.path.getsize(tmp) == 0:
        os.remove(tmp)
        raise AlderError(f"layout script {c.script} failed:\n{p.stdout.strip()}")
    os.replace(tmp, c.gds)
    print(f"wrote {os.path.relpath(c.gds, ROOT)}")
    return True


def step_mag(a, cell=None):
    from alder import extract
    c = cell or _cell(a)
    if not os.path.isfile(c.gds):
        step_gds(a, c)
    extract.mag(c.gds, c.name, c.build)
    print(f"wrote {os.path.relpath(c.mag, ROOT)}")
    return True


def _need_gds(a, c):
    if not os.path.isfile(c.gds):
        step_gds(a, c)


def step_drc(a, cell=None):
    from alder import drc
    c = cell or _cell(a)
    _need_gds(a, c)
    ok = True
    for kind, tool, n, why in drc.check(c.gds, c.name, c.sub("drc")):
        ok &= _report(f"DRC {tool} {kind}: {n} errors", n == 0, [f"{k}: {v}" for k, v in why.items()])
    return ok


def step_lvs(a, cell=None):
    from alder import lvs
    c = cell or _cell(a)
    _need_gds(a, c)
    ok, bad, out = lvs.check(c)
    return _report(f"LVS {c.name} vs {os.path.relpath(c.schematic, ROOT)}", ok, bad + [f"report: {out}"])


def step_pex(a, cell=None):
    from alder import extract
    c = cell or _cell(a)
    _need_gds(a, c)
    p = extract.pex_netlist(c.gds, c.name, c.sub("pex"))
    print(f"wrote {os.path.relpath(p, ROOT)}")
    return True
