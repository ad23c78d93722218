"""Every delay and transition row of a committed Liberty rises with load,
or is listed as an exception with its reason.

    check(cell, lib_paths, exceptions=None) -> reasons     ([] when it passes)

In every cell_rise, cell_fall, rise_transition and fall_transition table of
the cell, each row (one input slew, index_1) read along index_2 (the load):
a value below the one before it fails; an equal value passes.  A row that is
really not monotone (a physical cause, found by a study) is listed in the
cell's exceptions file, cells/<cell>/<cell>.monotone (a missing file: no
exceptions), one line per row:

    <corner> <output pin> <related pin> <timing_type> <table> <row index>: <reason>
    tt_025C_1v80 Q SET_B preset rise_transition 6: Q rises in two stages ...

(timing_type `combinational` names a timing group without one, Liberty's
default; the row index counts from 0.)  Blank lines and lines whose first
non-blank character is `#` are comments.  An exception that matches no
non-monotone row fails (stale), and so does a line that is not of that
form (file:line named), an unknown corner or table, an empty reason or a
second line for the same row.  Exceptions of a corner that lib_paths does
not name are not judged (alder.char.check passes every corner).

Anything that keeps the check from reading a table fails: a missing or
unreadable file, a file cut short, no cell group, no table of the four
kinds, a table without index_1, index_2 or values, a value that is not a
number, a row count other than index_1's, a row length other than
index_2's, an index_2 that does not rise, two timing groups that the same
exception line would name.

lib_paths: {corner: path}, or paths named <cell>__<corner>.lib.
"""
import os
import re

from alder import ROOT, AlderError
from alder.char.libparse import cut_short, read

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DEFAULT_TYPE = "combinational"
SUFFIX = ".monotone"


def _known_corners():
    from alder.char.deck import CORNERS
    return tuple(CORNERS)


def exceptions_path(cell):
    name = getattr(cell, "name", cell)
    return os.path.join(ROOT, "cells", name, name + SUFFIX)


def _show(path):
    """A file's name in the reasons: relative to the repository when inside it."""
    a = os.path.abspath(path)
    return os.path.relpath(a, ROOT) if a.startswith(ROOT + os.sep) else path


def _where(key):
    corner, out, rel, ttype, table, row = key
    return f"{corner} {out} {rel} {ttype} {table} {row}"


def read_exceptions(path, corners=None):
    """({key: (reason, line number)}, reasons the file is malformed); key =
    (corner, output, related pin, timing_type, table, row index).  A missing
    file: no exceptions."""
    corners = corners or _known_corners()
    if not os.path.exists(path):
        return {}, []
    out, bad = {}, []
    name = _show(path)
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        return {}, [f"{name}: cannot read the exceptions file: {e}"]
    form = "<corner> <output pin> <related pin> <timing_type> <table> <row index>: <reason>"
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        head, sep, reason = s.partition(": ")
        if not sep and s.endswith(":"):          # a line ending in its colon: the reason is missing
            head, sep, reason = s[:-1], ": ", ""
        f = head.split()
        why = None
        if not sep or len(f) != 6:
            why = f"expected `{form}`"
        elif not reason.strip():
            why = "no reason after ': '"
        elif f[0] not in corners:
            why = f"unknown corner {f[0]!r} (known: {', '.join(corners)})"
        elif f[4] not in TABLES:
            why = f"unknown table {f[4]!r} (one of {', '.join(TABLES)})"
        elif not re.fullmatch(r"\d+", f[5]):
            why = f"row index {f[5]!r} is not a whole number"
        if why:
            bad.append(f"{name}:{n}: malformed exception: {why}: {s!r}")
            continue
        key = (f[0], f[1], f[2], f[3], f[4], int(f[5]))
        if key in out:
            bad.append(f"{name}:{n}: malformed exception: the same row as line {out[key][1]} ({_where(key)})")
            continue
        out[key] = (reason.strip(), n)
    return out, bad


def _corner_paths(cell, lib_paths):
    if isinstance(lib_paths, dict):
        return dict(lib_paths), []
    out, bad = {}, []
    name = getattr(cell, "name", cell)
    for p in lib_paths:
        m = re.fullmatch(re.escape(name) + r"__(\w+)\.lib", os.path.basename(p))
        if not m:
            bad.append(f"{p}: not named {name}__<corner>.lib: its corner is unknown")
        else:
            out[m.group(1)] = p
    return out, bad


def _nums(g, attr, what):
    if attr not in g.complex or len(g.complex[attr]) != 1:
        raise AlderError(f"{what}: {'no' if attr not in g.complex else 'more than one'} {attr}")
    try:
        return g.nums(attr)
    except ValueError as e:
        raise AlderError(f"{what}: {attr} is not a list of numbers ({e})")


def rows(cell, corner, path):
    """(non-monotone rows {key: message}, reasons the file cannot be checked)."""
    name = getattr(cell, "name", cell)
    fn = os.path.basename(path)
    if not os.path.isfile(path):
        return {}, [f"{corner}: missing committed Liberty {path}"]
    try:
        with open(path) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        return {}, [f"{fn}: cannot read: {e}"]
    short = cut_short(text)
    if short:
        return {}, [f"{fn}: unreadable Liberty: {short}"]
    try:
        c = read(path).one("cell", name)
    except AlderError as e:
        return {}, [f"{fn}: unreadable Liberty: {e}"]
    found, bad, seen, ntab = {}, [], set(), 0
    for pin in c.all("pin"):
        for t in pin.all("timing"):
            rel = t.attrs.get("related_pin", "")
            ttype = t.attrs.get("timing_type", DEFAULT_TYPE)
            for g in t.groups:
                if g.kind not in TABLES:
                    continue
                ntab += 1
                what = f"{fn}: {pin.args[0]} {g.kind} related to {rel or '(no related_pin)'} ({ttype})"
                tk = (pin.args[0], rel, ttype, g.kind)
                if tk in seen:
                    bad.append(f"{what}: a second table of this kind in a timing group with the same output, "
                               f"related pin and timing_type: an exception line could not tell them apart")
                    continue
                seen.add(tk)
                try:
                    i1, i2, vals = _nums(g, "index_1", what), _nums(g, "index_2", what), _nums(g, "values", what)
                except AlderError as e:
                    bad.append(str(e))
                    continue
                if any(b <= a for a, b in zip(i2, i2[1:])):
                    bad.append(f"{what}: index_2 {i2} does not rise: the load order is unknown")
                    continue
                if len(vals) != len(i1):
                    bad.append(f"{what}: {len(vals)} rows of values, index_1 has {len(i1)}")
                    continue
                for i, row in enumerate(vals):
                    if len(row) != len(i2):
                        bad.append(f"{what}: row {i} has {len(row)} values, index_2 has {len(i2)}")
                        continue
                    drops = [j for j in range(1, len(row)) if row[j] < row[j - 1]]
                    if drops:
                        key = (corner, pin.args[0], rel, ttype, g.kind, i)
                        found[key] = (f"{what}, row {i} (slew {i1[i]:g} ns): " + "; ".join(
                            f"falls from {row[j - 1]:.10g} ns at load index {j - 1} ({i2[j - 1]:g} pF) to "
                            f"{row[j]:.10g} ns at load index {j} ({i2[j]:g} pF)" for j in drops))
    if not ntab:
        bad.append(f"{fn}: cell {name} has no {'/'.join(TABLES)} table")
    return found, bad


def check(cell, lib_paths, exceptions=None):
    """Reasons why the cell's Liberty files (lib_paths) have a delay or
    transition row that falls with load and is not listed, or a listed row
    that no longer falls, or cannot be checked ([] when all is well).
    exceptions: the exceptions file (default cells/<cell>/<cell>.monotone)."""
    paths, bad = _corner_paths(cell, lib_paths)
    exc_path = exceptions or exceptions_path(cell)
    exc, why = read_exceptions(exc_path)
    bad += why
    if not paths and not bad:
        bad.append(f"{getattr(cell, 'name', cell)}: no Liberty file to check")
    listed = _show(exc_path)
    for corner in sorted(paths):
        found, why = rows(cell, corner, paths[corner])
        bad += why
        if why:
            continue             # a file not read whole: its exceptions are not judged stale
        for key, msg in sorted(found.items()):
            if key not in exc:
                bad.append(f"{msg}: not monotone in load, and not listed in {listed} "
                           f"(`{_where(key)}: <reason>`)")
        for key, (reason, n) in sorted(exc.items(), key=lambda kv: kv[1][1]):
            if key[0] == corner and key not in found:
                bad.append(f"{listed}:{n}: stale exception: {_where(key)} is not a non-monotone row of "
                           f"{os.path.basename(paths[corner])}")
    return bad
