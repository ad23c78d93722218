"""The rail check of a block database (block/rails.tcl, run by openroad):
every met1 rail is one net; every row's rails follow its site's pattern;
every placed instance's supply pins lie on rails of their own nets (a
double-height instance: VGND at bottom and top, VPWR in the middle).

    check(odb, workdir, all_placed)   -> Result (errors, counts, lines)
    check_rails(rep, what, odb, ...)  -> Result, with a PASS/FAIL line in rep

ORFS's pdngen, global and detailed route, finish and KLayout DRC all pass on
the unfixed PDN (VDD on the VGND rails between alder2h rows): only this check
sees it.
"""
import os
import re
import subprocess

from alder import AlderError, cores
from alder.blockcfg import RAILS_TCL


class Result:
    def __init__(self, text):
        self.lines = text.splitlines()
        self.errors = [l[8:] for l in self.lines if l.startswith("RAILERR ")]
        m = re.search(r"^RAILCHECK (.*) errors=(\d+)$", text, re.M)
        if not m:
            raise AlderError("rail check gave no RAILCHECK line:\n" + "\n".join(self.lines[-15:]))
        self.counts = {k: int(v) for k, v in re.findall(r"(\w+)=(\d+)", m.group(1))}
        self.n_errors = int(m.group(2))
        self.rails = {float(y): nets.split() for y, nets in
                      re.findall(r"^RAIL (\S+) (.*?) segments=\d+$", text, re.M)}
        self.dh = re.findall(r"^DH (\S+) \S+ (\S+) y=\S+ bottom/middle/top=(\S+) (ok|BAD)$", text, re.M)

    @property
    def ok(self):
        return self.n_errors == 0 and not self.errors

    def summary(self):
        c = self.counts
        return (f"{c.get('rails')} rails, {c.get('rows')} rows, {c.get('insts')} placed instances "
                f"({c.get('dh')} double-height), {c.get('unplaced')} unplaced, {self.n_errors} errors")


def check(odb, workdir, all_placed):
    os.makedirs(workdir, exist_ok=True)
    if not os.path.isfile(odb):
        raise AlderError(f"rail check: no database {odb}")
    env = dict(os.environ, ODB=os.path.abspath(odb), ALL_PLACED="1" if all_placed else "0")
    p = cores.run(["openroad", "-no_splash", "-exit", RAILS_TCL], cwd=workdir, env=env,
                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(workdir, "rails.log"), "w") as f:
        f.write(p.stdout)
    return Result(p.stdout)


def check_rails(rep, what, odb, workdir, all_placed, want_dh=None):
    """PASS only if the check ran clean and (want_dh) that many double-height
    instances were checked, each GROUND/POWER/GROUND."""
    r = check(odb, workdir, all_placed)
    ok = r.ok and r.counts.get("rails", 0) > 0 and r.counts.get("rows", 0) > 0
    if want_dh is not None:
        ok &= r.counts.get("dh") == want_dh and len(r.dh) == want_dh and all(d[3] == "ok" for d in r.dh)
    rep.check(f"rails ({what}): one net per met1 rail, rows and instances on their own nets", ok,
              r.summary() + f" ({os.path.basename(odb)})")
    for e in r.errors[:10]:
        rep.note(e)
    return r
