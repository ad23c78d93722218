"""A flop's input pins in their quiet states (alder.char.states): each pin
toggles (away from its level and back) while the outputs stay still, at
every input-power slew of the kit grid; one DUT per (pin, state), all in one
tran per slew.  Per edge: the charge the pin's source gives (capacitance
= charge / VDD) and the energy from VPWR (the pin's internal energy).

    deck(cell, flop, corner, net, points) -> (deck text, duts)     points [(i, slew)]
    figures(cell, corner, duts, rows, mid) -> {pin: {...}}
"""
from alder import AlderError
from alder.char import states
from alder.char.deck import OPTIONS, CORNERS, SLEW_FRAC, head, node, tmax, wave_dut

T0 = 2.8          # ns: the first toggle (every state is set by then)


def _window(slew):
    tr = slew / SLEW_FRAC
    return tr, tr + 1.0


def deck(cell, flop, corner, net, points):
    pex, ports = net[:2]
    vdd = CORNERS[corner]["vdd"]
    s = head(cell, corner, pex, OPTIONS) + ".param trn=0.1 twn=2\n"
    duts = []
    for pin in cell.inputs:
        for levels, q in states.quiet_states(flop, cell.inputs, pin):
            k = len(duts)
            w = states.prepare(flop, cell.inputs, q)
            if states.settle_to(w, flop, levels, states.READY) > T0 - 0.3:
                raise AlderError(f"{cell.name}: too many edges to set state {levels}")
            v = levels[pin]
            w.to(pin, f"{T0}", 1 - v, "trn")
            w.to(pin, f"{T0}+twn", v, "trn")
            duts.append((k, pin, levels, q, 1 - v))
            s += wave_dut(k, cell, ports, w, vdd)
    s += ".control\n"
    for i, slew in points:
        tr, tw = _window(slew)
        tstop = T0 + 2 * tw
        s += f"alterparam trn={tr:.6g}\nalterparam twn={tw:.6g}\nreset\ntran 1p {tstop:.6g}n 0 {tmax(tr):.3g}p\n"
        s += "let tend = time[length(time)-1]\n"
        res = [f"{i} 0 $&tend"]
        for k, pin, levels, q, first in duts:
            for m, a, b in (("a", T0, T0 + tw), ("b", T0 + tw, tstop)):
                s += f"meas tran e{m}{k} integ i(vp{k}) from={a:.6g}n to={b:.6g}n\n"
                s += f"meas tran q{m}{k} integ i(v{node(pin, k)}) from={a:.6g}n to={b:.6g}n\n"
            o = cell.outputs[0]
            s += f"meas tran o{k} find v({node(o, k)}) at={tstop - 0.001:.6g}n\n"
            res.append(f"ea{k}=$&ea{k} eb{k}=$&eb{k} qa{k}=$&qa{k} qb{k}=$&qb{k} o{k}=$&o{k}")
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", duts


def figures(cell, flop, corner, name, duts, rows, slews, mid):
    """{pin: {rise_power, fall_power (per slew, mean over states; pJ),
    states_rise_capacitance, states_fall_capacitance (at slew index mid, pF)}}."""
    vdd = CORNERS[corner]["vdd"]
    o = cell.outputs[0]
    out = {p: dict(rise=[[] for _ in slews], fall=[[] for _ in slews], crise=[], cfall=[]) for p in cell.inputs}
    for i, j, tend, d in rows:
        if tend < (T0 + 2 * _window(slews[i])[1]) * 1e-9 * (1 - 1e-4):
            raise AlderError(f"{name}: transient stopped at {tend:g} s (slew {slews[i]})")
        for k, pin, levels, q, first in duts:
            want = states.out_value(flop.outputs[o], q)
            if abs(d[f"o{k}"] / vdd - want) > 0.1:
                raise AlderError(f"{name}: {pin} toggling in state {levels} (stored {q}) moved {o}")
            ea, eb = -d[f"ea{k}"] * vdd * 1e12, -d[f"eb{k}"] * vdd * 1e12     # pJ
            sa = -1 if first else 1                  # a rising edge draws charge from its source
            qa, qb = sa * d[f"qa{k}"] / vdd * 1e12, -sa * d[f"qb{k}"] / vdd * 1e12     # pF
            e = out[pin]
            (e["rise"] if first else e["fall"])[i].append(ea)
            (e["fall"] if first else e["rise"])[i].append(eb)
            if i == mid:
                e["crise"].append(qa if first else qb)
                e["cfall"].append(qb if first else qa)
    res = {}
    for p, e in out.items():
        res[p] = dict(rise_power=[sum(x) / len(x) for x in e["rise"]], fall_power=[sum(x) / len(x) for x in e["fall"]],
                      states_rise_capacitance=e["crise"], states_fall_capacitance=e["cfall"])
    return res
