"""Damaged schematics LVS alone must fail, on every cell (issue 16, section 2).

One extraction of each cell's reference GDS serves every damaged copy of its
schematic (alder.lvs.extract once, alder.lvs.compare per copy).

  * sizes: one device's W or L moved 1.2 tolerances off its value (must fail,
    on the property mismatch alone) or 0.8 tolerances (must pass), both
    sides; the tolerance is read from the kit's netgen setup file
    (alder.lvs.tolerances), and a copy of the setup with scaled tolerances
    moves the edge with it;
  * ports: two ports swapped in the .subckt line (body unchanged): netgen
    matches top-level pins by name and still says the circuits match; the
    port-order check fails them;
  * garbled inputs: a setup file without a tolerance for a device we use, a
    schematic without its .subckt line: errors naming the file.
"""
import os
import re
from collections import Counter

import pytest

from alder import AlderError, lvs
from alder.cell import Cell, SUPPLIES, names
from alder.kit import kit
from conftest import built

CELLS = names()
EDGE_FAIL, EDGE_PASS = 1.2, 0.8         # multiples of the tolerance


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """name -> (reference Cell, lvs.Extracted): one extraction per cell."""
    cache = {}

    def get(name):
        if name not in cache:
            ref = built(name, pex=False)
            c = Cell(name, build=str(tmp_path_factory.mktemp("ext_" + name)))
            cache[name] = (ref, lvs.extract(c, gds=ref.gds))
        return cache[name]
    return get


def _copy(name, tmp_path, text):
    """Cell(name) building into tmp_path, its schematic a copy with `text`."""
    c = Cell(name, build=str(tmp_path / "b"))
    c.schematic = str(tmp_path / (name + ".spice"))
    with open(c.schematic, "w") as f:
        f.write(text)
    return c


def _lonely(ref):
    """The devices the size tests damage: for each model the schematic uses
    (in name order), the first device of that model in the file's order that
    has no parallel partner (no other device of the same model with the same
    gate and the same source/drain pair), so that netgen's parallel merging
    (w add) cannot dilute the change."""
    devs = lvs.devices(ref.schematic, ref.name)

    def key(d):
        drain, gate, source = d.nets[:3]
        return d.model, gate, frozenset((drain, source))
    n = Counter(key(d) for d in devs)
    out = []
    for m in sorted({d.model for d in devs}):
        d = next(d for d in devs if d.model == m and n[key(d)] == 1)
        assert n[key(d)] == 1 and sum(e.name == d.name for e in devs) == 1, d
        out.append(d)
    return out


def _resized(ref, dev, prop, value):
    """The schematic text with dev's prop set to value (9 significant digits)."""
    lines = open(ref.schematic).read().split("\n")
    hit = [i for i, l in enumerate(lines) if l.split()[:1] == [dev.name]]
    assert len(hit) == 1, hit
    new, k = re.subn(rf"(\s{prop}=)(\S+)", lambda m: m.group(1) + f"{value:.9g}", lines[hit[0]])
    assert k == 1, lines[hit[0]]
    lines[hit[0]] = new
    return "\n".join(lines)


def _property_errors(text):
    """[(model, layout inst, schematic inst, prop, v1, v2, delta %, cutoff %)] from netgen's report."""
    return re.findall(r"^(\S+):(\S+) vs\. \S+?:(\S+):\n\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+"
                      r"\(delta=([\d.]+)%, cutoff=([\d.]+)%\)", text, re.M)


def _scaled_setup(tmp_path, models, wk, lk):
    """A copy of the kit's netgen setup whose device blocks holding `models`
    have their W tolerances times wk and their L tolerances times lk."""
    text = open(kit().netgen_setup).read()
    blocks = re.split(r"(?m)^(?=set devices )", text)
    hit = 0
    for i, b in enumerate(blocks):
        if any(re.search(rf"(?m)^lappend devices .*\b{re.escape(m)}\b", b) for m in models):
            hit += 1
            b = re.sub(r"\{w ([\d.]+)\}", lambda m: "{w %.9g}" % (float(m.group(1)) * wk), b)
            blocks[i] = re.sub(r"\{l ([\d.]+)\}", lambda m: "{l %.9g}" % (float(m.group(1)) * lk), b)
    assert hit >= 1
    p = tmp_path / "scaled_setup.tcl"
    p.write_text("".join(blocks))
    return str(p)


# ---- the tolerances, read from the kit's setup file -----------------------------
@pytest.mark.parametrize("name", CELLS)
def test_every_device_we_use_has_a_kit_tolerance(name):
    models = {d.model for d in lvs.devices(Cell(name).schematic, name)}
    tol = lvs.device_tolerances(models)
    assert set(tol) == models
    for m, t in tol.items():
        assert 0 < t["w"] < 1 and 0 < t["l"] < 1, (m, t)     # a fraction, as netgen's cutoff prints it


# ---- sizes just past / just inside the tolerance --------------------------------
def _size_case(extracted, tmp_path, name, dev, prop, mult, setup=None):
    """dev's prop times (1 + mult * its tolerance) in a copy of the schematic;
    returns the tolerance."""
    ref, ext = extracted(name)
    tol = lvs.device_tolerances([dev.model], setup)[dev.model][prop]
    v0 = float(dev.params[prop])
    v = v0 * (1 + mult * tol)
    wd = tmp_path / dev.name
    wd.mkdir()
    c = _copy(name, wd, _resized(ref, dev, prop, v))
    ok, bad, out = lvs.compare(c, ext, setup=setup)
    text = open(out).read()
    errs = _property_errors(text)
    if abs(mult) > 1:
        # fails, on the property mismatch of the changed device alone
        assert not ok and bad == ["property errors", "property mismatches in JSON"], (dev, bad)
        assert "Final result: Circuits match uniquely." in text and "Netlists match uniquely with property errors." in text
        assert len(errs) == 1, errs
        model, _, inst, p, v1, v2, delta, cutoff = errs[0]
        assert (model, inst, p) == (dev.model, dev.name[1:], prop), errs
        assert float(v1) == pytest.approx(v0, rel=1e-9) and float(v2) == pytest.approx(v, rel=1e-6), errs
        assert float(cutoff) == pytest.approx(100 * tol, rel=1e-6) and float(delta) > float(cutoff), errs
    else:
        assert ok and bad == [], (dev, bad)
        assert "property errors" not in text and errs == [] and "Final result: Circuits match uniquely." in text
    return tol


@pytest.mark.parametrize("mult", [EDGE_FAIL, EDGE_PASS, -EDGE_FAIL, -EDGE_PASS], ids=["+1.2", "+0.8", "-1.2", "-0.8"])
@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("name", CELLS)
def test_size_at_the_tolerance_edge(extracted, tmp_path, name, prop, mult):
    """W or L of each of the cell's lonely devices (one per model) times
    (1 + mult * tolerance), one at a time."""
    devs = _lonely(extracted(name)[0])
    assert devs
    for dev in devs:
        _size_case(extracted, tmp_path, name, dev, prop, mult)


@pytest.mark.parametrize("mult", [EDGE_FAIL, EDGE_PASS, -EDGE_FAIL, -EDGE_PASS], ids=["+1.2", "+0.8", "-1.2", "-0.8"])
@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("name", CELLS)
def test_the_edge_follows_the_setup_file(extracted, tmp_path, name, prop, mult):
    """With a copy of the setup whose MOS tolerances are 2x (W) and 3x (L) the
    kit's, the reader gives the new figures and netgen's edge moves with them:
    1.2 of the new tolerance fails, 0.8 of it (beyond the kit's 1.2 when
    scaled) passes."""
    devs = _lonely(extracted(name)[0])
    setup = _scaled_setup(tmp_path, [d.model for d in devs], 2, 3)
    for dev in devs:
        kit_tol = lvs.device_tolerances([dev.model])[dev.model]
        tol = _size_case(extracted, tmp_path, name, dev, prop, mult, setup)
        assert tol == pytest.approx(kit_tol[prop] * {"w": 2, "l": 3}[prop], rel=1e-9)
        assert abs(mult) * tol > EDGE_FAIL * kit_tol[prop]


# ---- ports swapped in the .subckt line -------------------------------------------
def _swapped(ref, a, b):
    text = open(ref.schematic).read()
    lines = text.split("\n")
    hit = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", ref.name]]
    assert len(hit) == 1 and not lines[hit[0] + 1].startswith("+")
    pins = lines[hit[0]].split()[2:]
    i, j = pins.index(a), pins.index(b)
    pins[i], pins[j] = pins[j], pins[i]
    lines[hit[0]] = " ".join([".subckt", ref.name] + pins)
    return "\n".join(lines), pins


def _swap_pair(cell, kind):
    ins, outs = cell.inputs, cell.outputs
    return {"two inputs": (ins[0], ins[1]), "input and output": (ins[0], outs[0]),
            "two supplies": (SUPPLIES[0], SUPPLIES[-1])}[kind]


@pytest.mark.parametrize("kind", ["two inputs", "input and output", "two supplies"])
@pytest.mark.parametrize("name", CELLS)
def test_ports_swapped_fail(extracted, tmp_path, name, kind):
    ref, ext = extracted(name)
    a, b = _swap_pair(ref, kind)
    text, pins = _swapped(ref, a, b)
    c = _copy(name, tmp_path, text)
    want = lvs.port_order(ref)
    assert pins != want and sorted(pins) == sorted(want)
    ok, bad, out = lvs.compare(c, ext)
    assert not ok and len(bad) == 1, bad
    assert bad[0].startswith("schematic port order") and " ".join(pins) in bad[0] and " ".join(want) in bad[0], bad
    # the hole: netgen alone still says the circuits match
    js = os.path.join(os.path.dirname(out), "lvs.json")
    assert lvs.judge(out, js) == [] and "Final result: Circuits match uniquely." in open(out).read()


@pytest.mark.parametrize("name", CELLS)
def test_unchanged_schematic_passes(extracted, tmp_path, name):
    ref, ext = extracted(name)
    assert ref.pins == lvs.port_order(ref) == ref.inputs + list(SUPPLIES) + ref.outputs
    c = _copy(name, tmp_path, open(ref.schematic).read())
    ok, bad, out = lvs.compare(c, ext)
    assert ok and bad == [], bad
    # lvs.check (= compare(extract)) on the reference GDS, building into tmp_path
    ok, bad, _ = lvs.check(Cell(name, build=str(tmp_path / "check")), gds=ref.gds)
    assert ok and bad == [], bad


@pytest.mark.parametrize("name", CELLS)
def test_port_dropped_fails(extracted, tmp_path, name):
    """The last output left out of the .subckt line: not the project's order."""
    ref, ext = extracted(name)
    text = open(ref.schematic).read()
    line = next(l for l in text.split("\n") if l.split()[:2] == [".subckt", name])
    assert line.endswith(" " + ref.outputs[-1])
    c = _copy(name, tmp_path, text.replace(line, line[:-len(ref.outputs[-1]) - 1]))
    ok, bad, _ = lvs.compare(c, ext)
    assert not ok and any(b.startswith("schematic port order") for b in bad), bad


# ---- garbled or missing inputs ----------------------------------------------------
def _setup_copy(tmp_path, edit):
    text = open(kit().netgen_setup).read()
    new = edit(text)
    assert new != text
    p = tmp_path / "setup.tcl"
    p.write_text(new)
    return str(p)


def _mos_block(text, model):
    """(start, end) of the setup's device block that lists model."""
    starts = [m.start() for m in re.finditer(r"(?m)^set devices ", text)] + [len(text)]
    at = re.search(rf"(?m)^lappend devices {re.escape(model)}$", text).start()
    i = max(k for k, s in enumerate(starts) if s < at)
    return starts[i], starts[i + 1]


@pytest.mark.parametrize("name", CELLS)
def test_setup_without_a_device_we_use_fails(extracted, tmp_path, name):
    """Each model the schematic uses, taken out of the setup's device list in
    turn: an error naming the setup copy and the model; nothing is compared."""
    ref, ext = extracted(name)
    for model in sorted({d.model for d in lvs.devices(ref.schematic, name)}):
        p = _setup_copy(tmp_path, lambda t: t.replace(f"lappend devices {model}\n", ""))
        with pytest.raises(AlderError, match=re.escape(p) + ".*" + re.escape(model)):
            lvs.compare(_copy(name, tmp_path, open(ref.schematic).read()), ext, setup=p)


@pytest.mark.parametrize("how", ["no tolerance lines", "no W tolerance", "circuit2 differs", "unreadable value",
                                 "missing file"])
def test_garbled_setup_fails(extracted, tmp_path, how):
    ref, ext = extracted(CELLS[0])
    model = lvs.devices(ref.schematic, ref.name)[0].model

    def edit(t):
        a, b = _mos_block(t, model)
        blk = t[a:b]
        if how == "no tolerance lines":
            blk = re.sub(r"(?m)^.*\btolerance\b.*\n", "", blk)
        elif how == "no W tolerance":
            blk = re.sub(r"\{w [\d.]+\}\s*", "", blk)
        elif how == "circuit2 differs":
            blk = re.sub(r'(-circuit2 \$dev" tolerance \{w )([\d.]+)', lambda m: m.group(1) + "0.5", blk)
        elif how == "unreadable value":
            blk = re.sub(r"\{w [\d.]+\}", "{w one}", blk)
        return t[:a] + blk + t[b:]
    p = str(tmp_path / "nothere.tcl") if how == "missing file" else _setup_copy(tmp_path, edit)
    with pytest.raises(AlderError, match=re.escape(p)):
        lvs.compare(_copy(ref.name, tmp_path, open(ref.schematic).read()), ext, setup=p)
    if how != "missing file":
        with pytest.raises(AlderError, match=re.escape(p)):
            lvs.device_tolerances([model], p)


@pytest.mark.parametrize("how", ["no .subckt line", "no .ends", "missing file"])
@pytest.mark.parametrize("name", CELLS)
def test_garbled_schematic_fails(extracted, tmp_path, name, how):
    ref, ext = extracted(name)
    text = open(ref.schematic).read()
    if how == "no .subckt line":
        text = "\n".join(l for l in text.split("\n") if not l.lower().startswith(".subckt"))
    elif how == "no .ends":
        text = "\n".join(l for l in text.split("\n") if not l.lower().startswith(".ends"))
    c = _copy(name, tmp_path, text)
    if how == "missing file":
        os.remove(c.schematic)
    with pytest.raises(AlderError, match=re.escape(c.schematic)):
        lvs.compare(c, ext)
