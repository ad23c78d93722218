"""Magic: GDS -> .mag, LVS netlist, and the parasitic (R+C) netlist.
Each extraction runs in its own folder (Magic writes .ext/.sim/.res.ext into the cwd).

The R+C netlist takes its resistor network from `extresist` and its
capacitors from a plain C-only extraction: Magic 8.3's extresist writes a
net's coupling capacitance again on its resistor nodes while ext2spice keeps
the coupling capacitors (Magic issue 550; 1.69 fF against 1.04 fF on
al_maj3_1 net A), and turns the internal nets' coupling into ground
capacitance.  check_net_caps() then holds every net's total to the plain one."""
import os
import re
import shutil
from collections import defaultdict

from alder import AlderError
from alder.tools import magic

CAP_TOL = 0.02     # a net's R+C total capacitance may differ from the plain one by this fraction
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _need(path, what):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise AlderError(f"{what}: Magic wrote no {path}")
    return path


def mag(gds, top, outdir):
    outdir = os.path.abspath(outdir)
    """Write <top>.mag (with the abstract-free full view) into outdir."""
    os.makedirs(outdir, exist_ok=True)
    magic(f"""
gds read {os.path.abspath(gds)}
load {top}
select top cell
save {top}
""", outdir, "mag.log")
    return _need(os.path.join(outdir, top + ".mag"), "mag")


def _load(src, top, workdir):
    """Magic lines that make `top` the cell to extract: a GDS read, or a
    Magic layout (src ending .mag, named <top>.mag) copied into workdir and
    loaded from there (Magic writes a loaded cell's .ext beside its .mag)."""
    if src.endswith(".mag"):
        if os.path.basename(src) != top + ".mag":
            raise AlderError(f"{src}: a Magic layout of cell {top} must be named {top}.mag")
        if not os.path.isfile(src):
            raise AlderError(f"{src}: no such Magic layout")
        shutil.copyfile(src, os.path.join(workdir, top + ".mag"))
        return f"load {top}"
    return f"gds read {os.path.abspath(src)}\nload {top}"


def _extract(gds, top, workdir, log, name, extresist=False):
    """Magic C-only (or, with extresist, R+C) extraction of top in workdir -> workdir/name
    (gds: a GDS file, or a .mag layout: _load)."""
    os.makedirs(workdir, exist_ok=True)
    out = os.path.join(workdir, name)
    if os.path.exists(out):
        os.remove(out)
    res = "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n" if extresist else ""
    magic(f"""
{_load(gds, top, workdir)}
select top cell
extract all
{res}ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
{"ext2spice extresist on" if extresist else ""}
ext2spice -o {out}
""", workdir, log)
    return _need(out, ("R+C" if extresist else "C-only") + " extraction")


def lvs_netlist(gds, top, workdir):
    workdir = os.path.abspath(workdir)
    out = os.path.join(workdir, top + ".lvs.spice")
    if os.path.exists(out):
        os.remove(out)
    magic(f"""
gds read {os.path.abspath(gds)}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice -o {out}
""", workdir, "ext_lvs.log")
    return _need(out, "LVS extraction")


# ---------------------------------------------------------------- netlist reading

def _value(tok, path, line):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?f?", tok.lower())
    if not m:
        raise AlderError(f"{path}:{line}: unreadable value {tok!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


def read_netlist(path, top):
    """(ports, other lines, capacitors) of .subckt top: capacitors as
    (node1, node2, farads, line number); other lines with their numbers.
    An error naming the file without the .subckt, or without its .ends."""
    if not os.path.isfile(path):
        raise AlderError(f"{path}: no such netlist")
    stmts = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            if raw.startswith("+") and stmts:
                stmts[-1][1] += " " + raw[1:].strip()
            elif raw.strip() and not raw.startswith("*"):
                stmts.append([n, raw.strip()])
    ports, other, caps, inside, ended = None, [], [], False, False
    for n, s in stmts:
        t = s.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == top:
            ports, inside = t[2:], True
        elif t[0].lower() == ".ends":
            ended |= inside
            inside = False
        elif inside and t[0][0] in "Cc":
            if len(t) < 4:
                raise AlderError(f"{path}:{n}: capacitor needs two nodes and a value: {s}")
            caps.append((t[1], t[2], _value(t[3], path, n), n))
        elif inside:
            other.append((n, s))
    if ports is None:
        raise AlderError(f"{path}: no .subckt {top}")
    if not ended:
        raise AlderError(f"{path}: .subckt {top} has no .ends (cut short?)")
    return ports, other, caps


def _dev_nodes(s):
    """The nodes of a device (X, M) or resistor (R) line; [] for other lines."""
    t = s.split()
    k = t[0][0].upper()
    if k == "R":
        return t[1:3]
    if k in "XM":
        t = [x for x in t if "=" not in x]
        return t[1:-1]
    return []


def _nets(caps, other):
    """Net names of a plain netlist: nodes of its capacitors and devices, '#' dropped."""
    nets = {c[i].rstrip("#") for c in caps for i in (0, 1)}
    for _, s in other:
        nets.update(x.rstrip("#") for x in _dev_nodes(s))
    return nets


def net_of(node, nets, path, line):
    """The net a node belongs to: itself, or with extresist's .tN / .nN suffix dropped."""
    for name in (node.rstrip("#"), re.sub(r"\.[tn]\d+$", "", node).rstrip("#")):
        if name in nets:
            return name
    raise AlderError(f"{path}:{line}: node {node} belongs to no net of the plain extraction")


def net_caps(caps, nets, path):
    """{net: total capacitance}: every capacitor counts for both its nets
    (once for a net that holds both ends: nothing then)."""
    tot = defaultdict(float)
    for a, b, v, n in caps:
        na, nb = net_of(a, nets, path, n), net_of(b, nets, path, n)
        if na != nb:
            tot[na] += v
            tot[nb] += v
    return tot


def check_net_caps(pex_path, plain_path, cell, tol=CAP_TOL):
    """Reasons (empty = pass): each net's total capacitance (ground and
    coupling, over all its nodes, resistor sub-nodes mapped back to the net)
    in the R+C netlist must lie within tol of the plain C-only extraction's."""
    pports, pother, pcaps = read_netlist(plain_path, cell)
    rports, _, rcaps = read_netlist(pex_path, cell)
    nets = _nets(pcaps, pother)
    if rports != pports:
        return [f"{pex_path}: ports {rports} differ from {plain_path}: {pports}"]
    want, got = net_caps(pcaps, nets, plain_path), net_caps(rcaps, nets, pex_path)
    bad = []
    for net in sorted(nets):
        w, g = want.get(net, 0.0), got.get(net, 0.0)
        if abs(g - w) > tol * w:
            bad.append(f"net {net}: {g * 1e15:.4f} fF in {pex_path}, {w * 1e15:.4f} fF in {plain_path} "
                       f"({(g / w - 1) * 100 if w else float('inf'):+.1f}%, limit {tol * 100:g}%)")
    return bad


# ---------------------------------------------------------------- R+C netlist

def _main_nodes(rports, rother, rcaps, nets, path):
    """{net: node} that carries the net's capacitors in the merged netlist:
    a port's own node; for an internal net, the resistor node on which
    extresist put the most capacitance."""
    weight = defaultdict(float)
    for a, b, v, n in rcaps:
        weight[a] += v
        weight[b] += v
    nodes = defaultdict(list)
    for n, s in rother:
        for x in _dev_nodes(s):
            nodes[net_of(x, nets, path, n)].append(x)
    out = {}
    for net in nets:
        if net in rports:
            out[net] = net
        elif nodes[net]:
            out[net] = max(sorted(set(nodes[net])), key=lambda x: weight[x])
        else:
            raise AlderError(f"{path}: net {net} of the plain extraction has no device or resistor node")
    return out


def merge(rc_path, plain_path, top, out):
    """Write out: the R+C netlist's ports, devices and resistors, with the
    plain extraction's capacitors (zero ones dropped), each on its nets' main
    nodes, in the order of their node names."""
    rports, rother, rcaps = read_netlist(rc_path, top)
    pports, pother, pcaps = read_netlist(plain_path, top)
    if rports != pports:
        raise AlderError(f"{rc_path}: ports {rports} differ from {plain_path}: {pports}")
    node = _main_nodes(rports, rother, rcaps, _nets(pcaps, pother), rc_path)
    # sorted: Magic writes the plain extraction's capacitors in an order that
    # changes from run to run, and the element order sets the solver's pivot
    # order (a hold search's boundary point flipped one grid step between two
    # extractions of al_dfbbp2h_1 that differed only in that order)
    caps = sorted((node[a.rstrip("#")], node[b.rstrip("#")], v) for a, b, v, _ in pcaps if v)
    with open(out, "w") as f:
        f.write(f"* {top}: devices and resistors from {rc_path}\n* capacitors from {plain_path}\n\n")
        f.write(f".subckt {top} {' '.join(rports)}\n")
        f.write("".join(s + "\n" for _, s in rother))
        f.write("".join(f"C{k} {a} {b} {v * 1e15:.6g}f\n" for k, (a, b, v) in enumerate(caps)))
        f.write(".ends\n")
    return out


def plain_of(pex_path, top):
    """The plain C-only netlist pex_netlist extracted beside an R+C netlist."""
    p = os.path.join(os.path.dirname(os.path.abspath(pex_path)), "plain", top + ".c.spice")
    if not os.path.isfile(p):
        raise AlderError(f"{pex_path}: no C-only extraction beside it ({p}); run `make CELL={top} pex`")
    return p


def pex_netlist(gds, top, workdir):
    """R+C netlist <workdir>/<top>.pex.spice (from a GDS, or a <top>.mag
    layout: _load), for simulation and characterisation:
    resistors from extresist (folder rc/), capacitors from a plain C-only
    extraction (folder plain/).  Raises unless check_net_caps passes; a
    failing netlist is never left in place."""
    workdir = os.path.abspath(workdir)
    out = os.path.join(workdir, top + ".pex.spice")
    if os.path.exists(out):
        os.remove(out)
    plain = _extract(gds, top, os.path.join(workdir, "plain"), "ext_plain.log", top + ".c.spice")
    rc = _extract(gds, top, os.path.join(workdir, "rc"), "ext_rc.log", top + ".rc.spice", extresist=True)
    merge(rc, plain, top, out + ".tmp")
    bad = check_net_caps(out + ".tmp", plain, top)
    if bad:
        raise AlderError(f"{top}: R+C netlist capacitance differs from the plain extraction's:\n  " + "\n  ".join(bad))
    os.replace(out + ".tmp", out)
    return out
