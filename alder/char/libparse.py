"""A small Liberty reader: enough for our own files and the kit's cells.

    parse(text) -> Group      the top group (library, or a cell block)
    read(path) -> Group
    flatten(group) -> {path: value}   every attribute and table, for comparing
    cut_short(text) -> why the text is not whole, or None
"""
import os
import re

from alder import AlderError

_TOK = re.compile(r'\s+|\\\s*\n|/\*.*?\*/|//[^\n]*|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"\\]+)', re.S)


class Group:
    """A Liberty group: kind ("cell"), args, simple attrs (name -> text),
    complex attrs (name -> list of arg lists) and subgroups in order."""

    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.complex, self.groups = kind, args, {}, {}, []

    def all(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or g.args[:1] == [arg])]

    def one(self, kind, arg=None):
        g = self.all(kind, arg)
        if len(g) != 1:
            raise AlderError(f"Liberty: expected one {kind}({arg or ''}) in {self.kind}({','.join(self.args)}), found {len(g)}")
        return g[0]

    def nums(self, name):
        """index_1 / values of a table as floats (a list, or a list of rows)."""
        rows = [[float(x) for x in a.split(",")] for a in self.complex[name][0]]
        return rows[0] if name.startswith("index") else rows


def _tokens(text):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise AlderError(f"Liberty: cannot read {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1):
            yield m.group(1)[1:-1]
        elif m.group(2) or m.group(3):
            yield m.group(2) or m.group(3)


def parse(text):
    """Parse Liberty text; returns the top group (library, or a cell block)."""
    toks = list(_tokens(text))
    i = 0

    def body(g, end):
        nonlocal i
        while i < len(toks) and toks[i] != end:
            name = toks[i]
            i += 1
            if toks[i] == ":":
                j = toks.index(";", i)
                g.attrs[name] = " ".join(toks[i + 1:j])
                i = j + 1
            elif toks[i] == "(":
                j = toks.index(")", i)
                args = [t for t in toks[i + 1:j] if t != ","]
                i = j + 1
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    sub = Group(name, args)
                    body(sub, "}")
                    i += 1
                    g.groups.append(sub)
                else:
                    g.complex.setdefault(name, []).append(args)
                    if i < len(toks) and toks[i] == ";":
                        i += 1
            else:
                raise AlderError(f"Liberty: unexpected {toks[i]!r} after {name!r}")
        return g

    try:
        top = body(Group("", []), None)
    except (ValueError, IndexError):
        raise AlderError("Liberty: unbalanced or truncated text")
    if len(top.groups) != 1:
        raise AlderError("Liberty: expected one top group")
    return top.groups[0]


def read(path):
    if not os.path.isfile(path):
        raise AlderError(f"no Liberty file {path}")
    with open(path) as f:
        return parse(f.read())


def flatten(g, path=()):
    """{path: value} for every attribute and table of a Liberty group; a
    group's key carries its related_pin, when and timing_type (a flop's
    pin has several timing groups related to one pin)."""
    key = g.kind + "(" + ",".join(g.args) + ")"
    for a in ("related_pin", "when"):
        if a in g.attrs:
            key += f"[{a}={g.attrs[a]}]"
    if g.kind == "timing" and "timing_type" in g.attrs:
        key += f"[timing_type={g.attrs['timing_type']}]"
    path = path + (key,)
    out = {path + (k,): v for k, v in g.attrs.items() if k not in ("related_pin", "when")}
    for k, lst in g.complex.items():
        for n, args in enumerate(lst):
            out[path + (k if len(lst) == 1 else f"{k}#{n}",)] = args
    for sub in g.groups:
        for k, v in flatten(sub, path).items():
            if k in out:
                raise AlderError(f"Liberty: duplicate {'/'.join(k)}")
            out[k] = v
    return out


_BRACES = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)


def cut_short(text):
    """Why Liberty text is not whole (a group left open at its end, a '}'
    closing no group), or None.  The reader stops quietly at the end of the
    text, so a file cut short would otherwise read as one with entries missing."""
    depth = 0
    for m in _BRACES.finditer(text):
        depth += {"{": 1, "}": -1}.get(m.group(0), 0)
        if depth < 0:
            return f"unbalanced: a '}}' at character {m.start()} closes no group"
    if depth:
        return f"cut short: {depth} group(s) still open at its end (it ends {text.rstrip()[-40:]!r})"
    return None
