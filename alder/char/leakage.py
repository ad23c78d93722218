"""Leakage per state: a static `op` often fails on a node between two off
devices, and ngspice's fallback stops before that node settles, so the supply
current is read at LEAK_AT[0] and LEAK_AT[1] of a long transient and taken
only when both readings agree within LEAK_AGREE."""
import itertools

from alder import AlderError
from alder.char import states
from alder.char.deck import CORNERS, KLU, dut, head, node, wave_dut

LEAK_AT = (0.5, 1.0)   # s: leakage read twice in one long transient; the readings must agree
LEAK_AGREE = 0.01      # relative
# A flop's states are set by ns edges first: on the extracted netlist abstol=1e-18 stops the
# first step ("timestep too small"); 1e-15 A is 0.1% of the smallest leakage current seen
# (9 pA), and gmin stays far below the devices' own leakage.
FLOP_OPTIONS = "gmin=1e-18 abstol=1e-15 reltol=1e-4 " + KLU


def comb_deck(cell, corner, pex, ports):
    """One DUT per input vector, read at LEAK_AT[0] and LEAK_AT[1]."""
    vdd = CORNERS[corner]["vdd"]
    s = head(cell, corner, pex, "gmin=1e-18 abstol=1e-18 reltol=1e-6")
    vecs = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for k, v in enumerate(vecs):
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"p{k}", "VPB": f"p{k}", cell.outputs[0]: f"y{k}"}
        conn.update({q: f"p{k}" if b else "0" for q, b in zip(cell.inputs, v)})
        s += f"Vp{k} p{k} 0 {vdd}\n" + dut(k, cell, ports, conn)
    t1, t2 = LEAK_AT
    s += f".control\ntran {t2 / 100:g} {t2:g} 0 {t2 / 100:g}\n"
    for k in range(len(vecs)):
        s += f"meas tran la{k} find i(vp{k}) at={t1:g}\nmeas tran l{k} find i(vp{k}) at={t2:g}\n"
    s += "echo \"RESULT 0 0 0 " + " ".join(f"la{k}=$&la{k} l{k}=$&l{k}" for k in range(len(vecs)))
    return s + "\"\n.endc\n.end\n", vecs


def settled(deck, state, a, b):
    """The second reading b (A, supply current) if it agrees with the first."""
    if abs(a - b) > LEAK_AGREE * abs(b):
        raise AlderError(f"{deck}: leakage of state {state} not settled: {a:.4g} A at {LEAK_AT[0]} s, "
                         f"{b:.4g} A at {LEAK_AT[1]} s")
    return b


def flop_deck(cell, flop, corner, net):
    """One DUT per state of states.leak_states: its inputs set by the usual
    few ns of edges, then still; the stored value is read back at the end (a
    wrong state fails).  ngspice does not get through those edges at the
    combinational deck's reltol 1e-6; at FLOP_OPTIONS the currents read the
    same (checked: the edges slowed to ms at reltol 1e-5 give them within
    1e-4)."""
    pex, ports = net[:2]
    vdd = CORNERS[corner]["vdd"]
    s = head(cell, corner, pex, FLOP_OPTIONS)
    sts = states.leak_states(flop, cell.inputs, cell.outputs)
    for k, (levels, q, when) in enumerate(sts):
        w = states.prepare(flop, cell.inputs, q)
        states.settle_to(w, flop, levels, states.READY)
        s += wave_dut(k, cell, ports, w, vdd)
    t1, t2 = LEAK_AT
    o = cell.outputs[0]
    s += f".control\ntran {t2 / 100:g} {t2:g} 0 {t2 / 100:g}\n"
    for k in range(len(sts)):
        s += (f"meas tran la{k} find i(vp{k}) at={t1:g}\nmeas tran l{k} find i(vp{k}) at={t2:g}\n"
              f"meas tran o{k} find v({node(o, k)}) at={t2:g}\n")
    s += "echo \"RESULT 0 0 0 " + " ".join(f"la{k}=$&la{k} l{k}=$&l{k} o{k}=$&o{k}" for k in range(len(sts)))
    return s + "\"\n.endc\n.end\n", sts


def comb_figures(name, vecs, d, vdd):
    """[(input vector, nW)] of comb_deck's result d, each reading settled."""
    return [(v, -settled(name, v, d[f"la{k}"], d[f"l{k}"]) * vdd * 1e9) for k, v in enumerate(vecs)]


def flop_figures(cell, flop, corner, name, sts, d):
    """[(when, nW)] after checking each DUT holds its state."""
    vdd = CORNERS[corner]["vdd"]
    o = cell.outputs[0]
    out = []
    for k, (levels, q, when) in enumerate(sts):
        want = q if flop.outputs[o] == "IQ" else 1 - q
        if abs(d[f"o{k}"] / vdd - want) > 0.1:
            raise AlderError(f"{name}: leakage state {when}: {o} is {d[f'o{k}']:.3f} V")
        out.append((when, -settled(name, when, d[f"la{k}"], d[f"l{k}"]) * vdd * 1e9))
    return out
