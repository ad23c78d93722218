"""The one rule table, loaded and validated.

    from alder.rules import R, L
    R("poly.2")       -> 0.21 (um)
    L("poly")         -> (66, 20)

The table is tech/sky130_rules.py, or the file named by $ALDER_RULES (used by
the tests to load damaged copies).  Any defect is reported as FILE:LINE.
"""
import os
import runpy
import traceback

from alder import ROOT, AlderError
from alder import ruletable

DEFAULT = os.path.join(ROOT, "tech", "sky130_rules.py")


class RuleTable:
    def __init__(self, path):
        self.path = os.path.abspath(path)
        self.rules, self.layers, self.where, self.stricter, self.cell = {}, {}, {}, {}, {}
        self._load()

    def _err(self, line, msg):
        return AlderError(f"rule table {self.path}:{line}: {msg}")

    def _load(self):
        if not os.path.isfile(self.path):
            raise AlderError(f"rule table {self.path}: no such file")
        ruletable.take()
        try:
            runpy.run_path(self.path, run_name="alder_rule_table")
        except SyntaxError as e:
            raise AlderError(f"rule table {e.filename}:{e.lineno}: syntax error: {e.msg}") from None
        except Exception as e:
            tb = [f for f in traceback.extract_tb(e.__traceback__)
                  if os.path.abspath(f.filename) == self.path]
            line = tb[-1].lineno if tb else "?"
            raise AlderError(f"rule table {self.path}:{line}: {type(e).__name__}: {e}") from None
        entries = ruletable.take()
        if not entries:
            raise AlderError(f"rule table {self.path}:1: defines no rules")
        for kind, name, value, extra, fn, line in entries:
            if not isinstance(name, str) or not name:
                raise self._err(line, f"rule name {name!r} is not a string")
            if name in self.where:
                raise self._err(line, f"{name} defined twice (first at line {self.where[name]})")
            self.where[name] = line
            if kind == "layer":
                ly, dt = value
                for v in (ly, dt):
                    if not isinstance(v, int) or isinstance(v, bool) or not 0 <= v < 65536:
                        raise self._err(line, f"layer {name}: {v!r} is not a GDS number 0..65535")
                self.layers[name] = (ly, dt)
                continue
            if not ruletable._num(value) or value <= 0:
                raise self._err(line, f"{name}: value {value!r} is not a positive number")
            if abs(round(value * 1000) - value * 1000) > 1e-6 and kind != "rule":
                raise self._err(line, f"{name}: {value} is off the 1 nm grid")
            if kind == "rule":
                self.rules[name] = float(value)
            elif kind == "stricter":
                kit, why = extra
                if not why:
                    raise self._err(line, f"{name}: stricter rule needs a reason")
                self.stricter[name] = (float(value), kit, why)
                self.rules[name] = float(value)
            else:
                self.cell[name] = float(value)
        for kit_name, (v, kit, why) in [(k, s) for k, s in self.stricter.items()]:
            if kit not in self.rules:
                raise self._err(self.where[kit_name], f"{kit_name}: names unknown kit rule {kit}")

    def __call__(self, name):
        if name in self.rules:
            return self.rules[name]
        if name in self.cell:
            return self.cell[name]
        raise AlderError(f"rule table {self.path}: no rule named {name!r}")

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise AlderError(f"rule table {self.path}: no layer named {name!r}") from None


_TABLE = None


def table():
    global _TABLE
    path = os.environ.get("ALDER_RULES", DEFAULT)
    if _TABLE is None or _TABLE.path != os.path.abspath(path):
        _TABLE = RuleTable(path)
    return _TABLE


def R(name):
    return table()(name)


def L(name):
    return table().layer(name)
