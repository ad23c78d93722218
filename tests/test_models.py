"""alder.models: a subset of the kit's model library gives the same results
as the whole library, loads in a fraction of its time, and fails loudly on a
device or include it cannot find.

The fixed deck is the hand schematic of al_dfbbp2h_1 (nfet_01v8,
special_nfet_01v8 and pfet_01v8_hvt): clock, data, a SET_B and a RESET_B
pulse; four delays, a transition, a supply charge and a leakage current
measured with `meas`, and the waveforms of Q, Q_N and the supply current
written at 17 significant digits, at tt and ss.  Full and subset runs must
print the SAME strings: the subset hands ngspice the same statements in the
same order for every device it instantiates, so the arithmetic is the same
operation for operation and any difference at all (not only one above a
tolerance) would mean the subset changed a model.
"""
import concurrent.futures as cf
import os
import re
import subprocess

import pytest

from alder import AlderError, ROOT, models
from alder.kit import NoKit, kit
from alder.tools import env, spiceinit

CELL = os.path.join(ROOT, "cells", "al_dfbbp2h_1", "al_dfbbp2h_1.spice")
OURS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}
MEAS = ("cq_rise", "cq_fall", "set_q", "rst_q", "q_rise_tr", "qdd", "ileak")


def _flop_deck(lib, sec):
    vdd, temp = CORNERS[sec]
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    return f"""* test_models fixed deck {sec}
.lib "{lib}" {sec}
.include "{CELL}"
.temp {temp}
.options method=gear chgtol=1e-17 reltol=1e-4 klu
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vd d 0 PWL(0 0 2.5n 0 2.55n {vdd} 6.5n {vdd} 6.55n 0 9.5n 0 9.55n {vdd})
Vsb sb 0 PWL(0 {vdd} 8n {vdd} 8.05n 0 8.4n 0 8.45n {vdd})
Vrb rb 0 PWL(0 0 0.3n 0 0.35n {vdd} 12n {vdd} 12.05n 0 12.4n 0 12.45n {vdd})
X1 clk d sb rb 0 0 vdd vdd q qn al_dfbbp2h_1
Cq q 0 5f
Cqn qn 0 5f
.control
tran 2p 12.9n 0 10p
meas tran cq_rise trig v(clk) val={h} rise=2 targ v(q) val={h} rise=1
meas tran cq_fall trig v(clk) val={h} rise=4 targ v(q) val={h} fall=1
meas tran set_q trig v(sb) val={h} fall=1 targ v(q) val={h} rise=2
meas tran rst_q trig v(rb) val={h} fall=1 targ v(q) val={h} fall=3
meas tran q_rise_tr trig v(q) val={lo} rise=1 targ v(q) val={hi} rise=1
meas tran qdd integ i(vdd) from=0.5n to=12.9n
meas tran ileak avg i(vdd) from=5.7n to=5.95n
set numdgt=17
wrdata wave.txt v(q) v(qn) i(vdd)
.endc
.end
"""


def _op_deck(lib, sec, inst="X1 d d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"):
    return (f'* op\n.lib "{lib}" {sec}\nVd d 0 1.8\n{inst}\n'
            ".control\nop\nset numdgt=17\nprint i(vd)\n.endc\n.end\n")


def _ngspice(wd, text):
    """(stdout, CPU seconds) of `ngspice -b` on text in folder wd."""
    spiceinit(wd)
    with open(os.path.join(wd, "d.sp"), "w") as f:
        f.write(text)
    p = subprocess.Popen(["ngspice", "-b", "d.sp"], cwd=wd, env=env(), text=True,
                         stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    out = p.stdout.read()
    p.stdout.close()
    _, status, ru = os.wait4(p.pid, 0)
    assert os.waitstatus_to_exitcode(status) == 0, out[-2000:]
    assert not re.search(r"error|could not find|unknown subckt", out, re.I), out[-2000:]
    return out, ru.ru_utime + ru.ru_stime


def _meas(out):
    vals = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", out, re.M))
    missing = [m for m in MEAS if m not in vals]
    assert not missing, f"measurements not printed: {missing}\n{out[-2000:]}"
    return {m: vals[m] for m in MEAS}


def test_devices_of():
    assert models.devices_of(CELL) == OURS
    text = "* x sky130_fd_pr__pfet_01v8 in a comment\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n" \
           "X2 a b c d\n+ SKY130_FD_PR__PFET_01V8 w=1 l=1\n.param sw_sky130_fd_pr__nfet_03v3_nvt=1\n"
    assert models.devices_of(text) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert models.devices_of(CELL, text) == OURS | {"sky130_fd_pr__pfet_01v8"}
    param = ".param a=1\n+ sky130_fd_pr__nfet_01v8__toxe_mult=1\nX1 a b c d sky130_fd_pr__pfet_01v8_hvt\n"
    assert models.devices_of(param) == {"sky130_fd_pr__pfet_01v8_hvt"}
    with pytest.raises(AlderError, match="no netlist"):
        models.devices_of(os.path.join(ROOT, "build", "no_such.spice"))


def test_subset_keeps_params_and_options_only_the_devices():
    p = models.library("tt", OURS)
    text = open(p).read()
    assert p.startswith(os.path.join(ROOT, "build", "models") + os.sep)
    assert re.search(r"^\.param MC_MM_SWITCH=0$", text, re.M) and re.search(r"^\.param MC_PR_SWITCH=0$", text, re.M)
    assert re.search(r"^\.option scale=1\.0u", text, re.M) and re.search(r"^\.options parser scale=1\.0u", text, re.M)
    assert re.search(r"^\.param sky130_fd_pr__special_nfet_01v8__vth0_slope=", text, re.M)   # its mismatch file
    subs = {s.lower() for s in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    assert subs == OURS
    assert ".include" not in text.lower() and text.splitlines()[2] == ".lib tt" and text.rstrip().endswith(".endl tt")
    full = models._section(kit().models, "tt", [], [])
    assert sum(line.lower().startswith(".subckt") for line in full) > 200      # the kit's tt: 221
    assert _top_statements(text.splitlines()) == _top_statements(full)         # every .param/.option, in order
    assert len(_top_statements(full)) > 300


def _top_statements(lines):
    """Lines outside subckts that start a .param or .option(s) statement."""
    out, depth = [], 0
    for line in lines:
        k = line.split()[:1]
        k = k[0].lower() if k else ""
        depth += (k == ".subckt") - (k == ".ends")
        if depth == 0 and k in (".param", ".option", ".options"):
            out.append(line)
    return out


DEPS = {  # device: (its instance line, subckts kept, top-level models kept)
    "sky130_fd_pr__nfet_g5v0d16v0": ("X1 d d 0 0 sky130_fd_pr__nfet_g5v0d16v0 w=5 l=0.7",
                                     {"sky130_fd_pr__nfet_g5v0d16v0_base",
                                      "sky130_fd_pr__model__parasitic__diode_pd2nw"}, set()),
    "sky130_fd_pr__res_generic_nd": ("X1 d 0 0 sky130_fd_pr__res_generic_nd w=1 l=10",
                                     {"sky130_fd_pr__diode_pw2nd_05v5"}, {"rndiff"}),
}


@pytest.mark.parametrize("dev", sorted(DEPS))
def test_dependencies_are_followed(dev, tmp_path):
    """A kept subckt's subckts and the top-level models it names are kept
    (nfet_g5v0d16v0 -> its _base and a diode subckt; res_generic_nd -> the
    top-level .model rndiff and a diode subckt), and the op point equals the
    full library's."""
    inst, subs, mods = DEPS[dev]
    p = models.library("tt", {dev})
    text = open(p).read()
    assert {s.lower() for s in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)} == {dev} | subs
    top = set()
    depth = 0
    for line in text.splitlines():
        k = line.split()[:1]
        k = k[0].lower() if k else ""
        depth += k == ".subckt"
        depth -= k == ".ends"
        if depth == 0 and k == ".model":
            top.add(line.split()[1].lower())
    assert top == mods
    with cf.ThreadPoolExecutor(2) as ex:
        full = ex.submit(_ngspice, str(tmp_path / "f"), _op_deck(kit().models, "tt", inst))
        sub = ex.submit(_ngspice, str(tmp_path / "s"), _op_deck(p, "tt", inst))
    i = [re.findall(r"^i\(vd\) = (\S+)", r.result()[0], re.M) for r in (full, sub)]
    assert i[0] and i[0] == i[1] and float(i[0][0]) < 0, i


def test_subset_same_results_tt_ss(tmp_path):
    """Full against subset at tt and ss: the seven measurements as printed
    and every waveform sample (17 digits) identical strings."""
    lib = kit().models
    runs = {}
    with cf.ThreadPoolExecutor(4) as ex:
        for sec in CORNERS:
            sub = models.library(sec, models.devices_of(CELL))
            for kind, l in (("full", lib), ("subset", sub)):
                wd = str(tmp_path / f"{sec}_{kind}")
                runs[sec, kind] = (wd, ex.submit(_ngspice, wd, _flop_deck(l, sec)))
    res = {k: (_meas(f.result()[0]), open(os.path.join(wd, "wave.txt")).read()) for k, (wd, f) in runs.items()}
    for sec in CORNERS:
        (mf, wf), (ms, ws) = res[sec, "full"], res[sec, "subset"]
        assert ms == mf, (sec, mf, ms)
        assert len(wf.splitlines()) > 1000 and ws == wf, sec
        assert all(float(v) != 0 for v in mf.values()), mf
    assert res["tt", "full"][0] != res["ss", "full"][0]      # the corners differ, so the sections were used


BUG = """* DELIBERATE TEST BUG (tests/test_models.py): every vth0 of this copy of the
* subset library multiplied by 1 + 1e-6, to show the comparison sees it.
"""


def test_comparison_sees_a_one_ppm_change(tmp_path):
    """The same-results test is not blind: a subset copy whose vth0 values
    are 1 ppm off gives other waveforms than the full library."""
    sub = models.library("tt", OURS)
    text, n = re.subn(r"(\bvth0\s*=\s*)([-+0-9.eE]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + 1e-6)!r}",
                      open(sub).read())
    assert n > 50                                   # the kit tt subset: 96
    bad = tmp_path / "bug.lib.spice"
    bad.write_text(BUG + text)
    runs = {}
    with cf.ThreadPoolExecutor(2) as ex:
        for kind, lib in (("full", kit().models), ("bug", str(bad))):
            wd = str(tmp_path / kind)
            runs[kind] = (wd, ex.submit(_ngspice, wd, _flop_deck(lib, "tt")))
    waves = {k: open(os.path.join(wd, "wave.txt")).read() for k, (wd, f) in runs.items() if f.result()}
    assert len(waves["full"].splitlines()) > 1000 and waves["bug"] != waves["full"]


def test_subset_loads_faster(tmp_path):
    """CPU of `ngspice -b` on an op deck: subset under a third of the full library."""
    _, full = _ngspice(str(tmp_path / "f"), _op_deck(kit().models, "tt"))
    out, sub = _ngspice(str(tmp_path / "s"), _op_deck(models.library("tt", OURS), "tt"))
    assert re.search(r"^i\(vd\) = -", out, re.M)
    assert sub < full / 3, (sub, full)


def test_missing_device_names_it():
    with pytest.raises(AlderError) as e:
        models.library("tt", OURS | {"sky130_fd_pr__nfet_99v9"})
    assert "sky130_fd_pr__nfet_99v9" in str(e.value) and kit().models in str(e.value)
    with pytest.raises(AlderError, match=r"\.lib nosection"):
        models.library("nosection", OURS)


def _copy(tmp_path, edit=None):
    """A copy of the kit's combined library whose tt section includes the
    kit's files by absolute path; edit(lines) may damage the section."""
    src = kit().models
    lines = open(src).read().splitlines()
    a = lines.index(".lib tt")
    b = lines.index(".endl tt")
    sec = []
    for line in lines[a:b + 1]:
        m = re.match(r"\.include (\S+)$", line)
        sec.append(f'.include "{os.path.join(os.path.dirname(src), m.group(1))}"' if m else line)
    if edit:
        sec = edit(sec)
    p = tmp_path / "sky130.lib.spice"
    p.write_text("\n".join(sec) + "\n")
    return str(p)


def test_copy_intact_same_subset(tmp_path):
    """The copy the damage tests start from gives the kit's subset."""
    body = lambda p: open(p).read().split("\n", 2)[2]                 # noqa: E731 (header names the source)
    got = models.library("tt", OURS, lib=_copy(tmp_path), out=str(tmp_path / "o"))
    assert body(got) == body(models.library("tt", OURS))


def test_missing_include_fails(tmp_path):
    def edit(sec):
        return [l.replace("models_fet.spice", "models_fet_gone.spice") for l in sec]
    with pytest.raises(AlderError, match="models_fet_gone.spice"):
        models.library("tt", OURS, lib=_copy(tmp_path, edit), out=str(tmp_path / "o"))
    assert not os.path.exists(tmp_path / "o")


def test_garbled_include_fails(tmp_path):
    def edit(sec):
        return [".include" if "models_fet.spice" in l else l for l in sec]
    with pytest.raises(AlderError, match="names no file"):
        models.library("tt", OURS, lib=_copy(tmp_path, edit), out=str(tmp_path / "o"))


def test_truncated_include_fails(tmp_path):
    """models_fet.spice cut in the middle of the nfet_01v8 subckt: no .ends."""
    fet = os.path.join(os.path.dirname(kit().models), "continuous", "models_fet.spice")
    lines = open(fet).read().splitlines()
    cut = next(i for i, l in enumerate(lines) if l.startswith(".subckt  sky130_fd_pr__nfet_01v8 ")) + 50
    (tmp_path / "fet.spice").write_text("\n".join(lines[:cut]) + "\n")

    def edit(sec):
        return [f'.include "{tmp_path / "fet.spice"}"' if "models_fet.spice" in l else l for l in sec]
    with pytest.raises(AlderError, match="no .ends"):
        models.library("tt", OURS, lib=_copy(tmp_path, edit), out=str(tmp_path / "o"))


def test_changed_kit_file_new_library(tmp_path):
    lib = _copy(tmp_path)
    a = models.library("tt", OURS, lib=lib, out=str(tmp_path / "o"))
    with open(lib, "a") as f:
        f.write("* touched\n")
    b = models.library("tt", OURS, lib=lib, out=str(tmp_path / "o"))
    assert a != b and os.path.isfile(a) and os.path.isfile(b)
    assert models.library("tt", OURS, lib=lib, out=str(tmp_path / "o")) == b


def test_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NoKit, match="^nokit"):
        models.library("tt", OURS)


def _library_tt(out):
    return models.library("tt", OURS, out=out)


@pytest.mark.parametrize("pool", [cf.ThreadPoolExecutor, cf.ProcessPoolExecutor])
def test_concurrent_callers_get_a_whole_file(pool, tmp_path):
    """4 threads, then 4 processes, ask for one library in a fresh folder at once."""
    out = str(tmp_path / "fresh")
    with pool(4) as ex:
        paths = list(ex.map(_library_tt, [out] * 8))
    assert len(set(paths)) == 1 and os.listdir(out) == [os.path.basename(paths[0])]
    ref = open(models.library("tt", OURS)).read().split("\n", 1)[1]
    assert open(paths[0]).read().split("\n", 1)[1] == ref
    out, _ = _ngspice(str(tmp_path / "run"), _op_deck(paths[0], "tt"))
    assert re.search(r"^i\(vd\) = -", out, re.M)
