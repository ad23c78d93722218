"""Magic: GDS -> .mag, LVS netlist, and the parasitic (R+C) netlist.
Each runs in its own folder (Magic writes .ext/.sim/.res.ext into the cwd)."""
import os

from alder import AlderError
from alder.tools import magic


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


def pex_netlist(gds, top, workdir):
    workdir = os.path.abspath(workdir)
    """R+C extraction (extresist), for simulation and characterisation."""
    out = os.path.join(workdir, top + ".pex.spice")
    if os.path.exists(out):
        os.remove(out)
    magic(f"""
gds read {os.path.abspath(gds)}
load {top}
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out}
""", workdir, "ext_pex.log")
    return _need(out, "parasitic extraction")
