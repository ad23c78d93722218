"""One-page datasheet (Markdown), generated: function, pins, size in sites
beside the kit's peer cell (kit LEF), transistor count (schematic), delay and
energy at the kit's mid slew / mid load beside the kit's Liberty, leakage,
and a picture of the layout rendered at build time.  Each section with
figures says where they come from and the `make` command that made them
(tests/test_words.py holds that).  A flop's figure rows
(clock and async arcs, setup, hold, recovery, removal, pulse widths, pin
capacitance, energy, leakage) come from alder.datasheet_flop."""
import os
import re

from alder import ROOT, AlderError, area, datasheet_flop, liberty
from alder.char.core import declared_size
from alder.char.deck import NETLIST_ENV
from alder.kit import kit
from alder.rules import R


def render(cell, png):
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(cell.gds, True)
    v.load_layer_props(kit().lyp)
    v.max_hier()
    v.zoom_fit()
    v.save_image(png, 900, 700)
    return png


def transistors(cell):
    text = re.sub(r"\n\+", " ", open(cell.schematic).read())
    devs = {}
    inside = False
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == cell.name
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "Xx":
            model = next(x for x in t[1:] if x.startswith("sky130_fd_pr__"))
            devs[model] = devs.get(model, 0) + 1
    return devs


def _mid(idx1, idx2, values):
    i, j = len(idx1) // 2, len(idx2) // 2
    return idx1[i], idx2[j], values[i][j]


def _arc_figures(lib, name, pin):
    """(slew, load, {table: value}) at the table's mid point for pin -> output."""
    out = liberty.kit_output(lib if lib.kind == "cell" else lib.one("cell", name))
    t = [g for g in out.all("timing") if g.attrs.get("related_pin") == pin][0]
    res = {}
    for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        g = t.one(n)
        s, l, res[n] = _mid(g.nums("index_1"), g.nums("index_2"), g.nums("values"))
    for ip in out.all("internal_power"):
        if ip.attrs.get("related_pin") == pin:
            for n in ("rise_power", "fall_power"):
                g = ip.one(n)
                res[n] = _mid(g.nums("index_1"), g.nums("index_2"), g.nums("values"))[2]
    return s, l, res


def _size(cell):
    """(width, height, from the layout?): the GDS boundary; without a layout,
    only while a development netlist is characterised, the script's
    declared SITES and rows."""
    if os.path.isfile(cell.gds):
        return area.gds_size(cell.gds, cell.name) + (True,)
    if not os.environ.get(NETLIST_ENV):
        raise AlderError(f"no layout {cell.gds}; run `make CELL={cell.name} gds` first")
    sites, rows = declared_size(cell.script)
    return sites * R("site.width"), rows * R("site.height"), False


def write(cell, views=None):
    views = views or cell.views
    out = os.path.join(cell.build, cell.name + ".md")
    w, h, drawn = _size(cell)
    peers = area.kit_peers(cell.script) or [liberty.kit_twin(cell)]
    devs = transistors(cell)
    model = open(cell.model).read()
    func = re.search(r"assign\s+(\w+)\s*=\s*(.*?);", model)
    L = [f"# {cell.name}", ""]
    if drawn:
        render(cell, os.path.join(cell.build, cell.name + ".png"))
        L.append(f"![layout of {cell.name}](../../build/{cell.name}/{cell.name}.png)")
        L.append("")
        L.append(f"*Layout rendered at build time from `build/{cell.name}/{cell.name}.gds` (`make CELL={cell.name} datasheet`).*")
    else:
        L.append("*No layout yet: size as declared in the layout script; figures from a development netlist.*")
    L += ["", "## Function", ""]
    if cell.flop is not None:
        f = cell.flop
        L.append(f"Flip-flop: `IQ <= {f.next_state}` on `{f.clocked_on}` ({f.edge} edge)"
                 + "".join(f"; `{x}` forces IQ = {v}" for x, v in ((f.clear, 0), (f.preset, 1)) if x)
                 + (f"; both active: IQ = {f.both}, IQ_N = {1 - f.both} (clear_preset_var1 "
                    f"{f.clear_preset_var[0]}, var2 {f.clear_preset_var[1]})" if f.both is not None else "")
                 + "; " + ", ".join(f"`{o} = {fn}`" for o, fn in f.outputs.items()) + ".")
    elif func:
        L.append(f"`{func.group(1)} = {func.group(2).strip()}`")
    L += ["", "## Pins", "", "| pin | direction | capacitance tt (pF) |", "|---|---|---|"]
    tt = liberty.read(liberty.committed(cell, "tt_025C_1v80", views))
    tc = tt.one("cell", cell.name)
    caps = {p.args[0]: p.attrs.get("capacitance", "") for p in tc.all("pin")}
    for p in cell.inputs:
        L.append(f"| {p} | input | {caps.get(p, '')} |")
    for p in cell.outputs:
        L.append(f"| {p} | output | |")
    L.append("| VPWR, VGND | power, ground (met1 rails) | |")
    L.append("| VPB, VNB | nwell, substrate | |")
    L += ["", f"Capacitance {datasheet_flop.ours_from(cell, 'tt_025C_1v80')}."]
    L += ["", "## Size", "", "| cell | sites | width x height (um) |", "|---|---|---|",
          f"| {cell.name} | {area.sites(w)} | {w:.2f} x {h:.2f} |"]
    for p in peers:
        pw, ph = area.lef_size(kit().sc_lef, p)
        L.append(f"| {p} (kit LEF) | {area.sites(pw)} | {pw:.2f} x {ph:.2f} |")
    L += ["", (f"Ours: the layout's boundary (`build/{cell.name}/{cell.name}.gds`, drawn by `make CELL={cell.name} gds`)"
               if drawn else f"Ours: as the layout script `{os.path.relpath(cell.script, ROOT)}` declares it (no layout "
                             f"yet; `make CELL={cell.name} gds` draws one)")
          + f"; the kit's: its LEF (`{os.path.basename(kit().sc_lef)}`)."]
    L += ["", "## Transistors (schematic)", "", "| device | count |", "|---|---|"]
    for d, n in sorted(devs.items()):
        L.append(f"| {d} | {n} |")
    L.append(f"| total | {sum(devs.values())} |")
    L += ["", f"Counted in the hand schematic `{os.path.relpath(cell.schematic, ROOT)}` by `make CELL={cell.name} datasheet`."]
    for corner, label in (("tt_025C_1v80", "tt, 1.80 V, 25 C"), ("ss_100C_1v60", "ss, 1.60 V, 100 C")):
        lib = liberty.read(liberty.committed(cell, corner, views))
        _, kc = liberty.kit_cell(corner, peers[0])
        if cell.flop is not None:
            L += datasheet_flop.rows(cell, corner, lib, kc, peers[0], label)
            continue
        kpins = [p.args[0] for p in kc.all("pin") if p.attrs.get("direction") == "input"]
        L += ["", f"## Delay and energy, {label}", ""]
        rows = []
        for n, p in enumerate(cell.inputs):
            s, l, ours = _arc_figures(lib, cell.name, p)
            kp = p if p in kpins else kpins[min(n, len(kpins) - 1)]
            _, _, theirs = _arc_figures(kc, peers[0], kp)
            if not rows:
                L.append(f"At the tables' mid point: input slew {s} ns, load {l} pF "
                         f"(ours on the kit's own grid). Energy is the internal energy per output edge.")
                L += ["", datasheet_flop.source(cell, corner)]
                L += ["", f"| arc | figure | {cell.name} | {peers[0]} | ours/kit |", "|---|---|---|---|---|"]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                unit = "pJ" if k.endswith("power") else "ns"
                a, b = ours.get(k), theirs.get(k)
                ratio = "-" if k.endswith("power") else f"{a / b:.2f}"   # energies straddle 0
                rows.append(f"| {p}->{cell.outputs[0]} | {k} ({unit}) | {a:.4f} | {b:.4f} | {ratio} |")
        L += rows
        omax = liberty.kit_output(lib.one("cell", cell.name)).attrs.get("max_capacitance")
        kmax = liberty.kit_output(kc).attrs.get("max_capacitance")
        L += ["", f"Largest load (max_capacitance, output transition up to the max_transition of "
                  f"{liberty.MAX_TRANSITION} ns): {float(omax):.4f} pF; kit {float(kmax):.4f} pF."]
        L += ["", f"Leakage (cell_leakage_power): {float(lib.one('cell', cell.name).attrs['cell_leakage_power']):.4f} nW; "
                  f"kit {float(kc.attrs['cell_leakage_power']):.4f} nW."] + datasheet_flop.kit_leakage(peers[0], corner)
    if cell.flop is not None:
        L += datasheet_flop.strike(cell, views)
    L += ["", f"Views: `views/{cell.name}/` (LEF, Liberty tt and ss, Verilog with specify)."
               f" Generated by `make CELL={cell.name} datasheet` (into `build/{cell.name}/{cell.name}.md`;"
               f" `make CELL={cell.name} views` writes it here); do not edit."]
    with open(out, "w") as f:
        f.write("\n".join(L) + "\n")
    return out
