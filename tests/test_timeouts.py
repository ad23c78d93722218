"""Every kind of tool launch stops at its tool's time-out (alder.cores.CEILING_S)
with a failure naming the tool and its input, instead of hanging.  Each test
puts a stand-in for the tool on PATH that never returns on its own (a 600 s
sleep) and sets that tool's ceiling to 0.5 s (monkeypatch), then calls the
product's own entry point:

    alder.cores.run      (subprocess.run-like; alder.tools.run and every direct
                          caller: magic, netgen, klayout, sta, ngspice of sim,
                          iverilog, vvp, openroad, make, yosys, a layout script,
                          the cross-check's ngspice)
    alder.cores.deadline (a Popen the caller waits for: the strike suite's ngspice)
    alder.char.ngtask.run(timeout=...) (the characteriser's pools; the ceiling
                          is alder.cores.ceiling("ngspice"))
"""
import os
import re
import stat
import sys
from types import SimpleNamespace

import pytest

from alder import AlderError, cores

CEIL = 0.5


def standin(tmp_path, monkeypatch, tool, body="exec sleep 600"):
    """A stand-in `tool` first on PATH that runs body (never returning on its own)."""
    d = tmp_path / "standin-bin"
    d.mkdir(exist_ok=True)
    p = d / tool
    p.write_text(f"#!/bin/sh\n{body}\n")
    p.chmod(p.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setitem(cores.CEILING_S, tool, CEIL)
    return str(p)


def timed_out(tool, *inputs):
    """pytest.raises for the time-out's AlderError naming tool and inputs."""
    return pytest.raises(AlderError, match=re.escape(f"{tool} stopped at its time-out of {CEIL:g} s")
                         + "".join(".*" + re.escape(i) for i in inputs))


def test_ceilings_far_above_normal():
    """Every tool the checks launch has its own ceiling, none under 30 minutes."""
    for tool in ("make", "openroad", "sta", "magic", "netgen", "klayout", "ngspice", "yosys", "iverilog", "vvp"):
        assert cores.ceiling([tool, "x"]) == cores.CEILING_S[tool] >= 1800, tool
    assert cores.ceiling([sys.executable, "script.py"]) == cores.CEILING_OTHER_S >= 1800


def test_run_kills_what_the_tool_started(tmp_path, monkeypatch):
    """A stand-in `make` whose child (a sleep) keeps the output pipe open: the
    run stops at the time-out all the same, and the child is killed with it."""
    pid = tmp_path / "child.pid"
    standin(tmp_path, monkeypatch, "make", f"sleep 600 &\necho $! > {pid}\nwait")
    import subprocess
    with timed_out("make", "make -f flow.mk", str(tmp_path)):
        cores.run(["make", "-f", "flow.mk"], cwd=str(tmp_path), stdout=subprocess.PIPE, text=True)
    child = int(pid.read_text())
    for _ in range(100):                         # the orphan is reaped by init: wait for it, by count
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        if open(f"/proc/{child}/stat").read().split()[2] == "Z":
            break
        import time
        time.sleep(0.05)
    else:
        pytest.fail(f"the stand-in's child {child} survived the time-out")


def test_magic(tmp_path, monkeypatch):
    from alder import tools
    standin(tmp_path, monkeypatch, "magic")
    with timed_out("magic", "drc.tcl", str(tmp_path)):
        tools.magic("drc check", str(tmp_path), "drc.log")


def test_netgen(tmp_path, monkeypatch):
    from alder import lvs
    standin(tmp_path, monkeypatch, "netgen")
    with timed_out("netgen", "lay.spice al_maj3_1", "sch.spice al_maj3_1"):
        lvs.netgen("lay.spice", "sch.spice", "al_maj3_1", str(tmp_path / "lvs"))


def test_klayout(tmp_path, monkeypatch):
    from alder import drc
    standin(tmp_path, monkeypatch, "klayout")
    with timed_out("klayout", "input=x.gds", "top_cell=al_maj3_1"):
        drc.klayout_drc("x.gds", "al_maj3_1", str(tmp_path / "drc"))


def test_sta(tmp_path, monkeypatch):
    from alder import sdc
    standin(tmp_path, monkeypatch, "sta")
    with timed_out("sta", "sdc_view.tcl", str(tmp_path / "v")):
        sdc.view([], "x.v", "al_tmr_reg", "x.sdc", str(tmp_path / "v"))


def test_openroad(tmp_path, monkeypatch):
    from alder import rails
    standin(tmp_path, monkeypatch, "openroad")
    odb = tmp_path / "x.odb"
    odb.write_text("")
    with timed_out("openroad", "rails.tcl", str(tmp_path / "r")):
        rails.check(str(odb), str(tmp_path / "r"), all_placed=True)


def test_make_flow(tmp_path, monkeypatch):
    from alder import block
    standin(tmp_path, monkeypatch, "make")
    monkeypatch.setattr(block, "RUN", str(tmp_path))
    with timed_out("make", "DESIGN_CONFIG=" + block.CONFIG, str(tmp_path)):
        block.flow()


def test_yosys(tmp_path, monkeypatch):
    from alder import seq
    standin(tmp_path, monkeypatch, "yosys")
    with timed_out("yosys", "read_verilog m.v"):
        seq._yosys_json("m.v", "m")


def test_layout_script(tmp_path, monkeypatch):
    """A layout script that never ends: the GDS build stops naming it, and the
    earlier GDS is kept."""
    from alder.cell import Cell, build_gds
    c = Cell("al_maj3_1", build=str(tmp_path / "b"))
    c.script = str(tmp_path / "hang.py")
    open(c.script, "w").write("import time\ntime.sleep(600)\n")
    os.makedirs(c.build)
    open(c.gds, "w").write("earlier")
    monkeypatch.setattr(cores, "CEILING_OTHER_S", CEIL)
    with timed_out(os.path.basename(sys.executable), c.script):
        build_gds(c)
    assert open(c.gds).read() == "earlier" and os.listdir(c.build) == [os.path.basename(c.gds)]


@pytest.mark.parametrize("tool", ["iverilog", "vvp", "ngspice"])
def test_sim_tools(tmp_path, monkeypatch, tool):
    """The function check (alder.sim) on al_maj3_1's schematic: the model's
    iverilog / vvp, or ngspice, hangs."""
    from alder import sim
    from alder.cell import Cell
    standin(tmp_path, monkeypatch, tool)
    c = Cell("al_maj3_1", build=str(tmp_path / "b"))
    what = {"iverilog": "tb.v", "vvp": "tb.vvp", "ngspice": ".spice"}[tool]
    with timed_out(tool, what, c.sub("sim")):
        sim.check(c, c.schematic, corners=("tt",))


def test_strike_ngspice(tmp_path, monkeypatch):
    from alder.strike import run
    standin(tmp_path, monkeypatch, "ngspice")
    with timed_out("ngspice", "s0.sp", str(tmp_path)):
        run._ngspice(str(tmp_path), "s0", "* deck\n.end\n")


def test_xcheck_ngspice(tmp_path, monkeypatch):
    from alder.xcheck import bench
    standin(tmp_path, monkeypatch, "ngspice")
    ctx = SimpleNamespace(wd=str(tmp_path), pex_sha="timeout-test", view=SimpleNamespace(corner="tt"))
    with timed_out("ngspice", "b0.sp", str(tmp_path)):
        bench._run(ctx, "b0", "* deck (time-out test)\n.end\n")


def test_char_pool_ngspice(tmp_path, monkeypatch):
    """The characteriser's local pool: ngtask.run is given cores.ceiling("ngspice");
    the deck's failure names ngspice and the deck."""
    from alder.char import pool
    standin(tmp_path, monkeypatch, "ngspice")
    with pool.LocalPool(1) as p:
        f = p.submit(str(tmp_path), "d0", "* deck\n.end\n")
        with pytest.raises(AlderError, match=re.escape(f"deck d0 ({tmp_path}/d0.sp): TimeoutError: ngspice stopped "
                                                       f"at its time-out of {CEIL:g} s") + ".*deck d0.sp"):
            p.result(f, str(tmp_path), "d0")


def test_ngtask_timeout_only_when_given(tmp_path, monkeypatch):
    """ngtask.run (also the Dask task) without a time-out waits for the deck;
    a deck that ends in time is not reported as timed out."""
    from alder.char import ngtask
    standin(tmp_path, monkeypatch, "ngspice", "echo ran; exit 0")
    r = ngtask.run("d1", "* deck\n.end\n", {}, "", root=str(tmp_path), timeout=60)
    assert r["returncode"] == 0 and r["stdout"] == "ran\n"
    r = ngtask.run("d1", "* deck\n.end\n", {}, "", root=str(tmp_path))
    assert r["returncode"] == 0
