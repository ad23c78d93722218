"""Liberty text in the kit's conventions, written from a template (the
figures come from alder.char.core; liberty-parser is only for reading).

    liberty_text(fig) -> str        a combinational cell or a flop
    max_load(fig) -> pF             max_capacitance from the transition limit
"""
import os

from alder import AlderError
from alder.char import libtext, seqlabels, seqwriter
from alder.char.deck import CORNERS
from alder.char.libtext import header, limit_load, pg_pins, table

def liberty_text(fig):
    if fig.get("flop"):
        return seqwriter.text(fig)
    c = fig["corner"]
    n1, n2 = len(fig["slews"]), len(fig["loads"])
    comment = (f"/* {fig['cell']} at {c}: characterised by alder.liberty from the {fig.get('source', 'parasitic netlist')} with ngspice\n"
               f"   (.lib {CORNERS[c]['section']}, {fig['vdd']} V, {fig['temp']} C) on the grid of the kit's {fig['kit']['name']}.\n"
               f"   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy = E(VPWR) - C*VDD^2/2. */\n")
    s = comment + header(fig, n1, n2, len(fig["pslews"]))
    I = " " * 8
    for when, w in fig["leakage"]:
        s += f'{I}leakage_power () {{\n{I}    value : {w:.10f};\n{I}    when : "{when}";\n{I}}}\n'
    s += f"{I}area : {fig['area']:.10f};\n{I}cell_leakage_power : {fig['cell_leakage_power']:.10f};\n"
    s += pg_pins(I)
    J = I + "    "
    for p, d in fig["pins"].items():
        s += f'{I}pin ("{p}") {{\n{J}capacitance : {d["capacitance"]:.10f};\n{J}direction : "input";\n'
        s += f'{J}fall_capacitance : {d["fall_capacitance"]:.10f};\n'
        if "rise_power" in d:
            s += f"{J}internal_power () {{\n"
            for n in ("fall_power", "rise_power"):
                s += table(n, "power_inputs_1", fig["pslews"], None, d[n], J + "    ")
            s += f"{J}}}\n"
        s += (f'{J}max_transition : {libtext.MAX_TRANSITION:.10f};\n{J}related_ground_pin : "VGND";\n'
              f'{J}related_power_pin : "VPWR";\n{J}rise_capacitance : {d["rise_capacitance"]:.10f};\n{I}}}\n')
    maxcap = max_load(fig)
    s += f'{I}pin ("{fig["output"]}") {{\n{J}direction : "output";\n{J}function : "{fig["function"]}";\n'
    K = J + "    "
    for p, a in fig["arcs"].items():
        s += f"{J}internal_power () {{\n"
        s += table("fall_power", "power_outputs_1", fig["slews"], fig["loads"], a["fall_power"], K)
        s += f'{K}related_pin : "{p}";\n'
        s += table("rise_power", "power_outputs_1", fig["slews"], fig["loads"], a["rise_power"], K) + f"{J}}}\n"
    s += (f"{J}max_capacitance : {maxcap:.10f};\n{J}max_transition : {libtext.MAX_TRANSITION:.10f};\n"
          f'{J}power_down_function : "(!VPWR + VGND)";\n{J}related_ground_pin : "VGND";\n{J}related_power_pin : "VPWR";\n')
    tmpl = f"del_1_{n1}_{n2}"
    for p, a in fig["arcs"].items():
        s += f"{J}timing () {{\n"
        for n in ("cell_fall", "cell_rise", "fall_transition"):
            s += table(n, tmpl, fig["slews"], fig["loads"], a[n], K)
        s += f'{K}related_pin : "{p}";\n'
        s += table("rise_transition", tmpl, fig["slews"], fig["loads"], a["rise_transition"], K)
        s += f'{K}timing_sense : "{a["sense"]}";\n{K}timing_type : "combinational";\n{J}}}\n'
    return s + f"{I}}}\n    }}\n}}\n"


def max_load(fig, limit=None):
    """max_capacitance: the load at which the worst output transition (any
    arc, any input slew) reaches max_transition, linear between grid loads;
    the last grid load when it is never reached."""
    return limit_load(fig["loads"], [t for a in fig["arcs"].values() for t in (a["rise_transition"], a["fall_transition"])],
                      limit)


def lib_path(cell, corner, folder=None):
    return os.path.join(folder or cell.sub("lib"), f"{cell.name}__{corner}.lib")


def save(cell, fig, folder=None):
    """Write the Liberty of one corner's figures; returns its path.  A
    flop's file whose constraint tables do not hold the values of the
    searches of the kind their labels name (alder.char.seqlabels) is an
    error (the file is left for reading, its path in the message)."""
    p = lib_path(cell, fig["corner"], folder)
    with open(p, "w") as f:
        f.write(liberty_text(fig))
    if fig.get("flop"):
        bad = seqlabels.check(cell, p, fig)
        if bad:
            raise AlderError(f"{p}: written with constraint tables under the wrong labels:\n  "
                             + "\n  ".join(bad[:10]) + (f"\n  ... and {len(bad) - 10} more" if len(bad) > 10 else ""))
    return p
