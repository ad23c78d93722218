"""The nodes a strike hits, read off a cell's netlist (extracted R+C or the
kit's schematic), so that the harness works for any flop:

    nets(path, top) -> Netlist     resistor networks collapsed to nets
    classify(nl, flop) -> (storage, clock)   internal nets, each a sorted list

A clock node is an internal net driven only by devices whose other
source/drain is a supply and whose gate is the clock pin or another clock
node (the local clock inverter chain); every other internal (non-port,
non-supply) net is a storage node, stack nodes included.

Flattening (Netlist.flat) writes the subckt's body at top level with every
node renamed to a plain ngspice name, so that a deck measures the struck net
by its own name, whatever the strike source is wired to."""
import re
from collections import defaultdict
from dataclasses import dataclass

from alder import AlderError
from alder.cell import SUPPLIES
from alder.extract import read_netlist


def _base(node):
    """The net a node of Magic's R network belongs to: '.tN' / '.nN' and '#' dropped."""
    return re.sub(r"\.[tn]\d+$", "", node.rstrip("#")).rstrip("#")


def deck_name(node):
    """A node's name in a deck: lower case, [a-z0-9_] only."""
    return re.sub(r"[^a-z0-9_]", "_", node.rstrip("#").lower())


@dataclass
class Netlist:
    path: str
    top: str
    ports: list
    lines: list          # [(line number, text)] of the body: devices, resistors, capacitors
    net: dict            # node -> net
    devices: list        # [(name, d, g, s, model)] in nets
    main: dict           # net -> the node a strike is wired to (most capacitance)

    def flat(self):
        """(body text at top level, {node: deck name}); raises if two nodes share a deck name."""
        names = {}
        for node in sorted(self.net):
            d = deck_name(node)
            if d in names.values():
                raise AlderError(f"{self.path}: nodes {node} and "
                                 f"{next(k for k, v in names.items() if v == d)} share the deck name {d}")
            names[node] = d
        out = []
        for _, s in self.lines:
            t = s.split()
            k = t[0][0].upper()
            n = {"R": 2, "C": 2}.get(k, len([x for x in t if "=" not in x]) - 2)
            out.append(" ".join([t[0]] + [names[x] for x in t[1:1 + n]] + t[1 + n:]))
        return "\n".join(out) + "\n", names


def _node_fields(t):
    """Node tokens of a body line (R, C: two; X, M: all but the model and k=v)."""
    k = t[0][0].upper()
    if k in "RC":
        return t[1:3]
    if k in "XM":
        return [x for x in t if "=" not in x][1:-1]
    return None


def nets(path, top):
    """Read .subckt top from path; collapse resistor networks to nets (union
    of the nodes each resistor joins, named by their common base name)."""
    ports, other, caps = read_netlist(path, top)
    # capacitors in a fixed order (Magic writes them in a different one each run)
    caps = sorted(caps, key=lambda c: (c[0], c[1], c[2]))
    lines = list(other) + [(n, f"C{k} {a} {b} {v:.6e}") for k, (a, b, v, n) in enumerate(caps)]
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    devices, weight = [], defaultdict(float)
    for n, s in lines:
        t = s.split()
        nodes = _node_fields(t)
        if nodes is None:
            raise AlderError(f"{path}:{n}: {t[0]}: a strike deck reads only X, M, R and C lines")
        for x in nodes:
            find(x)
        k = t[0][0].upper()
        if k == "R":
            parent[find(nodes[0])] = find(nodes[1])
        elif k == "C":
            for x in nodes:
                weight[x] += float(t[3])
        elif len(nodes) == 4:
            size = tuple(round(_num(dict(x.split("=", 1) for x in t if "=" in x).get(k, "0")), 4) for k in "wl")
            devices.append((t[0], n, nodes, ([x for x in t if "=" not in x][-1], size)))
    groups = defaultdict(list)
    for x in list(parent):
        groups[find(x)].append(x)
    net = {}
    for members in groups.values():
        bases = sorted({_base(x) for x in members}, key=lambda b: (len(b), b))
        name = next((b for b in bases if b in ports), bases[0])
        for x in members:
            net[x] = name
    for p in ports:
        net.setdefault(p, p)
    main = {}
    for x in sorted(net):
        m = main.get(net[x])
        if m is None or weight[x] > weight[m] or (x in ports and m not in ports):
            main[net[x]] = x
    devs = [(name, net[d], net[g], net[s], model) for name, _, (d, g, s, _b), model in devices]
    return Netlist(path, top, ports, lines, net, devs, main)


def _num(tok):
    """A SPICE size in um: 0.42, or the kit's 420000u (the models' scale=1u)."""
    m = re.fullmatch(r"([-+\d.e]+)(u?)", tok.lower())
    return 0.0 if not m else float(m.group(1)) * (1e-6 if m.group(2) else 1.0)


def named(nl, schematic):
    """nl with its nets renamed as in the schematic netlist (the same circuit,
    LVS clean): devices are matched by model and size through nets already
    matched (the ports first), one device at a time where only one schematic
    device in only one orientation fits; a net left unmatched keeps its name."""
    sch = nets(schematic, nl.top)
    m = {p: p for p in nl.ports if p in sch.ports}
    todo, cand = list(nl.devices), list(sch.devices)
    grown = True
    while grown:
        grown = False
        for e in list(todo):
            fits = [(c, f) for c in cand if c[4] == e[4] for f in _fits(m, e, c)]
            if len(fits) == 1:
                c, pairs = fits[0]
                m.update(pairs)
                todo.remove(e)
                cand.remove(c)
                grown = True
    taken = set(m.values())
    rn = {x: m.get(x, x + "_x" if x in taken else x) for x in set(nl.net.values())}
    return Netlist(nl.path, nl.top, nl.ports, nl.lines, {k: rn[v] for k, v in nl.net.items()},
                   [(n, rn[d], rn[g], rn[s], mdl) for n, d, g, s, mdl in nl.devices],
                   {rn[k]: v for k, v in nl.main.items()})


def _fits(m, e, c):
    """The net pairings (dicts) under which extracted device e is schematic
    device c, consistent with the matched nets m and anchored on one of them."""
    inv = {b: a for a, b in m.items()}
    out = []
    for d, s in ((c[1], c[3]), (c[3], c[1])):
        pairs = {}
        ok = True
        for a, b in ((e[1], d), (e[2], c[2]), (e[3], s)):
            ok &= pairs.setdefault(a, b) == b and m.get(a, b) == b and inv.get(b, a) == a
        if ok and any(a in m for a in pairs) and pairs not in out:
            out.append(pairs)
    return out


def classify(nl, flop):
    """(storage nets, clock nets) of the netlist, both sorted."""
    if flop.clock not in nl.ports:
        raise AlderError(f"{nl.path}: .subckt {nl.top} has no clock pin {flop.clock}")
    supplies = set(SUPPLIES)
    internal = sorted(set(nl.net.values()) - set(nl.ports) - supplies)
    drivers = defaultdict(list)
    for name, d, g, s, _ in nl.devices:
        drivers[d].append((g, s))
        drivers[s].append((g, d))
    clock = {flop.clock}
    grown = True
    while grown:
        grown = False
        for n in internal:
            if n not in clock and drivers[n] and all(g in clock and o in supplies for g, o in drivers[n]):
                clock.add(n)
                grown = True
    clocks = [n for n in internal if n in clock]
    return [n for n in internal if n not in clock], clocks
