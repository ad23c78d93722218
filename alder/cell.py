"""A cell of the library and where its files are.

A cell is cells/<name>/ with
    <name>.spice   hand-written schematic (the LVS reference and the pin list)
    <name>.py      reference layout script (python3 <name>.py -o OUT.gds)
    <name>.v       Verilog model (behaviour; the specify block is added from the Liberty)
and tests/cases/<name>.stim, its stimulus.  Built views go to build/<name>/,
committed views to views/<name>/.
"""
import os
import re
import subprocess
import sys
import tempfile

from alder import ROOT, AlderError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def names():
    d = os.path.join(ROOT, "cells")
    return sorted(n for n in os.listdir(d) if os.path.isfile(os.path.join(d, n, n + ".spice")))


def build_gds(c):
    """Run the Cell c's layout script into a temporary file; replace c.gds only
    when the script succeeded (earlier build output survives a broken script).
    Returns c.gds.  (alder.steps, alder.block and alder.grade all build here.)"""
    from alder import cores
    os.makedirs(c.build, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=c.build)
    os.close(fd)
    env = dict(os.environ)
    env["PYTHONPATH"] = ROOT + os.pathsep + env.get("PYTHONPATH", "")
    try:
        p = cores.run([sys.executable, c.script, "-o", tmp], env=env, text=True,
                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        if p.returncode != 0 or os.path.getsize(tmp) == 0:
            raise AlderError(f"layout script {c.script} failed:\n{p.stdout.strip()}")
        os.replace(tmp, c.gds)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)
    return c.gds


def subckt_pins(path, name):
    with open(path) as f:
        text = f.read()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    for i, line in enumerate(text.splitlines()):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    raise AlderError(f"{path}: no .subckt {name}")


def model_ports(path, name):
    """(inputs, outputs) from the Verilog model's port declarations."""
    with open(path) as f:
        text = re.sub(r"//.*", "", f.read())
    # the supply ports of the kit's convention are not logic ports
    text = re.sub(r"`ifdef\s+USE_POWER_PINS\b.*?`endif", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(name), text, re.S)
    if not m:
        raise AlderError(f"{path}: no module {name}")
    body = m.group(1)
    ins, outs = [], []
    d = None
    for t in re.findall(r"[A-Za-z_]\w*|\[[^\]]*\]|[;()]", body):
        if t in ("input", "output", "inout"):
            d = t
        elif t in (";", ")"):
            d = None
        elif d and t[0] != "[" and t not in ("wire", "reg", "logic", "signed"):
            (ins if d == "input" else outs).append(t)
    return ins, outs


class Cell:
    def __init__(self, name, script=None, build=None, stimulus=None):
        self.name = name
        self.dir = os.path.join(ROOT, "cells", name)
        if not os.path.isdir(self.dir):
            raise AlderError(f"no cell {name} (no folder {self.dir})")
        self.schematic = os.path.join(self.dir, name + ".spice")
        self.script = os.path.abspath(script) if script else os.path.join(self.dir, name + ".py")
        self.model = os.path.join(self.dir, name + ".v")
        self.stimulus = os.path.abspath(stimulus) if stimulus else os.path.join(ROOT, "tests", "cases", name + ".stim")
        self.build = os.path.abspath(build) if build else os.path.join(ROOT, "build", name)
        self.views = os.path.join(ROOT, "views", name)
        self.gds = os.path.join(self.build, name + ".gds")
        self.mag = os.path.join(self.build, name + ".mag")
        for p in (self.schematic, self.script, self.model):
            if not os.path.isfile(p):
                raise AlderError(f"cell {name}: missing {p}")

    def sub(self, *parts):
        p = os.path.join(self.build, *parts)
        os.makedirs(p if not os.path.splitext(p)[1] else os.path.dirname(p), exist_ok=True)
        return p

    @property
    def pins(self):
        return subckt_pins(self.schematic, self.name)

    @property
    def inputs(self):
        return model_ports(self.model, self.name)[0]

    @property
    def outputs(self):
        return model_ports(self.model, self.name)[1]

    @property
    def flop(self):
        """The model's storage element (alder.seq.Flop), None for a combinational cell."""
        from alder import seq
        return seq.flop(self)
