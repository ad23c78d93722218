"""The storage element of a cell, read off its Verilog model by yosys.

A flop's Liberty `ff` group, its stimulus rules and its benches all come from
this one description, so a new flop needs no table of its own:

    flop(cell) -> Flop | None      (None: the model has no storage)

Flop fields, in Liberty terms (the kit's dfrbp_1 conventions):
    clock        the clock pin ("CLK");  edge "rising" or "falling"
    clocked_on   "CLK" or "!CLK"
    data         the data pin ("D");     next_state the same expression
    clear        e.g. "!RESET_B", or None;  clear_pin, clear_level (0 active-low)
    preset       e.g. "!SET_B", or None;    preset_pin, preset_level
    outputs      {output pin: "IQ" | "IQ_N"}
"""
import json
import os
import subprocess
import tempfile
from dataclasses import dataclass, field

from alder import AlderError

_CACHE = {}


@dataclass(frozen=True)
class Flop:
    clock: str
    edge: str
    data: str
    clear_pin: str = None
    clear_level: int = None
    preset_pin: str = None
    preset_level: int = None
    outputs: dict = field(default_factory=dict)

    @property
    def clocked_on(self):
        return self.clock if self.edge == "rising" else "!" + self.clock

    @property
    def next_state(self):
        return self.data

    @property
    def clear(self):
        return None if self.clear_pin is None else ("!" if self.clear_level == 0 else "") + self.clear_pin

    @property
    def preset(self):
        return None if self.preset_pin is None else ("!" if self.preset_level == 0 else "") + self.preset_pin

    @property
    def asyncs(self):
        """[(pin, active level, value it forces on IQ)]"""
        out = []
        if self.clear_pin:
            out.append((self.clear_pin, self.clear_level, 0))
        if self.preset_pin:
            out.append((self.preset_pin, self.preset_level, 1))
        return out


def _yosys_json(model, name):
    with tempfile.TemporaryDirectory() as td:
        out = os.path.join(td, "m.json")
        script = f"read_verilog {model}\nhierarchy -top {name}\nproc\nopt_clean\nwrite_json {out}\n"
        p = subprocess.run(["yosys", "-q", "-p", script.replace("\n", "; ")], text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        if p.returncode != 0 or not os.path.isfile(out):
            raise AlderError(f"{model}: yosys cannot read the model:\n{p.stdout.strip()[-2000:]}")
        with open(out) as f:
            return json.load(f)["modules"][name]


def _bit(param):
    return int(str(param), 2) & 1 if set(str(param)) <= {"0", "1"} else int(param) & 1


def flop(cell):
    key = (cell.model, os.path.getmtime(cell.model))
    if key not in _CACHE:
        _CACHE[key] = _flop(cell.model, cell.name)
    return _CACHE[key]


def _flop(model, name):
    m = _yosys_json(model, name)
    port_of = {}
    for p, d in m["ports"].items():
        for b in d["bits"]:
            port_of[b] = p
    ffs = [c for c in m["cells"].values() if c["type"] in ("$dff", "$adff", "$dffsr", "$aldff", "$dlatch", "$adffe", "$dffe", "$sdff")]
    if not ffs:
        return None
    if len(ffs) != 1 or ffs[0]["type"] not in ("$dff", "$adff"):
        raise AlderError(f"{model}: the model's storage ({', '.join(c['type'] for c in ffs)}) is not one "
                         "edge-triggered flop with at most one asynchronous clear or preset "
                         "(what alder.seq knows so far)")
    c = ffs[0]
    conn, par = c["connections"], c["parameters"]

    def pin(role):
        b = conn[role][0]
        if b not in port_of:
            raise AlderError(f"{model}: the flop's {role} is not driven straight from an input port")
        return port_of[b]

    kw = dict(clock=pin("CLK"), edge="rising" if _bit(par["CLK_POLARITY"]) else "falling", data=pin("D"))
    if c["type"] == "$adff":
        level, value = _bit(par["ARST_POLARITY"]), _bit(par["ARST_VALUE"])
        if value == 0:
            kw.update(clear_pin=pin("ARST"), clear_level=level)
        else:
            kw.update(preset_pin=pin("ARST"), preset_level=level)
    q = conn["Q"][0]
    qn = [x["connections"]["Y"][0] for x in m["cells"].values()
          if x["type"] == "$not" and x["connections"]["A"] == [q]]
    outs = {}
    for p, d in m["ports"].items():
        if d["direction"] != "output":
            continue
        b = d["bits"][0]
        if b == q:
            outs[p] = "IQ"
        elif b in qn:
            outs[p] = "IQ_N"
        else:
            raise AlderError(f"{model}: output {p} is neither the flop's state nor its inverse")
    return Flop(outputs=outs, **kw)
