"""Liberty conventions calibrated on the kit's own flops.

Our characteriser (alder.char.core.characterise_many: flop.jobs and
flop.figures, the code that writes our Liberty) runs on the kit's own
sky130_fd_sc_hd__dfrbp_1 and dfbbp_1, their layouts extracted at run time by
our R+C recipe (alder.extract.pex_netlist), on the kit's own grids at
tt_025C_1v80; alder.calibcmp then compares our Liberty with the kit's, entry
by entry.  Nothing of the kit is committed: every kit file is read at run
time, every output goes to build/calib/, and the report and our Liberty of
each kit cell are copied to views/calibration/.

    KitCell(name, root)          a kit cell as a characterisable cell
    kit_flop(name)               its alder.seq.Flop, from the kit Liberty's ff group
    kit_netlist(cell, gds=None)  its layout extracted (R+C) into build/calib/<name>/pex
    run(names, root) -> {name: (our cell group, kit cell group)}
    calibrate(root, views) -> report path        (python3 -m alder calibrate)
    leakage(corner, root) -> (text, rows)         the kit twins' leakage from their own netlists
    write_leakage(corner, root, views)            (python3 -m alder calibrate --leakage CORNER)

CI searches nothing (tests/test_calibration.py): it checks the committed
figures, views/calibration/<name>__ours__tt_025C_1v80.lib (our Liberty of
each kit cell, which calibrate writes beside the report) and the report:

    read_ours(name, path) -> cell group   an AlderError naming the file: missing, cut short, garbled
    bracket(name, path, root, figs) -> (reasons, figures)   the committed Liberty fresh by the
                                          characteriser's bracket mode (alder.char.bracket)
    check_committed(views) -> reasons     the report's ranges and lists recomputed from the
                                          committed Liberty against the kit's (no simulation)
"""
import datetime
import os
import shutil

from alder import AlderError, ROOT, area as kitarea
from alder.cell import Cell, SUPPLIES, subckt_pins
from alder.kit import cell_gds, kit

KIT_FLOPS = ("sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dfbbp_1")
CORNER = "tt_025C_1v80"
CALIB = os.path.join(ROOT, "build", "calib")
VIEWS = os.path.join(ROOT, "views", "calibration")
REPORT = "kit_calibration.md"
OURS = "{name}__ours__{corner}.lib"         # our Liberty of a kit cell, committed in views/calibration
COMMAND = "make calibrate  (python3 -m alder calibrate)"


def _kit_lib_text(corner):
    from alder.char.deck import CORNERS
    p = getattr(kit(), CORNERS[corner]["kitlib"])
    with open(p) as f:
        return p, f.read()


def _kit_group(corner, name):
    """(header attrs, cell group) of the kit cell; an error naming the Liberty file if it lacks it."""
    from alder.char import kitref
    p, text = _kit_lib_text(corner)
    if f'cell ("{name}")' not in text:
        raise AlderError(f"{p}: no cell {name}")
    return kitref.kit_cell(corner, name)


def kit_flop(name, corner=CORNER):
    """alder.seq.Flop of a kit flop from its Liberty ff group (alder.char.kitref.kit_roles):
    clock and edge, data, clear/preset pins and levels, and which wins while both
    are active (clear_preset_var1: H -> IQ = 1)."""
    from alder.char.kitref import kit_roles
    from alder.seq import Flop
    _, kc = _kit_group(corner, name)
    r = kit_roles(kc)
    ff = kc.one("ff").attrs
    kw = dict(clock=r["clock"], edge="falling" if ff["clocked_on"].startswith("!") else "rising",
              data=r["data"], outputs=dict(r["outputs"]))
    for role in ("clear", "preset"):
        if r[role]:
            kw.update({f"{role}_pin": r[role], f"{role}_level": 0 if ff[role].startswith("!") else 1})
    if "clear_preset_var1" in ff:
        v = ff["clear_preset_var1"]
        if v not in ("H", "L"):
            raise AlderError(f"kit cell {name}: clear_preset_var1 {v!r} (H or L supported)")
        kw["both"] = 1 if v == "H" else 0
    return Flop(**kw)


class KitCell(Cell):
    """A kit cell characterised by our code: its name, pins in the kit
    netlist's order (inputs and outputs by the kit Liberty's directions), its
    flop from the kit Liberty, its build folder root/<name>.  Its kit twin is
    itself (alder.char.kitref.kit_twin), so the grids are its own; its area is
    the kit LEF's (written to <build>/lef/<name>.lef, where alder.char.core.area
    reads a cell's size)."""

    def __init__(self, name, root=None):
        k = kit()
        self.name = name
        _, self.kit_group = _kit_group(CORNER, name)
        self.dir = None
        self.script = None
        self.model = None
        self.stimulus = None
        self.schematic = k.sc_spice
        self.build = os.path.abspath(os.path.join(root or CALIB, name))
        self.views = os.path.join(self.build, "views")          # none: core.area reads build/lef
        self.gds = os.path.join(self.build, name + ".gds")
        self.mag = os.path.join(self.build, name + ".mag")
        dirs = {p.args[0]: p.attrs.get("direction") for p in self.kit_group.all("pin")}
        ports = subckt_pins(k.sc_spice, name)
        self._inputs = [p for p in ports if dirs.get(p) == "input"]
        self._outputs = [p for p in ports if dirs.get(p) == "output"]
        if set(ports) != set(self._inputs + self._outputs + list(SUPPLIES)):
            raise AlderError(f"{k.sc_spice}: subckt {name} ports {ports} are not the kit Liberty's "
                             f"pins {sorted(dirs)} and {' '.join(SUPPLIES)}")
        self._flop = kit_flop(name) if self.kit_group.all("ff") else None       # a combinational kit cell: None

    @property
    def pins(self):
        return subckt_pins(kit().sc_spice, self.name)

    @property
    def inputs(self):
        return list(self._inputs)

    @property
    def outputs(self):
        return list(self._outputs)

    @property
    def flop(self):
        return self._flop

    def write_size(self):
        """<build>/lef/<name>.lef holding the kit LEF's SIZE of the cell."""
        lef = kit().sc_lef
        w, h = kitarea.lef_size(lef, self.name)
        p = self.sub("lef", self.name + ".lef")
        with open(p, "w") as f:
            f.write(f"# {self.name}: SIZE read from {lef} at run time (alder.calib)\n"
                    f"MACRO {self.name}\n  SIZE {w:.3f} BY {h:.3f} ;\nEND {self.name}\n")
        return p


def kit_mag(name):
    """The kit's own Magic layout of the cell (libs.ref/sky130_fd_sc_hd/mag/<name>.mag)."""
    k = kit()
    p = k.sc_mag(name)
    if not os.path.isfile(p):
        raise AlderError(f"{p}: no such kit layout (cell {name})")
    return p


def devices(path, top):
    """The device lines (X or M elements) of subckt top in a netlist."""
    from alder.extract import read_netlist
    _, other, _ = read_netlist(path, top)
    return [s for _, s in other if s[:1].upper() in "XM"]


def kit_netlist(cell, src=None):
    """The kit cell's own layout (the kit's .mag, or `src`: a .mag or GDS)
    extracted by our R+C recipe (alder.extract.pex_netlist) into
    <build>/pex/<name>.pex.spice; an error naming the file when the
    extraction holds no device."""
    from alder import extract
    src = src or kit_mag(cell.name)
    try:
        p = extract.pex_netlist(src, cell.name, cell.sub("pex"))
    except AlderError:
        plain = os.path.join(cell.build, "pex", "plain", cell.name + ".c.spice")
        if os.path.isfile(plain) and os.path.getsize(plain) and not devices(plain, cell.name):
            raise AlderError(f"{plain}: the extraction of {cell.name} from {src} holds no device") from None
        raise
    if not devices(p, cell.name):
        raise AlderError(f"{p}: the extraction of {cell.name} from {src} holds no device")
    return p


def same_as_gds(cell):
    """The kit .mag against the kit GDS cell, each through our plain C-only
    extraction: (same devices and net capacitances?, the ports of each).
    Why the .mag: the kit GDS of dfbbp_1 puts its RESET_B text 0.04 um
    outside its li1 pin rectangle, so Magic makes no port of it there."""
    from alder import extract
    wd = cell.sub("gds_vs_mag")
    got = {}
    for kind, src in (("mag", kit_mag(cell.name)), ("gds", cell_gds(cell.name, wd))):
        p = extract._extract(src, cell.name, os.path.join(wd, kind), "ext_plain.log", cell.name + ".c.spice")
        ports, other, caps = extract.read_netlist(p, cell.name)
        nets = extract._nets(caps, other)
        got[kind] = (ports, sorted(" ".join(s.split()[5:]) for _, s in other),
                     {n: round(c * 1e18, 3) for n, c in extract.net_caps(caps, nets, p).items()})
    same = got["mag"][1:] == got["gds"][1:]
    return same, got["mag"][0], got["gds"][0]


# ---------------------------------------------------------------- the calibration

def characterise(name, root=None):
    """Our Liberty of a kit cell at CORNER from its extracted layout: (cell, Liberty path)."""
    from alder.char import core, writer
    c = KitCell(name, root)
    kit_netlist(c)
    c.write_size()
    fig = core.characterise_many(c, (CORNER,))[CORNER]
    if fig["source"] != "parasitic netlist":
        raise AlderError(f"{name}: characterised a {fig['source']}, not the extracted layout")
    return c, writer.save(c, fig)


def compare_cell(name, lib_path):
    """alder.calibcmp.Result of our Liberty file of a kit cell against the
    kit's; an AlderError naming the file when it cannot be read or compared."""
    from alder import calibcmp
    ours = read_ours(name, lib_path)
    _, kc = _kit_group(CORNER, name)
    try:
        return calibcmp.compare(name, ours, kc)
    except AlderError as e:
        raise AlderError(f"{lib_path}: {e}") from None


def nonseq_lines(name, lib_path):
    """Markdown rows of every non_seq table point of the cell: ours, the kit's, ours - kit."""
    ours = read_ours(name, lib_path)
    _, kc = _kit_group(CORNER, name)
    out = ["| pin / related | timing_type | table | [i][j] | related slew | constrained slew | ours ns | kit ns "
           "| ours - kit ns |", "|---|---|---|---|---|---|---|---|---|"]
    n = 0
    for pin in ours.all("pin"):
        kp = kc.all("pin", pin.args[0])
        for t in pin.all("timing"):
            tt = t.attrs.get("timing_type", "")
            if not tt.startswith("non_seq"):
                continue
            kt = [g for g in (kp[0].all("timing") if kp else [])
                  if g.attrs.get("related_pin") == t.attrs["related_pin"] and g.attrs.get("timing_type") == tt]
            for tab in ("rise_constraint", "fall_constraint"):
                if not t.all(tab):
                    continue
                o = t.one(tab)
                k = kt[0].all(tab)[0] if kt and kt[0].all(tab) else None
                ov, i1, i2 = o.nums("values"), o.nums("index_1"), o.nums("index_2")
                kv = k.nums("values") if k is not None else None
                for i, row in enumerate(ov):
                    for j, x in enumerate(row):
                        y = kv[i][j] if kv else None
                        out.append(f"| {pin.args[0]} / {t.attrs['related_pin']} | {tt} | {tab} | [{i}][{j}] | "
                                   f"{i1[i]:g} | {i2[j]:g} | {x:.4f} | " + (f"{y:.4f} | {x - y:+.4f} |" if kv else
                                                                             "none | - |"))
                        n += 1
    return out if n else []


def _commit():
    import subprocess
    try:
        h = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], text=True, capture_output=True)
        d = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--", "alder"], text=True, capture_output=True)
    except OSError:
        return "unknown (no git)"
    if h.returncode:
        return "unknown (not a git checkout)"
    return f"alder/ at commit {h.stdout.strip()}" + (" with local changes" if d.stdout.strip() else "")


def ours_path(name, views=VIEWS, corner=CORNER):
    """Where our committed Liberty of a kit cell lies (views/calibration)."""
    return os.path.join(views, OURS.format(name=name, corner=corner))


def run(names=KIT_FLOPS, root=None):
    """Characterise and compare every kit cell: ([calibcmp.Result], meta for
    the report, {name: our Liberty path})."""
    res, nonseq, same, libs = [], [], [], {}
    for name in names:
        c, lib = characterise(name, root)
        libs[name] = lib
        res.append(compare_cell(name, lib))
        nonseq += nonseq_lines(name, lib)
        ok, mports, gports = same_as_gds(c)
        same.append(f"{name}: " + ("the kit GDS cell, extracted the same way, gives the same devices and net "
                                   "capacitances" if ok else "the kit GDS cell gives OTHER devices or net capacitances")
                    + ("" if set(mports) == set(gports) else
                       f"; its ports lack {', '.join(sorted(set(mports) - set(gports)))} (a pin text outside its pin "
                       "rectangle: Magic makes no port of it)"))
    k = kit()
    meta = dict(command=COMMAND, date=datetime.date.today().isoformat(), corner=CORNER, cells=list(names),
                netlist=("kit layout extracted: each cell's kit Magic layout "
                         "($PDK_ROOT/" + os.path.relpath(k.sc_mag("<cell>"), k.root) + ") through our R+C "
                         "recipe (alder.extract.pex_netlist, as our cells' GDS); " + "; ".join(same)),
                characteriser=f"alder.char.core.characterise_many (flop.jobs, flop.figures), {_commit()}",
                nonseq=nonseq)
    return res, meta, libs


def calibrate(root=None, views=VIEWS):
    """The report in root/kit_calibration.md (build/calib), copied to views
    with our Liberty of each kit cell (views/calibration/<name>__ours__<corner>.lib,
    what CI checks by the bracket: tests/test_calibration.py): (the report's
    path, [calibcmp.Result])."""
    from alder import calibcmp
    root = os.path.abspath(root or CALIB)
    res, meta, libs = run(root=root)
    meta["notes"] = ["Findings and explanations: [findings.md](findings.md) (written by hand from this report)."]
    text = calibcmp.report(res, meta)
    calibcmp.parse_report(text)                 # the gate can read what was written
    os.makedirs(root, exist_ok=True)
    p = os.path.join(root, REPORT)
    with open(p, "w") as f:
        f.write(text)
    if views:
        os.makedirs(views, exist_ok=True)
        shutil.copy(p, os.path.join(views, REPORT))
        for name, lib in libs.items():
            shutil.copy(lib, ours_path(name, views))
    return p, res


# ---------------------------------------------------------------- kit leakage at another corner

def kit_schematic(name, out):
    """The kit's schematic netlist of the cell (its subckt of libs.ref spice) alone in out."""
    src = kit().sc_spice
    lines, inside = [], False
    with open(src) as f:
        for line in f:
            t = line.split()
            if t[:2] == [".subckt", name]:
                inside = True
            if inside:
                lines.append(line)
                if t[:1] == [".ends"]:
                    break
    if not lines or lines[-1].split()[:1] != [".ends"]:
        raise AlderError(f"{src}: no complete .subckt {name}")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        f.write(f"* {name}: the kit's schematic netlist, from {src} (copied at run time)\n" + "".join(lines))
    return out


LEAK_REPORT = "kit_leakage__{corner}.md"
LEAK_COMMAND = "python3 -m alder calibrate --leakage {corner}"


def _kit_leakage(c, corner, path, wd, tag):
    """cell_leakage_power (nW, the mean over the states) of kit cell c's
    netlist `path` at `corner`, by our leakage deck (alder.char.leakage),
    and the least and greatest state."""
    from alder.char import deck, leakage as lk
    from alder.char.deck import CORNERS
    net = deck.netlist(c, path)
    if c.flop is not None:
        text, sts = lk.flop_deck(c, c.flop, corner, net)
        rows = deck.run_deck(wd, tag, text, 1)
        vals = [w for _, w in lk.flop_figures(c, c.flop, corner, tag, sts, rows[0][3])]
    else:
        text, vecs = lk.comb_deck(c, corner, net[0], net[1])
        d = deck.run_deck(wd, tag, text, 1)[0][3]
        vals = [w for _, w in lk.comb_figures(tag, vecs, d, CORNERS[corner]["vdd"])]
    return sum(vals) / len(vals), min(vals), max(vals)


def leakage(corner, root=None, cells=None):
    """The kit twin of each of our cells (alder.char.kitref.kit_twin): our
    leakage deck on its schematic netlist (libs.ref spice) and on its layout
    extracted (R+C, our recipe) at `corner`, beside the kit Liberty's
    cell_leakage_power and our cell's committed one.  Returns (report text,
    [(ours, kit twin, kit Liberty nW, schematic nW, extracted nW, ours nW)])."""
    from alder import cell as cellmod
    from alder.char import kitref
    from alder.char.deck import CORNERS
    from alder.char.libparse import read
    from alder.tools import spiceinit
    if corner not in CORNERS:
        raise AlderError(f"unknown corner {corner}; corners: {' '.join(CORNERS)}")
    sec = CORNERS[corner]
    rows = []
    for ours in cells or cellmod.names():
        name = kitref.kit_twin(Cell(ours))
        c = KitCell(name, root)
        wd = c.sub("leak", corner)
        spiceinit(wd)
        sch = _kit_leakage(c, corner, kit_schematic(name, os.path.join(wd, name + ".sch.spice")), wd, "leak_sch")
        ext = _kit_leakage(c, corner, kit_netlist(c), wd, "leak_ext")
        _, kc = _kit_group(corner, name)
        p = os.path.join(ROOT, "views", ours, f"{ours}__{corner}.lib")
        if not os.path.isfile(p):
            raise AlderError(f"{p}: no committed Liberty of {ours} at {corner}")
        mine = float(read(p).one("cell").attrs["cell_leakage_power"])
        rows.append((ours, name, float(kc.attrs["cell_leakage_power"]), sch, ext, mine))
    kitlib = os.path.basename(_kit_lib_text(corner)[0])
    L = [f"# The kit's leakage at {corner} against its own netlists", "",
         f"- Command: `{LEAK_COMMAND.format(corner=corner)}`",
         f"- Date: {datetime.date.today().isoformat()}",
         f"- Corner: {corner} (.lib {sec['section']}, {sec['vdd']} V, {sec['temp']} C)",
         "- Method: our leakage deck (alder.char.leakage: every state of the kit's leakage `when`s for a flop, every "
         "input vector for a combinational cell; the supply current read twice in a long transient) on the kit "
         "cell's schematic netlist (the kit's spice netlist, copied at run time) and on its layout extracted (R+C, our "
         "recipe); cell_leakage_power = the mean over the states.",
         f"- Kit Liberty: {kitlib}", "",
         "| our cell | kit twin | kit Liberty (nW) | kit schematic netlist (nW) | kit layout extracted (nW) | "
         "ours, committed (nW) |", "|---|---|---|---|---|---|"]
    for ours, name, k, sch, ext, mine in rows:
        L.append(f"| {ours} | {name} | {k:.4f} | {sch[0]:.4f} ({sch[1]:.4f} .. {sch[2]:.4f}) | "
                 f"{ext[0]:.4f} ({ext[1]:.4f} .. {ext[2]:.4f}) | {mine:.4f} |")
    return "\n".join(L) + "\n", [(o, n, k, sch[0], ext[0], m) for o, n, k, sch, ext, m in rows]


LEAK_REL = 0.02       # a fresh figure against the committed report: the cross-check's leakage tolerance


def check_leakage(rows, path):
    """Reasons a fresh leakage() run's rows differ from the committed
    report `path`: a kit twin missing or extra, a figure off by more than
    LEAK_REL (or 5e-5 nW, half the last printed digit)."""
    from alder.datasheet_flop import read_kit_leakage
    _, committed = read_kit_leakage(path)
    bad = [f"{path}: no row of {n} ({o})" for o, n, *_ in rows if n not in committed]
    bad += [f"{path}: a row of {n}, which the fresh run has not" for n in committed if n not in {r[1] for r in rows}]
    names = ("kit Liberty", "kit schematic netlist", "kit layout extracted", "ours")
    for o, n, *vals in rows:
        if n in committed:
            for what, got, want in zip(names, vals, (float(x) for x in committed[n][1:])):
                if abs(got - want) > LEAK_REL * abs(want) + 5e-5:
                    bad.append(f"{path}: {n} ({o}) {what} {got:.4f} nW, committed {want:.4f} nW")
    return bad


def write_leakage(corner, root=None, views=VIEWS):
    """leakage() written to root/kit_leakage__<corner>.md, copied to views."""
    text, rows = leakage(corner, root)
    root = os.path.abspath(root or CALIB)
    os.makedirs(root, exist_ok=True)
    p = os.path.join(root, LEAK_REPORT.format(corner=corner))
    with open(p, "w") as f:
        f.write(text)
    if views:
        os.makedirs(views, exist_ok=True)
        shutil.copy(p, os.path.join(views, os.path.basename(p)))
    return p, rows


# ---------------------------------------------------------------- CI: the committed figures checked, no search

def read_ours(name, path):
    """Our committed Liberty of kit cell `name` (views/calibration): its cell
    group.  An AlderError naming the file when it is missing, cut short, not
    Liberty, of another cell, or holds a table value that is not a number."""
    from alder import calibcmp
    from alder.char.libparse import cut_short, parse
    if not os.path.isfile(path):
        raise AlderError(f"{path}: no Liberty of {name} (`{COMMAND}` writes it)")
    with open(path) as f:
        text = f.read()
    short = cut_short(text)
    if short:
        raise AlderError(f"{path}: {short}")
    try:
        cell = parse(text).one("cell")
        todo = [cell]
        while todo:
            g = todo.pop()
            todo += g.groups
            if g.kind in calibcmp.TABLES:
                calibcmp.values(g)
    except AlderError as e:
        raise AlderError(f"{path}: {e}") from None
    if cell.args[:1] != [name]:
        raise AlderError(f"{path}: cell {cell.args} is not {name}")
    return cell


LISTS = ("The kit has, we do not", "We have, the kit does not",
         "Not compared: other shape or grid, or a text attribute that differs")


def section(text, title):
    """The non-blank lines of a report's section `title` (None without one)."""
    import re
    m = re.search(r"^## " + re.escape(title) + r"\s*$(.*?)(?=^## |\Z)", text, re.M | re.S)
    return None if m is None else [line for line in m.group(1).splitlines() if line.strip()]


def check_committed(views=VIEWS, names=KIT_FLOPS):
    """Reasons (none: pass) why the committed report views/kit_calibration.md
    is not what our committed Liberty of the kit cells gives against the kit
    Liberty now: the ranges recomputed from them outside the report's
    (calibcmp.check: its rounding only), or its lists of what one Liberty
    has and the other lacks, or could not be compared, other.  No
    simulation.  A committed file missing, cut short or garbled is an
    AlderError naming it."""
    from alder import calibcmp
    rp = os.path.join(views, REPORT)
    committed = calibcmp.read_report(rp)
    with open(rp) as f:
        old = f.read()
    res = [compare_cell(name, ours_path(name, views)) for name in names]
    libs = " and ".join(ours_path(name, views) for name in names)
    bad = [f"{rp} against {libs}: {b}" for b in calibcmp.check(calibcmp.ranges([e for r in res for e in r.entries]),
                                                                committed)]
    new = calibcmp.report(res, dict(command=COMMAND, date="", corner=CORNER, cells=list(names), netlist="",
                                    characteriser=""))
    for title in LISTS:
        a, b = section(old, title), section(new, title)
        if a is None:
            bad.append(f"{rp}: no section '## {title}'")
        elif a != b:
            first = next((x, y) for x, y in zip(a + [None] * len(b), b + [None] * len(a)) if x != y)
            bad.append(f"{rp}: section '{title}' is not what {libs} give: committed {first[0]!r}, "
                       f"recomputed {first[1]!r}")
    return bad


def bracket(name, path, root=None, figs=None):
    """(reasons, none: pass; the figures) of our committed Liberty `path` of
    kit cell `name` by the characteriser's bracket mode (alder.char.bracket:
    every figure of one simulation run again, each constraint f probed at
    f + t and f - t, no search) and alder.char.check.check_fresh.  `figs`,
    those of an earlier bracket of the committed file, judge a copy of it:
    only its points at other values are probed again (a few small decks).
    Without `figs` the kit layout is extracted into root/<name> first, as
    `make calibrate` does."""
    from alder.char import check, core
    read_ours(name, path)
    c = KitCell(name, root)
    if figs is None:
        kit_netlist(c)
        c.write_size()
        figs = core.characterise_many(c, (CORNER,), committed={CORNER: path})
    return check.check_fresh(c, {CORNER: path}, figs), figs
