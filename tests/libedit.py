"""Edits of Liberty text as alder.liberty writes it, for damaged copies in
the tests: find a group by what it is and what it relates to, then change a
table, an attribute or an index inside it."""
import re


def _groups(text, header):
    """[(start, end)] of every group `header {...}` (brace matched)."""
    out = []
    for m in re.finditer(header + r"\s*\{", text):
        depth = 0
        for k in range(m.end() - 1, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                out.append((m.start(), k + 1))
                break
    return out


def _inner(text, outer, header, attr=None, value=None):
    """The group `header` inside span `outer` whose text has `attr : "value"`."""
    a, b = outer
    for s in _groups(text[a:b], header):
        if attr is None or f'{attr} : "{value}"' in text[a + s[0]:a + s[1]]:
            return a + s[0], a + s[1]
    raise KeyError(f"no {header} with {attr} {value}")


def span(text, where):
    """where: ("timing", pin) | ("out_power", pin) | ("pin", pin) | ("pin_power", pin)
    | ("leakage", when) | ("output",) | ("cell",); for a cell with several
    outputs (a flop): ("arc", output, related pin[, timing_type]) its timing group,
    ("arc_power", output, related pin) its internal_power group,
    ("check", pin, timing_type) an input pin's timing check (setup_rising, ...)."""
    kind, arg = where[0], where[1] if len(where) > 1 else None
    if kind == "arc":
        outer = span(text, ("pin", where[1]))
        if len(where) > 3:
            a, b = outer
            for g in _groups(text[a:b], r"timing \(\)"):
                t = text[a + g[0]:a + g[1]]
                if f'related_pin : "{where[2]}"' in t and f'timing_type : "{where[3]}"' in t:
                    return a + g[0], a + g[1]
            raise KeyError(where)
        return _inner(text, outer, r"timing \(\)", "related_pin", where[2])
    if kind == "arc_power":
        return _inner(text, span(text, ("pin", where[1])), r"internal_power \(\)", "related_pin", where[2])
    if kind == "check":
        return _inner(text, span(text, ("pin", where[1])), r"timing \(\)", "timing_type", where[2])
    if kind == "cell":
        return _groups(text, r'cell \("\w+"\)')[0]
    if kind in ("pin", "output"):
        pins = _groups(text, r'pin \("\w+"\)')
        if kind == "output":
            return next(s for s in pins if 'direction : "output"' in text[s[0]:s[1]])
        return next(s for s in pins if text[s[0]:s[1]].startswith(f'pin ("{arg}")'))
    if kind == "pin_power":
        a, b = span(text, ("pin", arg))
        s = _groups(text[a:b], r"internal_power \(\)")[0]
        return a + s[0], a + s[1]
    if kind == "leakage":
        return next(s for s in _groups(text, r"leakage_power \(\)") if f'when : "{arg}"' in text[s[0]:s[1]])
    header = {"timing": r"timing \(\)", "out_power": r"internal_power \(\)"}[kind]
    a, b = span(text, ("output",))
    s = next(s for s in _groups(text[a:b], header) if f'related_pin : "{arg}"' in text[a + s[0]:a + s[1]])
    return a + s[0], a + s[1]


def _table(text, where, name):
    a, b = span(text, where)
    m = re.compile(name + r' \("\w+"\) \{(.*?)\}', re.S).search(text, a, b)
    return m


def _rows(values):
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', values)]


def edit_table(text, where, name, fn):
    """values of table `name` in `where` replaced by fn(rows) (rows: lists of floats)."""
    m = _table(text, where, name)
    v = re.search(r"values\((.*?)\);", m.group(1), re.S)
    a, b = m.start(1) + v.start(1), m.start(1) + v.end(1)
    new = ", \\\n".join('"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in fn(_rows(text[a:b])))
    return text[:a] + new + text[b:]


def table(text, where, name):
    m = _table(text, where, name)
    return _rows(re.search(r"values\((.*?)\);", m.group(1), re.S).group(1))


def edit_point(text, where, name, i, j, fn):
    """One value of a table: fn(old) -> new; j None for a 1-D table."""
    def f(rows):
        rows = [list(r) for r in rows]
        if len(rows) == 1 and j is None:
            rows[0][i] = fn(rows[0][i])
        else:
            rows[i][j] = fn(rows[i][j])
        return rows
    return edit_table(text, where, name, f)


def swap_tables(text, where, n1, n2):
    a, b = table(text, where, n1), table(text, where, n2)
    return edit_table(edit_table(text, where, n1, lambda _: b), where, n2, lambda _: a)


def swap_index(text, where, name):
    m = _table(text, where, name)
    body = m.group(1)
    i1 = re.search(r'index_1\("([^"]*)"\)', body).group(1)
    i2 = re.search(r'index_2\("([^"]*)"\)', body).group(1)
    new = body.replace(f'index_1("{i1}")', "@1@").replace(f'index_2("{i2}")', f'index_2("{i1}")')
    new = new.replace("@1@", f'index_1("{i2}")')
    return text[:m.start(1)] + new + text[m.end(1):]


def attr(text, where, name):
    a, b = span(text, where)
    return re.compile(r"\n\s*" + name + r' : "?([^;"]*)"?;').search(text, a, b).group(1)


def edit_attr(text, where, name, fn):
    """The first `name : value;` directly in `where` (not the leakage/pin
    groups inside a cell: give the innermost group)."""
    a, b = span(text, where)
    m = re.compile(r"(\n\s*" + name + r' : )("?)([^;"]*)("?);').search(text, a, b)
    new = fn(m.group(3))
    if not isinstance(new, str):
        new = f"{new:.10f}"
    return text[:m.start(3)] + new + text[m.end(3):]


TABLES = {"cell_rise": ("timing", "cell_rise"), "cell_fall": ("timing", "cell_fall"),
          "rise_transition": ("timing", "rise_transition"), "fall_transition": ("timing", "fall_transition"),
          "rise_power": ("out_power", "rise_power"), "fall_power": ("out_power", "fall_power"),
          "pin_rise_power": ("pin_power", "rise_power"), "pin_fall_power": ("pin_power", "fall_power")}
ATTRS = {"capacitance": ("pin", "capacitance"), "rise_capacitance": ("pin", "rise_capacitance"),
         "fall_capacitance": ("pin", "fall_capacitance"), "leakage": ("leakage", "value"),
         "cell_leakage_power": ("cell", "cell_leakage_power"), "max_capacitance": ("output", "max_capacitance")}


def figure(kind, at=None, i=3, j=3):
    """figure(kind, pin or when, i, j)(f) -> an edit of the text that applies
    f to that one figure (a table point, j ignored on 1-D tables, or a value)."""
    def with_fn(f):
        def edit(text):
            if kind in TABLES:
                w, name = TABLES[kind]
                return edit_point(text, (w, at), name, i, None if w == "pin_power" else j, f)
            w, name = ATTRS[kind]
            return edit_attr(text, (w, at) if at else (w,), name, lambda v: f(float(v)))
        return edit
    return with_fn


def swap_attrs(text, w1, w2, name):
    """The values of attribute `name` of groups w1 and w2 exchanged (e.g. two
    timing_type labels)."""
    v1, v2 = attr(text, w1, name), attr(text, w2, name)
    a1, a2 = span(text, w1), span(text, w2)
    first, second = (w1, v2), (w2, v1)
    if a1[0] > a2[0]:
        first, second = second, first
    text = edit_attr(text, second[0], name, lambda _: second[1])      # the later group first: spans stay valid
    return edit_attr(text, first[0], name, lambda _: first[1])


def drop_table(text, where, name):
    """The table group `name` (cell_fall, rise_power, ...) inside span `where` removed."""
    a, b = span(text, where)
    g = _groups(text[a:b], name + r' \("\w+"\)')
    if len(g) != 1:
        raise KeyError(f"{len(g)} {name} tables in {where}")
    return text[:a + g[0][0]] + text[a + g[0][1]:]


def scalar_table(text, where, name):
    """The energy table `name` inside span `where` made a scalar 0.0 (as the
    writer leaves an edge it has no figures for)."""
    a, b = span(text, where)
    g = _groups(text[a:b], name + r' \("\w+"\)')
    if len(g) != 1:
        raise KeyError(f"{len(g)} {name} tables in {where}")
    return text[:a + g[0][0]] + f'{name} ("scalar") {{\n    values("0.0000000000");\n}}' + text[a + g[0][1]:]


def scale_table(text, where, name, factor):
    """Every value of a table multiplied by factor."""
    return edit_table(text, where, name, lambda rows: [[x * factor for x in r] for r in rows])


# ---------------------------------------------------------------- a flop's Liberty (by pin and timing type)

def edit_file(path, fn):
    """The file's text replaced by fn(text), which must change it."""
    with open(path) as f:
        text = f.read()
    new = fn(text)
    assert new != text
    with open(path, "w") as f:
        f.write(new)


def pin_span(text, pin):
    return next(s for s in _groups(text, r'pin \("\w+"\)') if text[s[0]:s[1]].startswith(f'pin ("{pin}")'))


def timing_span(text, pin, ttype, related=None):
    a, b = pin_span(text, pin)
    for s, e in _groups(text[a:b], r"timing \(\)"):
        g = text[a + s:a + e]
        if f'timing_type : "{ttype}"' in g and (related is None or f'related_pin : "{related}"' in g):
            return a + s, a + e
    raise AssertionError(f"no {ttype} timing on {pin}")


def table_values(text, span, table):
    m = re.compile(table + r' \("\w+"\) \{.*?values\((.*?)\);', re.S).search(text, *span)
    return m.start(1), m.end(1), [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m.group(1))]


def set_values(text, span, table, fn):
    a, b, rows = table_values(text, span, table)
    new = ", \\\n".join('"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in fn(rows))
    return text[:a] + new + text[b:]


def point(fn, i, j):
    return lambda rows: [[fn(x) if (r, c) == (i, j) else x for c, x in enumerate(row)] for r, row in enumerate(rows)]


def swap_checks(text, pin, t1, t2):
    """The tables of two timing groups of one pin exchanged (labels kept)."""
    s1, s2 = timing_span(text, pin, t1), timing_span(text, pin, t2)
    g1, g2 = text[s1[0]:s1[1]], text[s2[0]:s2[1]]
    n1 = g1.replace(f'"{t1}"', f'"{t2}"')
    n2 = g2.replace(f'"{t2}"', f'"{t1}"')
    first, second = sorted([(s1, n2), (s2, n1)])
    return text[:first[0][0]] + first[1] + text[first[0][1]:second[0][0]] + second[1] + text[second[0][1]:]


def relabel(text, pin, related, old, new):
    a, b = timing_span(text, pin, old, related)
    return text[:a] + text[a:b].replace(f'timing_type : "{old}"', f'timing_type : "{new}"') + text[b:]
