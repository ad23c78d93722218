"""Liberty views, characterised from the cell's parasitic (PEX) netlist with
plain ngspice on the kit twin's own table grids: a thin facade over
alder.char (one module per measured quantity), kept so that callers and
tests use one name.

    characterise(cell, corner) -> dict      raw figures (also kept as JSON)
    characterise_many(cell, corners) -> {corner: dict}
    write(cell, corner) -> path             build/<cell>/lib/<cell>__<corner>.lib
    write_all(cell) -> [paths]              both corners, one shared pool
    check(cell, views=None) -> (ok, reasons)

Conventions are the kit's (read from its Liberty header and checked):
delay 50%-50%, transition 20%-80%, drawn input ramp 0-100% = slew/0.6;
ns / pF / V / mA / kohm / nW, energy in pJ.  Internal energy of an output
edge = E(VPWR) - C_load*VDD^2/2 (the kit's split); a flop's arcs also take
off its clock pin's own energy (alder.char.flop).  A combinational arc is
simulated in every sensitising state of the other inputs; delays,
transitions and pin capacitances take the worst state, energies the mean.
Leakage per state is read from a long transient (alder.char.leakage).

Setting a forwarded name here (a test's monkeypatch) sets it in the module
of alder.char that owns it, so the characteriser sees the change.
"""
import sys
import types

from alder.char import check as _check, comb as _comb, core as _core, deck as _deck, delay as _delay
from alder.char import kitref as _kitref, leakage as _leakage, libparse as _libparse, libtext as _libtext
from alder.char import logic as _logic, power as _power, writer as _writer

# facade name -> (owning module, its name there)
_FORWARD = {
    "CORNERS": (_deck, "CORNERS"), "SLEW_FRAC": (_deck, "SLEW_FRAC"), "pex_netlist": (_deck, "pex_netlist"),
    "netlist": (_deck, "netlist"), "NETLIST_ENV": (_deck, "NETLIST_ENV"),
    "MAX_TRANSITION": (_libtext, "MAX_TRANSITION"), "liberty_text": (_writer, "liberty_text"),
    "max_load": (_writer, "max_load"), "lib_path": (_writer, "lib_path"),
    "Group": (_libparse, "Group"), "parse": (_libparse, "parse"), "read": (_libparse, "read"),
    "flatten": (_libparse, "flatten"),
    "kit_twin": (_kitref, "kit_twin"), "kit_cell": (_kitref, "kit_cell"), "kit_output": (_kitref, "kit_output"),
    "truth_table": (_logic, "truth_table"), "sop": (_logic, "sop"), "eval_function": (_logic, "eval_function"),
    "logic": (_logic, "logic"),
    "_delay_deck": (_delay, "comb_deck"), "_quiet_deck": (_power, "comb_deck"), "_leak_deck": (_leakage, "comb_deck"),
    "LEAK_AT": (_leakage, "LEAK_AT"), "LEAK_AGREE": (_leakage, "LEAK_AGREE"),
    "_jobs": (_comb, "jobs"), "_figures": (_comb, "figures"), "_run_all": (_deck, "run_all"),
    "_cell": (_core, "as_cell"), "area": (_core, "area"), "characterise_many": (_core, "characterise_many"),
    "characterise": (_core, "characterise"), "simulate_point": (_core, "simulate_point"),
    "write": (_core, "write"), "write_all": (_core, "write_all"),
    "FRESH_REL": (_check, "FRESH_REL"), "compare": (_check, "compare"), "sta_read": (_check, "sta_read"),
    "bilinear": (_check, "bilinear"), "committed": (_check, "committed"), "timing_table": (_check, "timing_table"),
    "check_fresh": (_check, "check_fresh"), "check_sta": (_check, "check_sta"),
    "check_offgrid": (_check, "check_offgrid"), "check": (_check, "check"),
}


def _forwarded(name):
    mod, there = _FORWARD[name]
    return property(lambda self: getattr(mod, there), lambda self, value: setattr(mod, there, value),
                    doc=f"alder.char.{mod.__name__.rsplit('.', 1)[-1]}.{there}")


# each forwarded name is a data descriptor of the module's class, so that
# setting it (and a monkeypatch's undo) sets it in its owning module
_Facade = type("_Facade", (types.ModuleType,), {n: _forwarded(n) for n in _FORWARD} | {
    "__dir__": lambda self: sorted(set(self.__dict__) | set(_FORWARD))})
sys.modules[__name__].__class__ = _Facade
