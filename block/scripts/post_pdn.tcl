# POST_PDN_TCL: restore the multi-height rows pre_pdn.tcl removed (same name,
# site, origin, orientation, direction, site count and spacing).
set block [ord::get_db_block]
set db [ord::get_db]
foreach r $::alder_saved_rows {
  lassign $r name sname origin orient dir count spacing
  set site ""
  foreach lib [$db getLibs] {
    set s [$lib findSite $sname]
    if {$s ne "NULL"} { set site $s; break }
  }
  if {$site eq ""} { error "alder post_pdn: site $sname not found" }
  odb::dbRow_create $block $name $site [lindex $origin 0] [lindex $origin 1] $orient $dir $count $spacing
}
puts "alder post_pdn: restored [llength $::alder_saved_rows] rows"
