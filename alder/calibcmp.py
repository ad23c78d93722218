"""The kit calibration's comparison, report and gate (no simulation here;
alder.calib runs the characterisation).

    compare(cell, ours, kit) -> Result      our Liberty cell group against the kit's, entry by entry
    ranges(entries) -> {(section, type): Range}
    report(results, meta) -> markdown       views/calibration/kit_calibration.md
    parse_report(text) -> {(section, type): Range}      read_report(path) the same of a file
    check(fresh, committed) -> [reasons]    every fresh range within the committed bounds

Entries and their measure:
  ratio ours/kit: cell_rise, cell_fall, rise_transition, fall_transition
      (each also by arc: clock, clear, preset: the timing_type), pin
      capacitance (capacitance, rise_/fall_capacitance), leakage_power per
      `when`, cell_leakage_power, area, max_capacitance, and internal energy
      (rise_power, fall_power; by owner: an input pin, or the clock / clear /
      preset arc of an output) where |kit| >= POWER_FLOOR;
  difference ours - kit: internal energy where |kit| < POWER_FLOOR (pJ), and
      every constraint (setup/hold, recovery/removal, min_pulse_width,
      non_seq_setup/hold; ns).
Groups are matched by kind, arguments, related_pin, when and timing_type
(table templates ignored); a table is compared only on the same grid.
Anything not compared (a group, table or attribute in one file only, a
table of another shape or grid, a text attribute that differs) is listed.
"""
import math
import os
import re
from dataclasses import dataclass, field

from alder import AlderError

POWER_FLOOR = 0.01          # pJ: internal energies with |kit| below it are compared as a difference
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
CONSTRAINT = ("rise_constraint", "fall_constraint")
TABLES = TIMING + POWER + CONSTRAINT
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
RATIO_ATTRS = CAPS + ("cell_leakage_power", "area", "max_capacitance")
ARC = {"rising_edge": "clock", "falling_edge": "clock", "clear": "clear", "preset": "preset"}
SECTIONS = {"ratio": "Ratios (ours / kit)", "diff": "Differences (ours - kit)"}
GRID_REL = 1e-5             # index values equal to this: the kit writes one load as 0.1657200000 in its delay
                            # tables and 0.1657204000 in its power tables (2.4e-6 apart)
# The gate (tests/test_calibration.py): a fresh range may pass a committed bound by
# RTOL x |bound| (ratios) or ATOL in the type's unit (differences): the report's own
# rounding (ratios to 5 significant digits: half a unit of the last is at most
# 5e-5 of the value; differences to 0.0001 ns and 0.00001 pJ), and no more.  The
# runs are deterministic: two whole runs (`rm -rf build/calib; make calibrate`,
# twice, each extracting the layouts again) wrote byte-identical netlists, Liberty
# files and reports, so the noise between runs is 0.
RTOL = 5e-5
ATOL = {"ns": 5e-5, "pJ": 5e-6}


@dataclass(frozen=True)
class Entry:
    section: str          # "ratio" | "diff"
    type: str
    unit: str             # "" (ratio), "ns", "pJ"
    where: str
    ours: float
    kit: float

    @property
    def value(self):
        return self.ours / self.kit if self.section == "ratio" else self.ours - self.kit


@dataclass
class Result:
    cell: str
    entries: list = field(default_factory=list)
    only_kit: list = field(default_factory=list)
    only_ours: list = field(default_factory=list)
    differ: list = field(default_factory=list)


@dataclass(frozen=True)
class Range:
    count: int
    lo: float
    lo_where: str
    hi: float
    hi_where: str
    unit: str = ""


def short(cell):
    return re.sub(r"^sky130_fd_sc_hd__", "", cell)


# ---------------------------------------------------------------- matching

def _key(g):
    """A subgroup's identity inside its parent: kind, args (not a table's
    template), related_pin, when, timing_type."""
    if g.kind in TABLES:
        return g.kind
    k = f"{g.kind}({','.join(g.args)})"
    for a in ("related_pin", "when", "timing_type"):
        if a in g.attrs:
            k += f"[{a}={g.attrs[a]}]"
    return k


def _subs(g, where):
    out = {}
    for s in g.groups:
        k = _key(s)
        if k in out:
            raise AlderError(f"Liberty {where}: two groups {k}")
        out[k] = s
    return out


def values(t):
    """A table's values as rows of floats, and its indices (None if absent);
    an AlderError when a value is not a number."""
    if "values" not in t.complex:
        raise AlderError(f"Liberty table {t.kind}: no values")
    try:
        vals = [[float(x) for x in a.split(",")] for a in t.complex["values"][0]]
        idx = [t.nums(n) if n in t.complex else None for n in ("index_1", "index_2")]
    except ValueError as e:
        raise AlderError(f"Liberty table {t.kind}: {e}") from None
    return vals, idx


def _same_grid(a, b):
    if (a is None) != (b is None):
        return False
    return a is None or (len(a) == len(b) and all(abs(x - y) <= GRID_REL * max(abs(x), abs(y), 1e-12)
                                                 for x, y in zip(a, b)))


def _num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def compare(cell, ours, kit):
    """Result of our Liberty cell group against the kit's (libparse Groups)."""
    res = Result(cell)
    _walk(res, ours, kit, (f"cell({cell})",), dict(cell=cell))
    return res


def _walk(res, o, k, path, ctx):
    name = "/".join(path)
    ctx = dict(ctx)
    if o.kind == "pin":
        ctx["pin"] = o.args[0]
        ctx["pingroup"] = o
        ctx["kitpin"] = k
    if o.kind in ("timing", "internal_power"):
        ctx["group"] = o.kind
        ctx["related"] = k.attrs.get("related_pin")
        ctx["ttype"] = k.attrs.get("timing_type")
    if o.kind == "leakage_power":
        ctx["when"] = o.attrs.get("when")
    # simple attributes
    for a in sorted(set(o.attrs) | set(k.attrs)):
        if a in ("related_pin", "when", "timing_type"):
            continue
        if a not in k.attrs:
            res.only_ours.append(f"{name}/{a}")
            continue
        if a not in o.attrs:
            res.only_kit.append(f"{name}/{a}")
            continue
        x, y = _num(o.attrs[a]), _num(k.attrs[a])
        if a in RATIO_ATTRS or (o.kind == "leakage_power" and a == "value"):
            if x is None or y is None or y == 0:
                res.differ.append(f"{name}/{a}: ours {o.attrs[a]!r}, kit {k.attrs[a]!r} (no ratio)")
                continue
            typ = "leakage_power" if o.kind == "leakage_power" else a
            res.entries.append(Entry("ratio", typ, "", _where(ctx, a), x, y))
        elif x is not None and y is not None:
            if abs(x - y) > 1e-9 * max(abs(x), abs(y)):
                res.differ.append(f"{name}/{a}: ours {x:g}, kit {y:g}")
        elif o.attrs[a] != k.attrs[a]:
            res.differ.append(f"{name}/{a}: ours {o.attrs[a]!r}, kit {k.attrs[a]!r}")
    for a in sorted(set(o.complex) | set(k.complex)):
        if o.kind in TABLES:
            continue                                    # compared as a table below
        if a not in k.complex:
            res.only_ours.append(f"{name}/{a}")
        elif a not in o.complex:
            res.only_kit.append(f"{name}/{a}")
        elif o.complex[a] != k.complex[a]:
            res.differ.append(f"{name}/{a}: ours {o.complex[a]}, kit {k.complex[a]}")
    if o.kind in TABLES:
        _table(res, o, k, name, ctx)
        return
    so, sk = _subs(o, name), _subs(k, name)
    for key in sorted(set(so) | set(sk)):
        if key not in sk:
            res.only_ours.append(f"{name}/{key}")
        elif key not in so:
            res.only_kit.append(f"{name}/{key}")
        else:
            _walk(res, so[key], sk[key], path + (key,), ctx)


def _arc_of(ctx):
    """clock / clear / preset: the timing_type of the kit's timing group of
    this pin related to the same pin (an internal_power group has none)."""
    if ctx.get("ttype"):
        return ARC.get(ctx["ttype"], ctx["ttype"])
    for t in ctx["kitpin"].all("timing"):
        if t.attrs.get("related_pin") == ctx["related"] and t.attrs.get("timing_type") in ARC:
            return ARC[t.attrs["timing_type"]]
    return "related " + str(ctx["related"])


def _where(ctx, what, ij=None):
    s = short(ctx["cell"])
    if "when" in ctx:
        return f"{s} when {ctx['when']}"
    if "pin" not in ctx:
        return f"{s} {what}"
    p = ctx["pin"]
    if ctx.get("group") == "timing":
        rel = ctx["related"]
        arc = f"{rel}->{p}" if ctx["ttype"] in ARC else f"{p}/{rel}"
        s += f" {arc} {ctx['ttype']} {what}"
    elif ctx.get("group") == "internal_power":
        s += f" {p} power" + (f" related {ctx['related']}" if ctx["related"] else "") + f" {what}"
    else:
        s += f" pin {p} {what}"
    if ij is not None:
        s += "".join(f"[{x}]" for x in ij)
    return s


def _table(res, o, k, name, ctx):
    (ov, oi), (kv, ki) = values(o), values(k)
    shape = lambda v, i: "scalar" if i[0] is None else f"{len(v)}x{len(v[0])}"    # noqa: E731
    if shape(ov, oi) != shape(kv, ki) or not all(_same_grid(a, b) for a, b in zip(oi, ki)):
        res.differ.append(f"{name}: not compared: ours {shape(ov, oi)}, kit {shape(kv, ki)}"
                          + ("" if shape(ov, oi) != shape(kv, ki) else " (other grid)"))
        return
    t = o.kind
    for i, (ro, rk) in enumerate(zip(ov, kv)):
        if len(ro) != len(rk):
            res.differ.append(f"{name}: row {i} has {len(ro)} values, kit {len(rk)}")
            return
        for j, (x, y) in enumerate(zip(ro, rk)):
            ij = None if oi[0] is None else ((j,) if oi[1] is None else (i, j))     # one index: its values are one row
            where = _where(ctx, t, ij)
            if t in TIMING and y == 0:
                res.differ.append(f"{name}{''.join(f'[{x}]' for x in ij or ())}: kit 0, ours {x:g} (no ratio)")
            elif t in TIMING:
                res.entries.append(Entry("ratio", t, "", where, x, y))
                res.entries.append(Entry("ratio", f"{t} [{_arc_of(ctx)}]", "", where, x, y))
            elif t in POWER:
                owner = "input pin" if not ctx.get("related") else f"arc {_arc_of(ctx)}"
                typ = f"{t} [{owner}]"
                if abs(y) >= POWER_FLOOR:
                    res.entries.append(Entry("ratio", typ, "", where, x, y))
                else:
                    res.entries.append(Entry("diff", typ, "pJ", where, x, y))
            else:
                res.entries.append(Entry("diff", ctx["ttype"], "ns", where, x, y))


# ---------------------------------------------------------------- ranges

def ranges(entries):
    """{(section, type): Range}: count, least and greatest value and where
    each sits.  Ties go to the first location in sorted order, so the range
    does not depend on the order of the entries."""
    by = {}
    for e in entries:
        by.setdefault((e.section, e.type), []).append(e)
    out = {}
    for key, es in by.items():
        vals = [(e.value, e.where) for e in es]
        for v, w in vals:
            if not math.isfinite(v):
                raise AlderError(f"{key[1]} at {w}: not a finite value ({v})")
        lo = min(vals, key=lambda vw: (vw[0], vw[1]))
        hi = max(vals, key=lambda vw: (vw[0], _neg(vw[1])))
        out[key] = Range(len(es), lo[0], lo[1], hi[0], hi[1], es[0].unit)
    return out


def _neg(s):
    """A key that sorts strings in reverse (ties of max go to the first location)."""
    return [-ord(c) for c in s] + [0]


def bench_rows(rng):
    """The independent bench's figures beside ours: (what, bench text, our
    range text, inside?)."""
    def union(section, types):
        rs = [r for (s, t), r in rng.items() if s == section and t in types]
        if not rs:
            return None
        lo = min(rs, key=lambda r: r.lo)
        hi = max(rs, key=lambda r: r.hi)
        return lo, hi
    rows = []
    for what, types, blo, bhi in (("delays (cell_rise, cell_fall)", ("cell_rise", "cell_fall"), 0.96, 1.27),
                                  ("transitions", ("rise_transition", "fall_transition"), 0.94, 1.34),
                                  ("pin capacitance", CAPS, 0.98, 1.13),
                                  ("leakage (per state and cell)", ("leakage_power", "cell_leakage_power"), 1.0, 2.4)):
        u = union("ratio", types)
        if u is None:
            rows.append((what, f"{blo:g}-{bhi:g}x", "none", False))
            continue
        lo, hi = u
        inside = lo.lo >= blo and hi.hi <= bhi
        rows.append((what, f"{blo:g}-{bhi:g}x", f"{lo.lo:.3f}-{hi.hi:.3f}x (low: {lo.lo_where}; high: {hi.hi_where})",
                     inside))
    cons = [r for (s, t), r in rng.items() if s == "diff" and r.unit == "ns"]
    if cons:
        worst = max(cons, key=lambda r: max(abs(r.lo), abs(r.hi)))
        w = worst.lo_where if abs(worst.lo) >= abs(worst.hi) else worst.hi_where
        m = max(abs(worst.lo), abs(worst.hi))
        rows.append(("constraints", "within 0.12 ns", f"within {m:.3f} ns (worst: {w})", m <= 0.12))
    else:
        rows.append(("constraints", "within 0.12 ns", "none", False))
    return rows


# ---------------------------------------------------------------- the report

def _fmt(v, unit):
    if unit == "":
        return f"{v:.5g}"
    if unit == "ns":
        return f"{v:+.4f}"
    return f"{v:+.5f}"


def report(results, meta):
    """The markdown report.  results: [Result]; meta: dict(command, date,
    netlist, corner, cells, notes [lines], nonseq [lines])."""
    entries = [e for r in results for e in r.entries]
    rng = ranges(entries)
    L = ["# Kit calibration: our characteriser on the kit's own flops", "",
         f"- Command: `{meta['command']}`", f"- Date: {meta['date']}", f"- Corner: {meta['corner']}",
         f"- Cells: {', '.join(meta['cells'])}", f"- Netlist: {meta['netlist']}",
         f"- Characteriser: {meta['characteriser']}",
         f"- Internal energy floor: |kit| < {POWER_FLOOR:g} pJ is compared as a difference (pJ), else as a ratio",
         f"- Gate (tests/test_calibration.py): our Liberty of each kit flop (committed beside this report) fresh, its constraints "
         f"bracketed (calib.bracket), and every range recomputed from it within these bounds, ratios to "
         f"{RTOL:g} x |bound|, differences to {ATOL['ns'] * 1000:g} ps / {ATOL['pJ']:g} pJ; counts equal",
         ""]
    L += meta.get("notes", [])
    for sec in ("ratio", "diff"):
        L += ["", f"## {SECTIONS[sec]}", ""]
        if sec == "ratio":
            L += ["| entry type | count | min | where (min) | max | where (max) |", "|---|---|---|---|---|---|"]
        else:
            L += ["| entry type | unit | count | min | where (min) | max | where (max) |",
                  "|---|---|---|---|---|---|---|"]
        for (s, t), r in sorted(rng.items(), key=lambda kv: _order(kv[0][1])):
            if s != sec:
                continue
            unit = [] if sec == "ratio" else [r.unit]
            L.append("| " + " | ".join([t] + unit + [str(r.count), _fmt(r.lo, r.unit), r.lo_where,
                                                       _fmt(r.hi, r.unit), r.hi_where]) + " |")
    L += ["", "## Beside the independent bench", "",
          "| figure | independent bench | ours | inside |", "|---|---|---|---|"]
    L += [f"| {a} | {b} | {c} | {'yes' if d else 'NO'} |" for a, b, c, d in bench_rows(rng)]
    if meta.get("nonseq"):
        L += ["", "## Non-seq points (dfbbp_1: our race criterion, alder/char/race.py, against the kit)", ""]
        L += meta["nonseq"]
    for title, attr in (("The kit has, we do not", "only_kit"), ("We have, the kit does not", "only_ours"),
                        ("Not compared: other shape or grid, or a text attribute that differs", "differ")):
        L += ["", f"## {title}", ""]
        items = [f"- {short(r.cell)}: {x}" for r in results for x in getattr(r, attr)]
        L += items or ["- none"]
    return "\n".join(L) + "\n"


_TYPE_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
               "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power",
               "max_capacitance", "area", "setup", "hold", "recovery", "removal", "min_pulse", "non_seq_setup",
               "non_seq_hold")


def _order(t):
    base = t.split(" [")[0]
    n = next((i for i, p in enumerate(_TYPE_ORDER) if base == p or base.startswith(p + "_")), len(_TYPE_ORDER))
    return (n, t)


# ---------------------------------------------------------------- reading the report back, the gate

_ROW = re.compile(r"^\|(.*)\|\s*$")


def read_report(path):
    """parse_report of a report file; an AlderError naming it if it is missing."""
    if not os.path.isfile(path):
        raise AlderError(f"no calibration report {path} (make calibrate writes it)")
    with open(path) as f:
        return parse_report(f.read())


def parse_report(text):
    """{(section, type): Range} from the report's two tables.  A missing
    section, a garbled row or a min above its max is an AlderError."""
    out = {}
    for sec, title in SECTIONS.items():
        m = re.search(r"^## " + re.escape(title) + r"\s*$(.*?)(?=^## |\Z)", text, re.M | re.S)
        if not m:
            raise AlderError(f"calibration report: no section '## {title}'")
        rows = [l for l in m.group(1).splitlines() if l.strip()]
        if len(rows) < 2 or not rows[1].replace("|", "").replace("-", "").strip() == "":
            raise AlderError(f"calibration report: section '{title}' has no table")
        ncol = 6 if sec == "ratio" else 7
        for line in rows[2:]:
            mm = _ROW.match(line.strip())
            cols = [c.strip() for c in mm.group(1).split("|")] if mm else []
            if len(cols) != ncol:
                raise AlderError(f"calibration report, '{title}': garbled row {line!r}")
            if sec == "ratio":
                t, n, lo, low, hi, hiw = cols
                unit = ""
            else:
                t, unit, n, lo, low, hi, hiw = cols
                if unit not in ATOL:
                    raise AlderError(f"calibration report, '{title}': {t}: unknown unit {unit!r}")
            try:
                r = Range(int(n), float(lo), low, float(hi), hiw, unit)
            except ValueError:
                raise AlderError(f"calibration report, '{title}': garbled row {line!r}") from None
            if r.lo > r.hi:
                raise AlderError(f"calibration report, '{title}': {t}: min {r.lo:g} above max {r.hi:g}")
            if (sec, t) in out:
                raise AlderError(f"calibration report, '{title}': entry type {t} twice")
            out[(sec, t)] = r
        if not any(s == sec for s, _ in out):
            raise AlderError(f"calibration report: section '{title}' lists no entry type")
    return out


def check(fresh, committed):
    """Reasons (empty: pass) why the fresh ranges are not within the
    committed bounds: an entry type missing from either, another count, a
    min below the committed min or a max above the committed max by more
    than the tolerance (RTOL x |bound| for a ratio, ATOL in its unit for a
    difference), or a fresh min above its max."""
    bad = []
    for key in sorted(set(fresh) | set(committed)):
        sec, t = key
        if key not in committed:
            bad.append(f"{SECTIONS[sec]}: {t}: not in the committed report (make calibrate refreshes it)")
            continue
        if key not in fresh:
            bad.append(f"{SECTIONS[sec]}: {t}: in the committed report, not in the fresh calibration")
            continue
        f, c = fresh[key], committed[key]
        if f.lo > f.hi:
            bad.append(f"{SECTIONS[sec]}: {t}: fresh min {f.lo:g} above its max {f.hi:g}")
            continue
        if f.count != c.count:
            bad.append(f"{SECTIONS[sec]}: {t}: {f.count} entries, committed {c.count}")
        tol = (lambda b: RTOL * abs(b)) if sec == "ratio" else (lambda b: ATOL[c.unit])
        if f.lo < c.lo - tol(c.lo):
            bad.append(f"{SECTIONS[sec]}: {t}: min {f.lo:.6g} at {f.lo_where} below the committed {c.lo:.6g} "
                       f"(tolerance {tol(c.lo):.2g})")
        if f.hi > c.hi + tol(c.hi):
            bad.append(f"{SECTIONS[sec]}: {t}: max {f.hi:.6g} at {f.hi_where} above the committed {c.hi:.6g} "
                       f"(tolerance {tol(c.hi):.2g})")
    return bad
