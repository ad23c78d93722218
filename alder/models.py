"""A subset of the kit's model library holding only the devices a deck uses.

Why: `.lib .../combined/sky130.lib.spice tt` makes every ngspice process
parse the whole library (about 3 s of CPU, before any analysis), and a CI
run starts hundreds of processes.  library(section, devices) writes, from
the kit's own files at run time, one flat file with the same `.lib <section>`
block: every `.param`, `.option` and other statement outside subcircuits
kept in the kit's order, but only the `.subckt ... .ends` blocks and
top-level `.model` cards the wanted devices need (with the subcircuits and
models those use in turn).  A deck names it exactly as it named the full one:
`.lib "<path>" <section>`.

Measured (ngspice 45, one thread, `ngspice -b` on an op deck of one
sky130_fd_pr__nfet_01v8; CPU seconds of the process from os.wait4's
rusage, 3 runs each, 8-core machine shared, load average 13): full library
tt 2.57 / 3.04 / 3.26 s, ss 2.57 / 2.95 / 2.90 s; subset of nfet_01v8 +
special_nfet_01v8 + pfet_01v8_hvt tt 0.082 / 0.079 / 0.079 s, ss 0.065 /
0.068 / 0.057 s (30-45 times less).  tests/test_models.py checks the ratio
(subset under a third) and that results are identical.

The file goes under build/models/, named by a hash of the section, the
devices, this module's text and the path, size and mtime of every kit file
the section reaches; it is written to a temporary file and renamed, so
processes asking at once never read half a file.  Anything that cannot be
followed (a missing include or one naming no file, a subcircuit without its .ends, a
device the section does not define) stops with AlderError: never a smaller
library in silence.
"""
import hashlib
import os
import re
import tempfile

from alder import AlderError, ROOT
from alder.kit import kit

OUT = os.path.join(ROOT, "build", "models")
_DEVICE = re.compile(r"(?<![\w.])sky130_fd_pr__\w+", re.I)
_INCLUDE = re.compile(r"\.inc(?:lude)?\b\s*(.*)$", re.I)
_LIB = re.compile(r"\.lib\b\s*(.*)$", re.I)
_SPLIT = re.compile(r"[\s=(){},'\"]+")
_seen = {}        # (lib, section, devices, out) -> (files read, their _stamp, path)


def devices_of(*netlists):
    """The sky130_fd_pr__* names (lower case) the element lines of the
    netlists instantiate.  Each argument is a file path, or netlist text if it
    holds a newline."""
    found = set()
    for n in netlists:
        if "\n" not in n:
            if not os.path.isfile(n):
                raise AlderError(f"models: no netlist {n}")
            with open(n, encoding="latin-1") as f:
                n = f.read()
        element = False
        for line in n.splitlines():
            s = line.lstrip()
            if s[:1] != "+":                    # a continuation belongs to the statement before
                element = s[:1].isalpha()
            if element:
                found |= {d.lower() for d in _DEVICE.findall(s)}
    return found


def library(section, devices, lib=None, out=None):
    """Path of a file holding `section` of the model library `lib` (the kit's
    combined library) cut down to `devices`; use it as `.lib "<path>" <section>`."""
    lib = os.path.abspath(lib or kit().models)
    devices = sorted({d.lower() for d in devices})
    out = out or OUT
    key = (lib, section, tuple(devices), out)
    if key in _seen:                        # this process has read these files: only stat them again
        files, stamp, path = _seen[key]
        try:
            if _stamp(files) == stamp and os.path.isfile(path):
                return path
        except OSError:                     # a file gone: the walk below says which
            pass
    files = []
    lines = _section(lib, section, files, [])
    stamp = _stamp(files)
    h = hashlib.sha256(repr((section, devices, _source(), stamp)).encode())
    path = os.path.join(out, f"{section}-{h.hexdigest()[:20]}.lib.spice")
    _seen[key] = (files, stamp, path)
    if os.path.isfile(path):
        return path
    body = _subset(lines, devices, f"section {section} of {lib}")
    text = [f"* {lib} section {section}, only: {' '.join(devices)}",
            "* written by alder/models.py from the kit's files; do not edit", f".lib {section}"]
    text += body + [f".endl {section}", ""]
    os.makedirs(out, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out, prefix=".tmp-", suffix=".spice")
    try:
        with os.fdopen(fd, "w", encoding="latin-1") as f:
            f.write("\n".join(text))
        os.chmod(tmp, 0o644)                 # mkstemp makes it private
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise
    return path


def _stamp(files):
    """Path, size and mtime of each file read."""
    return [(p, st.st_size, st.st_mtime_ns) for p in files for st in [os.stat(p)]]


def _source():
    with open(__file__, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def _read(path, files, stack, why):
    if path in stack:
        raise AlderError(f"models: {path} includes itself ({why})")
    if not os.path.isfile(path):
        raise AlderError(f"models: {why}: no file {path}")
    files.append(path)
    with open(path, encoding="latin-1") as f:
        return f.read().splitlines()


def _arg(m, path, line):
    """The file named by an .include/.lib line, resolved against its file."""
    rest = m.group(1).strip()
    q = re.match(r"\"([^\"]+)\"|'([^']+)'|(\S+)", rest)
    if not q:
        raise AlderError(f"models: {path}: `{line.strip()}` names no file")
    name = next(g for g in q.groups() if g)
    return os.path.normpath(os.path.join(os.path.dirname(path), os.path.expandvars(name))), rest[q.end():].split()


def _section(path, section, files, stack):
    """The lines of `.lib section` ... `.endl` in path, includes inlined."""
    lines = _read(path, files, stack, f"library section {section}")
    start = end = None
    for i, line in enumerate(lines):
        t = line.split()
        if start is None and len(t) == 2 and t[0].lower() == ".lib" and t[1].lower() == section.lower():
            start = i + 1
        elif start is not None and t[:1] and t[0].lower() == ".endl":
            end = i
            break
    if start is None or end is None:
        raise AlderError(f"models: {path} has no complete section `.lib {section}` ... `.endl`")
    return _inline(lines[start:end], path, files, stack + [path])


def _inline(lines, path, files, stack):
    out = []
    for line in lines:
        s = line.strip()
        m = _INCLUDE.match(s)
        if m:
            p, _ = _arg(m, path, line)
            out += _inline(_read(p, files, stack, f"{path}: `{s}`"), p, files, stack + [p])
            continue
        m = _LIB.match(s)
        if m:
            p, rest = _arg(m, path, line)
            if len(rest) != 1:
                raise AlderError(f"models: {path}: `{s}`: expected `.lib FILE SECTION`")
            out += _section(p, rest[0], files, stack)
            continue
        if s.split()[:1] and s.split()[0].lower() == ".endl":
            raise AlderError(f"models: {path}: `{s}` outside a .lib section")
        out.append(line)
    return out


def _subset(lines, devices, where):
    """Lines outside subcircuits and model cards kept; subcircuits and
    top-level models only if a wanted device needs them."""
    items, i, n = [], 0, len(lines)
    while i < n:
        t = lines[i].split()
        key = t[0].lower() if t else ""
        if key == ".subckt":
            j, depth = i, 0
            while True:
                if j == n:
                    raise AlderError(f"models: {where}: `.subckt {t[1:2]}` has no .ends")
                k = lines[j].split()[:1]
                k = k[0].lower() if k else ""
                depth += (k == ".subckt") - (k == ".ends")
                j += 1
                if depth == 0:
                    break
            items.append(("subckt", t[1].lower() if len(t) > 1 else "", lines[i:j]))
        elif key == ".model":
            j = i + 1
            while j < n and (not lines[j].strip() or lines[j].lstrip()[0] in "+*"):
                j += 1
            items.append(("model", t[1].lower() if len(t) > 1 else "", lines[i:j]))
        elif key == ".ends":
            raise AlderError(f"models: {where}: `.ends` outside any subcircuit")
        else:
            j = i + 1
            items.append(("keep", "", lines[i:j]))
        if items[-1][0] != "keep" and not items[-1][1]:
            raise AlderError(f"models: {where}: `{lines[i].strip()}` names nothing")
        i = j
    defined = {}
    for kind, name, body in items:
        if kind != "keep":
            for key in {name, re.sub(r"\.\d+$", "", name)}:
                defined.setdefault(key, []).append(body)
    need, todo = set(), list(devices)
    while todo:
        d = todo.pop()
        if d in need:
            continue
        if d not in defined:
            raise AlderError(f"models: device {d} is not in {where}")
        need.add(d)
        for body in defined[d]:
            for line in body:
                if not line.lstrip().startswith("*"):
                    todo += [w for w in _SPLIT.split(line.lower()) if w in defined and w not in need]
    keep = []
    for kind, name, body in items:
        if kind == "keep" or name in need or re.sub(r"\.\d+$", "", name) in need:
            keep += body
    return keep
