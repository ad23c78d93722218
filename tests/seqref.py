"""The reference for alder.char.arcstate: the whole delay sequence at one
point, as the characteriser ran it before its states were saved once (one
transient per point through all of delay.flop_windows).  Only tests use it:
test_arcstate compares the figures of both ways at a point."""
from alder.char import states
from alder.char.deck import DELAY_OPTIONS, CORNERS, head, node, tmax, wave_dut
from alder.char.delay import RAMP, T0, _wparam, flop_windows, widths, window_starts


def flop_deck(cell, flop, corner, net, points, outs, mid=None):
    """One tran per point (i, j, slew, {output: load}); one DUT per output,
    loaded on that output only (param cl<k>, pF), all driven by the same
    sequence (flop_windows).  Measured in each arc window: delay and
    transition of the DUT's output, energy from VPWR, charge of the
    switching input's source; in each release window the charge (at the
    mid slew `mid`)."""
    pex, ports = net[:2]
    vdd = CORNERS[corner]["vdd"]
    wins = flop_windows(flop)
    starts, _ = window_starts(wins)
    pars = widths(1.0, 0.001, corner, False)
    s = head(cell, corner, pex, DELAY_OPTIONS) + ".param " + " ".join(f"{k}={v:g}" for k, v in pars.items()) + " " \
        + " ".join(f"cl{k}=0.001" for k in range(len(outs))) + "\n"
    for k, o in enumerate(outs):
        w = states.prepare(flop, cell.inputs, 0)
        for (pin, v, long_, arc, kind), t in zip(wins, starts):
            w.to(pin, t, v, RAMP[kind])
        s += wave_dut(k, cell, ports, w, vdd, {o: f"cl{k}"})
    s += ".control\n"
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    ed = lambda v: "rise" if v else "fall"
    for i, j, slew, load in points:
        wd = widths(slew, max(load.values()), corner, i == mid)
        s += "".join(f"alterparam {k}={v:.6g}\n" for k, v in wd.items())
        s += "".join(f"alterparam cl{k}={load[o]:.6g}\n" for k, o in enumerate(outs)) + "reset\n"
        tstop = T0 + sum(wd[_wparam(kind, long_)] for _, _, long_, _, kind in wins)
        s += f"tran 1p {tstop:.6g}n 0 {tmax(wd['trn'], max(load.values())):.3g}p\nlet tend = time[length(time)-1]\n"
        res = [f"{i} {j} $&tend"]
        t, m = T0, []
        for n, (pin, v, long_, arc, kind) in enumerate(wins):
            width = wd[_wparam(kind, long_)]
            for k, o in enumerate(outs):
                pn, td = node(pin, k), f"td={t:.6g}n"
                if arc:
                    ov = states.out_value(flop.outputs[o], arc[2])
                    on = node(o, k)
                    a_, b_ = (lo, hi) if ov else (hi, lo)
                    m += [(f"d{n}_{k}", f"trig v({pn}) val={half} {ed(v)}=1 {td} targ v({on}) val={half} {ed(ov)}=1 {td}"),
                          (f"t{n}_{k}", f"trig v({on}) val={a_} {ed(ov)}=1 {td} targ v({on}) val={b_} {ed(ov)}=1 {td}"),
                          (f"e{n}_{k}", f"integ i(vp{k}) from={t:.6g}n to={t + width:.6g}n")]
                if arc or (kind == "rel" and i == mid):
                    m.append((f"q{n}_{k}", f"integ i(v{pn}) from={t:.6g}n to={t + width:.6g}n"))
            t += width
        for name, text in m:
            s += f"let {name} = 1e99\nmeas tran {name} {text}\n"
        res += [f"{name}=$&{name}" for name, _ in m]
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", wins


def flop_tstop(slew, load, corner, wins, mid=False):
    wd = widths(slew, load, corner, mid)
    return T0 + sum(wd[_wparam(kind, long_)] for _, _, long_, _, kind in wins)
