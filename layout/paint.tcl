# ============================================================================
# paint.tcl                     Paint and via helpers of the layout scripts
# ============================================================================
# Sourced by each block's script after it sets CELL, the top cell's name.

drc off
snap internal

proc um {v} { return [format "%.3fum" $v] }
proc rect {layer x1 y1 x2 y2} {
  box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
  paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via12 {x y} { square m1 $x $y 0.19; square m2 $x $y 0.19; square via1 $x $y 0.13 }
proc via23 {x y} { square m2 $x $y 0.25; square m3 $x $y 0.25; square via2 $x $y 0.16 }
proc via34 {x y} { square m3 $x $y 0.3;  square m4 $x $y 0.3;  square via3 $x $y 0.18 }

# A cell of one device, drawn by the kit's own procedure and placed by its
# origin in the top cell.
proc devcell {name type params x y {orient 0}} {
  global CELL
  load ${CELL}_$name
  box values 0 0 0 0
  sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
  load $CELL
  box [um $x] [um $y] [um $x] [um $y]
  if {$orient eq "0"} { getcell ${CELL}_$name child 0 0 } else { getcell ${CELL}_$name $orient child 0 0 }
  identify $name
}

# A substrate (vss) or n-well (vdd) tap strip from x1 to x2, h high.
proc tap {rail x1 x2 y h} {
  set diff [expr {$rail eq "vdd" ? "nsubdiff" : "psubdiff"}]
  set y2 [expr {$y + $h}]
  rect $diff $x1 $y $x2 $y2
  rect ${diff}cont [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y2 - 0.165}]
  rect li [expr {$x1 + 0.12}] [expr {$y + 0.085}] [expr {$x2 - 0.12}] [expr {$y2 - 0.085}]
  rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y2 - 0.165}]
  rect m1 [expr {$x1 + 0.12}] [expr {$y + 0.05}] [expr {$x2 - 0.12}] [expr {$y2 - 0.05}]
}

# A port label on metal at (x, y).
proc pin {net layer x y} {
  box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
  label $net c $layer
  port make
}

# Prints "CELL: W x H um" and writes build/layout/CELL.gds; the Makefile
# takes a missing line for a script that stopped.
proc finish {{extra ""}} {
  global CELL
  load $CELL
  select top cell
  set bbox [box values] ; set unit [magic::i2u 1]
  puts [format "%s: %.1f x %.1f um%s" $CELL [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $unit}] \
                                          [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $unit}] $extra]
  file mkdir build/layout
  gds write build/layout/$CELL.gds
  quit -noprompt
}
