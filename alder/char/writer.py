"""Liberty text in the kit's conventions, written from a template (the
figures come from alder.char.core; liberty-parser is only for reading).

    liberty_text(fig) -> str        a combinational cell or a flop
    max_load(fig) -> pF             max_capacitance from the transition limit
"""
import os

from alder.char.deck import CORNERS

MAX_TRANSITION = 1.5   # ns, the kit's max_transition (default and per pin)


def _row(xs):
    return ", ".join(f"{x:.10f}" for x in xs)


def _table(kind, template, idx1, idx2, vals, ind):
    s = f'{ind}{kind} ("{template}") {{\n{ind}    index_1("{_row(idx1)}");\n'
    if idx2 is None:
        return s + f'{ind}    values("{_row(vals)}");\n{ind}}}\n'
    s += f'{ind}    index_2("{_row(idx2)}");\n{ind}    values('
    s += (", \\\n" + ind + "        ").join(f'"{_row(r)}"' for r in vals)
    return s + f");\n{ind}}}\n"


def header(fig, n1, n2, np1, defines="", templates=""):
    """The library group's head up to the opening of the cell group: units,
    operating conditions, the kit's thresholds, the table templates (n1 x n2
    delay and output power, np1 input power; `templates`: more of them)."""
    c, vdd = fig["corner"], fig["vdd"]
    lib = f"{fig['cell']}__{c}"
    return f"""library ("{lib}") {{
{defines}    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : {MAX_TRANSITION:.10f};
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "{c}";
    operating_conditions ("{c}") {{
        voltage : {vdd:.10f};
        process : 1.0000000000;
        temperature : {fig['temp']:.10f};
        tree_type : "balanced_tree";
    }}
    power_lut_template ("power_inputs_1") {{
        variable_1 : "input_transition_time";
        index_1("{', '.join(str(i + 1) for i in range(np1))}");
    }}
    power_lut_template ("power_outputs_1") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("{', '.join(str(i + 1) for i in range(n1))}");
        index_2("{', '.join(str(i + 1) for i in range(n2))}");
    }}
    lu_table_template ("del_1_{n1}_{n2}") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("{', '.join(str(i + 1) for i in range(n1))}");
        index_2("{', '.join(str(i + 1) for i in range(n2))}");
    }}
{templates}    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", {vdd:.10f});
    voltage_map("VPWR", {vdd:.10f});
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : {fig['temp']:.10f};
    nom_voltage : {vdd:.10f};
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("{fig['cell']}") {{
"""


def pg_pins(I):
    s = ""
    for pg, typ, name in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                          ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        s += f'{I}pg_pin ("{pg}") {{\n{I}    pg_type : "{typ}";\n'
        s += (f'{I}    related_bias_pin : "{name}";\n' if name else f'{I}    physical_connection : "device_layer";\n')
        s += f'{I}    voltage_name : "{pg}";\n{I}}}\n'
    return s


def liberty_text(fig):
    if fig.get("flop"):
        from alder.char import seqwriter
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
                s += _table(n, "power_inputs_1", fig["pslews"], None, d[n], J + "    ")
            s += f"{J}}}\n"
        s += (f'{J}max_transition : {MAX_TRANSITION:.10f};\n{J}related_ground_pin : "VGND";\n'
              f'{J}related_power_pin : "VPWR";\n{J}rise_capacitance : {d["rise_capacitance"]:.10f};\n{I}}}\n')
    maxcap = max_load(fig)
    s += f'{I}pin ("{fig["output"]}") {{\n{J}direction : "output";\n{J}function : "{fig["function"]}";\n'
    K = J + "    "
    for p, a in fig["arcs"].items():
        s += f"{J}internal_power () {{\n"
        s += _table("fall_power", "power_outputs_1", fig["slews"], fig["loads"], a["fall_power"], K)
        s += f'{K}related_pin : "{p}";\n'
        s += _table("rise_power", "power_outputs_1", fig["slews"], fig["loads"], a["rise_power"], K) + f"{J}}}\n"
    s += (f"{J}max_capacitance : {maxcap:.10f};\n{J}max_transition : {MAX_TRANSITION:.10f};\n"
          f'{J}power_down_function : "(!VPWR + VGND)";\n{J}related_ground_pin : "VGND";\n{J}related_power_pin : "VPWR";\n')
    tmpl = f"del_1_{n1}_{n2}"
    for p, a in fig["arcs"].items():
        s += f"{J}timing () {{\n"
        for n in ("cell_fall", "cell_rise", "fall_transition"):
            s += _table(n, tmpl, fig["slews"], fig["loads"], a[n], K)
        s += f'{K}related_pin : "{p}";\n'
        s += _table("rise_transition", tmpl, fig["slews"], fig["loads"], a["rise_transition"], K)
        s += f'{K}timing_sense : "{a["sense"]}";\n{K}timing_type : "combinational";\n{J}}}\n'
    return s + f"{I}}}\n    }}\n}}\n"


def max_load(fig, limit=MAX_TRANSITION):
    """max_capacitance: the load at which the worst output transition (any
    arc, any input slew) reaches max_transition, linear between grid loads;
    the last grid load when it is never reached."""
    return limit_load(fig["loads"], [t for a in fig["arcs"].values() for t in (a["rise_transition"], a["fall_transition"])],
                      limit)


def limit_load(loads, tables, limit=MAX_TRANSITION):
    """The load at which the worst of `tables` (slew x load) reaches limit."""
    worst = [max(t[i][j] for t in tables for i in range(len(t))) for j in range(len(loads))]
    for j in range(1, len(loads)):
        if worst[j] > limit:
            if worst[j - 1] >= limit:
                return loads[j - 1]
            return loads[j - 1] + (limit - worst[j - 1]) / (worst[j] - worst[j - 1]) * (loads[j] - loads[j - 1])
    return loads[-1]


def lib_path(cell, corner, folder=None):
    return os.path.join(folder or cell.sub("lib"), f"{cell.name}__{corner}.lib")


def save(cell, fig, folder=None):
    """Write the Liberty of one corner's figures; returns its path."""
    p = lib_path(cell, fig["corner"], folder)
    with open(p, "w") as f:
        f.write(liberty_text(fig))
    return p
