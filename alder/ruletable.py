"""Collector used by the rule table module (tech/sky130_rules.py).

Each call records its file and line so that a bad entry is reported as
'FILE:LINE: ...'.  Loading is done by alder.rules.
"""
import sys
import math

_ENTRIES = []   # (kind, name, value, extra, file, line)


def _where():
    fr = sys._getframe(2)
    return fr.f_code.co_filename, fr.f_lineno


def _num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def layer(name, gds_layer, datatype):
    _ENTRIES.append(("layer", name, (gds_layer, datatype), "", *_where()))


def rule(name, value, what=""):
    _ENTRIES.append(("rule", name, value, what, *_where()))


def stricter(name, value, kit, why):
    _ENTRIES.append(("stricter", name, value, (kit, why), *_where()))


def cellrule(name, value, what=""):
    _ENTRIES.append(("cell", name, value, what, *_where()))


def take():
    out = list(_ENTRIES)
    _ENTRIES.clear()
    return out
