"""Stimulus files (tests/cases/<cell>.stim): a header, then one input vector
a line, each held for one period.

    cell    al_maj3_1
    inputs  A B C
    period  2n          # with a SPICE suffix: f p n u
    slew    50p         # 0-100% input ramp
    load    5f          # capacitance on every output
    0 0 1               # values of the inputs, in the order given
    ...

'#' starts a comment.  Any defect is an error naming FILE:LINE.

A sequential cell (Cell.flop not None: the clock and the asynchronous
controls read off its model) has two more rules, the same for every flop:
  - a vector that changes the clock changes nothing else (a race otherwise,
    in iverilog and in ngspice alike);
  - the first vector asserts an asynchronous control (if the flop has one):
    the model's state is x until then.
"""
import re

from alder import AlderError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
HEADER = ("cell", "inputs", "period", "slew", "load")


def value(text):
    m = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not m:
        return None
    return float(m.group(1)) * SUFFIX[m.group(2)]


def step_fault(inputs, a, b, flop):
    """Why the step from vector a to vector b is not allowed, or None."""
    if flop is None or flop.clock not in inputs:
        return None
    k = inputs.index(flop.clock)
    others = [p for j, p in enumerate(inputs) if j != k and a[j] != b[j]]
    if a[k] != b[k] and others:
        return (f"changes the clock {flop.clock} together with {' '.join(others)} (a race in iverilog "
                f"and in ngspice alike): change the clock alone")
    return None


def first_fault(inputs, v, flop):
    """Why vector v may not be the first, or None."""
    if flop is None or not flop.asyncs:
        return None
    want = [(p, lvl) for p, lvl, _ in flop.asyncs if p in inputs]
    if any(v[inputs.index(p)] == lvl for p, lvl in want):
        return None
    return ("the first vector must assert " + " or ".join(f"{p}={lvl}" for p, lvl in want)
            + ": the model's state is x until a reset")


class Stimulus:
    def __init__(self, path, cell=None):
        """cell: the alder.cell.Cell whose flop rules apply (default: the cell
        the file names, if the library has it)."""
        self.path = path
        self.vectors, self.lines = [], []
        hdr, where = {}, {}
        try:
            text = open(path).read()
        except OSError as e:
            raise AlderError(f"stimulus {path}: cannot read: {e.strerror}") from None
        for n, raw in enumerate(text.splitlines(), 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            t = line.split()
            if t[0] in HEADER:
                if self.vectors:
                    self._err(n, f"header line '{t[0]}' after the first vector")
                if t[0] in hdr:
                    self._err(n, f"'{t[0]}' given twice")
                where[t[0]] = n
                if t[0] == "inputs":
                    if len(t) < 2 or len(set(t[1:])) != len(t) - 1:
                        self._err(n, "'inputs' needs distinct pin names")
                    hdr["inputs"] = t[1:]
                elif t[0] == "cell":
                    if len(t) != 2:
                        self._err(n, "'cell' takes one name")
                    hdr["cell"] = t[1]
                else:
                    v = value(t[1]) if len(t) == 2 else None
                    if v is None or v <= 0:
                        self._err(n, f"'{t[0]}' needs one positive value with an optional f/p/n/u suffix, got '{' '.join(t[1:])}'")
                    hdr[t[0]] = v
                continue
            if "inputs" not in hdr:
                self._err(n, f"vector before 'inputs' (or unknown keyword '{t[0]}')")
            if len(t) != len(hdr["inputs"]) or any(x not in ("0", "1") for x in t):
                self._err(n, f"vector '{line}' must be {len(hdr['inputs'])} values of 0 or 1 "
                             f"for {' '.join(hdr['inputs'])}")
            self.vectors.append(tuple(int(x) for x in t))
            self.lines.append(n)
        for k in HEADER:
            if k not in hdr:
                self._err(0, f"missing '{k}' line")
        if not self.vectors:
            self._err(0, "no vectors")
        if hdr["slew"] >= hdr["period"] / 2:
            self._err(0, "slew must be below half the period")
        self.cell, self.inputs = hdr["cell"], hdr["inputs"]
        self.period, self.slew, self.load = hdr["period"], hdr["slew"], hdr["load"]
        self.flop = self._flop(cell, where)
        self._sequential_rules()

    def _flop(self, cell, where):
        from alder.cell import Cell
        if cell is None:
            try:
                cell = Cell(self.cell)
            except AlderError as e:
                self._err(where["cell"], str(e))
        flop = cell.flop
        if flop is not None and flop.clock not in self.inputs:
            self._err(where["inputs"], f"'inputs' lacks the clock {flop.clock} of {cell.name}")
        return flop

    def _sequential_rules(self):
        f, ins = self.flop, self.inputs
        why = first_fault(ins, self.vectors[0], f)
        if why:
            self._err(self.lines[0], why)
        for i in range(1, len(self.vectors)):
            why = step_fault(ins, self.vectors[i - 1], self.vectors[i], f)
            if why:
                self._err(self.lines[i], f"vector '{' '.join(map(str, self.vectors[i]))}' {why}")

    def _err(self, line, msg):
        raise AlderError(f"stimulus {self.path}:{line}: {msg}")
