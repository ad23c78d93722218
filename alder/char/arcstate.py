"""A flop's delay tables from its states saved once (alder.char.delay
holds the sequence of windows, alder.char.flop the figures).

The delay sequence (delay.flop_windows) walks the flop through every
clock/data state and history its arcs need; most of its windows only set up
the next state (on al_dfbbp2h_1: 18 arc windows of 78, and they took about a
fifth of a point's transient).  Here the sequence runs ONCE per corner
(prep_deck: fast ramps, the smallest loads) and every DUT node's voltage is
saved at the start of each arc window; then each arc is simulated on the
kit's whole slew x load grid from that state (arc_deck: `.ic` of every DUT
node, so the operating point holds the saved state, floating stack nodes
included), the arc's edge at T0 and, at the mid slew, its release after it
(whose charge gives the pin capacitance), as in the sequence.

    prep_deck(cell, flop, corner, net, outs) -> (deck text, raw file name, starts)
    saved_states(raw path, starts, wins) -> {window n: {"v(x<k>.<net>)": V}}
    measured(wins) -> [(n, windows its deck measures)]
    arc_deck(cell, flop, corner, net, points, outs, mid, wins, n, sub, state) -> deck text
"""
import numpy as np

from alder import AlderError
from alder.char import delay, states as st
from alder.char.deck import DELAY_OPTIONS, CORNERS, head, node, tmax, wave_dut

T0 = 0.3          # ns: the arc's edge (the saved state holds from t = 0)
PREP_LOAD = 0.0005    # pF: each output's load in the sequence run once (the kit grids' smallest)
RAW = "prep_{corner}.raw"


def _nets(pex, name):
    """The nets of subckt `name` in the netlist file pex (ports included):
    every node of its element lines."""
    out, inside = [], False
    lines = open(pex).read().replace("\n+", " ").splitlines()
    for l in lines:
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and t[1] == name:
            inside = True
            continue
        if t[0].lower() == ".ends":
            inside = False
        if not inside or t[0].startswith("."):
            continue
        c = t[0][0].upper()
        k = {"R": 2, "C": 2, "D": 2, "M": 4}.get(c)
        if c == "X":
            k = next((i for i in range(1, len(t)) if "=" in t[i]), len(t)) - 2
        if k:
            out += t[1:1 + k]
    return sorted(set(out))


def prep_deck(cell, flop, corner, net, outs):
    """The whole delay sequence once, fast ramps and the smallest loads,
    saving every DUT net: (text, raw file, start of each window in ns)."""
    pex, ports = net[:2]
    vdd = CORNERS[corner]["vdd"]
    wins = delay.flop_windows(flop)
    starts, _ = delay.window_starts(wins)
    wd = delay.widths(st.FAST * delay.SLEW_FRAC, PREP_LOAD, corner, False)
    t, at = delay.T0, []
    for _, _, long_, _, kind in wins:
        at.append(t)
        t += wd[delay._wparam(kind, long_)]
    s = head(cell, corner, pex, DELAY_OPTIONS) + ".param " + " ".join(f"{k}={v:g}" for k, v in wd.items()) + "\n"
    for k, o in enumerate(outs):
        w = st.prepare(flop, cell.inputs, 0)
        for (pin, v, long_, arc, kind), t0 in zip(wins, starts):
            w.to(pin, t0, v, delay.RAMP[kind])
        s += wave_dut(k, cell, ports, w, vdd, {o: PREP_LOAD})
    nets = [n for n in _nets(pex, cell.name) if n not in ports]
    raw = RAW.format(corner=corner)
    saves = " ".join(f"v(x{k}.{n})" for k in range(len(outs)) for n in nets)
    saves += " " + " ".join(f"v({node(o, k)})" for k, o in enumerate(outs))
    s += (f".control\nsave {saves}\ntran 1p {t:.6g}n 0 {tmax(st.FAST)}p\n"
          f"let tend = time[length(time)-1]\nwrite {raw}\necho \"RESULT 0 0 $&tend\"\n.endc\n.end\n")
    return s, raw, at


def read_raw(path):
    """(names, array[points, vectors]) of an ngspice binary raw file."""
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise AlderError(f"{path}: not a binary ngspice raw file")
    hdr = data[:i].decode(errors="replace").splitlines()
    nv = int(next(l for l in hdr if l.startswith("No. Variables")).split(":")[1])
    npt = int(next(l for l in hdr if l.startswith("No. Points")).split(":")[1])
    k = hdr.index("Variables:")
    names = [hdr[k + 1 + n].split()[1] for n in range(nv)]
    arr = np.frombuffer(data[i + 8:i + 8 + 8 * nv * npt], dtype="<f8")
    if arr.size != nv * npt:
        raise AlderError(f"{path}: {arr.size} values, header says {nv} x {npt}")
    return names, arr.reshape(npt, nv)


def saved_states(path, at, wins):
    """{window n: {vector name: V}} at the start of each measured window
    n (an arc, an async pin's release): the
    last saved point at or before its start (the edge begins there)."""
    names, a = read_raw(path)
    t = a[:, names.index("time")]
    out = {}
    for n, w in enumerate(wins):
        if w[3] or w[4] == "rel":
            idx = int(np.searchsorted(t, at[n] * 1e-9 * (1 + 1e-12), side="right")) - 1
            if idx < 0:
                raise AlderError(f"{path}: no saved point before window {n} at {at[n]} ns")
            out[n] = {nm: float(a[idx, c]) for c, nm in enumerate(names) if nm.startswith("v(")}
    return out


def levels_before(flop, inputs, wins, n):
    """Each input's level at the start of window n of the sequence."""
    w = st.prepare(flop, inputs, 0)
    lv = dict(w.level)
    for pin, v, *_ in wins[:n]:
        lv[pin] = v
    return lv


def measured(wins):
    """The windows with a deck of their own: every arc (with the release
    right after it, if any) and every other release (measured at the mid
    slew only): [(n, [n, n + 1] or [n])]."""
    out = []
    for n, (pin, v, long_, arc, kind) in enumerate(wins):
        if arc:
            rel = n + 1 < len(wins) and wins[n + 1][4] == "rel" and wins[n + 1][0] == pin
            out.append((n, [n, n + 1] if rel else [n]))
        elif kind == "rel" and not (n and wins[n - 1][3] and wins[n - 1][0] == pin):
            out.append((n, [n]))
    return out


def arc_deck(cell, flop, corner, net, points, outs, mid, wins, n, sub, state):
    """Window n of the sequence `wins` (its measured windows `sub`, from
    measured(): an arc, and at the mid slew the release after it; or a
    release alone) on every point (i, j, slew, {output: load}) given (a
    release's: the mid slew's only): two DUTs, DUT k loaded on output k, each
    started from its saved state (.ic of every saved node of DUT k)."""
    pex, ports = net[:2]
    vdd = CORNERS[corner]["vdd"]
    pin, v, long_, arc, kind = wins[n]
    lv = levels_before(flop, cell.inputs, wins, n)
    pars = delay.widths(1.0, 0.001, corner, False)
    s = head(cell, corner, pex, DELAY_OPTIONS) + ".param " + " ".join(f"{k}={x:g}" for k, x in pars.items()) + " " \
        + " ".join(f"cl{k}=0.001" for k in range(len(outs))) + "\n"
    ics = []
    for k, o in enumerate(outs):
        w = st.Waves(flop, cell.inputs, lv)
        w.to(pin, f"{T0}", v, delay.RAMP[kind])
        if len(sub) == 2:
            w.to(pin, f"{T0}+twn", 1 - v, "trr")
        s += wave_dut(k, cell, ports, w, vdd, {o: f"cl{k}"})
        ics += [f"{nm}={x:.9g}" for nm, x in state.items() if nm.startswith(f"v(x{k}.") or nm == f"v({node(o, k)})"]
    s += "".join(f".ic {' '.join(ics[i:i + 40])}\n" for i in range(0, len(ics), 40))
    s += ".control\n"
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    ed = lambda x: "rise" if x else "fall"
    for i, j, slew, load in points:
        wd = delay.widths(slew, max(load.values()), corner, i == mid)
        for k, o in enumerate(outs):             # `alter`, not alterparam + reset: the circuit stays set up
            s += f"alter @v{node(pin, k)}[pwl] = [ {_pwl(lv[pin], v, wd, kind, len(sub) == 2, vdd)} ]\n"
            s += f"alter c{node(o, k)} = {load[o] * 1e-12:.6g}\n"
        tstop = arc_tstop(slew, max(load.values()), corner, wins[n], len(sub) == 2, i == mid)
        s += f"tran 1p {tstop:.6g}n 0 {tmax(wd['trn'], max(load.values())):.3g}p\nlet tend = time[length(time)-1]\n"
        m, t1 = [], T0 + wd[delay._wparam(kind, long_)]
        for k, o in enumerate(outs):
            pn, on, td = node(pin, k), node(o, k), f"td={T0:.6g}n"
            if arc:
                ov = st.out_value(flop.outputs[o], arc[2])
                a_, b_ = (lo, hi) if ov else (hi, lo)
                m += [(f"d{n}_{k}", f"trig v({pn}) val={half} {ed(v)}=1 {td} targ v({on}) val={half} {ed(ov)}=1 {td}"),
                      (f"t{n}_{k}", f"trig v({on}) val={a_} {ed(ov)}=1 {td} targ v({on}) val={b_} {ed(ov)}=1 {td}"),
                      (f"e{n}_{k}", f"integ i(vp{k}) from={T0:.6g}n to={t1:.6g}n")]
            m.append((f"q{n}_{k}", f"integ i(v{pn}) from={T0:.6g}n to={t1:.6g}n"))
            if len(sub) == 2 and i == mid:
                m.append((f"q{n + 1}_{k}", f"integ i(v{pn}) from={t1:.6g}n to={tstop:.6g}n"))
        for name, text in m:
            s += f"let {name} = 1e99\nmeas tran {name} {text}\n"
        s += f"echo \"RESULT {i} {j} $&tend " + " ".join(f"{name}=$&{name}" for name, _ in m) + "\"\n"
    return s + ".endc\n.end\n"


def _pwl(v0, v, wd, kind, rel, vdd):
    """The switching pin's PWL points (s, V) at one point: its edge at T0
    with the window's ramp, the release after the window if measured."""
    t1 = T0 + wd[delay.RAMP[kind]]
    pts = [(0, v0), (T0, v0), (t1, v)]
    if rel:
        t2 = T0 + wd["twn"]
        pts += [(t2, v), (t2 + wd["trr"], 1 - v)]
    return " ".join(f"{t * 1e-9:.9g} {x * vdd:g}" for t, x in pts)


def arc_tstop(slew, load, corner, win, two, mid):
    """The transient's length (ns) of the deck of window `win` at one point
    (two: the release after it is measured too, at the mid slew)."""
    wd = delay.widths(slew, load, corner, mid)
    pin, v, long_, arc, kind = win
    return T0 + wd[delay._wparam(kind, long_)] + (wd["trw"] if two and mid else 0)
