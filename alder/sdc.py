"""A block's constraints as OpenSTA holds them, compared with a spec.

    commands(path)                 -> [(line, name, words)]  an SDC file, command by command
    view(libs, verilog, top, sdc, wd) -> dict  OpenSTA reads the netlist and the SDC,
                                      answers queries (units, clocks, port loads) and
                                      writes back what it holds (write_sdc, parsed)
    compare(view, spec)            -> [problem]  empty when the view equals the spec

compare() asserts, within a relative 1e-6: one clock, its name, source port,
period and waveform; on every non-clock input and on every output a delay
against the clock's rising edge for min and max, rise and fall, equal to the
spec; the pin load on every output (min and max, rise and fall), no wire load
and no load on inputs; one set_max_transition on the design; every timing
derate (early and late) equal to the spec; and no command outside the spec,
neither in OpenSTA's write-back nor in the SDC file itself.
"""
import math
import os
import re

from alder import AlderError

RTOL = 1e-6
RF, MM = ("rise", "fall"), ("min", "max")
# option words: those that take a value, and flags, per command we read
KEYS = {"set_input_delay": {"-clock", "-reference_pin"}, "set_output_delay": {"-clock", "-reference_pin"},
        "create_clock": {"-name", "-period", "-waveform", "-comment"}}
FLAGS = {
    "set_input_delay": {"-rise", "-fall", "-min", "-max", "-clock_fall", "-add_delay",
                        "-network_latency_included", "-source_latency_included"},
    "set_load": {"-rise", "-fall", "-min", "-max", "-pin_load", "-wire_load", "-subtract_pin_load"},
    "set_max_transition": {"-rise", "-fall", "-clock_path", "-data_path"},
    "set_timing_derate": {"-early", "-late", "-rise", "-fall", "-clock", "-data",
                          "-net_delay", "-cell_delay", "-cell_check"},
    "create_clock": {"-add"},
}
FLAGS["set_output_delay"] = FLAGS["set_input_delay"]


# ---------------------------------------------------------------- reading SDC text
def _depth(text):
    d, esc = 0, False
    for ch in text:
        if esc:
            esc = False
        elif ch == "\\":
            esc = True
        elif ch in "[{":
            d += 1
        elif ch in "]}":
            d -= 1
    return d


def words(text):
    """Tcl-like words: whitespace separated; [..], {..} and ".." kept whole."""
    out, cur, d, quote, esc = [], "", 0, False, False
    for ch in text:
        if esc:
            cur, esc = cur + ch, False
        elif ch == "\\":
            cur, esc = cur + ch, True
        elif ch == '"' and d == 0:
            quote = not quote
            cur += ch
        elif ch in "[{" and not quote:
            d, cur = d + 1, cur + ch
        elif ch in "]}" and not quote:
            d, cur = d - 1, cur + ch
        elif ch.isspace() and d == 0 and not quote:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


def _split(ws):
    """Words of several ';'-separated commands -> one list per command."""
    cmds = [[]]
    for w in ws:
        if w == ";":
            cmds.append([])
        else:
            cmds[-1].append(w)
    return [c for c in cmds if c]


def commands(path):
    """[(line number, command name, [words])] of an SDC file; a bad file
    raises AlderError naming the file and line."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise AlderError(f"{path}: cannot read ({e.strerror})")
    out, buf, start = [], "", 0
    for n, line in enumerate(lines, 1):
        if not buf:
            start = n
            if not line.strip() or line.lstrip().startswith("#"):
                continue
        if line.endswith("\\"):
            buf += line[:-1] + " "
            continue
        buf += line
        d = _depth(buf)
        if d < 0:
            raise AlderError(f"{path}:{start}: unbalanced ']' or '}}'")
        if d > 0:
            buf += "\n"
            continue
        for w in _split(words(buf.replace(";", " ; "))):
            out.append((start, w[0], w[1:]))
        buf = ""
    if buf:
        raise AlderError(f"{path}:{start}: command not closed (unbalanced '[' or '{{' or a trailing '\\')")
    return out


def objects(word):
    """'[get_ports {a b}]' -> ('get_ports', ['a', 'b']); a bare word -> ('', [word])."""
    if not (word.startswith("[") and word.endswith("]")):
        return "", [word.strip("{}")]
    w = words(word[1:-1])
    names = []
    for a in w[1:]:
        if not a.startswith("-"):
            names += a.strip("{}").split()
    return w[0], names


def _options(where, name, args):
    """(keys {opt: value}, flags set, positional words); unknown options raise."""
    keys, flags, pos = {}, set(), []
    i = 0
    while i < len(args):
        a = args[i]
        if a in KEYS.get(name, ()):
            if i + 1 >= len(args):
                raise AlderError(f"{where}: {name} {a} has no value")
            keys[a], i = args[i + 1], i + 2
            continue
        if a in FLAGS.get(name, ()):
            flags.add(a)
        elif re.match(r"-[a-z_]+$", a):
            raise AlderError(f"{where}: {name}: option {a} is not one alder reads")
        else:
            pos.append(a)
        i += 1
    return keys, flags, pos


def _num(where, text):
    try:
        return float(text)
    except ValueError:
        raise AlderError(f"{where}: {text!r} is not a number")


def _sides(flags, a, b):
    """Which of a/b a command sets: both unless one is named."""
    named = [x for x in (a, b) if "-" + x in flags]
    return named or [a, b]


# ---------------------------------------------------------------- OpenSTA's view
def _tcl(libs, verilog, top, sdc, dump):
    t = "".join(f"read_liberty {{{p}}}\n" for p in libs)
    return t + f"""read_verilog {{{verilog}}}
link_design {top}
read_sdc {{{sdc}}}
report_units
write_sdc -digits 9 -no_timestamp {{{dump}}}
foreach c [all_clocks] {{
  set src {{}}
  foreach s [get_property $c sources] {{ lappend src [get_full_name $s] }}
  puts "CLOCK [get_name $c] [sta::Clock_period $c] {{[sta::Clock_waveform $c]}} {{$src}}"
}}
foreach p [all_inputs] {{
  puts "IN [get_full_name $p] [sta::port_ext_pin_cap $p max] [sta::port_ext_wire_cap $p max]"
}}
foreach p [all_outputs] {{
  puts "OUT [get_full_name $p] [sta::port_ext_pin_cap $p min] [sta::port_ext_pin_cap $p max] \
[sta::port_ext_wire_cap $p min] [sta::port_ext_wire_cap $p max]"
}}
"""


def view(libs, verilog, top, sdc, wd):
    """Run OpenSTA on (libs, verilog, sdc) in wd; return what it holds."""
    from alder.tools import run
    os.makedirs(wd, exist_ok=True)
    dump = os.path.join(wd, "sta_view.sdc")
    if os.path.exists(dump):
        os.remove(dump)
    with open(os.path.join(wd, "sdc_view.tcl"), "w") as f:
        f.write(_tcl(libs, verilog, top, os.path.abspath(sdc), dump))
    out = run(["sta", "-no_splash", "-exit", "sdc_view.tcl"], wd, "sdc_view.log", check_rc=False)
    err = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    if err or not os.path.isfile(dump):
        raise AlderError(f"OpenSTA could not read {sdc}: " + ("; ".join(err[:3]) or "no write_sdc output")
                         + f" (see {os.path.join(wd, 'sdc_view.log')})")
    v = {"sdc": sdc, "dump": dump, "units": {}, "clocks": {}, "inputs": {}, "outputs": {}}
    for l in out.splitlines():
        m = re.match(r"\s*(time|capacitance)\s+(\S+)$", l)
        if m:
            v["units"][m.group(1)] = m.group(2)
        m = re.match(r"CLOCK (\S+) (\S+) \{(.*)\} \{(.*)\}$", l)
        if m:
            v["clocks"][m.group(1)] = {"period": float(m.group(2)) * 1e9,
                                       "waveform": [float(x) * 1e9 for x in m.group(3).split()],
                                       "sources": m.group(4).split()}
        t = l.split()
        if t[:1] == ["IN"]:
            v["inputs"][t[1]] = {"pin_cap": float(t[2]) * 1e15, "wire_cap": float(t[3]) * 1e15}
        elif t[:1] == ["OUT"]:
            v["outputs"][t[1]] = {"pin_cap": [float(t[2]) * 1e15, float(t[3]) * 1e15],
                                  "wire_cap": [float(t[4]) * 1e15, float(t[5]) * 1e15]}
    v["held"] = _held(dump)
    return v


def _held(dump):
    """The write_sdc text of OpenSTA, as tables."""
    h = {"commands": [], "delay": {}, "load": {}, "max_transition": [], "derate": []}
    for n, name, args in commands(dump):
        where = f"{dump}:{n}"
        h["commands"].append((n, name))
        if name not in FLAGS:
            continue
        keys, flags, pos = _options(where, name, args)
        if name in ("set_input_delay", "set_output_delay", "set_load"):
            if len(pos) != 2:
                raise AlderError(f"{where}: {name}: expected a value and ports, found {pos}")
            value = _num(where, pos[0])
            odd = sorted(flags - {"-rise", "-fall", "-min", "-max", "-add_delay", "-pin_load"})
            odd += sorted(k for k in keys if k != "-clock")
            clock = objects(keys.get("-clock", ""))[1] if "-clock" in keys else []
            table = h["load"] if name == "set_load" else h["delay"]
            for port in objects(pos[1])[1]:
                for rf in _sides(flags, *RF):
                    for mm in _sides(flags, *MM):
                        table[(name, port, rf, mm)] = (value, clock, odd, n)
        elif name == "set_max_transition":
            h["max_transition"].append((n, _num(where, pos[0]) if pos else None,
                                        objects(pos[1])[0] if len(pos) > 1 else "", sorted(flags)))
        elif name == "set_timing_derate":
            value = _num(where, pos[0]) if pos else None
            for el in _sides(flags, "early", "late"):
                h["derate"].append((n, el, value, sorted(flags), pos[1:]))
    return h


# ---------------------------------------------------------------- comparison
def _eq(a, b):
    return a is not None and math.isclose(a, b, rel_tol=RTOL, abs_tol=1e-12)


def compare(v, spec):
    """Problems (file:line where known) of view v against spec; [] = as specified."""
    bad = []
    if v["units"].get("time") != "1ns" or v["units"].get("capacitance") != "1pF":
        bad.append(f"OpenSTA units {v['units']}, expected time 1ns and capacitance 1pF")
    c = spec["clock"]
    if sorted(v["clocks"]) != [c["name"]]:
        bad.append(f"clocks {sorted(v['clocks'])}, spec: one clock {c['name']}")
    clk = v["clocks"].get(c["name"])
    if clk:
        if clk["sources"] != [c["port"]]:
            bad.append(f"clock {c['name']} on {clk['sources']}, spec: port {c['port']}")
        if not _eq(clk["period"], c["period_ns"]):
            bad.append(f"clock {c['name']} period {clk['period']:.9g} ns, spec {c['period_ns']}")
        wf = clk["waveform"]
        if len(wf) != len(c["waveform_ns"]) or not all(map(_eq, wf, c["waveform_ns"])):
            bad.append(f"clock {c['name']} waveform {[round(x, 9) for x in wf]} ns, spec {c['waveform_ns']}")
    h = v["held"]
    ports = {"set_input_delay": [p for p in v["inputs"] if p != c["port"]],
             "set_output_delay": list(v["outputs"])}
    for cmd, want in (("set_input_delay", spec["input_delay_ns"]), ("set_output_delay", spec["output_delay_ns"])):
        for p in ports[cmd]:
            for rf in RF:
                for mm in MM:
                    got = h["delay"].get((cmd, p, rf, mm))
                    if got is None:
                        bad.append(f"{p}: no {cmd} {mm} {rf}")
                    elif not _eq(got[0], want) or got[1] != [c["name"]] or got[2]:
                        bad.append(f"{v['dump']}:{got[3]}: {p} {cmd} {mm} {rf} {got[0]:.9g} ns -clock"
                                   f" {' '.join(got[1]) or '(none)'} {' '.join(got[2])}".rstrip()
                                   + f", spec {want} ns -clock {c['name']}")
        extra = sorted({k[1] for k in h["delay"] if k[0] == cmd} - set(ports[cmd]))
        if extra:
            bad.append(f"{cmd} on {extra}, spec: only {'non-clock inputs' if 'input' in cmd else 'outputs'}")
    want = spec["output_load_fF"]
    for p, o in v["outputs"].items():
        if not all(_eq(x, want) for x in o["pin_cap"]) or any(o["wire_cap"]):
            bad.append(f"{p}: load pin {[round(x, 6) for x in o['pin_cap']]} wire {o['wire_cap']} fF (min, max),"
                       f" spec pin {want} fF, no wire load")
        for rf in RF:
            for mm in MM:
                got = h["load"].get(("set_load", p, rf, mm))
                if got is None or not _eq(got[0] * 1e3, want) or got[2]:
                    bad.append(f"{p}: set_load {mm} {rf} " + (f"{got[0]:.9g} pF {' '.join(got[2])}".rstrip()
                               if got else "missing") + f", spec {want} fF pin load")
    loaded = sorted(p for p, i in v["inputs"].items() if i["pin_cap"] or i["wire_cap"])
    loaded += sorted({k[1] for k in h["load"]} - set(v["outputs"]))
    if loaded:
        bad.append(f"load on {sorted(set(loaded))}, spec: loads on outputs only")
    mt = h["max_transition"]
    want = spec["max_transition_ns"]
    if len(mt) != 1 or mt[0][2] != "current_design" or mt[0][3] or not _eq(mt[0][1], want):
        bad.append(f"set_max_transition {[(x[1], x[2], x[3]) for x in mt] or 'missing'},"
                   f" spec one: {want} ns on [current_design]")
    for n, el, value, flags, objs in h["derate"]:
        if not _eq(value, spec["derate"][el]) or objs:
            bad.append(f"{v['dump']}:{n}: set_timing_derate {el} {value} {' '.join(flags)} {' '.join(objs)},"
                       f" spec {el} {spec['derate'][el]} (no derate)")
    allowed = set(spec["commands"])
    for path, cmds in ((v["dump"], h["commands"]),
                       (v["sdc"], [(n, name) for n, name, _ in commands(v["sdc"])])):
        for n, name in cmds:
            if name not in allowed:
                bad.append(f"{path}:{n}: {name} is not in the spec")
    return bad
