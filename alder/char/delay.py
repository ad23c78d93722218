"""Delay, transition and arc-energy decks.

Combinational (comb_deck): one tran per (slew, load) point; every
sensitising state of every arc is its own DUT with its own supply.
A flop (flop_deck): see its docstring.
"""
from alder.char import states
from alder.char.deck import OPTIONS, TMAX, CORNERS, SLEW_FRAC, dut, head, node, wave_dut


def tstop_tw(slew, load, corner):
    """Drawn ramp, and the time allowed for each edge (input ramp + output settle)."""
    tr = slew / SLEW_FRAC
    k = 60.0 if CORNERS[corner]["section"] == "tt" else 90.0      # ns/pF, ~4x the output slew
    return tr, tr + 1.0 + k * load


_PWL = "PWL(0 0 {{t0}} 0 {{t0+tr}} {vdd} {{t0+tw}} {vdd} {{t0+tw+tr}} 0)"


def driven_dut(k, cell, ports, pin, state, vdd):
    """DUT k with its own supply p<k>, input pin driven by the ramp source
    i<k>, the other inputs tied per state, output on y<k>."""
    conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{k}", "VPB": f"p{k}", pin: f"i{k}", cell.outputs[0]: f"y{k}"}
    conn.update({q: f"p{k}" if b else "0" for q, b in state.items()})
    return f"Vp{k} p{k} 0 {vdd}\nVi{k} i{k} 0 {_PWL.format(vdd=vdd)}\n" + dut(k, cell, ports, conn)


def comb_deck(cell, corner, pex, ports, arcs, points):
    """One tran per (slew, load) point; every sensitising state of every arc is
    its own DUT with its own supply; the input rises at T0 and falls at T0+tw."""
    vdd = CORNERS[corner]["vdd"]
    t0 = 0.1
    s = head(cell, corner, pex) + f".param t0={t0}n tr=0.1n tw=2n cl=1f\n"
    duts = []
    for p, a in arcs.items():
        for st in a["sens"]:
            k = len(duts)
            duts.append((k, p, st, a["sense"]))
            s += driven_dut(k, cell, ports, p, st, vdd) + f"C{k} y{k} 0 {{cl}}\n"
    s += ".control\n"
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for n, (i, j, slew, load) in enumerate(points):
        tr, tw = tstop_tw(slew, load, corner)
        tstop = t0 + 2 * tw
        s += f"alterparam tr={tr:.6g}n\nalterparam tw={tw:.6g}n\nalterparam cl={load:.6g}p\nreset\n"
        tmax = min(10.0, max(1.0, 25 * slew + 200 * load))        # ps: fine steps on fast edges
        s += f"tran 1p {tstop:.6g}n 0 {tmax:.3g}p\n"
        s += "let tend = time[length(time)-1]\n"
        res = [f"{i} {j} $&tend"]
        for k, p, st, sense in duts:
            ed = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            ms = {  # name: meas text
                f"d{ed[0][0]}{k}": f"trig v(i{k}) val={half} rise=1 targ v(y{k}) val={half} {ed[0]}=1",
                f"d{ed[1][0]}{k}": f"trig v(i{k}) val={half} fall=1 targ v(y{k}) val={half} {ed[1]}=1",
                f"tr{k}": f"trig v(y{k}) val={lo} rise=1 targ v(y{k}) val={hi} rise=1",
                f"tf{k}": f"trig v(y{k}) val={hi} fall=1 targ v(y{k}) val={lo} fall=1",
                f"ea{k}": f"integ i(vp{k}) from={t0}n to={t0 + tw:.6g}n",
                f"eb{k}": f"integ i(vp{k}) from={t0 + tw:.6g}n to={tstop:.6g}n",
                f"qa{k}": f"integ i(vi{k}) from={t0}n to={t0 + tw:.6g}n",
                f"qb{k}": f"integ i(vi{k}) from={t0 + tw:.6g}n to={tstop:.6g}n",
            }
            for m, t in ms.items():
                s += f"let {m} = 1e99\nmeas tran {m} {t}\n"
            res.append(" ".join(f"{m}=$&{m}" for m in ms))
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", duts


# ---------------------------------------------------------------- a flop

T0 = 2.0     # ns: the first window (the state is set by then)


def flop_windows(flop):
    """The windows of the delay sequence, from the stored value 0 (asyncs
    inactive, clock inactive, data 0): [(pin, value, long, arc)] where arc
    is None or (kind, q before, q after); kind "clock" or the async pin.
    Captures a 1 (clock arc up), for each async pin forces its value from
    the other one (its arc) and releases it, and ends with a captured 0
    (clock arc down) -- every arc once, windows in a fixed order."""
    a = states.active_clock(flop)
    q, dval, wins, seen = 0, 0, [], set()

    def capture(v):
        nonlocal q, dval
        if dval != v:
            wins.append((flop.data, v, False, None))
            dval = v
        arc = ("clock", q, v) if q != v and ("clock", q, v) not in seen else None
        seen.add(("clock", q, v))
        wins.append((flop.clock, a, q != v, arc))
        wins.append((flop.clock, 1 - a, False, None))
        q = v

    capture(1)
    for p, lvl, f in flop.asyncs:
        if q == f:
            capture(1 - f)
        wins.append((p, lvl, True, (p, q, f)))
        wins.append((p, 1 - lvl, False, None))
        q = f
    if q == 0:
        capture(1)
    capture(0)
    return wins


def window_starts(wins):
    """Text start of each window (ns) over .params twn (long), tsn (short)."""
    out, nl, ns = [], 0, 0
    for pin, v, long_, arc in wins:
        out.append(f"{T0}+{nl}*twn+{ns}*tsn")
        nl, ns = nl + long_, ns + (not long_)
    return out, (nl, ns)


def flop_deck(cell, flop, corner, net, points, outs):
    """One tran per point (i, j, slew, {output: load}); one DUT per output,
    loaded on that output only (param cl<k>, pF), all driven by the same
    sequence (flop_windows) with ramp trn.  Measured in each arc window:
    delay and transition of the DUT's output, energy from VPWR, charge of
    the switching input's source."""
    pex, ports = net[:2]
    vdd = CORNERS[corner]["vdd"]
    wins = flop_windows(flop)
    starts, (nl, ns) = window_starts(wins)
    s = head(cell, corner, pex, OPTIONS) + ".param trn=0.1 twn=2 tsn=1.1 " + " ".join(f"cl{k}=0.001" for k in range(len(outs))) + "\n"
    for k, o in enumerate(outs):
        w = states.prepare(flop, cell.inputs, 0)
        for (pin, v, long_, arc), t in zip(wins, starts):
            w.to(pin, t, v, "trn")
        s += wave_dut(k, cell, ports, w, vdd, {o: f"cl{k}"})
    s += ".control\n"
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    ed = lambda v: "rise" if v else "fall"
    for i, j, slew, load in points:
        tr, tw = tstop_tw(slew, max(load.values()), corner)
        ts = tr + 1.0
        tstop = T0 + nl * tw + ns * ts
        s += f"alterparam trn={tr:.6g}\nalterparam twn={tw:.6g}\nalterparam tsn={ts:.6g}\n"
        s += "".join(f"alterparam cl{k}={load[o]:.6g}\n" for k, o in enumerate(outs)) + "reset\n"
        s += f"tran 1p {tstop:.6g}n 0 {TMAX}p\nlet tend = time[length(time)-1]\n"
        res = [f"{i} {j} $&tend"]
        t, m = T0, []
        for n, (pin, v, long_, arc) in enumerate(wins):
            width = tw if long_ else ts
            if arc:
                for k, o in enumerate(outs):
                    ov = states.out_value(flop.outputs[o], arc[2])
                    pn, on, td = node(pin, k), node(o, k), f"td={t:.6g}n"
                    a_, b_ = (lo, hi) if ov else (hi, lo)
                    m += [(f"d{n}_{k}", f"trig v({pn}) val={half} {ed(v)}=1 {td} targ v({on}) val={half} {ed(ov)}=1 {td}"),
                          (f"t{n}_{k}", f"trig v({on}) val={a_} {ed(ov)}=1 {td} targ v({on}) val={b_} {ed(ov)}=1 {td}"),
                          (f"e{n}_{k}", f"integ i(vp{k}) from={t:.6g}n to={t + width:.6g}n"),
                          (f"q{n}_{k}", f"integ i(v{pn}) from={t:.6g}n to={t + width:.6g}n")]
            t += width
        for name, text in m:
            s += f"let {name} = 1e99\nmeas tran {name} {text}\n"
        res += [f"{name}=$&{name}" for name, _ in m]
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", wins


def flop_tstop(slew, load, corner, wins):
    tr, tw = tstop_tw(slew, load, corner)
    _, (nl, ns) = window_starts(wins)
    return T0 + nl * tw + ns * (tr + 1.0)
