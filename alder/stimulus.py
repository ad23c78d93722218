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


class Stimulus:
    def __init__(self, path):
        self.path = path
        self.vectors, self.lines = [], []
        hdr = {}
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

    def _err(self, line, msg):
        raise AlderError(f"stimulus {self.path}:{line}: {msg}")
