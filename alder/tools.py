"""Running the EDA tools: each in a given folder, output kept in a log, with
the environment the notes prove (one thread per ngspice), stopped at its
tool's time-out (alder.cores.ceiling)."""
import os
import subprocess

from alder import AlderError
from alder import cores
from alder.kit import kit


def env():
    e = dict(os.environ)
    e["OMP_NUM_THREADS"] = "1"
    return e


def run(cmd, cwd, log, stdin=None, check_rc=True):
    """Run cmd in cwd (holding a run slot, stopped at its tool's time-out:
    alder.cores.run), write stdout+stderr to cwd/log, return the text."""
    os.makedirs(cwd, exist_ok=True)
    p = cores.run(cmd, cwd=cwd, env=env(), stdin=subprocess.DEVNULL if stdin is None else None,
                  input=stdin, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(cwd, log), "w") as f:
        f.write(p.stdout)
    if check_rc and p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise AlderError(f"{cmd[0]} failed (exit {p.returncode}) in {cwd}, see {log}:\n{tail}")
    return p.stdout


def magic(script_text, cwd, log):
    """Magic in batch with the kit's rc file; the script is written to cwd."""
    k = kit()
    name = os.path.splitext(log)[0] + ".tcl"
    with open(os.path.join(cwd, name), "w") as f:
        f.write(script_text.rstrip() + "\nquit -noprompt\n")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", k.magicrc, name], cwd, log, check_rc=False)


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def spiceinit(cwd):
    os.makedirs(cwd, exist_ok=True)
    with open(os.path.join(cwd, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
