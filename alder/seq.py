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
    both         with a clear and a preset: the value IQ takes while both are
                 active (Liberty clear_preset_var1 "H"/"L"; IQ_N its inverse)
    outputs      {output pin: "IQ" | "IQ_N"}

yosys gives one asynchronous control as $adff and two as $dffsr, whose SET
and CLR inputs are small logic cones over the input ports; the cones are
evaluated for every level of their ports to find which pin sets, which
clears, at which level, and which wins when both are active.
"""
import json
import os
import subprocess
import tempfile
from dataclasses import dataclass, field

from alder import AlderError, cores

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
    both: int = None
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
    def clear_preset_var(self):
        """(clear_preset_var1, clear_preset_var2) or None without both controls."""
        if self.both is None:
            return None
        return ("H", "L") if self.both else ("L", "H")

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
        p = cores.run(["yosys", "-q", "-p", script.replace("\n", "; ")], text=True,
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
    if len(ffs) != 1 or ffs[0]["type"] not in ("$dff", "$adff", "$dffsr"):
        raise AlderError(f"{model}: the model's storage ({', '.join(c['type'] for c in ffs)}) is not one "
                         "edge-triggered flop with asynchronous clear and/or preset "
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
    elif c["type"] == "$dffsr":
        kw.update(_set_clear(model, m, port_of, conn, par))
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


_GATES = {"$not": lambda a: 1 - a, "$logic_not": lambda a: 1 - a,
          "$and": lambda a, b: a & b, "$logic_and": lambda a, b: a & b,
          "$or": lambda a, b: a | b, "$logic_or": lambda a, b: a | b,
          "$xor": lambda a, b: a ^ b}


def _cone(model, m, bit, port_of, levels, seen=()):
    """The value of one bit of the model's netlist for port levels {port: 0|1}."""
    if bit in ("0", "1"):
        return int(bit)
    if bit in port_of:
        if port_of[bit] not in levels:
            raise AlderError(f"{model}: an asynchronous control depends on {port_of[bit]}")
        return levels[port_of[bit]]
    drv = [x for x in m["cells"].values() if bit in x["connections"].get("Y", [])]
    if len(drv) != 1 or bit in seen or not (drv[0]["type"] in _GATES or drv[0]["type"] == "$mux"):
        raise AlderError(f"{model}: the flop's set/clear logic is not a small cone of gates and muxes "
                         "over input ports (what alder.seq knows so far)")
    x = drv[0]
    val = lambda r: _cone(model, m, x["connections"][r][0], port_of, levels, seen + (bit,))  # noqa: E731
    if x["type"] == "$mux":
        return val("B") if val("S") else val("A")
    ins = [val(r) for r in ("A", "B") if r in x["connections"]]
    return _GATES[x["type"]](*ins)


def _ports_in(m, bits, port_of, seen=None):
    seen = set() if seen is None else seen
    out = set()
    for b in bits:
        if b in ("0", "1") or b in seen:
            continue
        seen.add(b)
        if b in port_of:
            out.add(port_of[b])
            continue
        for x in m["cells"].values():
            if b in x["connections"].get("Y", []):
                out |= _ports_in(m, [v[0] for r, v in x["connections"].items() if r != "Y"], port_of, seen)
    return out


def _set_clear(model, m, port_of, conn, par):
    """clear_pin/level, preset_pin/level and both from a $dffsr's SET and CLR cones."""
    sp, cp = _bit(par["SET_POLARITY"]), _bit(par["CLR_POLARITY"])
    pins = sorted(_ports_in(m, [conn["SET"][0], conn["CLR"][0]], port_of))
    if len(pins) != 2:
        raise AlderError(f"{model}: the flop's set/clear logic reads {pins or 'no port'}: one clear and "
                         "one preset pin expected")

    def act(levels):
        s = _cone(model, m, conn["SET"][0], port_of, levels) == sp
        c = _cone(model, m, conn["CLR"][0], port_of, levels) == cp
        return 0 if c else 1 if s else None          # $dffsr: CLR wins over SET

    combos = [dict(zip(pins, (a, b))) for a in (0, 1) for b in (0, 1)]
    idle = [lv for lv in combos if act(lv) is None]
    if len(idle) != 1:
        raise AlderError(f"{model}: the flop's set/clear logic is idle for {len(idle)} levels of "
                         f"{' '.join(pins)}: one clear and one preset pin expected")
    idle = idle[0]
    kw = {}
    for p in pins:
        lv = dict(idle, **{p: 1 - idle[p]})
        role = "clear" if act(lv) == 0 else "preset"
        if f"{role}_pin" in kw:
            raise AlderError(f"{model}: both {pins[0]} and {pins[1]} {role} the flop")
        kw.update({f"{role}_pin": p, f"{role}_level": 1 - idle[p]})
    kw["both"] = act({p: 1 - idle[p] for p in pins})
    return kw
