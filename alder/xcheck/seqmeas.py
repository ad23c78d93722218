"""What every flip-flop bench of the cross-check shares: settling times and
the measurements of one event's window (alder.xcheck.flop.Stim) in a
waveform (alder.xcheck.bench.Waves).

    edge(view, w, st, i, out, rising, tstop) -> (delay, transition, energy, input charge)
    energy(view, w, st, i, tstop)     E(VPWR) over event i's window
    charge(w, st, i, tstop)           charge the driving source delivers into the pin
"""
from alder import AlderError
from alder.xcheck import bench

SD, SC = 1.0e-9, 0.6e-9        # settle after a data edge (the master draws current for ~0.3 ns after it),
                               # after a clock edge that moves no output
CLOCKED = {"rising_edge": 1, "falling_edge": 0}
ASYNC = {"clear": 0, "preset": 1}


def tmax(load):
    """Largest time step (with bench.SWEEP_OPTIONS): 10 ps; transitions of
    15 ps come out within 1% of runs with 1 ps steps."""
    return 10e-12


def settle(view, load):
    """Time allowed after an edge for the output to settle: 1.5 ns + 40 (ss: 60)
    ns/pF, over 6 time constants of the slowest output edge (max_transition
    at max_capacitance)."""
    return 1.5e-9 + (40e-9 if view.section == "tt" else 60e-9) / 1e-12 * load


def edge(view, w, st, i, out, rising, tstop):
    """(delay, transition, energy, input charge) of event i's window, the
    output `out` moving in the given direction; AlderError if it does not."""
    th, vdd = view.thresholds, view.vdd
    a, b = st.window(i, tstop)
    _, pin, lvl, _, _ = st.events[i]
    vname, iname = bench.vin(0, pin)
    vo = w[bench.vout(0, out)]
    ed_in, ed = ("rise" if lvl else "fall"), ("rise" if rising else "fall")
    tin = bench.crossing(w.t, w[vname], vdd * th[f"input_threshold_pct_{ed_in}"] / 100, lvl == 1, a)
    tout = bench.crossing(w.t, vo, vdd * th[f"output_threshold_pct_{ed}"] / 100, rising, a)
    lo = bench.crossing(w.t, vo, vdd * th[f"slew_lower_threshold_pct_{ed}"] / 100, rising, a)
    hi = bench.crossing(w.t, vo, vdd * th[f"slew_upper_threshold_pct_{ed}"] / 100, rising, a)
    if None in (tin, tout, lo, hi) or max(tout, lo, hi) > b:
        raise AlderError(f"{out} did not {ed} after {pin} {ed_in} at {a * 1e9:.3f} ns")
    return tout - tin, abs(hi - lo) * th["slew_derate_from_library"], energy(view, w, st, i, tstop), \
        charge(w, st, i, tstop)


def energy(view, w, st, i, tstop):
    a, b = st.window(i, tstop)
    return -view.vdd * bench.integral(w.t, w["i(vdd0)"], a, b)


def charge(w, st, i, tstop):
    """Charge the driving source delivers into the pin over event i's window."""
    a, b = st.window(i, tstop)
    q = bench.integral(w.t, w[bench.vin(0, st.events[i][1])[1]], a, b)
    return -q if st.events[i][2] else q
