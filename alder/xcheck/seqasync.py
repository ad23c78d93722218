"""A flip-flop's asynchronous (clear / preset) arcs as the Liberty states
them: which edges, in which states, and what one trial measured
(alder.xcheck.seqarcs plans the decks and writes the rows).

The arc's own edge as the ff group makes it: the pin going to its asserted
level (the output to the level of the state it forces), the other
asynchronous pins inactive; the arc's timing_type and timing_sense only
name the edge (a `function` row fails where they disagree with the ff
group), so a label never changes what is simulated; the state before the one the output edge needs; the input edge,
its return, the same edge again (now the output is still) and its return,
in every state of the clock and data pins, each reached in two ways
(histories: the value forced by an asynchronous pulse, and clocked in;
delays and transitions: the worst; energy: the mean of E(first edge) -
E(still edge) - C VDD^2 / 2).

The opposite edge (as the kit writes the release of a preset while the
clear is held): the pin going back while another asynchronous pin is held
asserted and the ff group (clear_preset_var) says the output then moves the
other way; in every clock / data state with the other pins held, each held
long (from the operating point) and just asserted (its return then is the
arc's own edge with the other pins held, a state of its own edge); the still
edge for its energy is the same release with the other pins inactive.
Simulated wherever the ff group makes it, whether the arc has tables for
it or not (alder.xcheck.seqarcs demands them); a table for an edge the ff
group never makes fails as not measured.
"""
import itertools

from alder import AlderError
from alder.xcheck import arcs
from alder.xcheck.flop import FAST, Stim
from alder.xcheck.seqmeas import ASYNC, SC, SD, edge, energy, settle

RELEASE = "release"       # label prefix of an opposite-edge trial


def stated(a):
    """(output level after the arc's own edge, input level after it), as
    the arc's timing_type and timing_sense state them."""
    out_final = ASYNC[a["type"]]
    pos = {"positive_unate": True, "negative_unate": False}.get(a["sense"])
    if pos is None:
        raise AlderError(f"{a['pin']}->{a['out']} {a['type']}: timing_sense {a['sense']} not supported")
    return out_final, out_final if pos else 1 - out_final


def dirs(f, a):
    """(output level after the arc's own edge, input level after it), as
    the ff group makes them: the pin to its asserted level, the other
    asynchronous pins inactive.  What is simulated never follows the arc's
    label (timing_type, timing_sense: consistency() judges those), so a
    wrong label costs no run."""
    x = next((x for x in f.asyncs if x[0] == a["pin"]), None)
    if x is None:
        raise AlderError(f"{a['pin']}->{a['out']} {a['type']}: {a['pin']} is no clear or preset of the ff group")
    return f.out(a["out"], x[2]), x[1]


def edges(f, a):
    """The output edges ("rise", "fall") the ff group shows for the arc: its
    own, and the other one where released under a held pin; a pin that is
    no clear / preset of the ff group: the edge its label states."""
    if not any(x[0] == a["pin"] for x in f.asyncs):
        return ["rise" if stated(a)[0] else "fall"]
    eds = ["rise" if dirs(f, a)[0] else "fall"]
    return eds + (["fall" if eds[0] == "rise" else "rise"] if release_states(f, a) else [])


def release_states(f, a):
    """[{pin: asserted level}] of the other asynchronous pins under which the
    pin going back moves the output to the opposite level (ff group)."""
    out_final, in_final = dirs(f, a)
    others = [x for x in f.asyncs if x[0] != a["pin"]]
    found = []
    for on in itertools.product((0, 1), repeat=len(others)):
        held = {p: lvl for (p, lvl, _), b in zip(others, on) if b}
        if not held:
            continue
        lv = dict(f.rest(), **held, **{a["pin"]: in_final})
        q = f.forced(lv)
        if q is None:
            continue
        new = f.after(q, lv, a["pin"], 1 - in_final)
        if f.out(a["out"], q) == out_final and f.out(a["out"], new) == 1 - out_final:
            found.append(held)
    return found


def _iq(f, a):
    """The stored value before the arc's own edge."""
    out_final, _ = dirs(f, a)
    return next(q for q in (0, 1) if f.out(a["out"], q) != out_final)


def histories(f, iq):
    """[(label suffix, Stim.prepare via)]: how the state before an own edge
    is reached.  The first (Stim.prepare's own way), and the other way: the
    value clocked in if that way only pulsed an asynchronous pin, else each
    other asynchronous pin that forces it.  The cell's floating nodes keep
    the history: on al_dfbbp2h_1's extracted netlist SET_B->Q rise_transition
    at tt [5][1] (CLK=0 D=0) is 280.1 ps after a RESET_B pulse, 287.0 ps
    with the 0 clocked in."""
    first = f.asyncs[:1]
    if first and first[0][2] == iq:
        return [("", None), (" clocked in", "clock")]
    return [("", None)] + [(f" after a {p} pulse", p) for p, _, forced in f.asyncs[1:] if forced == iq]


def _own_trial(f, a, slew, load, clock, data=None, repeat=2, via=None):
    """Events: the state reached `via` (Stim.prepare), the clock to `clock`,
    the data pin to `data` (default: the stored value), the arc's input
    edge, its return, (repeat=2) the same edge again and its return."""
    out_final, in_final = dirs(f, a)
    iq = _iq(f, a)
    r_in, r_back = arcs.ramp(f.view, slew, in_final == 1), arcs.ramp(f.view, slew, in_final == 0)
    s = settle(f.view, load)
    st = Stim(f, f.rest())
    t = st.prepare(iq, s, via=via)
    st.edge(f.data, t + FAST / 2, f.d_for(iq))
    st.edge(f.clock, t + FAST + SD, clock)
    st.edge(f.data, t + FAST + SD + SC, f.d_for(iq) if data is None else data)
    t += FAST + 2 * SD + SC
    if st.now[a["pin"]] == in_final:
        st.edge(a["pin"], t, 1 - in_final)
        t += SC
    for k in range(repeat):
        t1 = t + r_in / 2
        st.edge(a["pin"], t1, in_final, r_in, tag=("edge", k))
        t2 = t1 + r_in / 2 + s + r_back / 2
        st.edge(a["pin"], t2, 1 - in_final, r_back, tag=("back", k))
        t = t2 + r_back / 2 + SC
    return st, t


HELD_WAYS = ("long", "just")     # both asserted from the operating point, or just before (SC)


def _release_trial(f, a, slew, load, held, clock, data, repeat=2, way="long"):
    """Events with the pin and `held` asserted, the clock and data at their
    levels: the pin going back (the output moves), its return; (repeat=2) the
    held pins released, the pin going back again (the output still) and its
    return.  way "long": both asserted from the operating point (held long:
    the floating nodes at their DC levels); "just": from rest (a stored
    value, both inactive), the held pins asserted, then the pin, SC before
    (on al_dfbbp2h_1 the two ways part by 1.3% in SET_B's charge, 3% in Q's
    fall time)."""
    out_final, in_final = dirs(f, a)
    pin = a["pin"]
    r_out, r_back = arcs.ramp(f.view, slew, in_final == 0), arcs.ramp(f.view, slew, in_final == 1)
    s = settle(f.view, load)
    both = dict(f.rest(), **held, **{pin: in_final, f.clock: clock, f.data: data})
    if way == "long":
        st = Stim(f, both)
        t = 0.2e-9
    else:
        st = Stim(f, f.rest())
        t = st.prepare(_iq(f, a), s)
        for p in [f.clock, f.data] + list(held) + [pin]:
            if st.edge(p, t, both[p]) is not None:
                t += s + SC
    for k in range(repeat):
        if k:
            for p in held:
                st.edge(p, t, f.rest()[p])
                t += s
        t1 = t + r_out / 2
        st.edge(pin, t1, 1 - in_final, r_out, tag=("edge", k))
        t2 = t1 + r_out / 2 + s + r_back / 2
        st.edge(pin, t2, in_final, r_back, tag=("back", k))
        t = t2 + r_back / 2 + s + SC          # the return moves the output too: it settles
    return st, t


def trials(f, a, slew, load, full=True):
    """[(label, Stim, tstop)] of an asynchronous arc at one point; full=False:
    only the edges that move the output, one per clock level (max_capacitance)."""
    out = []
    if not any(x[0] == a["pin"] for x in f.asyncs):
        return out              # nothing the ff group moves: every figure fails as not measured
    cd = [(c, d) for c in (0, 1) for d in (0, 1)] if full else [(0, None), (1, None)]
    for c, d in cd:
        for suffix, via in histories(f, _iq(f, a)) if full else [("", None)]:
            out.append((f"{f.clock}={c}" + (f" {f.data}={d}" if full else "") + suffix,
                        *_own_trial(f, a, slew, load, c, d, 2 if full else 1, via)))
    for held in release_states(f, a):
        h = " ".join(f"{p}={v}" for p, v in sorted(held.items()))
        for c, d in cd:
            for way in HELD_WAYS:
                out.append((f"{RELEASE} {h} {f.clock}={c}" + (f" {f.data}={d}" if full else "") + f" {way}",
                            *_release_trial(f, a, slew, load, held, c, d or 0, 2 if full else 1, way)))
    return out


def measure(view, f, a, label, st, tstop, w, load):
    """{figure: value} of one trial; AlderError if the output does not move as stated."""
    out_final, _ = dirs(f, a)
    if label.startswith(RELEASE):
        out_final = 1 - out_final
    ed = "rise" if out_final else "fall"
    i0 = st.tagged(("edge", 0))[0]
    d, tr, e, _ = edge(view, w, st, i0, a["out"], ed == "rise", tstop)
    full = bool(st.tagged(("edge", 1)))
    out = {f"{ed}_transition": tr}
    if full:
        i1 = st.tagged(("edge", 1))[0]
        out.update({f"cell_{ed}": d, f"{ed}_power": e - energy(view, w, st, i1, tstop) - 0.5 * load * view.vdd ** 2})
    if label.startswith(RELEASE) and label.endswith(" just"):
        # the return under the held pin is the arc's own edge in that state (the kit's dfbbp_1 takes its
        # SET_B->Q_N cell_fall [6][5] from it); its energy against the return with nothing held (output still)
        own = "fall" if out_final else "rise"
        d, tr, e, _ = edge(view, w, st, st.tagged(("back", 0))[0], a["out"], own == "rise", tstop)
        out[f"{own}_transition"] = tr
        if full:
            out.update({f"cell_{own}": d, f"{own}_power": e - energy(view, w, st, st.tagged(("back", 1))[0], tstop)
                        - 0.5 * load * view.vdd ** 2})
    return out


def consistency(f, a):
    """What the ff group says against the arc's statement of its own edge
    (the other asynchronous pins inactive): None or the disagreement."""
    if not any(x[0] == a["pin"] for x in f.asyncs):
        return f"{a['type']} from {a['pin']}, which is no clear or preset of the ff group"
    out_final, in_final = stated(a)
    iq = next(q for q in (0, 1) if f.out(a["out"], q) != out_final)
    lv = dict(f.rest(), **{a["pin"]: 1 - in_final})
    if f.forced(lv) is not None:
        return f"{a['pin']} at {1 - in_final} already forces the state, so its edge cannot move {a['out']}"
    new = f.after(iq, lv, a["pin"], in_final)
    if f.out(a["out"], new) != out_final:
        return f"ff: {a['pin']} going to {in_final} leaves {a['out']} at {f.out(a['out'], new)}, " \
               f"not {out_final} as {a['type']} ({a['sense']}) says"
    return None
