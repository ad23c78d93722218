"""One ngspice deck per (cell, hold phase, stored value): the flop is reset,
captures the value on its clock edge, its clock stays at the edge's level
(phase H) or returns (phase L), D changes once the cell's own clock has
settled, the strike comes 0.4 ns later (a flip then shows on Q), and Q is
read once the cell has settled after the strike.  The largest time step is
tau1/2.

Every struck net carries a double-exponential current source (EXP with TD2 =
TD1, Q = Ipk (tau2 - tau1)) behind a series ammeter, and clamp diodes to
both rails (a current source has no compliance).  A quiet run first reads
every net's value just before the strike; a net holding 1 is struck with
current pulled out of it, a net holding 0 with current pushed in, and a net
in between (a floating stack node) both ways.

When Q is read: the strike's current falls below I_END tau2 ln(Ipk / I_END)
after its start; Q is read T_SETTLE after that (T_AFTER after the strike at
least) and again T_CHECK earlier.  A probe whose two readings are not both
within SETTLED of the same rail is run again T_LONG longer; the deck echoes
both readings and the harness refuses a probe that has still not settled
(a large charge holds its net at a clamp for up to a nanosecond, and the
cell may resolve slowly after it: a fixed read time called such flips holds).

Modes (in the deck's .control, one probe = alter + tran + measures):
    bisect  per node a probe at every charge of the scan grid (QLO to QMAX,
            neighbours at most GRID apart), then STEPS geometric bisection
            steps between the highest hold below the lowest flip and that
            flip (a net that holds again above its lowest flip is found by
            the grid, and reported)
    scan    per node a probe at each charge of a list (a hold scan); the run
            pauses once before the strike and each probe goes on in a fork
            of it (forkhost.py), so no probe simulates that time again; a
            test compares its lines with those of runs of their own from 0
Every probe echoes `PROBE k pol q flip qinj qread vlo vhi qcheck tread try vpeak`
(pol +1: current out of the net; vpeak: the net t_peak after the strike); the
quiet run `QUIET qstrike qread` and `VPRE k v vpeak` (the net at the strike
and t_peak after it, unstruck); a bisection `QCRIT k pol lo hi` (hi `none`: no flip on the grid)."""
import math
from dataclasses import dataclass

from alder.sim import CORNERS

QLO, QMAX = 0.5e-15, 10e-12       # C: the range every net is scanned over (geometric)
GRID = 2 ** 0.5                   # largest ratio of neighbouring charges on the scan grid
STEPS = 6                         # bisection steps after the grid: hi/lo <= GRID ** (1 / 2**STEPS) = 1.0054
TAUS = (5e-12, 100e-12)           # s: rise, fall time constants
SENSITIVITY = ((2e-12, 20e-12), (10e-12, 200e-12))
RAMP = 50e-12                     # s: input edges
T_RELEASE, T_EDGE, T_BACK, T_D = 0.1e-9, 0.3e-9, 0.55e-9, 0.8e-9   # s (the cell's own clock settles 0.2 ns after CLK)
T_LEAD = 0.4e-9                   # s: D change to strike
T_AFTER = 1.0e-9                  # s: strike to Q's read, at least (quiet run: to its read)
I_END = 1e-6                      # A: the strike is over once its current is below this
T_SETTLE = 1.0e-9                 # s: from the strike's end to Q's read
T_CHECK = 0.3e-9                  # s: Q read again this much earlier: both on one rail = settled
T_LONG = 5e-9                     # s: added to the read time of a probe that had not settled
SETTLED = 0.1                     # of VDD: a settled Q lies this close to a rail
T_READ = 50e-12                   # s: Q read this long before tstop
OPTIONS = "klu"                   # ngspice's other sparse solver: about a quarter faster here
CLAMP = ".model dclamp d (is=1e-15 n=1 rs=1)"
FORK, FORK_CHILD = "echo FORK", "alder_fork_child"   # forkhost.py forks at the line; the copy sees $FORK_CHILD = 1
T_PAUSE_STEPS = 4                 # a scan's run pauses this many largest time steps (tau1/2) before the strike
BAND = 0.25                       # of VDD: a net between BAND and 1 - BAND before the strike is struck both ways


@dataclass
class Session:
    """What one deck runs: phase 'H' | 'L', stored value 0 | 1, the struck
    nets [(net, deck node)], mode 'bisect' | 'scan', charges for a scan (of
    every node; node_charges: one tuple per node instead, empty: the node
    carries its strike source and clamps but is not struck)."""
    phase: str
    value: int
    nodes: list
    taus: tuple = TAUS
    mode: str = "bisect"
    charges: tuple = ()
    node_charges: tuple = ()
    qlo: float = QLO
    qmax: float = QMAX
    steps: int = STEPS
    corner: str = "tt"

    @property
    def name(self):
        t1, t2 = self.taus
        return f"{self.phase}{self.value}_{t1 * 1e12:g}_{t2 * 1e12:g}_{self.mode}"

    def charges_of(self, k):
        """The charges node k is struck at: the grid (bisect), else its scan's."""
        if self.mode == "bisect":
            return grid(self.qlo, self.qmax)
        return self.node_charges[k] if self.node_charges else self.charges


def times(taus):
    """(strike time, the quiet run's tstop, its Q read time) in s."""
    ts = T_D + T_LEAD
    tread = ts + max(T_AFTER, 8 * taus[1])
    return ts, tread + T_READ, tread


def t_peak(taus):
    """s after the strike's start: twice the time its current peaks (the struck
    net's own deviation is near its largest then)."""
    t1, t2 = taus
    return 2 * t1 * t2 / (t2 - t1) * math.log(t2 / t1)


def read_time(taus, q, late=False):
    """When a probe of charge q reads Q (s): T_SETTLE after the strike's current
    has fallen below I_END, the quiet run's read at least; T_LONG later on a
    second try (late).  The deck computes the same in its .control."""
    t1, t2 = taus
    ipk = q / (t2 - t1)
    tdec = t2 * math.log(ipk / I_END) if ipk > I_END else 0.0
    ts, _, tmin = times(taus)
    return max(tmin, ts + tdec + T_SETTLE) + (T_LONG if late else 0.0)


def grid(qlo=QLO, qmax=QMAX, ratio=GRID):
    """The scan's charges: qlo to qmax geometric, neighbours at most `ratio` apart."""
    n = max(1, math.ceil(math.log(qmax / qlo) / math.log(ratio) - 1e-9))
    return [qlo * (qmax / qlo) ** (k / n) for k in range(n + 1)]


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def stimulus(flop, phase, value, vdd):
    """{pin: PWL} for clock, data and the asynchronous pins."""
    c0 = 0.0 if flop.edge == "rising" else vdd           # clock level before its active edge
    c1 = vdd - c0
    clk = [(0, c0), (T_EDGE, c0), (T_EDGE + RAMP, c1)]
    if phase == "L":
        clk += [(T_BACK, c1), (T_BACK + RAMP, c0)]
    d0 = vdd * value
    out = {flop.clock: _pwl(clk), flop.data: _pwl([(0, d0), (T_D, d0), (T_D + RAMP, vdd - d0)])}
    for k, (pin, level, _) in enumerate(flop.asyncs):
        on, off = vdd * level, vdd * (1 - level)
        out[pin] = _pwl([(0, on), (T_RELEASE, on), (T_RELEASE + RAMP, off)] if k == 0 else [(0, off)])
    return out


def output(flop, value):
    """(output pin read, the level it must keep)."""
    for fn, want in (("IQ", value), ("IQ_N", 1 - value)):
        for o, f in flop.outputs.items():
            if f == fn:
                return o, want
    raise ValueError("flop without outputs")


def band(vdd):
    """(low, high): a net below `high` before the strike is struck with current
    into it (pol -1), a net above `low` with current out of it (pol +1); a net
    in between (a floating stack node) both ways."""
    return BAND * vdd, (1 - BAND) * vdd


def _probe(k, pol, node, s, vdd, qpin, want, fork=False):
    """One probe at charge $q: the strike, Q read once settled (a second, longer
    run if not), the flip flag; echoes PROBE.  fork: in a copy of the run
    paused before the strike (the strike set there, the run resumed to $tstop;
    a second try resumes it further), not a run of its own from time 0."""
    ts, _, tmin = times(s.taus)
    t1, t2 = s.taus
    flip = f"qf lt {vdd / 2:g}" if want else f"qf gt {vdd / 2:g}"
    lo_r, hi_r = SETTLED * vdd, (1 - SETTLED) * vdd
    run = ["delete all", "stop when time > $tstop", "resume"] if fork else [f"tran {t1:.6e} $tstop 0 {t1 / 2:.6e}"]
    destroy = [] if fork else ["destroy all"]

    def tran(tread):
        return [f"let tstop = {tread} + {T_READ:.6e}", f"let tchk = {tread} - {T_CHECK:.6e}",
                'set tstop = "$&tstop"', 'set tchk = "$&tchk"'] + run + [
                "let qf = -9", "let qc = -9", "let qi = 0", "let vlo = -9", "let vhi = -9",
                f"meas tran qf find v({qpin}) at=$tread", f"meas tran qc find v({qpin}) at=$tchk",
                f"meas tran qi integ i(vm{k}) from={ts - t1:.6e} to=$tread",
                f"meas tran vlo min v({node}) from={ts:.6e} to=$tread",
                f"meas tran vhi max v({node}) from={ts:.6e} to=$tread",
                "let vpk = -9", f"meas tran vpk find v({node}) at={ts + t_peak(s.taus):.6e}",
                f"let un = ((qf gt {lo_r:g}) and (qf lt {hi_r:g})) or ((qc gt {lo_r:g}) and (qc lt {hi_r:g}))"
                f" or (((qf - {vdd / 2:g}) * (qc - {vdd / 2:g})) lt 0)"]
    L = [f"let ipk = {pol} * $q / {t2 - t1:.6e}",
         f"alter @is{k}[exp] = [ 0 $&ipk {ts:.6e} {t1:.6e} {ts:.6e} {t2:.6e} ]",
         "let tdec = 0", f"if abs(ipk) gt {I_END:.6e}", f"let tdec = {t2:.6e} * ln(abs(ipk) / {I_END:.6e})", "end",
         f"let tread = {ts + T_SETTLE:.6e} + tdec", f"if tread lt {tmin:.6e}", f"let tread = {tmin:.6e}", "end",
         'set tread = "$&tread"', "set try = 1"] + tran("$tread")
    L += ["if un", f"let tread = $tread + {T_LONG:.6e}", 'set tread = "$&tread"', "set try = 2"] + destroy
    L += tran("$tread") + ["end", "set fl = 0", f"if {flip}", "  set fl = 1", "end",
                            f"echo PROBE {k} {pol} $q $fl $&qi $&qf $&vlo $&vhi $&qc $tread $try $&vpk"]
    return "\n".join(L + (["quit"] if fork else destroy))


def control(s, vdd, qpin, want, vpwr="vpwr", fork=None):
    """The .control block of a session (vpwr: the supply's deck node; the quiet
    run reads back the temperature and supply it ran at, as alder.sim does).
    fork (default: a scan's): every probe in a copy of one run paused before
    the strike (forkhost.py; the same time points as a run of its own)."""
    fork = s.mode == "scan" if fork is None else fork
    if fork and s.mode != "scan":
        raise ValueError("only a scan's probes fork (a bisection's next charge needs the last probe's flip)")
    ts, tstop, tread = times(s.taus)
    t1 = s.taus[0]
    lo_v, hi_v = band(vdd)
    saved = [f"v({qpin})", f"v({vpwr})"] + [f"v({n})" for _, n in s.nodes] + [f"i(vm{k})" for k in range(len(s.nodes))]
    L = [".control", "set noaskquit", "save " + " ".join(saved),
         f"tran {t1:.6e} {tstop:.6e} 0 {t1 / 2:.6e}", "let qs = -9", "let qf = -9",
         f"meas tran qs find v({qpin}) at={ts:.6e}", f"meas tran qf find v({qpin}) at={tread:.6e}",
         "echo QUIET $&qs $&qf", "let corner_temp = @rcorner_probe[temp]",
         f"meas tran corner_vmin min v({vpwr})", f"meas tran corner_vmax max v({vpwr})",
         'echo "CORNER_TEMP $&corner_temp"', 'echo "CORNER_VDD $&corner_vmin $&corner_vmax"']
    for k, (_, n) in enumerate(s.nodes):
        L += [f"let v{k} = -9", f"meas tran v{k} find v({n}) at={ts:.6e}", f"let w{k} = -9",
              f"meas tran w{k} find v({n}) at={ts + t_peak(s.taus):.6e}", f"echo VPRE {k} $&v{k} $&w{k}",
              f'set vp{k} = "$&v{k}"']
    if fork:        # one run paused just before the strike (after as many points as the quiet run has up to
        # then: a pause at a time adds a breakpoint there); each probe forks from it (echo FORK) and quits
        top = max(q for k in range(len(s.nodes)) for q in s.charges_of(k) or [0.0])
        L += [f"let np = floor(mean(time le {ts - T_PAUSE_STEPS * t1 / 2:.6e}) * length(time) + 0.5)", 'set np = "$&np"',
              "destroy all",
              "stop after $np", f"tran {t1:.6e} {read_time(s.taus, top, True) + T_LONG:.6e} 0 {t1 / 2:.6e}"]
    else:
        L.append("destroy all")
    for k, (_, n) in enumerate(s.nodes):
        charges = s.charges_of(k)
        if not charges:       # a net of the deck (its source, ammeter and clamps) not struck in this scan
            continue
        each = "foreach q " + " ".join(f"{q:.6e}" for q in charges)      # the probe once, over every charge
        for pol, guard in ((1, f"$vp{k} > {lo_v:g}"), (-1, f"$vp{k} < {hi_v:g}")):
            probe = _probe(k, pol, n, s, vdd, qpin, want, fork)
            if fork:
                probe = "\n".join([FORK, f"if ${FORK_CHILD} = 1", probe, "end"])
            L.append(f"if {guard}")
            if s.mode == "bisect":
                L += [f"set lo = {charges[0]:.6e}", "set hi = none", "set found = 0", each, probe,
                      "if $fl = 1", "if $found = 0", 'set hi = "$q"', "set found = 1", "end", "else",
                      "if $found = 0", 'set lo = "$q"', "end", "end", "end"]
                L += ["if $found = 1", f"repeat {s.steps}", "let qq = sqrt($lo * $hi)", 'set q = "$&qq"', probe,
                      "if $fl = 1", 'set hi = "$q"', "else", 'set lo = "$q"', "end", "end", "end",
                      f"echo QCRIT {k} {pol} $lo $hi"]
            else:
                L += [each, probe, "end"]
            L.append("end")
        if not fork:
            L.append(f"alter @is{k}[exp] = [ 0 0 {ts:.6e} {t1:.6e} {ts:.6e} {s.taus[1]:.6e} ]")
    return "\n".join(L + ["quit", ".endc"]) + "\n"


def deck(s, flop, body, ports, models, fork=None):
    """The deck text: flat cell body (alder.strike.nodes.Netlist.flat), its
    ports' deck names {pin: node}, the kit's model library path."""
    section, vdd, temp = CORNERS[s.corner]
    qpin, want = output(flop, s.value)
    ts, _, _ = times(s.taus)
    t1, t2 = s.taus
    L = [f"* strike: phase {s.phase}, stored {s.value}, tau {t1 * 1e12:g}/{t2 * 1e12:g} ps, {s.mode}",
         f'.lib "{models}" {section}', f".temp {temp:g}", ".options method=gear " + OPTIONS, CLAMP, "", body]
    for pin, node in ports.items():
        if pin in ("VPWR", "VPB"):
            L.append(f"V{node} {node} 0 {vdd:g}")
        elif pin in ("VGND", "VNB"):
            L.append(f"V{node} {node} 0 0")
    stim = stimulus(flop, s.phase, s.value, vdd)
    inputs = [p for p in ports if p not in ("VPWR", "VPB", "VGND", "VNB") and p not in flop.outputs]
    for pin in inputs:
        if pin not in stim:
            raise ValueError(f"input {pin} is neither the clock, the data nor an asynchronous pin")
        L.append(f"Vin_{ports[pin]} {ports[pin]} 0 {stim[pin]}")
    vp, vg = ports["VPWR"], ports["VGND"]
    L.append("Rcorner_probe corner_probe 0 1k")     # its temperature is the run's (alder.sim)
    for k, (_, n) in enumerate(s.nodes):
        L += [f"Vm{k} {n} sk{k} 0", f"Is{k} sk{k} 0 EXP(0 0 {ts:.6e} {t1:.6e} {ts:.6e} {t2:.6e})",
              f"Dp{k} {n} {vp} dclamp", f"Dn{k} {vg} {n} dclamp"]
    return "\n".join(L) + "\n" + control(s, vdd, ports[qpin], want, vp, fork) + ".end\n"
