"""The R+C netlist: resistors from extresist, each net's capacitance equal
to the plain C-only extraction's (Magic issue 550), and its check."""
import os
import shutil

import pytest

from alder import ROOT, AlderError, extract

CASES = os.path.join(ROOT, "tests", "cases")


def _paths(c):
    d = os.path.join(c.build, "pex")
    return (os.path.join(d, c.name + ".pex.spice"), os.path.join(d, "plain", c.name + ".c.spice"),
            os.path.join(d, "rc", c.name + ".rc.spice"))


def _failing(reasons):
    return {r.split()[1].rstrip(":") for r in reasons}


def _damage(src, plain, dst, cell, net, factor, kind, ground="VNB"):
    """Copy src to dst with net's total capacitance times factor, the change
    put on its ground capacitors (to VNB) or on its coupling capacitors."""
    _, pother, pcaps = extract.read_netlist(plain, cell)
    nets = extract._nets(pcaps, pother)
    caps = extract.read_netlist(src, cell)[2]
    of = lambda x, n: extract.net_of(x, nets, src, n)
    mine = [c for c in caps if net in (of(c[0], c[3]), of(c[1], c[3])) and of(c[0], c[3]) != of(c[1], c[3])]
    part = [c for c in mine if (ground in (of(c[0], c[3]), of(c[1], c[3]))) == (kind == "ground")]
    k = 1 + (factor - 1) * sum(c[2] for c in mine) / sum(c[2] for c in part)
    lines = open(src).read().splitlines()
    for a, b, v, n in part:
        t = lines[n - 1].split()
        lines[n - 1] = " ".join(t[:3] + [f"{v * k * 1e15:.9g}f"] + t[4:])
    with open(dst, "w") as f:
        f.write("\n".join(lines) + "\n")
    return dst


def test_subnodes_and_coupling_count_for_their_nets():
    """Hand-written pair: capacitors on .tN/.nN sub-nodes map back to their net."""
    plain, rc = (os.path.join(CASES, f"netcaps_{k}.spice") for k in ("plain", "rc"))
    _, other, caps = extract.read_netlist(plain, "netcaps")
    nets = extract._nets(caps, other)
    tot = extract.net_caps(extract.read_netlist(rc, "netcaps")[2], nets, rc)
    assert {n: round(v * 1e15, 6) for n, v in tot.items()} == {"A": 0.6, "Y": 0.45, "VGND": 1.0, "m": 0.25}
    assert extract.check_net_caps(rc, plain, "netcaps") == []


def test_maj3_net_caps_equal_plain_and_r_network_kept(maj3):
    pex, plain, rc = _paths(maj3)
    assert extract.check_net_caps(pex, plain, maj3.name) == []
    ports, other, _ = extract.read_netlist(pex, maj3.name)
    rports, rother, _ = extract.read_netlist(rc, maj3.name)
    assert ports == rports == ["VGND", "VPWR", "VPB", "VNB", "Y", "C", "B", "A"]
    assert [s for _, s in other] == [s for _, s in rother]
    assert sum(s.startswith("R") for _, s in other) > 30


def test_old_recipe_netlist_fails(maj3):
    """The extresist netlist with its own capacitors (the recipe before this fix)."""
    pex, plain, rc = _paths(maj3)
    bad = extract.check_net_caps(rc, plain, maj3.name)
    assert {"A", "B", "C", "Y"} <= _failing(bad), bad


def test_pex_netlist_refuses_old_recipe(maj3, tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "merge", lambda rc, plain, top, out: shutil.copy(rc, out))
    with pytest.raises(AlderError) as e:
        extract.pex_netlist(maj3.gds, maj3.name, str(tmp_path / "pex"))
    msg = str(e.value)
    assert "net A:" in msg and ".pex.spice.tmp, " in msg and ".c.spice " in msg, msg
    assert not os.path.exists(tmp_path / "pex" / (maj3.name + ".pex.spice"))


@pytest.mark.parametrize("kind", ["ground", "coupling"])
@pytest.mark.parametrize("net", ["A", "a_320_47"])
@pytest.mark.parametrize("factor,ok", [(1.024, False), (0.976, False), (1.016, True), (0.984, True)])
def test_damaged_net_cap(maj3, tmp_path, net, kind, factor, ok):
    pex, plain, _ = _paths(maj3)
    bad = extract.check_net_caps(_damage(pex, plain, str(tmp_path / "d.spice"), maj3.name, net, factor, kind),
                                 plain, maj3.name)
    assert bad == [] if ok else _failing(bad) == {net}, bad


def test_bad_capacitor_names_file_and_line(maj3, tmp_path):
    pex, plain, _ = _paths(maj3)
    lines = open(pex).read().splitlines()
    n = next(i for i, l in enumerate(lines) if l.startswith("C"))
    for bad, fault in ((" ".join(lines[n].split()[:3] + ["0.3xf"]), "unreadable value"),
                       ("C99 A nowhere.t3 1f", "node nowhere.t3 belongs to no net")):
        p = tmp_path / "bad.spice"
        p.write_text("\n".join(lines[:n] + [bad] + lines[n + 1:]) + "\n")
        with pytest.raises(AlderError) as e:
            extract.check_net_caps(str(p), plain, maj3.name)
        assert f"{p}:{n + 1}:" in str(e.value) and fault in str(e.value), str(e.value)


def test_merged_capacitors_in_a_fixed_order(tmp_path):
    """The merged R+C netlist is the same whatever order the plain
    extraction lists its capacitors in (Magic's order changes from run to
    run; the element order sets the solver's pivots): the fixed case's
    plain netlist with its capacitor lines reversed merges to the same text."""
    plain, rc = (os.path.join(CASES, f"netcaps_{k}.spice") for k in ("plain", "rc"))
    lines = open(plain).read().splitlines(keepends=True)
    caps = [n for n, l in enumerate(lines) if l[:1] in "cC"]
    assert len(caps) >= 3
    rev = list(lines)
    for n, m in zip(caps, reversed(caps)):
        rev[n] = lines[m]
    shuffled = tmp_path / "plain_reversed.spice"
    shuffled.write_text("".join(rev))
    a = extract.merge(rc, plain, "netcaps", str(tmp_path / "a.spice"))
    b = extract.merge(rc, str(shuffled), "netcaps", str(tmp_path / "b.spice"))
    body = lambda p: [l for l in open(p) if not l.startswith("*")]
    assert body(a) == body(b)
    got = [tuple(l.split()[1:4]) for l in body(a) if l.startswith("C")]
    assert got == sorted(got) and len(got) >= 3
