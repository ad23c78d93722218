"""The test run's cost table, and its check that no two test scopes write
the same build/ file.

    python3 -m alder.costs build/ci/cost      the table of the last test run

Records (tests/ciplugin.py writes them): one JSON object a line in
build/ci/cost/<worker>.jsonl per test phase (setup: the fixtures the test
set up, call, teardown): nodeid, module, scope, phase, cpu_s (the worker's
RUSAGE_SELF + RUSAGE_CHILDREN user+system time over the phase: its own
threads and every subprocess it waited for), wall_s, t0, cell, kind,
worker; and build/ci/cost/run.json from the controller: wall_s of the whole
run, cores (its usable cores), workers.

Each record's cell and kind (categorise(), the mapping in plain words):
  kind, by the test's module: characterisation = test_liberty, test_seqlib*,
    test_fresh_views, test_arcstate, test_search, test_calibration, test_pool;
    cross-check = test_xcheck*; sign-off = test_maj3, test_sim, test_seqsim*,
    test_xor, test_extract, test_rules, test_template2h, test_grade,
    test_dh_infra, test_flop_figures (DRC/LVS/sim/XOR/LEF/grade/template/
    extract/rules); strike = test_strike; damage = test_damage*,
    test_badinput; block = test_block; other = any other module.
  cell: block for test_block; else the first of: a parameter of the test
    naming a cell (al_...) or a lab (L1 -> its cell, labs/L1/<cell>.py);
    a fixture it uses that stands for a cell (maj3, maj3_figs -> al_maj3_1,
    dfr, dfr_at -> al_dfrbp2h_1, dfb, dfb_at -> al_dfbbp2h_1); the module's
    NAME when it names a cell; else other.
A fixture's cost lands on the setup of the first test that needs it (a
module's shared characterisation on that module's first test).
"""
import glob
import json
import os
import re
import sys

from alder import ROOT

KINDS = ["characterisation", "cross-check", "sign-off", "strike", "damage", "block", "other"]
KIND_OF = {
    "test_liberty": "characterisation", "test_fresh_views": "characterisation", "test_arcstate": "characterisation",
    "test_search": "characterisation", "test_calibration": "characterisation", "test_pool": "characterisation",
    "test_maj3": "sign-off", "test_sim": "sign-off", "test_xor": "sign-off", "test_extract": "sign-off",
    "test_rules": "sign-off", "test_template2h": "sign-off", "test_grade": "sign-off",
    "test_dh_infra": "sign-off", "test_flop_figures": "sign-off",
    "test_strike": "strike", "test_badinput": "damage", "test_block": "block",
}
KIND_PREFIX = [("test_seqlib", "characterisation"), ("test_xcheck", "cross-check"),
               ("test_seqsim", "sign-off"), ("test_damage", "damage")]
FIXTURE_CELL = {"maj3": "al_maj3_1", "maj3_figs": "al_maj3_1", "dfr": "al_dfrbp2h_1", "dfr_at": "al_dfrbp2h_1",
                "dfb": "al_dfbbp2h_1", "dfb_at": "al_dfbbp2h_1"}
COMB, SEQ = "al_maj3_1", ("al_dfrbp2h_1", "al_dfbbp2h_1")     # the cells measured: rows of the table
ROWS = [COMB, *SEQ, "block", "other"]

# The specification's 17-cell library: (lab, cell, group, rule factor).  A cell
# measured here costs what it cost; another combinational cell costs al_maj3_1's
# cost, another sequential cell the mean of the two flops', each times its
# transistor count over theirs when its schematic exists, else times the rule
# factor: 1 a plain flop (any drive), 2 a DICE or dual-modular cell, 3 TMR.
LIBRARY = [("L1", "al_maj3_1", "comb", 1), ("L2", "al_muxc2_1", "comb", 1),
           ("L3", "al_dfrbp2h_1", "seq", 1), ("L4", "al_dfsbp2h_1", "seq", 1), ("L5", "al_dfbbp2h_1", "seq", 1),
           ("L6", "al_dicel2h_1", "seq", 2), ("L7", "al_dicedff2h_1", "seq", 2), ("L8", "al_dmdff2h_1", "seq", 2),
           ("L9", "al_tmrdff2h_1", "seq", 3)]
LIBRARY += [(lab + d, cell[:-2] + d, "seq", f) for lab, cell, _, f in LIBRARY if lab in ("L3", "L4", "L5", "L9")
            for d in ("_2", "_4")]
PROJECT_CORES = (2, 8)
FIELDS = {"nodeid": str, "module": str, "scope": str, "phase": str, "cpu_s": (int, float), "wall_s": (int, float),
          "t0": (int, float), "cell": str, "kind": str, "worker": str}


class CostError(Exception):
    pass


def kind_of(module):
    m = os.path.basename(module)[:-3] if module.endswith(".py") else module.rsplit(".", 1)[-1]
    if m in KIND_OF:
        return KIND_OF[m]
    return next((k for p, k in KIND_PREFIX if m.startswith(p)), "other")


def lab_cells(root=ROOT):
    """{lab: cell} from the labs' stubs (labs/<lab>/<cell>.py)."""
    out = {}
    for p in glob.glob(os.path.join(root, "labs", "*", "*.py")):
        out[os.path.basename(os.path.dirname(p))] = os.path.splitext(os.path.basename(p))[0]
    return out


def categorise(module, params, fixtures, name=None, cells=None, labs=None):
    """(cell, kind) of a test: module its file, params its parameter values,
    fixtures the fixture names it uses, name its module's NAME."""
    cells = set(cells if cells is not None else os.listdir(os.path.join(ROOT, "cells")))
    labs = labs if labs is not None else lab_cells()
    kind = kind_of(module)
    if kind == "block":
        return "block", kind
    for v in params:
        if isinstance(v, str) and v in cells:
            return v, kind
        if isinstance(v, str) and v in labs:
            return labs[v], kind
    for f in fixtures:
        if f in FIXTURE_CELL:
            return FIXTURE_CELL[f], kind
    if isinstance(name, str) and name in cells:
        return name, kind
    return "other", kind


# ---------------------------------------------------------------- reading
def load(folder):
    """(records, run) of a cost folder; CostError naming the file (and line)
    on anything missing or unreadable."""
    if not os.path.isdir(folder):
        raise CostError(f"no cost folder {folder}")
    files = sorted(glob.glob(os.path.join(folder, "*.jsonl")))
    recs = []
    for p in files:
        with open(p) as f:
            for n, line in enumerate(f, 1):
                if not line.strip():
                    continue
                try:
                    r = json.loads(line)
                except ValueError as e:
                    raise CostError(f"{p}:{n}: not a JSON record ({e})")
                bad = [k for k, t in FIELDS.items() if not isinstance(r.get(k) if isinstance(r, dict) else None, t)]
                if bad:
                    raise CostError(f"{p}:{n}: record without a valid {', '.join(bad)}")
                if r["kind"] not in KINDS:
                    raise CostError(f"{p}:{n}: unknown kind {r['kind']!r}")
                recs.append(r)
    if not recs:
        raise CostError(f"{folder}: no cost records (*.jsonl): the test run recorded nothing")
    rp = os.path.join(folder, "run.json")
    try:
        run = json.load(open(rp))
        for k in ("wall_s", "cores", "workers"):
            if not isinstance(run.get(k), (int, float)) or run[k] <= 0:
                raise ValueError(f"no positive {k}")
    except (OSError, ValueError, AttributeError) as e:
        raise CostError(f"{rp}: the run's wall time and cores unreadable ({e})")
    return recs, run


# ---------------------------------------------------------------- the table
def sums(recs):
    """{row: {kind: CPU s}} (rows: the measured cells, block, other; a cell
    not in ROWS is added as its own row)."""
    out = {r: {k: 0.0 for k in KINDS} for r in ROWS}
    for r in recs:
        out.setdefault(r["cell"], {k: 0.0 for k in KINDS})[r["kind"]] += r["cpu_s"]
    return out


def scope_walls(recs):
    """{scope: wall s from its first start to its last end} (one worker each)."""
    span = {}
    for r in recs:
        a, b = span.get(r["scope"], (r["t0"], r["t0"] + r["wall_s"]))
        span[r["scope"]] = (min(a, r["t0"]), max(b, r["t0"] + r["wall_s"]))
    return {s: b - a for s, (a, b) in span.items()}


def transistors(cell, root=ROOT):
    """Devices in cells/<cell>/<cell>.spice's subckt <cell>, None without it."""
    p = os.path.join(root, "cells", cell, cell + ".spice")
    if not os.path.isfile(p):
        return None
    n, inside = 0, False
    for line in re.sub(r"\n\+", " ", open(p).read()).splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            inside = len(t) > 1 and t[1] == cell
        elif t and t[0].lower() == ".ends":
            inside = False
        elif inside and t and t[0][0] in "XxMm" and "sky130_fd_pr__" in line:
            n += 1
    return n


def projection(cell_cpu, tcount=transistors):
    """[(lab, cell, CPU s, how)] of the 17-cell library from {cell: CPU s}
    of the cells measured (LIBRARY's rule)."""
    flops = [c for c in SEQ if c in cell_cpu]
    if COMB not in cell_cpu or not flops:
        raise CostError(f"projection needs {COMB} and a flop measured; measured: {sorted(cell_cpu)}")
    seq_cpu = sum(cell_cpu[c] for c in flops) / len(flops)
    t_flop = [tcount(c) for c in flops]
    t_seq = sum(t_flop) / len(t_flop) if all(t_flop) else None
    t_comb = tcount(COMB)
    out = []
    for lab, cell, group, factor in LIBRARY:
        if cell in cell_cpu:
            out.append((lab, cell, cell_cpu[cell], "measured"))
            continue
        base, tb, what = (cell_cpu[COMB], t_comb, COMB) if group == "comb" else (seq_cpu, t_seq, "flop mean")
        t = tcount(cell)
        if t and tb:
            out.append((lab, cell, base * t / tb, f"{what} x {t}/{tb:g} transistors"))
        else:
            out.append((lab, cell, base * factor, f"{what} x {factor} (rule)"))
    return out


def table(recs, run, tcount=transistors):
    """The cost table's lines and its numbers {total, projected, wall: {cores: s}, util}."""
    s = sums(recs)
    rows = [r for r in ROWS] + sorted(set(s) - set(ROWS))
    w = max(len(r) for r in rows) + 2
    head = "cell".ljust(w) + "".join(f"{k:>17}" for k in KINDS) + f"{'total':>12}"
    lines = [f"== CPU seconds per cell and kind ({len(recs)} test phases)", head, "-" * len(head)]
    for r in rows:
        lines.append(r.ljust(w) + "".join(f"{s[r][k]:17.1f}" for k in KINDS) + f"{sum(s[r].values()):12.1f}")
    col = {k: sum(s[r][k] for r in rows) for k in KINDS}
    total = sum(col.values())
    lines += ["-" * len(head), "total".ljust(w) + "".join(f"{col[k]:17.1f}" for k in KINDS) + f"{total:12.1f}"]
    util = total / (run["wall_s"] * run["cores"])
    walls = scope_walls(recs)
    longest = max(walls, key=walls.get)
    lines += [f"run: wall {run['wall_s']:.1f} s on {run['cores']} cores, {run['workers']} pytest worker(s); "
              f"CPU {total:.1f} s; utilisation {util:.2f} (CPU / (wall x cores))",
              "these tests at that utilisation: " + ", ".join(f"{total / (n * util) / 60:.1f} min on {n} cores"
                                                             for n in PROJECT_CORES),
              f"longest scope (one worker, serial): {longest} {walls[longest]:.1f} s wall, "
              f"{walls[longest] / run['wall_s']:.0%} of the run's wall"]
    cell_cpu = {c: sum(s[c].values()) for c in (COMB, *SEQ) if sum(s[c].values()) > 0}
    try:
        proj = projection(cell_cpu, tcount)
    except CostError as e:
        lines += ["", f"== projection to the specification's 17-cell library: FAIL: {e}"]
        return lines, dict(total=total, projected=None, wall=None, util=util, sums=s, projection=None)
    fixed = sum(s["block"].values()) + sum(s["other"].values())
    pcpu = sum(c for _, _, c, _ in proj) + fixed
    lines += ["", "== projection to the specification's 17-cell library", f"{'lab':<7}{'cell':<18}{'CPU s':>10}  how"]
    lines += [f"{lab:<7}{cell:<18}{c:10.1f}  {how}" for lab, cell, c, how in proj]
    lines.append(f"{'':<7}{'block + other':<18}{fixed:10.1f}  once, as measured")
    wall = {n: pcpu / (n * util) for n in PROJECT_CORES}
    lines.append(f"{'':<7}{'total':<18}{pcpu:10.1f}  -> wall " +
                 ", ".join(f"{wall[n] / 60:.1f} min on {n} cores" for n in PROJECT_CORES))
    lines += ["rule: a measured cell costs what it cost here; another combinational cell what al_maj3_1 cost;",
              "      another sequential cell the mean of the two flops measured, times its transistor count over",
              "      theirs where its schematic exists, else times 1 (plain flop, any drive), 2 (DICE, dual-modular)",
              "      or 3 (TMR); the block and the cell-less tests once; wall = CPU / (cores x this run's",
              f"      utilisation {util:.2f}); a scope runs on one worker, so no wall is below its longest scope's."]
    return lines, dict(total=total, projected=pcpu, wall=wall, util=util, sums=s, projection=proj)


# ---------------------------------------------------------------- write conflicts
def load_writes(folder):
    """{owner: {"files": set, "cwds": set[, "users": set]}} merged from
    folder/*.json (a once() owner's users: the scopes that asked for it)."""
    out = {}
    for p in sorted(glob.glob(os.path.join(folder, "*.json"))):
        try:
            d = json.load(open(p))
            for owner, w in d.items():
                o = out.setdefault(owner, {"files": set(), "cwds": set()})
                o["files"] |= set(w["files"])
                o["cwds"] |= set(w["cwds"])
                if "users" in w:
                    o.setdefault("users", set()).update(w["users"])
        except (ValueError, KeyError, TypeError, AttributeError) as e:
            raise CostError(f"{p}: unreadable write record ({e!r})")
    return out


def conflicts(writes):
    """[(owner a, owner b, path, why)]: two owners (test scopes, or once()
    computations) that could run at once and write the same build/ file,
    or one writes a file straight into the folder the other runs a tool in,
    or both run tools in the same folder.  A once() computation asked for by
    one scope alone never runs beside that scope (the scope waits for it)."""
    out = []
    owners = sorted(writes)
    for i, a in enumerate(owners):
        for b in owners[i + 1:]:
            A, B = writes[a], writes[b]
            if A.get("users") == {b} or B.get("users") == {a}:
                continue
            for p in sorted(set(A["files"]) & set(B["files"])):
                out.append((a, b, p, "both write it"))
            for p in sorted(set(A["cwds"]) & set(B["cwds"])):
                out.append((a, b, p, "both run a tool in it"))
            for x, y, X, Y in ((a, b, A, B), (b, a, B, A)):
                for p in sorted(f for f in Y["files"] if os.path.dirname(f) in X["cwds"]):
                    out.append((x, y, p, f"{y} writes it in {x}'s tool folder"))
    return out


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m alder.costs COST_FOLDER", file=sys.stderr)
        return 2
    try:
        recs, run = load(argv[0])
        lines, _ = table(recs, run)
    except CostError as e:
        print(f"cost table: FAIL: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if _["projection"] is not None else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
