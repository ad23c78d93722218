"""The shared pieces of our Liberty text: units and thresholds (the kit's),
table templates, tables, pg pins, and the transition limit.

    header(fig, n1, n2, np1) -> the library head up to the cell group
    table(kind, template, idx1, idx2, values, indent) -> a table group
    limit_load(loads, tables) -> the load at which a transition reaches MAX_TRANSITION
"""
MAX_TRANSITION = 1.5   # ns, the kit's max_transition (default and per pin)


def row(xs):
    return ", ".join(f"{x:.10f}" for x in xs)


def table(kind, template, idx1, idx2, vals, ind):
    s = f'{ind}{kind} ("{template}") {{\n{ind}    index_1("{row(idx1)}");\n'
    if idx2 is None:
        return s + f'{ind}    values("{row(vals)}");\n{ind}}}\n'
    s += f'{ind}    index_2("{row(idx2)}");\n{ind}    values('
    s += (", \\\n" + ind + "        ").join(f'"{row(r)}"' for r in vals)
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


def limit_load(loads, tables, limit=None):
    """The load at which the worst of `tables` (slew x load) reaches limit
    (MAX_TRANSITION by default), linear between grid loads; the last grid
    load when it is never reached."""
    limit = MAX_TRANSITION if limit is None else limit
    worst = [max(t[i][j] for t in tables for i in range(len(t))) for j in range(len(loads))]
    for j in range(1, len(loads)):
        if worst[j] > limit:
            if worst[j - 1] >= limit:
                return loads[j - 1]
            return loads[j - 1] + (limit - worst[j - 1]) / (worst[j] - worst[j - 1]) * (loads[j] - loads[j - 1])
    return loads[-1]
