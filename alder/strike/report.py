"""The strike suite's reports and the test charge file.

    markdown(cell, suite, charge) -> text   views/<cell>/<cell>.strike.md (committed; no times in it)
    read(path) -> Committed                  a committed report read back (alder.strike.committed checks it)
    summary(path) -> {netlist: {"storage"|"clock": (net, phase, value, in|out, fC) | None}}   (datasheet)
    charge_text(w, taus, cell) / read_charge(path) -> dict    tests/cases/strike_charge.txt
"""
import os
import re
from dataclasses import dataclass

from alder import AlderError, ROOT
from alder.strike import deck as dk
from alder.strike.run import QTOL
from alder.strike.suite import C_ONLY, FIGURE_REF, PHASES, figure

CHARGE_FILE = os.path.join(ROOT, "tests", "cases", "strike_charge.txt")
CHARGE_FACTOR = 10
_KEYS = {"cell": str, "net": str, "phase": str, "value": int, "current": str, "tau1_ps": float, "tau2_ps": float,
         "qcrit_fC": float, "resolution": float, "charge_fC": float}


def _fc(q):
    return "-" if q is None else f"{q * 1e15:.2f}"


POL = {1: "out", -1: "in"}


def _where(w):
    return f"{w.phase}, stores {w.value}, {POL[w.pol]}"


def _res(lo, hi):
    """How far the bracket's geometric middle can lie from Qcrit (a fraction)."""
    return (hi / lo) ** 0.5 - 1


def _cell(lo, hi, above):
    """A table cell: Qcrit in fC, `-` for no flip, a `*` when the net holds again above it."""
    if hi is None:
        return "-"
    return f"{(lo * hi) ** 0.5 * 1e15:.2f}" + ("*" if above else "")


def table(src, t):
    """The Qcrit table of one netlist (markdown lines, its heading first), then
    a line for each non-monotonic entry: the charges above Qcrit at which it held."""
    L = ["", f"## {src.label}", "", "| net | class | " + " | ".join(f"{p}, stores {v}" for p, v in PHASES) + " |",
         "|---|---|" + "---|" * len(PHASES)]
    notes = []
    for kind, nets in (("storage", src.storage), ("clock", src.clock)):
        for net in nets:
            cells = []
            for pv in PHASES:
                lo, hi, _, above = t[net][pv]
                cells.append(_cell(lo, hi, above))
                if hi is not None and above:
                    notes.append(f"{net} ({pv[0]}, stores {pv[1]}) holds again at "
                                 + ", ".join(f"{q * 1e15:.4g}" for q in above) + " fC")
            L.append(f"| {net} | {kind} | " + " | ".join(cells) + " |")
    if notes:
        L += ["", "`*` non-monotonic: " + "; ".join(notes) + "."]
    return L


def markdown(cell, suite, charge=None):
    ours = suite.sources[0].label
    g = dk.grid()
    ratio = g[1] / g[0]
    res = _res(1.0, ratio ** (1 / 2 ** dk.STEPS))
    L = [f"# {cell.name}: single-event strike", "",
         f"Written by `make CELL={cell.name} views` (alder/strike); `make CELL={cell.name} strike` compares it with a "
         "fresh run. Do not edit.", "",
         "A double-exponential current (ngspice EXP, TD2 = TD1, tau 5/100 ps) behind a series ammeter, with clamp",
         "diodes to both rails, on one net at a time, tt 1.80 V 25 C, largest time step tau1/2; the injected charge",
         f"(the ammeter's integral) is within {QTOL * 100:g}% of the request. The flop is reset and captures D on its "
         "clock edge;", f"D changes and the strike comes {dk.T_LEAD * 1e9:g} ns later. Q is read once the cell has "
         f"settled: {dk.T_SETTLE * 1e9:g} ns after the strike's",
         f"current has fallen below {dk.I_END * 1e6:g} uA ({dk.T_AFTER * 1e9:g} ns after the strike at least), "
         f"and again {dk.T_CHECK * 1e9:g} ns earlier; both readings within",
         f"{dk.SETTLED * 100:g}% of VDD of one rail, or the probe runs again {dk.T_LONG * 1e9:g} ns longer (never "
         "settled: the suite fails). Phase H: the clock", "stays at its level "
         "after the edge (the master holds); L: it returns (the slave holds). A net at 1 (its value",
         "just before the strike) loses charge (current out), a net at 0 gains it (current in), a net in between",
         f"({dk.BAND * 100:g}% to {100 - dk.BAND * 100:g}% of VDD: a floating stack node) is struck both ways and "
         "the lower Qcrit shown.", "",
         f"Qcrit in fC: every net is struck at {len(g)} charges from {dk.QLO * 1e15:g} fC to {dk.QMAX * 1e15:g} fC "
         f"(geometric, neighbours {ratio:.4f}x apart), then {dk.STEPS} steps",
         f"of geometric bisection between the highest charge that held below the lowest that flipped and that one "
         f"(within {res * 100:.2f}%);",
         f"`-`: no flip at any of them; `*`: the net holds again at a charge above its Qcrit (listed under the table).",
         "Clock nets (the local clock inverters' outputs) are found from the netlist; every other internal net is "
         "a storage net."]
    for s in suite.sources:
        L += table(s, suite.table[s.label])
    L += ["", "## Worst nets", "", "| netlist | worst storage net | Qcrit (fC) | worst clock net | Qcrit (fC) |",
          "|---|---|---|---|---|"]
    for s in suite.sources:
        w = suite.worst[s.label]
        row = []
        for kind in ("storage", "clock"):
            x = w[kind]
            row += ["-", "-"] if x is None else [f"{x.net} ({_where(x)})", _fc(x.q)]
        L.append(f"| {s.label} | " + " | ".join(row) + " |")
    L += ["", "## Pulse shape", "", "The worst nets again, at other time constants (Qcrit in fC).", "",
          "| netlist | net | " + " | ".join(f"{a * 1e12:g}/{b * 1e12:g} ps" for a, b in sorted(
              dk.SENSITIVITY + (dk.TAUS,))) + " |", "|---|---|---|---|---|"]
    for s in suite.sources:
        for kind, d in sorted(suite.sens.get(s.label, {}).items(), reverse=True):
            w = d[dk.TAUS]
            L.append(f"| {s.label} | {w.net} ({kind}, {_where(w)}) | "
                     + " | ".join(_fc(d[t].q if d.get(t) else None) for t in sorted(d)) + " |")
    L += extractions(suite.table.get(ours, {}), suite.table.get(ours + C_ONLY), ours)
    ref = suite.worst.get(FIGURE_REF, {}).get("storage")
    mine = suite.worst[ours]["storage"]
    ok, text = figure(mine and mine.q, ref and ref.q)
    L += ["", "## Figure", "", f"{ours} against {FIGURE_REF}, the same extraction and harness: {text}: "
          f"{'met' if ok else 'NOT met'}."]
    others = [f"{label} {mine.q / w['storage'].q:.3f}" for label, w in suite.worst.items()
              if label not in (ours, ours + C_ONLY, FIGURE_REF) and w["storage"] and mine]
    if others:
        L += ["", "Ratio against the kit netlists (no wiring R or C, no junction areas): " + "; ".join(others) + "."]
    if charge:
        L += ["", "## Test charge", "", charge_line(charge)]
    return "\n".join(L) + "\n"


def charge_line(charge):
    """The report's test-charge sentence (the cell's report, the charge file's figures)."""
    return (f"`tests/cases/strike_charge.txt`: {charge['charge_fC']:g} fC = {CHARGE_FACTOR} x the Qcrit of "
            f"{charge['cell']} net {charge['net']} ({charge['phase']}, stores {charge['value']}, current "
            f"{charge['current']}), tau {charge['tau1_ps']:g}/{charge['tau2_ps']:g} ps.")


def extractions(rc, c, label):
    """The entries where our two extractions disagree on a flip (one flips
    somewhere up to QMAX, the other nowhere) or differ by more than 2x."""
    if c is None:
        return []
    L = ["", "## Our two extractions", "",
         f"{label}: the R+C netlist (the figures' and the test charge's basis) against the C-only one, which has",
         "no wiring resistance; the entries where one flips and the other holds up to "
         f"{dk.QMAX * 1e15:g} fC, or their Qcrit differ by more than 2x (fC):", ""]
    rows = []
    for net in sorted(rc):
        for pv in PHASES:
            a, b = rc[net].get(pv), c.get(net, {}).get(pv)
            qa, qb = (None if x is None or x[1] is None else (x[0] * x[1]) ** 0.5 for x in (a, b))
            if (qa is None) != (qb is None) or (qa and qb and max(qa / qb, qb / qa) > 2):
                rows.append(f"| {net} | {pv[0]}, stores {pv[1]} | {_fc(qa)} | {_fc(qb)} |")
    if not rows:
        return L[:-1] + ["", "none."]
    return L + ["| net | phase, stored | R+C | C-only |", "|---|---|---|---|"] + rows


@dataclass
class Committed:
    """A committed report as read back (read()); fC figures as written."""
    path: str
    tables: dict     # netlist -> {net: (storage | clock, {(phase, value): (fC | None, non-monotonic)})}
    above: dict      # netlist -> {(net, phase, value): (fC, ...)}: the charges a `*` entry holds again at
    worst: dict      # netlist -> {"storage" | "clock": (net, phase, value, in | out, fC) | None}
    pulse: list      # [(netlist, net, storage | clock, phase, value, in | out, {taus: fC | None})]
    text: dict       # section title -> its text


_WHERE = r"(\S+) \(([HL]), stores ([01]), (in|out)\)"


def read(path):
    """The committed report at path (Committed); AlderError naming the file (and
    line) if it is missing, lacks a section, or a table cell does not read."""
    if not os.path.isfile(path):
        raise AlderError(f"no strike report {path}; run `make CELL=... views`")
    secs, title = {}, None
    for n, line in enumerate(open(path), 1):
        if line.startswith("## "):
            title = line[3:].strip()
            secs[title] = []
        elif title is not None:
            secs[title].append((n, line.rstrip("\n")))
    for need in ("Worst nets", "Pulse shape"):
        if need not in secs:
            raise AlderError(f"{path}: no '## {need}' section")

    def rows(title, ncols, head=None):
        out = []
        for n, line in secs[title]:
            if line.startswith("|") and not line.startswith("|---"):
                c = [x.strip() for x in line.strip().strip("|").split("|")]
                if len(c) != ncols:
                    raise AlderError(f"{path}:{n}: {len(c)} cells, not {ncols}: {line!r}")
                out.append((n, c))
        if not out[1:]:
            raise AlderError(f"{path}: section '## {title}' has no table")
        if head and out[0][1] != head:
            raise AlderError(f"{path}:{out[0][0]}: table head {out[0][1]}, not {head}")
        return out[1:]

    def fc(n, x, star=False):
        m = re.fullmatch(r"(\d+\.\d+)(\*?)" if star else r"(\d+\.\d+)()", x)
        if x != "-" and not m:
            raise AlderError(f"{path}:{n}: garbled Qcrit {x!r} (fC with decimals, or -)")
        return (None, False) if x == "-" else (float(m.group(1)), m.group(2) == "*")

    def charge(n, x):
        if not re.fullmatch(r"\d+(\.\d*)?(e\+?\d+)?", x):
            raise AlderError(f"{path}:{n}: garbled charge {x!r} in a holds-again list")
        return float(x)

    def where(n, x):
        m = re.fullmatch(_WHERE, x)
        if not m:
            raise AlderError(f"{path}:{n}: garbled net {x!r} (net (phase, stores value, in|out))")
        return m.group(1), m.group(2), int(m.group(3)), m.group(4)
    tables, above = {}, {}
    for title, lines in secs.items():
        if not any(line.startswith("| net | class |") for _, line in lines):
            continue
        tables[title], above[title] = {}, {}
        for n, c in rows(title, 2 + len(PHASES), ["net", "class"] + [f"{p}, stores {v}" for p, v in PHASES]):
            if c[1] not in ("storage", "clock"):
                raise AlderError(f"{path}:{n}: class {c[1]!r}, not storage or clock")
            tables[title][c[0]] = (c[1], {pv: fc(n, x, True) for pv, x in zip(PHASES, c[2:])})
        for n, line in lines:
            for m in re.finditer(r"(\S+) \(([HL]), stores ([01])\) holds again at ([^;]+?) fC", line):
                above[title][(m.group(1), m.group(2), int(m.group(3)))] = tuple(
                    charge(n, x) for x in m.group(4).split(", "))
    worst = {}
    for n, c in rows("Worst nets", 5):
        worst[c[0]] = {k: None if w == q == "-" else (*where(n, w), fc(n, q)[0])
                       for k, w, q in (("storage", c[1], c[2]), ("clock", c[3], c[4]))}
    head = [x for _, x in secs["Pulse shape"] if x.startswith("| netlist | net |")]
    known = {f"{a * 1e12:g}/{b * 1e12:g} ps": (a, b) for a, b in dk.SENSITIVITY + (dk.TAUS,)}
    if not head or any(h not in known for h in head[0].strip("| ").split(" | ")[2:]):
        raise AlderError(f"{path}: the pulse-shape table's head {head[:1]} names no known time constants")
    taus = [known[h] for h in head[0].strip("| ").split(" | ")[2:]]
    pulse = []
    for n, c in rows("Pulse shape", 2 + len(taus)):
        m = re.fullmatch(r"(\S+) \((storage|clock), ([HL]), stores ([01]), (in|out)\)", c[1])
        if not m:
            raise AlderError(f"{path}:{n}: garbled net {c[1]!r} (net (class, phase, stores value, in|out))")
        pulse.append((c[0], m.group(1), m.group(2), m.group(3), int(m.group(4)), m.group(5),
                      {t: fc(n, x)[0] for t, x in zip(taus, c[2:])}))
    return Committed(path, tables, above, worst, pulse, {k: "\n".join(x for _, x in v) for k, v in secs.items()})


def summary(path):
    """{netlist: {"storage": (net, phase, value, "in"|"out", fC), "clock": ...}} from a strike report's
    worst-nets table."""
    return read(path).worst


def charge_text(cell, w, taus=dk.TAUS):
    q = w.q * 1e15
    return (f"# Test charge of the single-event strike tests (tests/test_strike.py): {CHARGE_FACTOR} x the worst\n"
            f"# storage-net Qcrit of the plain MS-DFF.  Written by `make CELL={cell} views` (alder/strike);\n"
            f"# checked by `make CELL={cell} strike`.  resolution: the fraction within which qcrit_fC is Qcrit.\n"
            f"cell = {cell}\nnet = {w.net}\nphase = {w.phase}\nvalue = {w.value}\ncurrent = {POL[w.pol]}\n"
            f"tau1_ps = {taus[0] * 1e12:g}\ntau2_ps = {taus[1] * 1e12:g}\nqcrit_fC = {q:.4f}\n"
            f"resolution = {_res(w.lo, w.hi):.5f}\ncharge_fC = {CHARGE_FACTOR * q:.4f}\n")


def read_charge(path=CHARGE_FILE):
    """The test charge file as a dict; AlderError naming FILE:LINE on bad input."""
    if not os.path.isfile(path):
        raise AlderError(f"{path}: no test charge file; run `make CELL=al_dfrbp2h_1 views`")
    out, where, n = {}, {}, 0
    for n, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, eq, val = (x.strip() for x in line.partition("="))
        if not eq or not val:
            raise AlderError(f"{path}:{n}: expected 'key = value', got {raw.strip()!r}")
        if key not in _KEYS:
            raise AlderError(f"{path}:{n}: unknown key {key!r} (keys: {', '.join(_KEYS)})")
        if key in out:
            raise AlderError(f"{path}:{n}: {key} given twice (first on line {where[key]})")
        try:
            out[key] = _KEYS[key](val)
        except ValueError:
            raise AlderError(f"{path}:{n}: {key} = {val!r} is not a {_KEYS[key].__name__}")
        where[key] = n
        bad = ((key == "phase" and val not in ("H", "L")) or (key == "value" and out[key] not in (0, 1))
               or (key == "current" and val not in POL.values())
               or (_KEYS[key] is float and not out[key] > 0))
        if bad:
            raise AlderError(f"{path}:{n}: {key} = {val!r} out of range")
    for key in _KEYS:
        if key not in out:
            raise AlderError(f"{path}:{n}: no '{key} = ...' line")
    if abs(out["charge_fC"] / (CHARGE_FACTOR * out["qcrit_fC"]) - 1) > 1e-3:
        raise AlderError(f"{path}:{where['charge_fC']}: charge_fC {out['charge_fC']:g} is not "
                         f"{CHARGE_FACTOR} x qcrit_fC {out['qcrit_fC']:g}")
    return out
