"""Rule-table self-test: every value of tech/sky130_rules.py against the kit's
own files, read at test time (never copies):

  rules   Magic  $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, DRC section
          KLayout $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
          Where both decks define a rule, both must equal the table.
  layers  KLayout layer properties libs.tech/klayout/tech/sky130A.lyp (the kit's
          full name -> layer/datatype list), and sky130A.map wherever that
          LEF/DEF map lists the same layer (it only has nwell/pwell/li1/mcon/
          met*/via*: no diff, poly, implants or areaid).
  stricter() values must be >= the named kit rule's value.

compare(table_path) -> list of mismatches; the tests check it is empty for
the real table and not empty for damaged copies.  Without a kit, kit() raises
NoKit ('nokit: ...') and every test here fails with that message.
"""
import functools
import os
import re
import time

import pytest

from alder import AlderError
from alder.kit import NoKit, kit
from alder.rules import DEFAULT, RuleTable

# Table name prefix (KLayout style) -> Magic's name for the same rule.
MAGIC_PREFIX = {"difftap.": "diff/tap.", "ct.": "mcon.", "m1.": "met1."}

# Rules whose name differs between the decks, or where a deck defines the
# name with several values: name -> (Magic key, Magic text selector, KLayout key).
# None means "not checked in that deck", always for the reason given.
EXPLICIT = {
    # Magic: 360 'Transistor in standard cell' (allfetsspecial, under areaid.sc)
    # vs 420 other FETs; we draw under 81/4, so the standard-cell value.
    # KLayout difftap.2 is another rule (0.14, diff inside areaid:ce = SRAM core).
    "difftap.2": ("diff/tap.2", "standard cell", None),
    # Magic: 50 'contact to standard cell gate' (scnfet/scpfet) vs 55 other,
    # 40 SRAM, 75 SONOS; standard-cell variant.  Not in the KLayout deck.
    "licon.11": ("licon.11", "standard cell gate", None),
    # Magic: 130 for allfetsstd/allfetsspecial vs 110 for SRAM core FETs.
    "poly.8": ("poly.8", "poly overhang of transistor", None),
    # Magic names it '(licon.9 + psdm.5a)': poly contact spacing to P-diffusion 0.235.
    "licon.9": ("licon.9 + psdm.5a", None, None),
    # KLayout licon.1 only checks 'rectangle' (no value); its width rule is licon.3.
    "licon.1": ("licon.1", None, "licon.3"),
    # KLayout ct.1 only checks 'rectangular'; the 0.17 width is ct.1_a.  Magic: mcon.1.
    "ct.1": ("mcon.1", None, "ct.1_a"),
    # KLayout m1.4 only checks 'enclosed'; the 0.03 enclosure is 791_m1.4.  Magic: met1.4.
    "m1.4": ("met1.4", None, "791_m1.4"),
    # Implant width/space: Magic has no nsd.1/2, psd.1/2; KLayout calls them
    # nsdm/psdm and numbers them the other way round (.1 spacing, .2 width).
    "nsd.1": (None, None, "nsdm.2"), "nsd.2": (None, None, "nsdm.1"),
    "psd.1": (None, None, "psdm.2"), "psd.2": (None, None, "psdm.1"),
}

# Table layer name -> name in sky130A.lyp (default: 'x' -> 'x.drawing', 'x.pin', 'x.label').
LYP_NAME = {"licon": "licon1.drawing", "areaid.sc": "areaid.standardc",
            "prBoundary": "prBoundary.boundary"}
# sky130A.map's 'NAME pwell/LABEL 122 5' (LEF/DEF text layer) disagrees with the
# .lyp 'pwell.label - 64/59' and with Magic (SUBTXT, calma 64 59); the table
# follows the .lyp and Magic, so that one .map entry is not used.
MAP_IGNORE = {"pwell.label"}


def _read(path):
    with open(path) as f:
        return f.read()


@functools.lru_cache(None)   # parsed once per session, from the kit itself
def magic_rules(path):
    """{name in '(...)': [(value_um, text), ...]} from the DRC section."""
    lines = _read(path).splitlines()
    # lambda from cifoutput 'scalefactor N nanometers'; DRC values are lambda/scalefactor
    lam_nm = next((float(m.group(1)) for l in lines
                   if (m := re.match(r"\s*scalefactor\s+(\d+)\s+nanometers", l))), None)
    start = next((i for i, l in enumerate(lines) if l.strip() == "drc"), None)
    end = next((i for i in range(start, len(lines)) if lines[i].strip() == "end"), None) if start is not None else None
    if lam_nm is None or end is None:
        raise AlderError(f"{path}: no 'scalefactor N nanometers' line or no drc ... end section")
    stmts, cur = [], ""
    for l in lines[start + 1:end]:
        if l.strip().startswith("#"):
            continue
        cur += " " + l.rstrip()
        if cur.endswith("\\"):
            cur = cur[:-1]
        else:
            stmts.append(cur.strip())
            cur = ""
    unit = None
    out = {}
    for s in stmts:
        if (m := re.match(r"scalefactor\s+(\d+)", s)):
            unit = lam_nm / float(m.group(1)) / 1000.0          # um per DRC unit
        if '"' not in s:
            continue
        head, text = s.split('"', 1)
        text = text.rstrip('"')
        names = re.findall(r"\(([^()]+)\)\s*$", text)
        nums = [t for t in head.split()[1:] if re.fullmatch(r"\d+", t)]
        if not names or not nums:
            continue
        v = float(nums[0]) * unit * (unit if head.split()[0] == "area" else 1)
        out.setdefault(names[0].strip(), []).append((round(v, 6), text))
    return out


@functools.lru_cache(None)
def klayout_rules(path):
    """{output name: [value_um, ...]} from the descriptions ': 0.17um'."""
    out = {}
    for m in re.finditer(r"\.output\(\s*[\"']([^\"']+)[\"']\s*,\s*[\"']([^\"']*)[\"']", _read(path)):
        v = re.findall(r"(\d+(?:\.\d+)?)\s*um", m.group(2))
        if v:
            out.setdefault(m.group(1), []).append(float(v[-1]))
    return out


@functools.lru_cache(None)
def lyp_layers(path):
    return {n.strip(): (int(a), int(b)) for n, a, b in
            re.findall(r"<name>([^<]*?) - (\d+)/(\d+)</name>", _read(path))}


@functools.lru_cache(None)
def map_layers(path):
    """sky130A.map -> {'met1': .., 'met1.pin': .., 'met1.label': ..}."""
    out = {}
    for l in _read(path).splitlines():
        f = l.split()
        if len(f) != 4:
            continue
        name, purp, ln, dt = f[0], set(f[1].split(",")), int(f[2]), int(f[3])
        if name == "NAME":
            out[f[1].split("/")[0] + ".label"] = (ln, dt)
        elif purp & {"NET", "VIA"}:
            out[name] = (ln, dt)
        elif purp & {"PIN", "LEFPIN"}:
            out.setdefault(name + ".pin", (ln, dt))
    return out


def kit_values(name, magic, klay):
    """[(deck, key, value)] for a table rule name, or raise KeyError(reason)."""
    if name in EXPLICIT:
        mkey, sel, kkey = EXPLICIT[name]
    else:
        mkey = next((m + name[len(k):] for k, m in MAGIC_PREFIX.items() if name.startswith(k)), name)
        kkey, sel = name, None
        mkey = mkey if mkey in magic else None
        kkey = kkey if kkey in klay else None
        if not mkey and not kkey:
            raise KeyError(f"{name}: in neither kit deck (map it in EXPLICIT)")
    got = []
    if mkey:
        ent = [v for v, t in magic.get(mkey, []) if not sel or sel.lower() in t.lower()]
        if len(set(ent)) != 1:
            raise KeyError(f"{name}: Magic ({mkey}, {sel!r}) gives {sorted(set(ent))}, need one value")
        got.append(("magic", mkey, ent[0]))
    if kkey:
        ent = klay.get(kkey, [])
        if len(set(ent)) != 1:
            raise KeyError(f"{name}: KLayout ({kkey}) gives {sorted(set(ent))}, need one value")
        got.append(("klayout", kkey, ent[0]))
    return got


def compare(table_path):
    k = kit()
    t = RuleTable(table_path)
    magic, klay = magic_rules(k.magic_tech), klayout_rules(k.drc_deck)
    lyp, lmap = lyp_layers(k.lyp), map_layers(k.layer_map)
    bad = []
    for name, v in t.rules.items():
        kit_name, check = (t.stricter[name][1], ">=") if name in t.stricter else (name, "==")
        try:
            vals = kit_values(kit_name, magic, klay)
        except KeyError as e:
            bad.append(f"{name}: {e.args[0]}")
            continue
        for deck, key, kv in vals:
            if (abs(v - kv) > 1e-9) if check == "==" else (v < kv - 1e-9):
                bad.append(f"{name} = {v} (line {t.where[name]}) but kit {deck} {key} = {kv}"
                           + (" (stricter() must be >=)" if check == ">=" else ""))
    for name, ld in t.layers.items():
        lname = LYP_NAME.get(name, name if "." in name else name + ".drawing")
        if lyp.get(lname) != ld:
            bad.append(f"layer {name} = {ld} (line {t.where[name]}) but kit .lyp {lname} = {lyp.get(lname)}")
        if name in lmap and name not in MAP_IGNORE and lmap[name] != ld:
            bad.append(f"layer {name} = {ld} (line {t.where[name]}) but kit .map = {lmap[name]}")
    return bad


# ---------------------------------------------------------------------------
def test_table_matches_kit():
    t0 = time.time()
    bad = compare(DEFAULT)
    print(f"\nrule self-test: {time.time() - t0:.3f} s")
    assert bad == [], "\n".join(bad)


def test_every_entry_is_checked():
    """Each table rule resolves to at least one kit deck value (no silent skip)."""
    k = kit()
    t = RuleTable(DEFAULT)
    magic, klay = magic_rules(k.magic_tech), klayout_rules(k.drc_deck)
    for name in t.rules:
        assert kit_values(t.stricter[name][1] if name in t.stricter else name, magic, klay)
    assert {"difftap.3", "poly.2", "li.3", "m1.2"} <= {  # both decks seen for these
        n for n in t.rules if n not in t.stricter and len(kit_values(n, magic, klay)) == 2}


def damaged(tmp_path, old, new, name="damaged.py"):
    text = _read(DEFAULT)
    assert old in text, old
    p = tmp_path / name
    p.write_text(text.replace(old, new, 1))
    return str(p)


@pytest.mark.parametrize("old,new,expect", [
    ('rule("poly.2",       0.210', 'rule("poly.2",       0.215', "poly.2 = 0.215"),
    ('rule("licon.9",      0.235', 'rule("licon.9",      0.230', "licon.9 = 0.23"),
    ('rule("licon.11",     0.050', 'rule("licon.11",     0.055', "licon.11 = 0.055"),  # non-sc variant
    ('rule("difftap.2",    0.360', 'rule("difftap.2",    0.420', "difftap.2 = 0.42"),  # non-sc variant
    ('rule("li.6",         0.0561', 'rule("li.6",         0.0566', "li.6 = 0.0566"),
    ('layer("poly",         66, 20)', 'layer("poly",         67, 20)', "layer poly = (67, 20)"),
    ('layer("met1.pin",     68, 16)', 'layer("met1.pin",     68, 17)', "layer met1.pin = (68, 17)"),
    ('stricter("npc.enc",  0.100', 'stricter("npc.enc",  0.040', "npc.enc = 0.04"),
])
def test_damaged_table_fails(tmp_path, old, new, expect):
    bad = compare(damaged(tmp_path, old, new))
    assert any(b.startswith(expect) for b in bad), bad


def _line_of(text, needle):
    return next(i + 1 for i, l in enumerate(text.splitlines()) if needle in l)


@pytest.mark.parametrize("old,new,what", [
    ('rule("poly.2",       0.210, "min poly spacing")', 'rule("poly.2",       0.210, "min poly spacing"', "syntax error"),
    ('rule("poly.2",       0.210', 'rule("poly.2",       "0.21o"', "not a positive number"),
    ('rule("li.3",         0.170', 'rule("li.1",         0.170', "li.1 defined twice"),
])
def test_loader_bad_input(tmp_path, old, new, what):
    p = damaged(tmp_path, old, new, "bad.py")
    line = _line_of(_read(DEFAULT), old)     # the damaged line
    with pytest.raises(AlderError) as e:
        RuleTable(p)
    msg = str(e.value)
    assert f"{p}:{line}:" in msg and what in msg, msg


def test_no_kit_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NoKit, match="^nokit"):
        compare(DEFAULT)


# ---- every entry the self-test checks, damaged one at a time ---------------------
_TABLE = RuleTable(DEFAULT)     # read at collection: the table itself, no kit


def _entry(kind, name):
    """(the table's line for name, regex match of its numbers)."""
    pat = re.compile(r'^%s\("%s",\s*([0-9.]+),\s*([0-9.]+)' % (kind, re.escape(name)) if kind == "layer"
                     else r'^(?:rule|stricter)\("%s",\s*([0-9.]+)' % re.escape(name))
    lines = [(l, m) for l in _read(DEFAULT).splitlines() if (m := pat.match(l))]
    assert len(lines) == 1, (kind, name, lines)
    return lines[0]


@pytest.mark.parametrize("part", [0, 1], ids=["layer", "datatype"])
@pytest.mark.parametrize("name", sorted(_TABLE.layers))
def test_every_layer_number_is_checked(tmp_path, name, part):
    """Each layer's GDS layer (datatype) number plus one is reported."""
    line, m = _entry("layer", name)
    ld = list(_TABLE.layers[name])
    ld[part] += 1
    new = line[:m.start(part + 1)] + str(ld[part]) + line[m.end(part + 1):]
    bad = compare(damaged(tmp_path, line, new))
    assert any(b.startswith(f"layer {name} = {tuple(ld)} ") for b in bad), bad


@pytest.mark.parametrize("name", sorted(_TABLE.rules))
def test_every_rule_5nm_under_is_caught(tmp_path, name):
    """Each rule 0.005 under the kit's value is reported; a stricter() rule is
    set 0.005 under the kit rule it must not undercut (its own value minus
    0.005 is still legal).  li.6 is an area: 0.005 um2 under."""
    line, m = _entry("rule", name)
    kit_name = _TABLE.stricter[name][1] if name in _TABLE.stricter else name
    k = kit()
    vals = {kv for _, _, kv in kit_values(kit_name, magic_rules(k.magic_tech), klayout_rules(k.drc_deck))}
    assert len(vals) == 1, vals
    v = round(vals.pop() - 0.005, 6)
    new = line[:m.start(1)] + repr(v) + line[m.end(1):]
    bad = compare(damaged(tmp_path, line, new))
    assert any(b.startswith(f"{name} = {v} ") for b in bad), bad


def test_stricter_rule_at_the_kit_value_passes(tmp_path):
    """Just inside: a stricter() rule equal to its kit rule is legal."""
    for name, (_, kit_name, _) in _TABLE.stricter.items():
        line, m = _entry("rule", name)
        new = line[:m.start(1)] + repr(_TABLE.rules[kit_name]) + line[m.end(1):]
        assert compare(damaged(tmp_path, line, new)) == []


@pytest.mark.parametrize("name", sorted(n for n in _TABLE.rules if n not in _TABLE.stricter))
def test_every_rule_5nm_over_is_caught(tmp_path, name):
    """Each rule held equal to the kit's (==), 0.005 over the kit's value, is
    reported (li.6, an area: 0.005 um2 over)."""
    line, m = _entry("rule", name)
    k = kit()
    vals = {kv for _, _, kv in kit_values(name, magic_rules(k.magic_tech), klayout_rules(k.drc_deck))}
    assert len(vals) == 1, vals
    v = round(vals.pop() + 0.005, 6)
    new = line[:m.start(1)] + repr(v) + line[m.end(1):]
    bad = compare(damaged(tmp_path, line, new))
    assert any(b.startswith(f"{name} = {v} ") for b in bad), bad


@pytest.mark.parametrize("part", [0, 1], ids=["layer", "datatype"])
@pytest.mark.parametrize("name", sorted(_TABLE.layers))
def test_every_layer_number_minus_one_is_caught(tmp_path, name, part):
    """Each layer's GDS layer (datatype) number minus one is reported; a 0
    made -1 is no GDS number: the loader's error names the file and line."""
    line, m = _entry("layer", name)
    ld = list(_TABLE.layers[name])
    ld[part] -= 1
    new = line[:m.start(part + 1)] + str(ld[part]) + line[m.end(part + 1):]
    p = damaged(tmp_path, line, new)
    if ld[part] < 0:
        with pytest.raises(AlderError, match=re.escape(f"{p}:{_line_of(_read(DEFAULT), line)}: layer {name}: -1 "
                                                       "is not a GDS number 0..65535")):
            compare(p)
    else:
        bad = compare(p)
        assert any(b.startswith(f"layer {name} = {tuple(ld)} ") for b in bad), bad


def test_missing_rule_file_fails_naming_it(tmp_path, monkeypatch):
    p = str(tmp_path / "nothere.py")
    with pytest.raises(AlderError, match=re.escape(f"rule table {p}: no such file")):
        RuleTable(p)
    from alder import rules
    monkeypatch.setenv("ALDER_RULES", p)
    with pytest.raises(AlderError, match=re.escape(f"rule table {p}: no such file")):
        rules.R("poly.2")


@pytest.mark.parametrize("deck", ["magic_tech", "drc_deck"])
def test_garbled_kit_deck_fails(tmp_path, monkeypatch, deck):
    """A copy of one kit deck with every digit turned into 'x' stands in for
    the kit's: the self-test fails.  Magic's deck: an error naming the copy
    (no scale line); KLayout's: every reason a rule that deck alone gave
    (now in neither deck, or no value)."""
    import sys
    k = kit()
    p = tmp_path / os.path.basename(getattr(k, deck))
    p.write_text(re.sub(r"\d", "x", _read(getattr(k, deck))))
    setattr(k, deck, str(p))
    monkeypatch.setattr(sys.modules[__name__], "kit", lambda: k)
    if deck == "magic_tech":
        with pytest.raises(AlderError, match=re.escape(f"{p}: no 'scalefactor N nanometers' line")):
            compare(DEFAULT)
        return
    bad = compare(DEFAULT)
    assert bad and all(re.search(r"in neither kit deck|KLayout \(\S+\) gives \[\]", b) for b in bad), bad
    print(f"\n{deck} garbled: {len(bad)} reasons, e.g. {bad[0]}")
