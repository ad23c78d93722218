"""Liberty text of a flop in the kit's dfrbp_1 conventions: the ff group,
clock arcs (rising_edge / falling_edge, non_unate), async arcs (clear or
preset by the value the output goes to), setup / hold, recovery / removal,
min_pulse_width, pin power and capacitance, leakage per state."""
from alder.char.deck import CORNERS
from alder.char import libtext, race
from alder.char.libtext import header, pg_pins, table

DEGRADE_PCT = 10.0


def _templates(fig):
    nr, nc, npul = len(fig["related"]), len(fig["constrained"]), len(fig["pulse"])
    n = lambda k: ", ".join(str(i + 1) for i in range(k))
    return (f'    lu_table_template ("constraint_{npul}_0_1") {{\n        variable_1 : "related_pin_transition";\n'
            f'        index_1("{n(npul)}");\n    }}\n'
            f'    lu_table_template ("vio_{nr}_{nc}_1") {{\n        variable_1 : "related_pin_transition";\n'
            f'        variable_2 : "constrained_pin_transition";\n        index_1("{n(nr)}");\n        index_2("{n(nc)}");\n    }}\n')


def text(fig):
    c = fig["corner"]
    outs = fig["outputs"]
    o0 = next(iter(outs.values()))
    n1, n2 = len(o0["slews"]), len(o0["loads"])
    s = (f"/* {fig['cell']} at {c}: characterised by alder.liberty from the {fig['source']} with ngspice\n"
         f"   (.lib {CORNERS[c]['section']}, {fig['vdd']} V, {fig['temp']} C) on the grids of the kit's {fig['kit']['name']}.\n"
         f"   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy of an arc =\n"
         f"   E(VPWR) - the input pin's own energy - C*VDD^2/2.  Constraints by bisection, clock->output pushed\n"
         f"   out by {DEGRADE_PCT:g}%; removal: the output stays within 10% of VDD of its forced value. */\n")
    s += header(fig, n1, n2, len(fig["pslews"]),
                defines="    define(violation_delay_degrade_pct,timing,string);\n", templates=_templates(fig))
    I, J = " " * 8, " " * 12
    for when, w in fig["leakage"]:
        s += f'{I}leakage_power () {{\n{I}    value : {w:.10f};\n{I}    when : "{when}";\n{I}}}\n'
    s += f"{I}area : {fig['area']:.10f};\n{I}cell_leakage_power : {fig['cell_leakage_power']:.10f};\n"
    ff = fig["flop"]
    fn = sorted({o["function"] for o in outs.values()} | {"IQ", "IQ_N"})
    s += f'{I}ff ("{fn[0]}","{fn[1]}") {{\n'
    keys = ("clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state", "preset")
    s += "".join(f'{J}{k} : "{ff[k]}";\n' for k in keys if ff.get(k))
    s += f"{I}}}\n" + pg_pins(I)
    for p in sorted(list(fig["pins"]) + list(outs)):
        s += _input(fig, p, fig["pins"][p]) if p in fig["pins"] else _output(fig, p, outs[p])
    return s + f"{I}}}\n}}\n"


def _input(fig, p, d):
    I, J, K = " " * 8, " " * 12, " " * 16
    s = f'{I}pin ("{p}") {{\n{J}capacitance : {d["capacitance"]:.10f};\n'
    s += f'{J}clock : "{"true" if d["clock"] else "false"}";\n{J}direction : "input";\n'
    s += f'{J}fall_capacitance : {d["fall_capacitance"]:.10f};\n{J}internal_power () {{\n'
    for n in ("fall_power", "rise_power"):
        s += table(n, "power_inputs_1", fig["pslews"], None, d[n], K)
    s += (f'{J}}}\n{J}max_transition : {libtext.MAX_TRANSITION:.10f};\n{J}related_ground_pin : "VGND";\n'
          f'{J}related_power_pin : "VPWR";\n{J}rise_capacitance : {d["rise_capacitance"]:.10f};\n')
    q = next(o for o, od in fig["outputs"].items() if od["function"] == "IQ")
    for ch in d["checks"]:
        s += f"{J}timing () {{\n"
        if ch["type"].startswith("non_seq_"):
            s += f"{K}/* {race.CRITERION}. */\n"
        pulse = ch["type"] == "min_pulse_width"
        for n in ("fall_constraint", "rise_constraint"):
            if n == "rise_constraint":
                if pulse:
                    s += f'{K}related_output_pin : "{q}";\n'
                s += f'{K}related_pin : "{ch["related_pin"]}";\n'
            if ch.get(n) is not None:
                if pulse:
                    s += table(n, f"constraint_{len(fig['pulse'])}_0_1", fig["pulse"], None, ch[n], K)
                else:
                    s += table(n, f"vio_{len(fig['related'])}_{len(fig['constrained'])}_1", fig["related"],
                                fig["constrained"], ch[n], K)
        s += f'{K}timing_type : "{ch["type"]}";\n{K}violation_delay_degrade_pct : {DEGRADE_PCT:.9f};\n{J}}}\n'
    return s + f"{I}}}\n"


def _output(fig, o, od):
    I, J, K = " " * 8, " " * 12, " " * 16
    s = f'{I}pin ("{o}") {{\n{J}direction : "output";\n{J}function : "{od["function"]}";\n'
    arcs = sorted(od["arcs"].values(), key=lambda a: a["related_pin"])
    for a in arcs:
        s += f"{J}internal_power () {{\n"
        for n in ("fall_power", "rise_power"):
            if n == "rise_power":
                s += f'{K}related_pin : "{a["related_pin"]}";\n'
            if a.get(n):
                s += table(n, "power_outputs_1", od["slews"], od["loads"], a[n], K)
            else:
                s += f'{K}{n} ("scalar") {{\n{K}    values("0.0000000000");\n{K}}}\n'
        s += f"{J}}}\n"
    s += (f"{J}max_capacitance : {od['max_capacitance']:.10f};\n{J}max_transition : {libtext.MAX_TRANSITION:.10f};\n"
          f'{J}power_down_function : "(!VPWR + VGND)";\n{J}related_ground_pin : "VGND";\n{J}related_power_pin : "VPWR";\n')
    tmpl = f"del_1_{len(od['slews'])}_{len(od['loads'])}"
    for a in arcs:
        s += f"{J}timing () {{\n"
        for n in ("cell_fall", "cell_rise", "fall_transition"):
            if a.get(n):
                s += table(n, tmpl, od["slews"], od["loads"], a[n], K)
        s += f'{K}related_pin : "{a["related_pin"]}";\n'
        if a.get("rise_transition"):
            s += table("rise_transition", tmpl, od["slews"], od["loads"], a["rise_transition"], K)
        s += f'{K}timing_sense : "{a["timing_sense"]}";\n{K}timing_type : "{a["timing_type"]}";\n{J}}}\n'
    return s + f"{I}}}\n"
