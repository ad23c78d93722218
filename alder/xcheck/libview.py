"""The Liberty file under test, read for the cross-check with the
liberty-parser package (not alder.liberty's own reader), into plain data:

    View(path)  .cell .corner .section .vdd .temp .units .thresholds
                .inputs  {pin: {capacitance, rise_capacitance, fall_capacitance, clock,
                                power: {rise_power|fall_power: Table}, powers: [(when, {..: Table})]}}
                .outputs {name: {name, function, max_capacitance, max_transition}}
                .output  the one output of a combinational cell (None for a flop)
                .arcs    [{pin, out, sense, type, tables: {cell_rise|...: Table}, power: {rise_power|fall_power: Table}}]
                .constraints [{pin, related, type, tables: {rise_constraint|fall_constraint: Table}}]
                         (Table.slews: related pin transition, .loads: constrained pin transition)
                .ff      {names, clocked_on, next_state, clear, preset} or None
                .leakage [(when, value)]   .cell_leakage_power

Every number is converted to SI (s, F, W, J) from the file's own unit
attributes, so a value written in the wrong unit shows up as a wrong value.
"""
import os
import re

from alder import AlderError

TIME = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6}
CAP = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
POWER = {"1nW": 1e-9, "1pW": 1e-12, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
VOLT = {"1V": 1.0, "1mV": 1e-3}
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)
RELATED, CONSTRAINED = "related_pin_transition", "constrained_pin_transition"
FF_ATTRS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")


def _s(v):
    return str(v).strip().strip('"')


class Table:
    """A lookup table: axes (slew in s, load in F; load None for 1-D) and values (SI)."""

    def __init__(self, slews, loads, values):
        self.slews, self.loads, self.values = slews, loads, values

    def at(self, i, j=None):
        if self.slews is None:
            return self.values[0]
        return self.values[i] if self.loads is None else self.values[i][j]

    def interp(self, slew, load=None):
        """Linear interpolation on each axis (what an STA tool does inside the grid)."""
        def seg(xs, x):
            k = max(0, min(len(xs) - 2, sum(1 for v in xs if v <= x) - 1))
            return k, (x - xs[k]) / (xs[k + 1] - xs[k])
        if self.slews is None:                       # a scalar
            return self.values[0]
        i, u = seg(self.slews, slew)
        if self.loads is None:
            return (1 - u) * self.values[i] + u * self.values[i + 1]
        j, w = seg(self.loads, load)
        v = self.values
        return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
                + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


class View:
    def __init__(self, path):
        from liberty.parser import parse_liberty
        if not os.path.isfile(path):
            raise AlderError(f"xcheck: no Liberty file {path}")
        self.path = path
        try:
            lib = parse_liberty(open(path).read())
        except Exception as e:            # the parser's own errors carry the position
            raise AlderError(f"xcheck: {path}: not readable Liberty: {e}") from None
        self.lib = lib
        self._units(lib)
        self.corner = _s(lib["default_operating_conditions"])
        m = re.match(r"([a-z]{2})_", self.corner)
        if not m:
            raise AlderError(f"xcheck: {path}: corner name {self.corner!r} does not start with a process (tt_, ss_, ff_)")
        self.section = m.group(1)
        oc = [g for g in lib.get_groups("operating_conditions") if _s(g.args[0]) == self.corner]
        if len(oc) != 1:
            raise AlderError(f"xcheck: {path}: no operating_conditions {self.corner}")
        self.vdd = float(oc[0]["voltage"]) * self.volt
        self.temp = float(oc[0]["temperature"])
        self.thresholds = {k: float(lib[k]) for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")}
        self.default_max_transition = float(lib["default_max_transition"]) * self.time
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for g in lib.get_groups(kind):
                self.templates[_s(g.args[0])] = (_s(g["variable_1"]), _s(g["variable_2"]) if g["variable_2"] else None)
        cells = lib.get_groups("cell")
        if len(cells) != 1:
            raise AlderError(f"xcheck: {path}: expected one cell, found {len(cells)}")
        self._cell(cells[0])

    def _units(self, lib):
        def pick(table, key, what):
            if key not in table:
                raise AlderError(f"xcheck: {self.path}: {what} {key!r} not known")
            return table[key]
        self.time = pick(TIME, _s(lib["time_unit"]), "time_unit")
        self.volt = pick(VOLT, _s(lib["voltage_unit"]), "voltage_unit")
        self.leak_unit = pick(POWER, _s(lib["leakage_power_unit"]), "leakage_power_unit")
        cu = [a.value for a in lib.attributes if a.name == "capacitive_load_unit"]
        if len(cu) != 1:
            raise AlderError(f"xcheck: {self.path}: one capacitive_load_unit expected")
        n, u = cu[0]
        self.cap = float(n) * pick(CAP, _s(u).lower(), "capacitive_load_unit")
        self.energy = self.cap * self.volt ** 2          # internal power tables: C x V^2

    def _table(self, g, scale):
        tmpl = _s(g.args[0])
        if tmpl == "scalar":
            return Table(None, None, [float(x) * scale for x in g.get_array("values").flatten()][:1])
        if tmpl not in self.templates:
            raise AlderError(f"xcheck: {self.path}: table template {tmpl} not defined")
        v1, v2 = self.templates[tmpl]
        idx1 = [float(x) for x in g.get_array("index_1").flatten()]
        vals = g.get_array("values")
        if v2 is None:
            if v1 not in SLEW_VARS:
                raise AlderError(f"xcheck: {self.path}: template {tmpl}: variable_1 {v1} not a slew")
            return Table([x * self.time for x in idx1], None, [float(x) * scale for x in vals.flatten()])
        idx2 = [float(x) for x in g.get_array("index_2").flatten()]
        if v1 in SLEW_VARS and v2 in LOAD_VARS:
            slews, loads, rows = idx1, idx2, vals.tolist()
        elif v1 in LOAD_VARS and v2 in SLEW_VARS:
            slews, loads, rows = idx2, idx1, vals.T.tolist()
        else:
            raise AlderError(f"xcheck: {self.path}: template {tmpl}: variables {v1}, {v2} not slew x load")
        if len(rows) != len(slews) or any(len(r) != len(loads) for r in rows):
            raise AlderError(f"xcheck: {self.path}: table {g.group_name} shape differs from its indices")
        return Table([x * self.time for x in slews], [y * self.cap for y in loads],
                     [[float(x) * scale for x in r] for r in rows])

    def _ctable(self, g):
        """A constraint table: slews = related pin transition, loads =
        constrained pin transition (None for a 1-D table)."""
        tmpl = _s(g.args[0])
        if tmpl not in self.templates:
            raise AlderError(f"xcheck: {self.path}: table template {tmpl} not defined")
        v1, v2 = self.templates[tmpl]
        ax = {1: [float(x) * self.time for x in g.get_array("index_1").flatten()]}
        if v2 is not None:
            ax[2] = [float(x) * self.time for x in g.get_array("index_2").flatten()]
        vals = g.get_array("values")
        if v2 is None:
            if v1 not in (RELATED, CONSTRAINED):
                raise AlderError(f"xcheck: {self.path}: template {tmpl}: variable_1 {v1} not a pin transition")
            return Table(ax[1], None, [float(x) * self.time for x in vals.flatten()])
        if (v1, v2) == (RELATED, CONSTRAINED):
            rel, con, rows = ax[1], ax[2], vals.tolist()
        elif (v1, v2) == (CONSTRAINED, RELATED):
            rel, con, rows = ax[2], ax[1], vals.T.tolist()
        else:
            raise AlderError(f"xcheck: {self.path}: template {tmpl}: variables {v1}, {v2} not related x constrained")
        if len(rows) != len(rel) or any(len(r) != len(con) for r in rows):
            raise AlderError(f"xcheck: {self.path}: table {g.group_name} shape differs from its indices")
        return Table(rel, con, [[float(x) * self.time for x in r] for r in rows])

    def _pin_number(self, name, p, k):
        """An input pin's attribute k in SI (a capacitance): missing or not a number fails, naming it."""
        try:
            return float(p[k]) * self.cap
        except (TypeError, ValueError):
            raise AlderError(f"xcheck: {self.path}: pin {name} {k} is {p[k]!r}, not a number") from None

    def _powers(self, p):
        """[(when or None, related_pin or None, {rise_power|fall_power: Table})] of a pin."""
        return [(_s(ip["when"]) if ip["when"] is not None else None,
                 _s(ip["related_pin"]) if ip["related_pin"] is not None else None,
                 {n: self._table(t, self.energy) for n in ("rise_power", "fall_power") for t in ip.get_groups(n)})
                for ip in p.get_groups("internal_power")]

    def _cell(self, c):
        self.cell = _s(c.args[0])
        self.cell_leakage_power = float(c["cell_leakage_power"]) * self.leak_unit
        self.leakage = [(_s(g["when"]), float(g["value"]) * self.leak_unit) for g in c.get_groups("leakage_power")]
        ffs = c.get_groups("ff")
        if len(ffs) > 1:
            raise AlderError(f"xcheck: {self.path}: more than one ff group")
        self.ff = None
        if ffs:
            g = ffs[0]
            self.ff = dict(names=tuple(_s(a) for a in g.args),
                           **{k: (_s(g[k]) if g[k] is not None else None) for k in FF_ATTRS})
        self.inputs, self.arcs, self.constraints, self.outputs = {}, [], [], {}
        outs = []
        for p in c.get_groups("pin"):
            name, d = _s(p.args[0]), _s(p["direction"])
            if d == "input":
                e = {k: self._pin_number(name, p, k) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
                e["clock"] = _s(p["clock"]) == "true" if p["clock"] is not None else False
                e["powers"] = [(w, tabs) for w, _, tabs in self._powers(p)]
                e["power"] = dict(e["powers"][0][1]) if e["powers"] else {}
                self.inputs[name] = e
                for t in p.get_groups("timing"):
                    tabs = {n: self._ctable(g) for n in ("rise_constraint", "fall_constraint") for g in t.get_groups(n)}
                    self.constraints.append(dict(pin=name, related=_s(t["related_pin"]), type=_s(t["timing_type"]),
                                                 tables=tabs))
            elif d == "output":
                outs.append((name, p))
        if len(outs) != 1 and self.ff is None:
            raise AlderError(f"xcheck: {self.path}: one output pin expected, found {len(outs)}")
        for name, p in outs:
            mt = p["max_transition"]
            self.outputs[name] = dict(name=name, function=_s(p["function"]),
                                      max_capacitance=float(p["max_capacitance"]) * self.cap,
                                      max_transition=(float(mt) * self.time if mt is not None
                                                      else self.default_max_transition))
            power = {}
            for _, rp, tabs in self._powers(p):
                power.setdefault(rp, {}).update(tabs)
            for t in p.get_groups("timing"):
                rp = _s(t["related_pin"])
                tabs = {n: self._table(g, self.time) for n in ("cell_rise", "cell_fall", "rise_transition",
                                                                "fall_transition") for g in t.get_groups(n)}
                self.arcs.append(dict(pin=rp, out=name, sense=_s(t["timing_sense"] or "non_unate"),
                                      type=_s(t["timing_type"] or "combinational"), tables=tabs,
                                      power=power.get(rp, {})))
        self.output = self.outputs[outs[0][0]] if self.ff is None else None
