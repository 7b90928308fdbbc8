# shapes of a placed cell's master in block coordinates

# The Tcl binding of dbTransform::apply takes no Rect, so the row orientations
# are mapped by hand.
proc place_box {inst box} {
  lassign $box x0 y0 x1 y1
  set bbox [$inst getBBox]
  set left [$bbox xMin]
  set bottom [$bbox yMin]
  set right [$bbox xMax]
  set top [$bbox yMax]
  switch [$inst getOrient] {
    R0 { return [list [expr { $left + $x0 }] [expr { $bottom + $y0 }] [expr { $left + $x1 }] [expr { $bottom + $y1 }]] }
    MX { return [list [expr { $left + $x0 }] [expr { $top - $y1 }] [expr { $left + $x1 }] [expr { $top - $y0 }]] }
    MY { return [list [expr { $right - $x1 }] [expr { $bottom + $y0 }] [expr { $right - $x0 }] [expr { $bottom + $y1 }]] }
    R180 { return [list [expr { $right - $x1 }] [expr { $top - $y1 }] [expr { $right - $x0 }] [expr { $top - $y0 }]] }
    default { utl::error FLW 904 "[$inst getName] stands in orientation [$inst getOrient], which is not mapped here." }
  }
}
