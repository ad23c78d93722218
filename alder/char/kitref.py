"""The kit twin of a cell (the kit cell whose table grids we reuse and beside
which the figures are reported): the first KIT_PEERS entry of the layout
script, else sky130_fd_sc_hd__<name without al_>.

    kit_cell(corner, name) -> (header attrs, cell group)
    kit_grid(corner, cell) -> (slews, loads, pin-power slews)     combinational
    flop_grid(corner, cell) -> {...}                               a flop's grids
"""
import re

from alder import AlderError, area
from alder.char.deck import CORNERS
from alder.char.libparse import parse
from alder.kit import kit

_KIT = {}
KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_twin(cell):
    """al_maj3_1 -> sky130_fd_sc_hd__maj3_1; al_dfrbp2h_1 -> its KIT_PEERS[0];
    a kit cell (alder.calib.KitCell) -> itself."""
    if cell.name.startswith(KIT_PREFIX):
        return cell.name
    peers = area.kit_peers(cell.script) if getattr(cell, "script", None) else []
    return peers[0] if peers else "sky130_fd_sc_hd__" + re.sub(r"^al_", "", cell.name)


def kit_cell(corner, name):
    """(header attrs, cell group) of a kit cell, without parsing the 13 MB file."""
    key = (corner, name)
    if key not in _KIT:
        with open(getattr(kit(), CORNERS[corner]["kitlib"])) as f:
            text = f.read()
        head = text[:text.index("cell (")]
        start = text.find(f'cell ("{name}")')
        if start < 0:
            raise AlderError(f"kit Liberty of {corner} has no cell {name}")
        depth, j = 0, text.index("{", start)
        for j in range(j, len(text)):
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            if depth == 0:
                break
        attrs = dict(re.findall(r"^\s*(\w+)\s*:\s*\"?([^\";]+)\"?\s*;", head, re.M))
        _KIT[key] = (attrs, parse(text[start:j + 1]))
    return _KIT[key]


def kit_output(kc):
    outs = [p for p in kc.all("pin") if p.attrs.get("direction") == "output"]
    if len(outs) != 1:
        raise AlderError(f"kit cell {kc.args[0]}: expected one output pin")
    return outs[0]


def check_header(corner, attrs):
    """The kit's measurement conventions must be ours."""
    want = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
            "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
            "input_threshold_pct_rise": 50, "output_threshold_pct_rise": 50,
            "input_threshold_pct_fall": 50, "output_threshold_pct_fall": 50,
            "slew_derate_from_library": 1, "time_unit": None, "nom_voltage": CORNERS[corner]["vdd"],
            "nom_temperature": CORNERS[corner]["temp"]}
    for k, v in want.items():
        got = attrs.get(k)
        if got is None or (v is None and got != "1ns") or (v is not None and abs(float(got) - v) > 1e-9):
            raise AlderError(f"kit Liberty {corner}: {k} = {got}, expected {v or '1ns'}")


def kit_grid(corner, cell):
    """The kit twin's delay grid (slews, loads), its input-power slews, and its
    header conventions checked against ours."""
    attrs, kc = kit_cell(corner, kit_twin(cell))
    check_header(corner, attrs)
    t = kit_output(kc).all("timing")[0].all("cell_rise")[0]
    pw = [g for p in kc.all("pin") for ip in p.all("internal_power") for g in ip.all("rise_power")
          if "related_pin" not in ip.attrs]
    return t.nums("index_1"), t.nums("index_2"), (pw[0].nums("index_1") if pw else t.nums("index_1"))


def kit_roles(kc):
    """The kit flop's pins by role, from its ff group: clock, data, clear,
    preset, and {output: "IQ" | "IQ_N"}."""
    ffs = kc.all("ff")
    if len(ffs) != 1:
        raise AlderError(f"kit cell {kc.args[0]} has no single ff group")
    ff = ffs[0].attrs
    pin = lambda expr: expr.lstrip("!") if expr else None
    outs = {p.args[0]: p.attrs["function"] for p in kc.all("pin") if p.attrs.get("direction") == "output"}
    return dict(clock=pin(ff["clocked_on"]), data=pin(ff["next_state"]), clear=pin(ff.get("clear")),
                preset=pin(ff.get("preset")), outputs=outs)


def _timing(pin, related, ttype):
    t = [g for g in pin.all("timing") if g.attrs.get("related_pin") == related and g.attrs.get("timing_type") == ttype]
    if len(t) != 1:
        raise AlderError(f"kit Liberty: no single {ttype} timing of {pin.args[0]} related to {related}")
    return t[0]


def flop_grid(corner, cell, flop):
    """A flop's grids, each the kit twin's own: per output (ours, matched by
    IQ / IQ_N) the clock arc's (slews, loads); the constraint grid (related,
    constrained transitions); the min-pulse-width slews; the input-power slews."""
    attrs, kc = kit_cell(corner, kit_twin(cell))
    check_header(corner, attrs)
    r = kit_roles(kc)
    by_fn = {fn: p for p, fn in r["outputs"].items()}
    pins = {p.args[0]: p for p in kc.all("pin")}
    out = {}
    for o, fn in flop.outputs.items():
        if fn not in by_fn:
            raise AlderError(f"kit cell {kc.args[0]} has no output with function {fn}")
        t = _timing(pins[by_fn[fn]], r["clock"], "rising_edge" if flop.edge == "rising" else "falling_edge").one("cell_rise")
        out[o] = (t.nums("index_1"), t.nums("index_2"))
    setup = _timing(pins[r["data"]], r["clock"], f"setup_{flop.edge}").all("rise_constraint")[0]
    mpw = _timing(pins[r["clock"]], r["clock"], "min_pulse_width").all("rise_constraint")[0]
    pw = [g for p in kc.all("pin") for ip in p.all("internal_power") for g in ip.all("rise_power")
          if "related_pin" not in ip.attrs]
    return dict(outputs=out, related=setup.nums("index_1"), constrained=setup.nums("index_2"),
                pulse=mpw.nums("index_1"), pslews=pw[0].nums("index_1"))


def constraint_table(corner, cell, flop, srch):
    """The kit twin's table (rows: related slews) of the check a constraint
    search fills, or None (a pulse width; a check the kit lacks): only a
    starting guess for the search (alder.char.search), never a figure."""
    _, kc = kit_cell(corner, kit_twin(cell))
    r = kit_roles(kc)
    pins = {p.args[0]: p for p in kc.all("pin")}
    role = {flop.data: r["data"], flop.clock: r["clock"]}
    role.update({p: r["clear" if v == 0 else "preset"] for p, _, v in flop.asyncs})
    lvl = {p: l for p, l, _ in flop.asyncs}
    kind = srch["kind"]
    if kind in ("setup", "hold"):
        pin, rel, ttype, key = flop.data, flop.clock, f"{kind}_{flop.edge}", ("rise" if srch["e"] else "fall")
    elif kind in ("recovery", "removal"):
        pin, rel, ttype, key = srch["pin"], flop.clock, f"{kind}_{flop.edge}", ("rise" if lvl[srch["pin"]] == 0 else "fall")
    elif kind.startswith("nonseq_"):
        edge = "rising" if lvl[srch["related"]] == 0 else "falling"
        pin, rel, key = srch["pin"], srch["related"], ("rise" if lvl[srch["pin"]] == 0 else "fall")
        ttype = f"non_seq_{kind[7:]}_{edge}"
    else:
        return None
    if role.get(pin) not in pins or role.get(rel) is None:
        return None
    t = [g for g in pins[role[pin]].all("timing")
         if g.attrs.get("related_pin") == role[rel] and g.attrs.get("timing_type") == ttype]
    g = t[0].all(f"{key}_constraint") if len(t) == 1 else []
    return g[0].nums("values") if g else None
