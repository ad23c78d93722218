"""Where the kit's files are.  Every command calls kit() first: without
PDK_ROOT, with a PDK other than sky130A, or with a kit that lacks a file we
use, it stops with a message that starts with 'nokit'."""
import os

from alder import AlderError

PDK_NAME = "sky130A"


class NoKit(AlderError):
    pass


class Kit:
    def __init__(self, root, name):
        self.root, self.name = root, name
        t = os.path.join(root, name)
        sc = os.path.join(t, "libs.ref", "sky130_fd_sc_hd")
        self.magicrc = os.path.join(t, "libs.tech/magic/sky130A.magicrc")
        self.magic_tech = os.path.join(t, "libs.tech/magic/sky130A.tech")
        self.drc_deck = os.path.join(t, "libs.tech/klayout/drc/sky130A_mr.drc")
        self.layer_map = os.path.join(t, "libs.tech/klayout/tech/sky130A.map")
        self.lyp = os.path.join(t, "libs.tech/klayout/tech/sky130A.lyp")
        self.netgen_setup = os.path.join(t, "libs.tech/netgen/sky130A_setup.tcl")
        self.models = os.path.join(t, "libs.tech/combined/sky130.lib.spice")
        self.sc_gds = os.path.join(sc, "gds/sky130_fd_sc_hd.gds")
        self.sc_lef = os.path.join(sc, "lef/sky130_fd_sc_hd.lef")
        self.sc_spice = os.path.join(sc, "spice/sky130_fd_sc_hd.spice")
        self.sc_lib_tt = os.path.join(sc, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
        self.sc_lib_ss = os.path.join(sc, "lib/sky130_fd_sc_hd__ss_100C_1v60.lib")
        self.tap_cell = "sky130_fd_sc_hd__tapvpwrvgnd_1"

    def sc_mag(self, cell):
        """The kit's Magic layout of a standard cell (read by alder.calib
        only, which says which file is missing)."""
        return os.path.join(self.root, self.name, "libs.ref", "sky130_fd_sc_hd", "mag", cell + ".mag")

    def files(self):
        """Every kit file the project opens or hands to a tool (kit() checks each)."""
        return [self.magicrc, self.magic_tech, self.drc_deck, self.layer_map, self.lyp, self.netgen_setup,
                self.models, self.sc_gds, self.sc_lef, self.sc_spice, self.sc_lib_tt, self.sc_lib_ss]


def kit():
    root = os.environ.get("PDK_ROOT", "")
    name = os.environ.get("PDK", PDK_NAME) or PDK_NAME
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set; point it at the folder that holds sky130A")
    if name != PDK_NAME:
        raise NoKit(f"nokit: PDK={name} is not a kit alder-flops knows (only {PDK_NAME})")
    if not os.path.isdir(os.path.join(root, name)):
        raise NoKit(f"nokit: {os.path.join(root, name)} does not exist")
    k = Kit(root, name)
    missing = [f for f in k.files() if not os.path.isfile(f)]
    if missing:
        raise NoKit("nokit: the kit under %s lacks %s" % (root, ", ".join(missing)))
    return k


def cell_gds(name, wd):
    """The kit standard cell `name` and its tree alone in wd/<name>.gds (a
    klayout copy, for build/ only); an error naming the kit GDS if it lacks it."""
    import klayout.db as db
    src_path = kit().sc_gds
    src = db.Layout()
    src.read(src_path)
    c = src.cell(name)
    if c is None:
        raise AlderError(f"{src_path}: no cell {name}")
    out = db.Layout()
    out.dbu = src.dbu
    out.create_cell(name).copy_tree(c)
    os.makedirs(wd, exist_ok=True)
    p = os.path.join(wd, name + ".gds")
    out.write(p)
    return p
