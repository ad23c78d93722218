"""A study deck (not part of the characteriser): al_dfbbp2h_1's Q rising
edge from SET_B falling, on the extracted netlist, over a range of loads at
one input slew, with the crossings that make the rise_transition table.

    python3 -m alder.char.monostudy --corner tt --state arc76 --settings char \
        --slew 1.5 --loads 0.0005,0.0013,...

The state, one of:
  arc<N>   the characteriser's own: its arc deck of window N of the delay
           sequence (build/al_dfbbp2h_1/lib/run/<corner>_arc<N>.sp, from
           `make CELL=al_dfbbp2h_1 lib`; alder.char.delay.flop_windows: an
           async arc in each CLK/D state, again after a pulse of the other
           async pin), both DUTs from the node voltages the sequence saved,
           the measuring part replaced by this study's; SET_B falls at
           alder.char.arcstate.T0
  own-clk1, own-clk0   set by the deck itself: RESET_B low from t = 0
           (Q = 0), CLK rising at 1 ns (clk1) or staying low (clk0), D = 1,
           RESET_B released at 2 ns, SET_B falling at 3 ns
In both, SET_B falls with a ramp of slew / 0.6 and stays low; Q carries
the load (DUT 0), Q_N none.

Settings: char = the characteriser's delay decks (method=gear,
alder.char.deck.DELAY_OPTIONS, largest step deck.tmax of the ramp and load);
tight = reltol 1e-5, chgtol 1e-17, largest step 1 ps.

Per load it prints one line: crossings of Q at 20 / 50 / 80 % of VDD and of
sn at P14's gate (x0.sn.t3: the extraction's P14 is X13, P18 X4) at 80 / 50 / 20 %, each in ns after SET_B's
50 % crossing; Q's voltage when sn crosses 50 %; and the charge delivered
to Q by P14 (gate sn) and by P18 (gate SET_B) up to Q's 80 % crossing.
Outputs go to build/al_dfbbp2h_1/monostudy/.
"""
import argparse
import os
import re
import subprocess

from alder import ROOT, cores
from alder.char.arcstate import T0
from alder.char.deck import CORNERS, DELAY_OPTIONS, SLEW_FRAC, tmax
from alder.models import devices_of, library
from alder.tools import env, spiceinit

CELL = "al_dfbbp2h_1"
TS = 3.0            # ns: SET_B starts falling
SETTINGS = {"char": DELAY_OPTIONS, "tight": "chgtol=1e-17 reltol=1e-5 klu"}
# P14 (Q pull-up, gate sn) and P18 (Q pull-up, gate SET_B) in the extracted netlist; the
# extraction names P14's drain Q (its id flows out of Q: the charge to Q is -id) and P18's
# drain VPWR (the charge to Q is +id)
P14, P18 = "x13", "x4"
DEV = "@m.{x}.msky130_fd_pr__pfet_01v8_hvt[id]"


def _own(corner, family, slew):
    """The deck's circuit with the state set by its own sequence: (text, SET_B
    edge start ns, DUT node names q / set_b / load cap / sn)."""
    c = CORNERS[corner]
    vdd = c["vdd"]
    pex = os.path.join(ROOT, "build", CELL, "pex", CELL + ".pex.spice")
    tr = slew / SLEW_FRAC
    clk = f"PWL(0 0 1n 0 1.05n {vdd})" if family == "clk1" else "PWL(0 0)"
    s = (f".lib \"{library(c['section'], devices_of(pex))}\" {c['section']}\n.include \"{pex}\"\n"
         f".temp {c['temp']}\n.options method=gear {{OPTIONS}}\n"
         f"Vp p 0 {vdd}\nVclk clk 0 {clk}\nVd d 0 {vdd}\n"
         f"Vr reset_b 0 PWL(0 0 2n 0 2.05n {vdd})\n"
         f"Vs set_b 0 PWL(0 {vdd} {TS}n {vdd} {TS + tr:.6g}n 0)\n"
         "Cq q 0 1f\n"
         "X0 0 p p 0 reset_b clk d set_b q_n q " + CELL + "\n")
    return s, TS, dict(q="q", set_b="set_b", cap="cq", x="x0", alter="")


def _saved(corner, n, slew):
    """The characteriser's own arc deck of window n (build/<cell>/lib/run/
    <corner>_arc<n>.sp: both DUTs started from the states the sequence saved,
    .ic of every node), its measuring part replaced: SET_B of both DUTs falls
    at arcstate.T0 with the study's ramp and stays low."""
    vdd = CORNERS[corner]["vdd"]
    path = os.path.join(ROOT, "build", CELL, "lib", "run", f"{corner}_arc{n}.sp")
    if not os.path.isfile(path):
        raise SystemExit(f"no characteriser deck {path}: run `make CELL={CELL} lib` first")
    text = open(path).read()
    text = text[:text.index("\n.control\n") + 1]
    if "vset_b0" not in text.lower():
        raise SystemExit(f"{path}: window {n} is not a SET_B arc")
    # the same models and netlist, from this tree's build/
    text = re.sub(r'^\.lib "[^"]*/build/models/', f'.lib "{ROOT}/build/models/', text, flags=re.M)
    text = re.sub(r'^\.include "[^"]*/build/', f'.include "{ROOT}/build/', text, flags=re.M)
    text = re.sub(r"^\.options method=gear .*$", ".options method=gear {OPTIONS}", text, count=1, flags=re.M)
    text = text[text.index("\n") + 1:]
    t0, tr = T0, slew / SLEW_FRAC
    pwl = f"0 {vdd} {t0 * 1e-9:.9g} {vdd} {(t0 + tr) * 1e-9:.9g} 0"
    alter = f"alter @vset_b0[pwl] = [ {pwl} ]\nalter @vset_b1[pwl] = [ {pwl} ]\n"
    return text, t0, dict(q="q0", set_b="set_b0", cap="cq0", x="x0", alter=alter)


def deck(corner, state, settings, slew, loads):
    c = CORNERS[corner]
    vdd = c["vdd"]
    tr = slew / SLEW_FRAC
    if re.fullmatch(r"arc\d+", state):
        text, ts, nd = _saved(corner, int(state[3:]), slew)
    elif state in ("own-clk1", "own-clk0"):
        text, ts, nd = _own(corner, state.split("-")[1], slew)
    else:
        raise SystemExit(f"state {state!r}: own-clk1, own-clk0 or arc<N>")
    s = f"* {CELL} {corner} SET_B->Q rise, state {state}, settings {settings}, slew {slew} ns\n"
    s += text.replace("{OPTIONS}", SETTINGS[settings]) + ".control\n"
    q, sb, sn, x = nd["q"], nd["set_b"], f"{nd['x']}.sn.t3", nd["x"]
    dev = lambda d: DEV.format(x=f"{x}.{d}")
    s += f"save v({q}) v({sb}) v({sn}) {dev(P14)} {dev(P18)}\n"
    k = 60.0 if c["section"] == "tt" else 90.0
    lo, hi, half = 0.2 * vdd, 0.8 * vdd, vdd / 2
    for n, load in enumerate(loads):
        tstop = ts + tr + 2.0 + 1.5 * k * load
        step = tmax(tr, load) if settings == "char" else 1.0
        s += nd["alter"] + f"alter {nd['cap']} = {load * 1e-12:.6g}\ntran 1p {tstop:.6g}n 0 {step:.3g}p\n"
        ref = f"trig v({sb}) val={half} fall=1 td={ts}n"
        ms = [("q0", f"find v({q}) at={ts - 0.05}n"), ("sn0", f"find v({sn}) at={ts - 0.05}n")]
        ms += [(f"q{p}", f"{ref} targ v({q}) val={v} rise=1 td={ts}n") for p, v in ((20, lo), (50, half), (80, hi))]
        ms += [(f"sn{p}", f"{ref} targ v({sn}) val={v} fall=1 td={ts}n") for p, v in ((80, hi), (50, half), (20, lo))]
        ms += [("qatsn", f"find v({q}) when v({sn})={half} fall=1 td={ts}n"),
               ("t80", f"when v({q})={hi} rise=1 td={ts}n")]
        ms += [("c14", f"integ {dev(P14)} from={ts}n to=$&m_t80"), ("c18", f"integ {dev(P18)} from={ts}n to=$&m_t80")]
        for m, t in ms:        # m_ names: a `let q0` would hide the node q0's voltage
            s += f"let m_{m} = 1e99\nmeas tran m_{m} {t}\n"
        s += f"echo \"RESULT {n} {load:.6g} " + " ".join(f"{m}=$&m_{m}" for m, _ in ms) + "\"\n"
    return s + ".endc\n.end\n"


def run(corner, state, settings, slew, loads):
    wd = os.path.join(ROOT, "build", CELL, "monostudy")
    spiceinit(wd)
    name = f"{corner}_{state}_{settings}"
    with open(os.path.join(wd, name + ".sp"), "w") as f:
        f.write(deck(corner, state, settings, slew, loads))
    e = env()
    e["OMP_NUM_THREADS"] = "1"
    p = cores.run(["ngspice", "-b", name + ".sp"], cwd=wd, env=e, text=True, stdin=subprocess.DEVNULL,
                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(wd, name + ".log"), "w") as f:
        f.write(p.stdout)
    rows = []
    for l in re.findall(r"^RESULT (.*)$", p.stdout, re.M):
        t = l.split()
        rows.append((float(t[1]), {k: float(v) for k, v in (x.split("=") for x in t[2:])}))
    if p.returncode or len(rows) != len(loads):
        raise SystemExit(f"ngspice failed on {name}.sp (exit {p.returncode}, {len(rows)}/{len(loads)} points)")
    return rows


def table(rows, vdd):
    out = ["load_pF    Q20     Q50     Q80   Q80-20  |  sn80    sn50    sn20  sn_fall | Q@sn50  "
           "Q(0)    sn(0)  | P14_fC  P18_fC"]
    for load, d in rows:
        ns = {k: d[k] * 1e9 for k in ("q20", "q50", "q80", "sn80", "sn50", "sn20")}
        bad = [k for k, v in d.items() if abs(v) >= 1e98]
        if bad:
            raise SystemExit(f"load {load} pF: measures {bad} failed")
        out.append(f"{load:.6f} {ns['q20']:7.4f} {ns['q50']:7.4f} {ns['q80']:7.4f} {ns['q80'] - ns['q20']:7.4f}  | "
                   f"{ns['sn80']:7.4f} {ns['sn50']:7.4f} {ns['sn20']:7.4f} {ns['sn20'] - ns['sn80']:7.4f} | "
                   f"{d['qatsn'] / vdd:5.3f}   {d['q0']:.4f} {d['sn0']:.4f} | "
                   f"{-d['c14'] * 1e15:6.2f}  {d['c18'] * 1e15:6.2f}")
    return "\n".join(out)


def main():
    a = argparse.ArgumentParser()
    a.add_argument("--corner", choices=("tt", "ss"), required=True)
    a.add_argument("--state", required=True, help="own-clk1, own-clk0 (the deck sets the state) or arc<N> "
                   "(the characteriser's saved state of window N)")
    a.add_argument("--settings", choices=tuple(SETTINGS), required=True)
    a.add_argument("--slew", type=float, required=True)
    a.add_argument("--loads", required=True, help="pF, comma-separated")
    o = a.parse_args()
    corner = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}[o.corner]
    rows = run(corner, o.state, o.settings, o.slew, [float(x) for x in o.loads.split(",")])
    print(f"{CELL} {corner} SET_B fall -> Q rise, slew {o.slew} ns, state {o.state}, settings {o.settings}; "
          f"times in ns after SET_B's 50% crossing; Q@sn50 as a fraction of VDD")
    print(table(rows, CORNERS[corner]["vdd"]))


if __name__ == "__main__":
    main()
