"""The specification's parts (PARTS.md) against GAPS.md.

    read_parts(path) -> [Part]            every row of PARTS.md's table
    built(part, root) -> [missing evidence]   empty: the part is built
    gaps_rows(path) -> {section: [(line, cells)]}   GAPS.md's two tables
    check(parts_path, gaps_path, root) -> [reasons]   empty: GAPS.md is complete

GAPS.md is complete when each part not built has a row in its "Not built yet"
table naming the part's id (in backticks, in the row's first cell), no built
part has one, no row there names an id PARTS.md lacks, and every row of both
tables names, in backticks, a command that measures it.  Bad input (a missing
file, a table line with the wrong number of cells, an unknown kind or evidence
item, a missing table) is an AlderError naming the file and line."""
import os
import re
from dataclasses import dataclass

from alder import AlderError

KINDS = ("cell", "lab", "fault", "block", "corner", "release")
CORNER_LIBS = ("tt_025C_1v80", "ss_100C_1v60")
NOT_BUILT = "Not built yet"
COMMAND = re.compile(r"`(?:make|python3 -m|pytest|bash \.ci/run)\b[^`]*`")


@dataclass
class Part:
    id: str
    kind: str
    words: str
    evidence: str
    where: str          # file:line


def _table(path, text, heading=None):
    """[(line number, [cells])] of the first markdown table (after `## heading`
    if given); the header and its rule line dropped."""
    lines = text.splitlines()
    start = 0
    if heading is not None:
        hits = [i for i, ln in enumerate(lines) if ln.strip() == f"## {heading}"]
        if len(hits) != 1:
            raise AlderError(f"{path}: {'no' if not hits else 'more than one'} section '## {heading}'")
        start = hits[0] + 1
    rows, seen, width = [], False, None
    for i in range(start, len(lines)):
        s = lines[i].strip()
        if heading is not None and s.startswith("## "):
            break
        if not s.startswith("|"):
            if seen:
                break
            continue
        if not s.endswith("|"):
            raise AlderError(f"{path}:{i + 1}: a table line must end with '|'")
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", s[1:-1])]
        if width is None:
            width = len(cells)
        elif len(cells) != width:
            raise AlderError(f"{path}:{i + 1}: {len(cells)} cells, the table's header has {width}")
        seen = True
        rows.append((i + 1, cells))
    if len(rows) < 2 or not all(re.fullmatch(r":?-+:?", c) for c in rows[1][1]):
        raise AlderError(f"{path}: no markdown table" + (f" under '## {heading}'" if heading else ""))
    return rows[0][1], rows[2:]


def read_parts(path):
    if not os.path.isfile(path):
        raise AlderError(f"{path}: no parts list")
    head, rows = _table(path, open(path).read())
    if [h.lower() for h in head][:2] != ["id", "kind"] or len(head) != 4:
        raise AlderError(f"{path}: the table's header must be | id | kind | part | evidence |, not {head}")
    out, ids = [], {}
    for n, (pid, kind, words, ev) in rows:
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", pid):
            raise AlderError(f"{path}:{n}: id {pid!r} is not a plain name")
        if pid in ids:
            raise AlderError(f"{path}:{n}: id {pid} also on line {ids[pid]}")
        if kind not in KINDS:
            raise AlderError(f"{path}:{n}: kind {kind!r} is not one of {', '.join(KINDS)}")
        if not ev:
            raise AlderError(f"{path}:{n}: {pid} has no evidence")
        ids[pid] = n
        out.append(Part(pid, kind, words, ev, f"{path}:{n}"))
    if not out:
        raise AlderError(f"{path}: the parts table is empty")
    return out


def _test_defined(root, item):
    f, _, name = item.partition("::")
    p = os.path.join(root, f)
    return os.path.isfile(p) and re.search(rf"^def {re.escape(name)}\(", open(p).read(), re.M) is not None


def _cell_files(root, name):
    c, v = f"cells/{name}/{name}", f"views/{name}/{name}"
    files = [c + ".spice", c + ".py", c + ".v", f"tests/cases/{name}.stim", v + ".lef", v + ".v", v + ".md"]
    files += [f"{v}__{k}.lib" for k in CORNER_LIBS]
    model = os.path.join(root, c + ".v")
    if os.path.isfile(model) and re.search(r"\b(posedge|negedge)\b", open(model).read()):
        files.append(v + ".strike.md")     # a flop
    return files


def built(part, root, cells=None):
    """The evidence of part that does not exist (empty: built).  cells: the
    built cells a `{cell}` path is expanded over (default: those of PARTS.md)."""
    if part.kind == "cell":
        if part.evidence != "cell":
            raise AlderError(f"{part.where}: a cell's evidence is the word 'cell'")
        return [f for f in _cell_files(root, part.id) if not os.path.isfile(os.path.join(root, f))]
    if part.kind == "lab":
        m = re.fullmatch(r"lab (\w+)", part.evidence)
        if not m:
            raise AlderError(f"{part.where}: a lab's evidence is 'lab <cell>'")
        files = [f"labs/{part.id}/README.md", f"labs/{part.id}/{m.group(1)}.py"]
        return [f for f in files if not os.path.isfile(os.path.join(root, f))]
    missing = []
    for item in (x.strip() for x in part.evidence.split(",")):
        if not item:
            raise AlderError(f"{part.where}: an empty evidence item")
        if item.startswith("make:"):
            mk = os.path.join(root, "Makefile")
            if not (os.path.isfile(mk) and re.search(rf"^{re.escape(item[5:])}\s*:", open(mk).read(), re.M)):
                missing.append(item)
        elif "::" in item:
            if not item.startswith("tests/") or not _test_defined(root, item):
                missing.append(item)
        elif "{cell}" in item:
            if cells is None:
                raise AlderError(f"{part.where}: a {{cell}} path needs the list of built cells")
            missing += [p for p in (item.replace("{cell}", c) for c in cells)
                        if not os.path.isfile(os.path.join(root, p))]
            if not cells:
                missing.append(item)
        elif "/" in item or "." in item:
            if not os.path.exists(os.path.join(root, item)):
                missing.append(item)
        else:
            raise AlderError(f"{part.where}: evidence {item!r} is neither a path, a test nor make:<target>")
    return missing


def gaps_rows(path):
    """{"figures": [(line, cells)], NOT_BUILT: [(line, cells)]} of GAPS.md."""
    if not os.path.isfile(path):
        raise AlderError(f"{path}: no GAPS.md")
    text = open(path).read()
    return {"figures": _table(path, text)[1], NOT_BUILT: _table(path, text, NOT_BUILT)[1]}


def check(parts_path, gaps_path, root):
    parts = read_parts(parts_path)
    tables = gaps_rows(gaps_path)
    state = {p.id: built(p, root) for p in parts if p.kind == "cell"}
    cells = [pid for pid, missing in state.items() if not missing]
    state.update({p.id: built(p, root, cells) for p in parts if p.kind != "cell"})
    named = {}
    bad = []
    for n, cells_ in tables[NOT_BUILT]:
        ids = re.findall(r"`([^`]+)`", cells_[0])
        if not ids:
            bad.append(f"{gaps_path}:{n}: a '{NOT_BUILT}' row names no part id (in backticks) in its first cell")
        for i in ids:
            if i not in state:
                bad.append(f"{gaps_path}:{n}: `{i}` is not a part of {os.path.basename(parts_path)}")
            named.setdefault(i, n)
    for p in parts:
        if state[p.id] and p.id not in named:
            bad.append(f"{gaps_path}: no '{NOT_BUILT}' row for {p.id} ({p.words}), not built: "
                       f"lacks {', '.join(state[p.id][:4])}{' ...' if len(state[p.id]) > 4 else ''}")
        if not state[p.id] and p.id in named:
            bad.append(f"{gaps_path}:{named[p.id]}: a '{NOT_BUILT}' row for {p.id}, which is built ({p.where})")
    for sec, rows in tables.items():
        for n, cells_ in rows:
            if not COMMAND.search(" | ".join(cells_)):
                bad.append(f"{gaps_path}:{n}: the row names no command that measures it "
                           f"(`make ...`, `python3 -m ...`, `pytest ...`)")
    return bad
