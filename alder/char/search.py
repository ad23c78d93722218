"""The search loop of a constraint (alder.char.constraint): the boundary
between passing and failing placements of the moving edge, found on the
grid of a STEPS-step bisection (constraint.STEPS) with fewer transients.

A bisection of [lo, hi] in STEPS steps ends at the smallest grid point
lo + k * res (res = (hi - lo) / 2**STEPS, k = 1 .. 2**STEPS) that passes,
for a pass/fail that changes once along the bracket.  This loop evaluates
only such grid points and stops when it holds a failing k - 1 beside a
passing k: the same answer at the same resolution, each evaluated point a
placement the bisection could simulate (its transient starts from the
previous step's circuit, `alter`ed, not reset: equal to the numerical
tolerance, not to the bit).  What changes is which points it evaluates:

    reference   k = 2**STEPS (the passing end): the reference delay and the
                10% limit, as before (a pulse then tries its floor, k = 0)
    guess       a search whose neighbours on the grid (same kind, one slew
                index less) ran earlier in the deck starts at their
                extrapolated value (r[i][j-1] + r[i-1][j] - r[i-1][j-1], or
                the one neighbour moved as the kit twin's table moves), then
                steps away from it, doubling the step (GUESS_STEP first),
                until it holds a pass and a fail
    refine      the next point from the two latest points with a margin
                (alder.char.probe: gk <= 0 exactly when a step passes; a
                delay's margin 1/(limit - ref) - 1/(delay - ref) is nearly
                straight in t near the boundary): their secant, carried
                OVERSHOOT further (doubled while the steps keep landing on
                one side) so that it lands past the boundary; else regula
                falsi between the bracket's ends; else (no margins: a glitch
                criterion, an output that never arrived) the bisection's
                midpoint, also whenever three steps did not halve the
                bracket.  Every point is snapped to the grid and kept
                strictly inside the bracket, so the loop ends with adjacent
                grid points.

Measured on the extracted netlists, tt and ss (note of issue 14): 2039
transients for al_dfbbp2h_1's 324 searches instead of 2772, 1172 for
al_dfrbp2h_1's 156 instead of 1692.  Each answer is a grid point whose neighbour below was
simulated and failed (tests/test_search.py); where the pass/fail changes
more than once along the bracket (a non-seq release race at a slow ramp,
two recovery points at ss), the answer can be another of its changes than
the bisection's path met: such entries moved by up to 11 ps.

`place(...)` writes one step's placement, transient and measure, shared by
the loop and by `probe_control(...)`, the freshness gate's probes of a
committed value at given placements (alder.char.bracket), no loop.
`control(...)` writes the loop in ngspice's control language; each search
echoes `RESULT n 0 tend v=... ref=... nf=... np=... ok0=... nab=... nt=...`
(nt: its transients), each step `STEP n k ok` (the log shows the grid
points it ran and their verdicts), and leaves its value in the variable $r<n> for the
guesses of later searches (a `set` variable: vectors made by `let` belong
to the plot of the last transient and are not reliably found later).
"""
GUESS_STEP = 0.010      # ns: the first step away from a guess (a neighbour's change is tens of ps)
OVERSHOOT = 0.5        # a secant step goes this much further, to land past the boundary
                       # (doubled after each refining step that lands on the same side again)
MAX_T = 100             # transients at most per search (a bisection grid of 2**17 needs 18)


def _f(x):
    return f"{x:.6g}"


def guess(srch, earlier, kit=None):
    """Control expression (ns) of the guess for a search from earlier
    searches {(family, i, j): m} of the same deck, or None: with three
    neighbours their plane; with one, its value moved by the kit twin's
    table `kit` between the two points (when the kit has that table)."""
    fam, i, j = family(srch), srch["i"], srch["j"]
    a, b, c = (earlier.get((fam, x, y)) for x, y in ((i, j - 1), (i - 1, j), (i - 1, j - 1)))
    if a is not None and b is not None and c is not None:
        return f"($r{a} + $r{b} - $r{c})"
    m, (x, y) = (a, (i, j - 1)) if a is not None else (b, (i - 1, j))
    if m is None:
        return None
    return f"($r{m} + {kit[i][j] - kit[x][y]:.6g})" if kit else f"$r{m}"


def family(srch):
    """The searches that share a table: every key but the grid indices."""
    return tuple(sorted((k, v) for k, v in srch.items() if k not in ("i", "j", "slews")))


def place(pl, lines, ok, settle, tmax, ind="  "):
    """The lines of one step, the moving edge's placement `mv` (ns) already
    set: edges A and B placed (the earlier one's 50% point at E), the
    transient to SETTLE after the later one (nab counts one that stopped
    early), the measure and `ok`.  The search loop and the bracket's probes
    (probe_control) both run these lines."""
    E, tra, trb = pl["E"], pl["tr"]["A"], pl["tr"]["B"]
    trig = "ta" if pl["trig"].name == "A" else "tb"
    body = ([f"let rel = {pl['sign']} * mv", "let pos = rel * (rel gt 0)", "let neg = -rel * (rel lt 0)",
             f"let ta = {_f(E - tra / 2)} + neg", f"let tb = {_f(E - trb / 2)} + pos",
             "let ta_s = ta * 1e-9", f"let ta_e = (ta + {_f(pl['ramps']['A'])}) * 1e-9",
             "let tb_s = tb * 1e-9", f"let tb_e = (tb + {_f(pl['ramps']['B'])}) * 1e-9"]
            + list(pl["alters"]) +
            [f"let tdq = ({trig} - 0.001) * 1e-9", f"let tst = ({_f(E + max(tra, trb) / 2 + settle)} + pos + neg) * 1e-9",
             "let tqe = tst - 1e-12", f"tran 1p $&tst 0 {tmax}p", "let nt = nt + 1",
             "let tend = time[length(time)-1]", "if tend lt tst * 0.9999", "  let nab = nab + 1", "end"]
            + list(lines) + [f"let ok = {ok}"])
    return "".join(f"{ind}{x}\n" for x in body)


def probe_control(n, head, lines, ok, pl, steps, degrade, settle, tmax, probes, ref):
    """The control lines of the bracket's probes of search n (no loop): with
    `ref` (a delay criterion) first the search's reference run at the
    bracket's passing end (k = 2**steps: its delay sets the limit,
    1 + degrade times it), then each probe (tag, x ns) in turn, each placed
    by `place` as a search step is.  Each run echoes
    `PROBE n tag ok dq nab` (dq: the measured delay, 1e99 when the output
    never arrived, 0 for a glitch criterion; nab: the transients stopped
    early so far), the segment `RESULT n 0 tend nt=...`."""
    res = (pl["hi"] - pl["lo"]) / 2 ** steps
    runs = ([("ref", f"{_f(pl['lo'])} + {2 ** steps} * {res!r}")] if ref else []) + \
        [(tag, f"{x!r}") for tag, x in probes]
    s = head + "let lim = 1e99\nlet ref = 0\nlet nab = 0\nlet nt = 0\n"
    for tag, x in runs:
        s += f"let mv = {x}\n" + place(pl, lines, ok, settle, tmax, "") + f'echo "PROBE {n} {tag} $&ok $&dq $&nab"\n'
        if tag == "ref":
            s += f"let ref = dq\nlet lim = {1 + degrade} * dq\n"
    return s + f'echo "RESULT {n} 0 $&tend nt=$&nt"\n'


def control(n, head, lines, ok, g, pl, steps, degrade, settle, tmax, gexpr):
    """The control lines of search n: head (its .param settings) and the
    loop; lines/ok/g the measure (g: lines setting gk, the criterion's margin), pl its plan
    (alder.char.constraint._plan)."""
    top = 2 ** steps
    res = (pl["hi"] - pl["lo"]) / top
    dstep = max(2, round(GUESS_STEP / res))
    first = (f"let kg = nint(({gexpr} - {_f(pl['lo'])}) / {res!r})\n" if gexpr else "let kg = -1\n")
    s = (head + first +
         f"let lo0 = {_f(pl['lo'])}\nlet res = {res!r}\nlet ntop = {top}\n"
         f"if kg ge ntop\n  let kg = ntop - 1\nend\nif kg eq 0\n  let kg = 1\nend\n"
         f"let kf = 0\nlet gf = 1e99\nlet kp = ntop\nlet gp = 0\nlet lim = 1e99\nlet ref = 0\n"
         f"let nf = 0\nlet np = 0\nlet nab = 0\nlet ok0 = 0\nlet nt = 0\nlet mode = 0\nlet pend = 0\nlet ov = {OVERSHOOT}\nlet okl = -1\n"
         f"let d = {dstep}\nlet w1 = 2 * ntop\nlet w2 = 2 * ntop\nlet w3 = 2 * ntop\nlet k = ntop\nlet go = 1\n"
         f"while go\n"
         f"  let mv = lo0 + k * res\n"
         + place(pl, lines, ok, settle, tmax) +
         f"  echo \"STEP {n} $&k $&ok\"\n"
         + "".join(f"  {l}\n" for l in g) +
         f"  if mode eq 0\n"
         f"    let ref = dq\n    let lim = {1 + degrade} * dq\n    let ok0 = ok\n    let gp = -1e99\n"
         f"    let nfin = 0\n"
         f"    let mode = 2\n    if kg ge 0\n      let mode = 1\n      let pend = 1\n    end\n"
         f"    if {int(pl['floor'])}\n      let mode = 3\n    end\n"
         f"    if ok0 eq 0\n      let go = 0\n    end\n"
         f"  else\n"
         f"    if ok\n      let kp = k\n      let gp = gk\n      let np = np + 1\n"
         f"    else\n      let kf = k\n      let gf = gk\n      let nf = nf + 1\n    end\n"
         f"    if abs(gk) lt 1e98\n      let k2 = k1\n      let g2 = g1\n      let k1 = k\n      let g1 = gk\n      let nfin = nfin + 1\n    end\n"
         f"    if mode eq 2\n      if ok eq okl\n        let ov = 2 * ov\n      else\n        let ov = {OVERSHOOT}\n      end\n"
         f"      let okl = ok\n    end\n"
         f"    if mode eq 3\n      let mode = 2\n      if kg ge 0\n        let mode = 1\n        let pend = 1\n      end\n"
         f"      if ok\n        let go = 0\n      end\n    end\n"
         f"  end\n"
         f"  if mode eq 3\n    let k = 0\n  end\n"
         f"  if mode eq 1\n"
         f"    if pend\n      let k = kg\n      let pend = 0\n"
         f"    else\n"
         f"      if (nf ge 1) and (np ge 1)\n        let mode = 2\n"
         f"      else\n"
         f"        if ok\n          let k = kp - d\n        else\n          let k = kf + d\n        end\n"
         f"        let d = 2 * d\n"
         f"      end\n"
         f"    end\n"
         f"  end\n"
         f"  if mode eq 2\n"
         f"    let x = (kf + kp) / 2\n    let sec = 0\n"
         f"    if (gf lt 1e98) and (gp gt -1e98) and (gf gt gp)\n      let x = kp - gp * (kp - kf) / (gp - gf)\n    end\n"
         f"    if (nfin ge 2) and (g1 ne g2)\n      let xs = k1 - g1 * (k1 - k2) / (g1 - g2)\n"
         f"      let xs = xs + ov * (xs - k1)\n"
         f"      if (xs gt kf) and (xs lt kp)\n        let x = xs\n        let sec = 1\n      end\n    end\n"
         f"    let k = x\n    if sec\n      if k gt k1\n        let k = ceil(k)\n      else\n        let k = floor(k)\n      end\n    end\n"
         f"    if 2 * (kp - kf) gt w3\n      let k = (kf + kp) / 2\n    end\n"
         f"  end\n"
         f"  if mode ne 3\n    let k = nint(k)\n"
         f"    if k le kf\n      let k = kf + 1\n    end\n    if k ge kp\n      let k = kp - 1\n    end\n  end\n"
         f"  let w3 = w2\n  let w2 = w1\n  let w1 = kp - kf\n"
         f"  if (kp - kf le 1) or (nt ge {MAX_T})\n    let go = 0\n  end\n"
         f"end\n"
         f"let hi = lo0 + kp * res\nset r{n} = \"$&hi\"\n"
         f"echo \"RESULT {n} 0 $&tend v=$&hi ref=$&ref nf=$&nf np=$&np ok0=$&ok0 nab=$&nab nt=$&nt\"\n")
    return s
