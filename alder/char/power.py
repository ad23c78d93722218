"""Input-pin energy of a combinational cell: each input toggles in each quiet
state of the others (the output still)."""
from alder.char.deck import CORNERS, SLEW_FRAC, head
from alder.char.delay import driven_dut


def comb_deck(cell, corner, pex, ports, arcs, slews):
    """Input-pin energy: each input toggles in each quiet state (output still)."""
    vdd = CORNERS[corner]["vdd"]
    t0 = 0.1
    s = head(cell, corner, pex) + f".param t0={t0}n tr=0.1n tw=2n\n"
    duts = []
    for p, a in arcs.items():
        for st in a["quiet"]:
            k = len(duts)
            duts.append((k, p, st))
            s += driven_dut(k, cell, ports, p, st, vdd)
    s += ".control\n"
    for i, slew in enumerate(slews):
        tr, tw = slew / SLEW_FRAC, slew / SLEW_FRAC + 1.0
        tstop = t0 + 2 * tw
        tmax = min(10.0, max(1.0, 25 * slew))
        s += f"alterparam tr={tr:.6g}n\nalterparam tw={tw:.6g}n\nreset\ntran 1p {tstop:.6g}n 0 {tmax:.3g}p\n"
        s += "let tend = time[length(time)-1]\n"
        res = [f"{i} 0 $&tend"]
        for k, p, st in duts:
            for m, a, b in ((f"ea{k}", t0, t0 + tw), (f"eb{k}", t0 + tw, tstop)):
                s += f"let {m} = 1e99\nmeas tran {m} integ i(vp{k}) from={a:.6g}n to={b:.6g}n\n"
            res.append(f"ea{k}=$&ea{k} eb{k}=$&eb{k}")
        s += f"echo \"RESULT {' '.join(res)}\"\n"
    return s + ".endc\n.end\n", duts
