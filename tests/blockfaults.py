"""DELIBERATE TEST BUGS for the al_tmr_reg block's sign-off checks (tests only;
nothing in alder/ imports this).  Each function writes a damaged COPY of one
of the block's inputs or results; the product's files are never changed:

    unfixed_floorplan(workdir, env) -> a floorplan database from a copy of
                                       block/config.mk without the PDN fix
                                       (PRE_PDN_TCL / POST_PDN_TCL emptied)
    edit(odb, out, tcl, workdir)    -> a copy of a database changed by a Tcl
                                       snippet ($block, $db)
    swap_nets(layout_sp, out, cells) -> a copy of the extracted layout netlist
                                       with the D nets of two flops swapped
"""
import os
import re
import shutil
import subprocess

from alder import AlderError, cores
from alder.blockcfg import BLOCK, CONFIG, DESIGN, FLOPS


def unfixed_floorplan(workdir, env):
    """Synthesis + floorplan of the block in workdir (ORFS's `floorplan` target)
    from a copy of block/config.mk whose PRE_PDN_TCL and POST_PDN_TCL are empty,
    so pdngen runs on every row as ORFS installs it.  env: the flow's
    environment (alder.block.flow_env).  Returns the floorplan database."""
    fh = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(fh, "Makefile")):
        raise AlderError("FLOW_HOME does not point at OpenROAD-flow-scripts (no Makefile there)")
    shutil.rmtree(workdir, ignore_errors=True)
    os.makedirs(workdir)
    text = open(CONFIG).read()
    # the copy lives in workdir: its folder variable names the real block/ instead
    text, n_dir = re.subn(r"^ALDER_BLOCK_DIR\s*:=.*$", f"ALDER_BLOCK_DIR := {BLOCK}", text, flags=re.M)
    text, n_pdn = re.subn(r"^export (PRE|POST)_PDN_TCL\s*=.*$", r"export \1_PDN_TCL =", text, flags=re.M)
    if (n_dir, n_pdn) != (1, 2):
        raise AlderError(f"{CONFIG}: the deliberate test bug did not apply (ALDER_BLOCK_DIR {n_dir}, "
                         f"PRE/POST_PDN_TCL {n_pdn} lines)")
    config = os.path.join(workdir, "config.mk")
    with open(config, "w") as f:
        f.write("# DELIBERATE TEST BUG (tests/blockfaults.py): block/config.mk without the PDN fix\n" + text)
    log = os.path.join(workdir, "flow.log")
    with open(log, "w") as f:
        p = cores.run(["make", "-f", os.path.join(fh, "Makefile"), f"DESIGN_CONFIG={config}",
                       f"ALDER_BLOCK_WORK={workdir}", "floorplan"],
                      cwd=workdir, env=env, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT)
    if p.returncode:
        raise AlderError(f"unfixed floorplan: make exit {p.returncode}, see {log}")
    odb = os.path.join(workdir, "results", "sky130hd", DESIGN, "base", "2_floorplan.odb")
    if not os.path.isfile(odb):
        raise AlderError(f"unfixed floorplan wrote no {odb}")
    return odb


def edit(odb, out, tcl, workdir):
    """Write out: a copy of odb changed by the Tcl snippet tcl (which sees $block and $db)."""
    os.makedirs(workdir, exist_ok=True)
    script = os.path.join(workdir, "edit.tcl")
    with open(script, "w") as f:
        f.write(f"read_db {{{os.path.abspath(odb)}}}\nset db [ord::get_db]\nset block [ord::get_db_block]\n"
                f"{tcl}\nwrite_db {{{os.path.abspath(out)}}}\n")
    p = cores.run(["openroad", "-no_splash", "-exit", script], cwd=workdir, stdin=subprocess.DEVNULL,
                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(workdir, "edit.log"), "w") as f:
        f.write(p.stdout)
    if p.returncode or not os.path.isfile(out):
        raise AlderError(f"editing {odb} failed (exit {p.returncode}):\n" + "\n".join(p.stdout.splitlines()[-10:]))
    return p.stdout


def swap_nets(layout_sp, out, cells=FLOPS):
    """Write out: a copy of the layout netlist with the D nets of two flops of
    cells (with different D nets) swapped.  Returns (flop1, flop2, net1, net2)."""
    lines = re.sub(r"\n\+", " ", open(layout_sp).read()).splitlines()
    ports = {}
    for l in lines:
        t = l.split()
        if t and t[0].lower() == ".subckt":
            ports[t[1]] = t[2:]
    top = next(i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", DESIGN])
    flops = []
    for i in range(top + 1, len(lines)):
        t = lines[i].split()
        if not t or t[0].lower() == ".ends":
            break
        if t[0][0] in "Xx" and t[-1] in cells and "D" in ports.get(t[-1], []):
            flops.append((i, ports[t[-1]].index("D") + 1))
    for a in range(len(flops)):
        for b in range(a + 1, len(flops)):
            (i, k), (j, m) = flops[a], flops[b]
            ti, tj = lines[i].split(), lines[j].split()
            if ti[k] != tj[m]:
                ni, nj = ti[k], tj[m]
                ti[k], tj[m] = nj, ni
                lines[i], lines[j] = " ".join(ti), " ".join(tj)
                with open(out, "w") as f:
                    f.write("\n".join(lines) + "\n")
                return ti[0], tj[0], ni, nj
    raise AlderError(f"{layout_sp}: no two flops with different D nets")
