# Rail check of a block database (alder/rails.py runs it):
#   ODB=<db> [ALL_PLACED=1] openroad -no_splash -exit block/rails.tcl
#
# rails  every horizontal met1 wire of a supply net is a rail, keyed by its
#        centre y; every rail y must carry ONE net (RAIL lines).
# rows   every row's rails by its site's pattern: the supply pins' met1 shapes
#        of the design's masters on that site (unithd: GROUND at 0, POWER at
#        2.72; alder2h: GROUND at 0 and 5.44, POWER at 2.72), mirrored for MX
#        rows; each expected rail must exist, be of that type (POWER/GROUND)
#        and cover the row's x extent (ROW lines).
# insts  every placed instance: each met1 shape of a supply pin lies on a rail
#        with the same centre y that covers its x extent and is the net of
#        the instance's pin (single height: its rails match its orientation);
#        a multi-height instance must have VGND (GROUND) at its bottom and top
#        and VPWR (POWER) in its middle (DH lines).  ALL_PLACED=1: an instance
#        that is not placed is an error (the final database).
# Last line: RAILCHECK rails=.. rows=.. insts=.. dh=.. unplaced=.. errors=N
read_db $::env(ODB)
set block [ord::get_db_block]
set errors 0
proc err {msg} { global errors; incr errors; if {$errors <= 200} { puts "RAILERR $msg" } }
proc um {v} { format %.3f [expr {$v / 1000.0}] }

# ---- rails: y centre -> list of {net xmin xmax}
array set rail {}
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} continue
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if {[$w isVia] || [[$w getTechLayer] getName] ne "met1"} continue
      if {[$w getDX] < [$w getDY]} { err "vertical met1 supply wire of [$net getName] at x [um [$w xMin]]"; continue }
      lappend rail([expr {([$w yMin] + [$w yMax]) / 2}]) [list [$net getName] [$w xMin] [$w xMax]]
    }
  }
}
array set railnet {}
foreach y [lsort -integer [array names rail]] {
  set nets [lsort -unique [lmap s $rail($y) {lindex $s 0}]]
  set railnet($y) $nets
  puts "RAIL [um $y] $nets segments=[llength $rail($y)]"
  if {[llength $nets] != 1} { err "rail at y [um $y] carries [llength $nets] nets: $nets" }
}
proc nettype {name} {
  set n [[ord::get_db_block] findNet $name]
  return [$n getSigType]
}
# does the rail at y (net) cover x1..x2?
proc covers {y net x1 x2} {
  global rail
  set iv [lsort -integer -index 0 [lmap s $rail($y) {
    if {[lindex $s 0] ne $net} continue; list [lindex $s 1] [lindex $s 2]}]]
  set reach $x1
  foreach i $iv {
    lassign $i a b
    if {$a > $reach} break
    if {$b > $reach} { set reach $b }
  }
  return [expr {$reach >= $x2}]
}

# ---- site patterns from the supply pins of the design's masters
proc pattern {master} {
  set p {}
  foreach mt [$master getMTerms] {
    set t [$mt getSigType]
    if {$t ni {POWER GROUND}} continue
    foreach mp [$mt getMPins] {
      foreach b [$mp getGeometry] {
        if {[$b getTechLayer] eq "NULL" || [[$b getTechLayer] getName] ne "met1"} continue
        if {[$b getDX] < [$master getWidth]} continue
        lappend p [list [expr {([$b yMin] + [$b yMax]) / 2}] $t [$mt getName] [$b xMin] [$b xMax]]
      }
    }
  }
  return [lsort -integer -index 0 $p]
}
array set sitepat {}
array set masters {}
foreach inst [$block getInsts] { set masters([[$inst getMaster] getName]) [$inst getMaster] }
foreach name [lsort [array names masters]] {
  set m $masters($name)
  if {[$m getSite] eq "NULL"} continue
  set s [[$m getSite] getName]
  set p [lmap e [pattern $m] {lrange $e 0 1}]
  if {$p eq ""} continue
  if {[info exists sitepat($s)] && $sitepat($s) ne $p} {
    err "site $s: master $name has rails $p, others $sitepat($s)"
  } else { set sitepat($s) $p }
}
foreach s [lsort [array names sitepat]] { puts "SITE $s [join [lmap e $sitepat($s) {format "%s@%s" [lindex $e 1] [um [lindex $e 0]]}] { }]" }

# ---- rows
set nrows 0
foreach row [$block getRows] {
  incr nrows
  set s [[$row getSite] getName]
  set bb [$row getBBox]
  set orient [$row getOrient]
  if {![info exists sitepat($s)]} { err "row [$row getName]: no master of the design on site $s gives its rails"; continue }
  if {$orient ni {R0 MX}} { err "row [$row getName]: orientation $orient"; continue }
  set got {}
  foreach e $sitepat($s) {
    lassign $e y t
    set ya [expr {$orient eq "R0" ? [$bb yMin] + $y : [$bb yMax] - $y}]
    if {![info exists railnet($ya)]} { err "row [$row getName] ($s $orient): no rail at y [um $ya] ($t expected)"; continue }
    set n [lindex $railnet($ya) 0]
    lappend got "$n@[um $ya]"
    if {[nettype $n] ne $t} { err "row [$row getName] ($s $orient): rail at y [um $ya] is $n ([nettype $n]), $t expected" }
    if {![covers $ya $n [$bb xMin] [$bb xMax]]} { err "row [$row getName] ($s $orient): rail $n at y [um $ya] does not cover x [um [$bb xMin]]..[um [$bb xMax]]" }
  }
  puts "ROW [$row getName] $s $orient y=[um [$bb yMin]] $got"
}

# ---- instances
set hmin [lindex [lsort -integer [lmap r [$block getRows] {[$r getSite] getHeight}]] 0]
set ninst 0; set ndh 0; set unplaced 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {![$inst isPlaced]} { incr unplaced; continue }
  set pat [pattern $m]
  if {$pat eq ""} continue
  incr ninst
  set o [$inst getOrient]
  set bb [$inst getBBox]
  if {$o ni {R0 MX MY R180}} { err "[$inst getName]: orientation $o"; continue }
  set at {}
  foreach e $pat {
    lassign $e y t pin x1 x2
    set ya [expr {$o in {R0 MY} ? [$bb yMin] + $y : [$bb yMax] - $y}]
    set xa [expr {$o in {R0 MX} ? [$bb xMin] + $x1 : [$bb xMax] - $x2}]
    set xb [expr {$o in {R0 MX} ? [$bb xMin] + $x2 : [$bb xMax] - $x1}]
    set it [$inst findITerm $pin]
    set want [expr {$it eq "NULL" || [$it getNet] eq "NULL" ? "" : [[$it getNet] getName]}]
    if {$want eq ""} { err "[$inst getName] ([$m getName] $o): pin $pin is not connected"; continue }
    if {![info exists railnet($ya)]} { err "[$inst getName] ([$m getName] $o): pin $pin ($want) at y [um $ya] on no rail"; continue }
    set n [lindex $railnet($ya) 0]
    dict set at $ya $n
    if {$railnet($ya) ne [list $want]} { err "[$inst getName] ([$m getName] $o): pin $pin ($want) at y [um $ya] on rail $railnet($ya)" }
    if {![covers $ya $n $xa $xb]} { err "[$inst getName] ([$m getName] $o): rail $n at y [um $ya] does not cover its pin $pin" }
  }
  if {[$m getHeight] > $hmin} {
    incr ndh
    set y0 [$bb yMin]; set y2 [$bb yMax]; set y1 [expr {($y0 + $y2) / 2}]
    set types {}
    foreach y [list $y0 $y1 $y2] { lappend types [expr {[dict exists $at $y] ? [nettype [dict get $at $y]] : "none"}] }
    set ok [expr {$types eq {GROUND POWER GROUND}}]
    foreach {pin t} {VGND GROUND VPWR POWER} {
      set it [$inst findITerm $pin]
      if {$it eq "NULL" || [$it getNet] eq "NULL" || [[$it getNet] getSigType] ne $t} { set ok 0 }
    }
    puts "DH [$inst getName] [$m getName] $o y=[um $y0] bottom/middle/top=[join $types /] [expr {$ok ? "ok" : "BAD"}]"
    if {!$ok} { err "[$inst getName] ([$m getName] $o): rails bottom/middle/top [join $types /], GROUND/POWER/GROUND expected" }
  }
}
if {[info exists ::env(ALL_PLACED)] && $::env(ALL_PLACED) && $unplaced} { err "$unplaced instances not placed" }
puts "RAILCHECK rails=[array size railnet] rows=$nrows insts=$ninst dh=$ndh unplaced=$unplaced errors=$errors"
