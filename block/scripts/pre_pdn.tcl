# PRE_PDN_TCL (ORFS scripts/pdn.tcl sources it before pdngen, in the same
# openroad process as POST_PDN_TCL).  pdngen's -followpins takes every row as
# one ground(bottom)/power(top) pair; a double-height row (site alder2h,
# 5.44 um: VGND-VPWR-VGND) would get VDD on the VGND rail at its top.  The
# multi-height rows lie on top of the unithd rows, so pdngen sees only the
# unithd rows (rails alternating VSS/VDD every 2.72 um) and the removed rows
# are restored unchanged afterwards (post_pdn.tcl).
set ::alder_saved_rows {}
set rows [[ord::get_db_block] getRows]
set hmin [lindex [lsort -integer [lmap r $rows {[$r getSite] getHeight}]] 0]
foreach row $rows {
  set site [$row getSite]
  if {[$site getHeight] <= $hmin} continue
  lappend ::alder_saved_rows [list [$row getName] [$site getName] [$row getOrigin] \
    [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
  odb::dbRow_destroy $row
}
puts "alder pre_pdn: removed [llength $::alder_saved_rows] multi-height rows before pdngen"
