"""alder-flops rule table: every width, spacing, enclosure, extension and GDS
layer number that the layout scripts use, one rule a line, under the kit's
rule name (sky130A: Magic tech DRC section and the KLayout deck sky130A_mr.drc).

Values in micrometres.  tests/test_rules.py reads the kit's own files and
asserts that every value equals the kit's.  A value stricter than the kit's is
allowed only through stricter(), with the kit value and a reason.

Nothing else in the project holds a design rule: layout scripts read this table
through alder.rules.
"""
from alder.ruletable import layer, rule, stricter, cellrule

# ---- GDS layers (kit: libs.tech/klayout/tech/sky130A.map) ------------------
#      name         layer datatype
layer("nwell",        64, 20)
layer("nwell.pin",    64, 16)
layer("nwell.label",  64, 5)
layer("pwell.pin",   122, 16)
layer("pwell.label",  64, 59)
layer("diff",         65, 20)
layer("tap",          65, 44)
layer("poly",         66, 20)
layer("licon",        66, 44)
layer("npc",          95, 20)
layer("nsdm",         93, 44)
layer("psdm",         94, 20)
layer("hvtp",         78, 44)
layer("li1",          67, 20)
layer("li1.pin",      67, 16)
layer("li1.label",    67, 5)
layer("mcon",         67, 44)
layer("met1",         68, 20)
layer("met1.pin",     68, 16)
layer("met1.label",   68, 5)
layer("areaid.sc",    81, 4)
layer("prBoundary",  235, 4)

# ---- well, implant, threshold ----------------------------------------------
rule("nwell.1",      0.840, "min nwell width")
rule("nwell.2a",     1.270, "min nwell spacing")
rule("difftap.8",    0.180, "nwell enclosure of pdiff")
rule("difftap.9",    0.340, "ndiff spacing to nwell")
rule("nsd.1",        0.380, "min nsdm width")
rule("nsd.2",        0.380, "min nsdm spacing")
rule("psd.1",        0.380, "min psdm width")
rule("psd.2",        0.380, "min psdm spacing")
rule("psd.5a",       0.125, "implant enclosure of diff")
rule("hvtp.1",       0.380, "min hvtp width")
rule("hvtp.2",       0.380, "min hvtp spacing")

# ---- diffusion ---------------------------------------------------------------
rule("difftap.1",    0.150, "min diff width")
rule("difftap.2",    0.360, "min transistor width under areaid.sc (special_nfet)")
rule("difftap.3",    0.270, "min diff spacing")

# ---- poly --------------------------------------------------------------------
rule("poly.1a",      0.150, "min poly width (gate length)")
rule("poly.2",       0.210, "min poly spacing")
rule("poly.4",       0.075, "poly spacing to diff")
rule("poly.7",       0.250, "diff extension beyond gate")
rule("poly.8",       0.130, "poly endcap beyond diff")

# ---- licon -------------------------------------------------------------------
rule("licon.1",      0.170, "licon size (square)")
rule("licon.2",      0.170, "min licon spacing")
rule("licon.5a",     0.040, "diff enclosure of licon")
rule("licon.5c",     0.060, "diff enclosure of licon in one direction")
rule("licon.8",      0.050, "poly enclosure of poly licon")
rule("licon.8a",     0.080, "poly enclosure of poly licon in one direction")
rule("licon.9",      0.235, "poly licon spacing to pdiff (with psdm.5a)")
rule("licon.11",     0.050, "diff licon spacing to standard-cell gate")
rule("licon.14",     0.190, "poly licon spacing to diff")
rule("npc.1",        0.270, "min npc width")
rule("npc.2",        0.270, "min npc spacing")
rule("licon.6",      0.045, "npc enclosure of poly licon")
rule("licon.4",      0.090, "diff licon spacing to npc")

# ---- li1 ---------------------------------------------------------------------
rule("li.1",         0.170, "min li1 width")
rule("li.3",         0.170, "min li1 spacing")
rule("li.5",         0.080, "li1 enclosure of licon in one direction")
rule("li.6",         0.0561, "min li1 area (um2)")

# ---- mcon / met1 -------------------------------------------------------------
rule("ct.1",         0.170, "mcon size (square)")
rule("ct.2",         0.190, "min mcon spacing")
rule("m1.1",         0.140, "min met1 width")
rule("m1.2",         0.140, "min met1 spacing")
rule("m1.4",         0.030, "met1 enclosure of mcon")
rule("m1.5",         0.060, "met1 enclosure of mcon in one direction")
rule("m1.6",         0.083, "min met1 area (um2)")

# ---- stricter than the kit, by choice --------------------------------------
stricter("npc.enc",  0.100, kit="licon.6", why="npc drawn 0.1 around poly licons, as the kit cells do")

# ---- standard-cell template (library conventions, not process rules) -------
cellrule("site.width",     0.46, "unithd site width")
cellrule("site.height",    2.72, "unithd site height")
cellrule("rail.width",     0.48, "met1 rail width, centred on the cell edge")
cellrule("rail.li",        0.17, "li1 rail width, centred on the cell edge")
cellrule("nwell.bottom",   1.305, "nwell lower edge in a unithd row")
cellrule("nwell.ext",      0.19, "nwell overhang beyond the cell, left/right/top")
cellrule("implant.ext",    0.19, "nsdm/psdm overhang beyond the cell, top/bottom")
cellrule("nsdm.top",       1.015, "nsdm upper edge (library split, as the kit's cells)")
cellrule("psdm.bottom",    1.355, "psdm lower edge (library split, as the kit's cells)")
cellrule("hvtp.pfet",      0.18, "hvtp past a pfet's diffusion (library convention)")
cellrule("hvtp.bottom",    1.25, "hvtp lower edge in a unithd row")
cellrule("poly.edge",      0.105, "poly to the row edge (half of poly.2, mirrored rows)")
cellrule("diff.edge",      0.135, "diff to the cell's left/right edge (half of difftap.3)")
