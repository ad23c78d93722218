"""alder.sim on damaged inputs: a Verilog model wrong in one vector, an
extracted netlist whose output no longer reaches the rails, and stimuli that
miss an (input edge -> output edge) transition; and the corner each run
used (supply and temperature read back from ngspice) against the corner
table and the kit Liberty, with deliberate test bugs in patched copies of
the table and of the deck text.  Damaged copies go to tmp_path; the
reference netlist is the maj3 fixture's build/ output."""
import os
import re

import pytest

from alder import AlderError, sim
from alder.cell import Cell
from alder.stimulus import Stimulus

WRONG_MODEL = """module al_maj3_1 (input A, input B, input C, output Y);
    assign Y = (A & B) | (B & C);     // majority but for A=1 B=0 C=1
endmodule
"""

PARITY_MODEL = """module al_maj3_1 (input A, input B, input C, output Y);
    assign Y = A ^ B ^ C;
endmodule
"""


def _cell(maj3, tmp_path, model=None):
    """A copy of the cell building into tmp_path, with another Verilog model."""
    c = Cell(maj3.name, build=str(tmp_path / "b"))
    if model:
        c.model = str(tmp_path / "model.v")
        with open(c.model, "w") as f:
            f.write(model)
    return c


def _pex(maj3):
    return os.path.join(maj3.build, "pex", maj3.name + ".pex.spice")


def _stim(tmp_path, vectors):
    """A stimulus for al_maj3_1 with the given vectors ('000', '011', ...)."""
    p = tmp_path / "s.stim"
    p.write_text("cell al_maj3_1\ninputs A B C\nperiod 2n\nslew 50p\nload 5f\n"
                 + "".join(" ".join(v) + "\n" for v in vectors))
    return Stimulus(str(p))


def test_model_wrong_in_one_vector_fails(maj3, tmp_path):
    """Y = AB + BC differs from majority only at A=1 B=0 C=1 (stimulus vectors
    3 and 8): every vector must be compared, not only the first."""
    ok, lines = sim.check(_cell(maj3, tmp_path, WRONG_MODEL), _pex(maj3), corners=("tt",))
    n = len(Stimulus(maj3.stimulus).vectors)
    assert not ok, lines
    assert f"{n - 2}/{n} vectors match" in lines[0] and lines[0].count("(1, 0, 1)") == 2, lines


def _squeezed(netlist, out, k):
    """Copy of the extracted netlist whose output Y is VDD/2 + k (Y_cell - VDD/2):
    the cell's own output node becomes Y_int and an ideal source drives the pin."""
    lines = open(netlist).read().splitlines()
    top = next(i for i, l in enumerate(lines) if l.startswith(".subckt al_maj3_1 "))
    assert "Y" in lines[top].split()
    body = re.sub(r"(?<=\s)Y(?=\s|$)", "Y_int", "\n".join(lines[top + 1:]), flags=re.M)
    assert body.count("Y_int") >= 3
    b = f"Bsqueeze Y VGND V = 0.5*V(VPWR,VGND) + {k}*(V(Y_int,VGND) - 0.5*V(VPWR,VGND))"
    with open(out, "w") as f:
        f.write("\n".join(lines[:top + 1] + [b, body]) + "\n")
    return out


@pytest.mark.parametrize("k,ok", [
    (0.20, False),    # Y swings 0.40 .. 0.60 VDD: sampled 'x', a 50% threshold would pass it
    (0.55, False),    # 0.225 .. 0.775 VDD: just inside the forbidden band on both sides
    (0.65, True),     # 0.175 .. 0.825 VDD: just outside it, a valid 0 and 1
])
def test_output_in_forbidden_band_fails(maj3, tmp_path, k, ok):
    net = _squeezed(_pex(maj3), str(tmp_path / "squeezed.spice"), k)
    got, lines = sim.check(_cell(maj3, tmp_path), net, corners=("tt",))
    assert got == ok, lines
    if not ok:
        n = len(Stimulus(maj3.stimulus).vectors)
        assert f"0/{n} vectors match" in lines[0] and "'x'" in lines[0], lines


# ---- coverage ----------------------------------------------------------------
MAJ3_NEED = ["Y fall on A fall", "Y rise on A rise", "Y fall on B fall",
             "Y rise on B rise", "Y fall on C fall", "Y rise on C rise"]


def test_coverage_reports_a_missing_input_fall(maj3, tmp_path):
    """The reference stimulus without its two 'A falls -> Y falls' steps."""
    lines = open(maj3.stimulus).read().splitlines()
    keep = [l for l in lines if "# A falls" not in l]
    assert len(lines) - len(keep) == 2
    p = tmp_path / "gap.stim"
    p.write_text("\n".join(keep) + "\n")
    assert sim.coverage(maj3, Stimulus(str(p)), str(tmp_path)) == ["Y fall on A fall"]


def test_coverage_keys_on_the_input_edge(maj3, tmp_path):
    """Parity model: A rising can make Y fall, so Y falls 'from A' without
    A ever falling with Y falling; that one (input edge, output edge) is missing.
    Two more steps (111, then A falls: 011) complete it."""
    c = _cell(maj3, tmp_path, PARITY_MODEL)
    steps = ["000", "100", "110", "010", "011", "001", "101", "100", "101", "111", "110", "111", "101"]
    assert sim.coverage(c, _stim(tmp_path, steps), str(tmp_path)) == ["Y fall on A fall"]
    assert sim.coverage(c, _stim(tmp_path, steps + ["111", "011"]), str(tmp_path)) == []


def test_coverage_ignores_changes_of_several_inputs(maj3, tmp_path):
    """Every vector applied, but each step changes two or three inputs: no
    transition of one input alone is covered."""
    s = _stim(tmp_path, ["000", "011", "101", "110", "001", "010", "100", "111", "000"])
    assert sim.coverage(maj3, s, str(tmp_path)) == MAJ3_NEED


def test_coverage_of_the_reference_stimulus(maj3, tmp_path):
    assert sim.coverage(maj3, Stimulus(maj3.stimulus), str(tmp_path)) == []


# ---- the corner each run used, read back from ngspice ---------------------------------
# Runs on al_maj3_1's hand schematic (17 vectors, about 0.3 s of ngspice a corner): the
# corner read-back does not depend on the netlist.
def _sch(tmp_path, tag):
    c = Cell("al_maj3_1", build=str(tmp_path / tag))
    return c, c.schematic


def _deck(c, corner):
    return os.path.join(c.sub("sim"), corner, corner + ".spice")


def test_corner_read_back_at_tt_and_ss(tmp_path):
    """The corner table as committed: each run reports the supply and the
    temperature ngspice used, equal to the table's and to the kit
    Liberty's (tt 1.80 V 25 C, ss 1.60 V 100 C)."""
    assert sim.kit_corner("tt")[:2] == (1.8, 25.0) and sim.kit_corner("ss")[:2] == (1.6, 100.0)
    c, net = _sch(tmp_path, "ok")
    ok, lines = sim.check(c, net)
    assert ok, lines
    assert lines == ["tt: 17/17 vectors match the model; ngspice ran at 1.8000 V, 25.000 C",
                     "ss: 17/17 vectors match the model; ngspice ran at 1.6000 V, 100.000 C"]


# DELIBERATE TEST BUGS: each entry is a patched copy of sim.CORNERS with one
# corner's supply or temperature wrong (the product's table is not changed).
TABLE_BUGS = {
    "ss at 1.80 V": ("ss", ("ss", 1.80, 100.0), "supply is 1.6 V (200 mV off"),
    "ss at 25 C": ("ss", ("ss", 1.60, 25.0), "temperature is 100 C (75 C off"),
    "tt at 1.60 V": ("tt", ("tt", 1.60, 25.0), "supply is 1.8 V (200 mV off"),
}


@pytest.mark.parametrize("bug", sorted(TABLE_BUGS))
def test_corner_table_bug_fails(tmp_path, monkeypatch, bug):
    """A wrong corner table: ngspice runs what the table says, every vector
    still matches the model (the function does not show it), and the check
    fails on the corner alone, naming the deck and the kit Liberty that
    states the corner (the run agrees with the wrong table, so that is the
    one message)."""
    corner, entry, says = TABLE_BUGS[bug]
    monkeypatch.setattr(sim, "CORNERS", dict(sim.CORNERS, **{corner: entry}))
    c, net = _sch(tmp_path, "bug")
    ok, lines = sim.check(c, net, corners=(corner,))
    assert not ok, lines
    assert lines[0].startswith(f"{corner}: 17/17 vectors match the model; ")
    faults = lines[0].split("; WRONG CORNER: ")[1:]
    assert len(faults) == 1, lines
    assert faults[0].startswith(f"deck {_deck(c, corner)}: ") and f"the kit's {corner} (sky130_fd_sc_hd__" in faults[0]
    assert says in faults[0], faults


# DELIBERATE TEST BUGS: each is a patch applied to a copy of the deck text
# (sim.deck_text wrapped for one test): the table is right, the deck does not
# run what it says.
DECK_BUGS = {
    # no .temp: ngspice's default 27 C is read back, not the table's number echoed
    "no .temp": (".temp 100.0\n", "", "ngspice ran at 27.0000 C", "(73 C off, tolerance 0.01 C)"),
    # the supply 1.5 mV high for 1 ns in the middle of the run: the whole run is measured
    "supply glitch": ("Vdut vdut 0 1.6\n", "Vdut vdut 0 PWL(0 1.6 10n 1.6 10.01n 1.6015 11n 1.6015 11.01n 1.6)\n",
                      "VPWR 1.60000 .. 1.60150 V during the run", "(1.5 mV off, tolerance 1 mV)"),
}


@pytest.mark.parametrize("bug", sorted(DECK_BUGS))
def test_deck_not_at_its_corner_fails(tmp_path, monkeypatch, bug):
    old, new, ran, off = DECK_BUGS[bug]
    real = sim.deck_text

    def patched(*a):
        text = real(*a)
        assert text.count(old) == 1, old
        return text.replace(old, new)
    monkeypatch.setattr(sim, "deck_text", patched)
    c, net = _sch(tmp_path, "deck")
    ok, lines = sim.check(c, net, corners=("ss",))
    assert not ok, lines
    faults = lines[0].split("; WRONG CORNER: ")[1:]
    assert len(faults) == 2, lines             # against the table and against the kit
    assert all(f.startswith(f"deck {_deck(c, 'ss')}: {ran}") and f.endswith(off) for f in faults), faults
    assert "the corner table's ss" in faults[0] and "the kit's ss (sky130_fd_sc_hd__ss_100C_1v60.lib)" in faults[1]


def test_run_without_the_temperature_probe_fails(tmp_path, monkeypatch):
    """The probe resistor left out of the deck (a deliberate test bug on a copy
    of the deck text): ngspice cannot read the temperature, its CORNER_TEMP
    line comes out empty, and the check stops naming the deck."""
    real = sim.deck_text
    monkeypatch.setattr(sim, "deck_text", lambda *a: real(*a).replace("Rcorner_probe corner_probe 0 1k\n", ""))
    c, net = _sch(tmp_path, "probe")
    with pytest.raises(AlderError, match=re.escape(f"deck {_deck(c, 'tt')}: garbled CORNER_TEMP line 'CORNER_TEMP '")):
        sim.check(c, net, corners=("tt",))


def _ran_text(t, vmin, vmax):
    return f"noise\nCORNER_TEMP {t!r}\ns0_y = 1.8\nCORNER_VDD {vmin!r} {vmax!r}\nDONE\n"


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("which", ["temp", "vmin", "vmax"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("frac,ok", [(1.2, False), (0.8, True)])
def test_corner_tolerance_edges(corner, which, sign, frac, ok):
    """Constructed output lines fed to the parser: the temperature, or the
    least or the greatest supply alone (the other at the corner's value: the
    worst of the two, in both orders), 1.2x its tolerance off the corner
    fails against the table and the kit alike, 0.8x passes."""
    vdd, temp = sim.CORNERS[corner][1:]
    vals = dict(temp=temp, vmin=vdd, vmax=vdd)
    vals[which] += sign * frac * (sim.TEMP_TOL if which == "temp" else sim.VDD_TOL)
    deck = f"/x/{corner}.spice"
    ran = sim.ran_corner(_ran_text(vals["temp"], vals["vmin"], vals["vmax"]), deck)
    assert ran == (vals["temp"], vals["vmin"], vals["vmax"])
    faults = sim.corner_faults(corner, ran, deck, sim.kit_corner(corner))
    if ok:
        assert faults == []
    else:
        assert len(faults) == 2 and all(f.startswith(f"deck {deck}: ") for f in faults), faults
        assert ("ngspice ran at" if which == "temp" else "VPWR") in faults[0]


@pytest.mark.parametrize("text,tag,why", [
    ("CORNER_VDD 1.6 1.6\n", "CORNER_TEMP", "has no CORNER_TEMP line"),
    ("CORNER_TEMP 100\n", "CORNER_VDD", "has no CORNER_VDD line"),
    ("CORNER_TEMP 100\nCORNER_TEMP 100\nCORNER_VDD 1.6 1.6\n", "CORNER_TEMP", "has 2 CORNER_TEMP lines"),
    ("CORNER_TEMP \nCORNER_VDD 1.6 1.6\n", "CORNER_TEMP", "garbled CORNER_TEMP line 'CORNER_TEMP '"),
    ("CORNER_TEMP 1OO\nCORNER_VDD 1.6 1.6\n", "CORNER_TEMP", "garbled CORNER_TEMP line 'CORNER_TEMP 1OO'"),
    ("CORNER_TEMP nan\nCORNER_VDD 1.6 1.6\n", "CORNER_TEMP", "garbled CORNER_TEMP line 'CORNER_TEMP nan'"),
    ("CORNER_TEMP 100\nCORNER_VDD 1.6\n", "CORNER_VDD", "garbled CORNER_VDD line 'CORNER_VDD 1.6'"),
    ("CORNER_TEMP 100\nCORNER_VDD 1.6 1.6 1.6\n", "CORNER_VDD", "garbled CORNER_VDD line 'CORNER_VDD 1.6 1.6 1.6'"),
    ("CORNER_TEMP 100\nCORNER_VDD 1.6 inf\n", "CORNER_VDD", "garbled CORNER_VDD line 'CORNER_VDD 1.6 inf'"),
])
def test_corner_lines_missing_or_garbled(text, tag, why):
    """A run whose output lacks a corner line, repeats it or garbles it
    cannot pass: AlderError naming the deck, the line and its log."""
    with pytest.raises(AlderError) as e:
        sim.ran_corner(text, "/x/ss.spice")
    msg = str(e.value)
    assert msg.startswith("deck /x/ss.spice: ") and why in msg and tag in msg and "see /x/ss.log" in msg, msg


def test_corner_without_a_kit_liberty_fails(tmp_path):
    """ff is in the corner table, but no kit file alder.kit names states it:
    its run cannot be confirmed, so the check stops before anything runs."""
    c, net = _sch(tmp_path, "ff")
    with pytest.raises(AlderError, match="corner ff: no kit Liberty states its supply and temperature"):
        sim.check(c, net, corners=("ff",))
    assert not os.path.exists(os.path.join(c.build, "sim"))      # nothing ran: no iverilog, no deck


@pytest.mark.parametrize("edit,why", [
    (lambda t: t.replace("nom_temperature", "nom_temperatur"), "nom_temperature None"),
    (lambda t: t.replace("nom_voltage : 1.6000000000;", "nom_voltage : 1.6x;"), "nom_voltage 1.6x"),
    # the numbers only inside a cell group: not the header's
    (lambda t: re.sub(r"(?m)^(\s*nom_voltage.*\n)", "", t).replace('cell ("', 'cell ("x") { nom_voltage : 1.6; }\n    cell ("', 1),
     "nom_voltage None"),
])
def test_kit_liberty_header_garbled(tmp_path, monkeypatch, edit, why):
    """kit_corner on a copy of the kit's ss Liberty head (to its first two
    cells) with its numbers removed or garbled: AlderError naming the file."""
    import alder.kit
    real = alder.kit.kit()
    text = open(real.sc_lib_ss).read(200000)
    p = tmp_path / "ss.lib"
    p.write_text(edit(text))
    fake = type("K", (), {"sc_lib_ss": str(p)})()
    monkeypatch.setattr(alder.kit, "kit", lambda: fake)
    with pytest.raises(AlderError, match=re.escape(f"{p}: its header (before the first cell) gives ") + ".*" + re.escape(why)):
        sim.kit_corner("ss")


# ---- removed or garbled input; one item of several failing ------------------------
def test_sample_missing_fails(tmp_path, monkeypatch):
    """DELIBERATE TEST BUG on a copy of the deck text: the measure of one sample
    (vector 3's Y) left out.  The check stops naming the sample and the log."""
    real = sim.deck_text

    def patched(*a):
        text = real(*a)
        line = next(l for l in text.splitlines() if l.startswith("meas tran s3_y "))
        return text.replace(line + "\n", "")
    monkeypatch.setattr(sim, "deck_text", patched)
    c, net = _sch(tmp_path, "sample")
    log = os.path.join(c.sub("sim"), "tt", "tt.log")
    with pytest.raises(AlderError, match=re.escape(f"ngspice tt: no sample s3_y, see {log}")):
        sim.check(c, net, corners=("tt",))


def test_model_output_short_fails(tmp_path, monkeypatch):
    """DELIBERATE TEST BUG on a copy of vvp's output: its last sample line dropped.
    The check stops: the model gave too few samples."""
    real = sim.run

    def short(cmd, *a, **k):
        text = real(cmd, *a, **k)
        if cmd[0] == "vvp":
            lines = text.splitlines(True)
            last = max(i for i, l in enumerate(lines) if l.startswith("V "))
            text = "".join(lines[:last] + lines[last + 1:])
        return text
    monkeypatch.setattr(sim, "run", short)
    c, net = _sch(tmp_path, "short")
    with pytest.raises(AlderError, match=re.escape(f"model simulation gave too few samples, see {c.sub('sim')}")):
        sim.check(c, net, corners=("tt",))


def test_stimulus_missing_fails(tmp_path):
    c = Cell("al_maj3_1", build=str(tmp_path / "b"), stimulus=str(tmp_path / "none.stim"))
    with pytest.raises(AlderError, match=re.escape(f"stimulus {tmp_path}/none.stim: cannot read")):
        sim.check(c, c.schematic, corners=("tt",))


def test_supply_low_glitch_fails(tmp_path, monkeypatch):
    """DELIBERATE TEST BUG on a copy of the deck text: the supply 1.5 mV LOW for
    1 ns mid-run (the high glitch is in DECK_BUGS): the least VPWR is read, and
    the check fails against the table and the kit."""
    real = sim.deck_text
    old, new = "Vdut vdut 0 1.6\n", "Vdut vdut 0 PWL(0 1.6 10n 1.6 10.01n 1.5985 11n 1.5985 11.01n 1.6)\n"

    def patched(*a):
        text = real(*a)
        assert text.count(old) == 1
        return text.replace(old, new)
    monkeypatch.setattr(sim, "deck_text", patched)
    c, net = _sch(tmp_path, "dip")
    ok, lines = sim.check(c, net, corners=("ss",))
    faults = lines[0].split("; WRONG CORNER: ")[1:]
    assert not ok and len(faults) == 2, lines
    assert all(f.startswith(f"deck {_deck(c, 'ss')}: VPWR 1.59850 .. 1.60000 V during the run")
               and f.endswith("(1.5 mV off, tolerance 1 mV)") for f in faults), faults


def test_one_corner_of_two_fails(tmp_path, monkeypatch):
    """DELIBERATE TEST BUG on a copy of the corner table: ss at 25 C, tt right.
    Both corners run; tt passes, ss alone fails, and the check fails."""
    monkeypatch.setattr(sim, "CORNERS", dict(sim.CORNERS, ss=("ss", 1.60, 25.0)))
    c, net = _sch(tmp_path, "two")
    ok, lines = sim.check(c, net, corners=("tt", "ss"))
    assert not ok
    assert lines[0] == "tt: 17/17 vectors match the model; ngspice ran at 1.8000 V, 25.000 C", lines
    assert lines[1].startswith("ss: 17/17 vectors match the model; ") and "WRONG CORNER" in lines[1], lines


def test_one_output_of_two_fails(tmp_path, monkeypatch):
    """al_dfrbp2h_1 (outputs Q, Q_N) with Q_N held at 0 V in a copy of the deck
    text (a deliberate test bug: a 0 V source on the Q_N node): every vector it
    gets wrong differs in Q_N alone, Q matching the model, and the check fails."""
    real = sim.deck_text

    def patched(*a):
        text = real(*a)
        assert text.count("Rcorner_probe ") == 1 and "out_Q_N" in text
        return text.replace("Rcorner_probe ", "Vbug out_Q_N 0 0\nRcorner_probe ")
    monkeypatch.setattr(sim, "deck_text", patched)
    c = Cell("al_dfrbp2h_1", build=str(tmp_path / "b"))
    ok, lines = sim.check(c, c.schematic, corners=("tt",))
    assert not ok, lines
    wrong = re.findall(r"spice \('([01x])', '([01x])'\) model \('([01x])', '([01x])'\)", lines[0])
    n, total = map(int, re.match(r"tt: (\d+)/(\d+) vectors", lines[0]).groups())
    assert wrong and 0 < n < total and all(sq == mq and sqn == "0" and mqn == "1" for sq, sqn, mq, mqn in wrong), lines


@pytest.mark.parametrize("term", ["table", "kit"])
def test_corner_term_alone_fails(monkeypatch, term):
    """The run agrees with one of the two statements of the corner and not the
    other: exactly one fault, naming the one it disagrees with."""
    deck = "/x/ss.spice"
    kit_says = sim.kit_corner("ss")
    ran = (100.0, 1.6, 1.6)
    corners = dict(sim.CORNERS)
    if term == "table":                              # the table says 1.80 V; the kit and the run 1.60 V
        sim_corners, kit = dict(corners, ss=("ss", 1.80, 100.0)), kit_says
    else:                                            # the kit says 1.80 V; the table and the run 1.60 V
        sim_corners, kit = corners, (1.80, kit_says[1], kit_says[2])
    monkeypatch.setattr(sim, "CORNERS", sim_corners)
    faults = sim.corner_faults("ss", ran, deck, kit)
    assert len(faults) == 1, faults
    assert ("the corner table's ss" if term == "table" else "the kit's ss") in faults[0], faults
    assert "(200 mV off, tolerance 1 mV)" in faults[0], faults
