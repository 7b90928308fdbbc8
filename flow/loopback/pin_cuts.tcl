# Via1 kept off the cuts inside our fixed cells

# Where a pin of ours joins its own Metal1 to its own Metal2, the cell holds
# Via1 cuts that its LEF does not carry. A router via dropped there merges with
# such a cut (V1.a, M2.c1), so Via1 is blocked over every such overlap, grown
# by the cut spacing. The router then reaches the pin on its Metal2.
source [file join [file dirname [info script]] cell_box.tcl]

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set metal1 [$tech findLayer Metal1]
set metal2 [$tech findLayer Metal2]
set via1 [$tech findLayer Via1]
set grow [$via1 getSpacing]

foreach inst [$block getInsts] {
  if { ![string match "epb_*" [[$inst getMaster] getName]] || ![$inst isFixed] } {
    continue
  }
  foreach term [[$inst getMaster] getMTerms] {
    foreach pin [$term getMPins] {
      set lower {}
      set upper {}
      foreach box [$pin getGeometry] {
        set rect [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        if { [$box getTechLayer] eq $metal1 } {
          lappend lower $rect
        } elseif { [$box getTechLayer] eq $metal2 } {
          lappend upper $rect
        }
      }
      foreach a $lower {
        foreach b $upper {
          set x0 [expr { max([lindex $a 0], [lindex $b 0]) }]
          set y0 [expr { max([lindex $a 1], [lindex $b 1]) }]
          set x1 [expr { min([lindex $a 2], [lindex $b 2]) }]
          set y1 [expr { min([lindex $a 3], [lindex $b 3]) }]
          if { $x0 >= $x1 || $y0 >= $y1 } {
            continue
          }
          lassign [place_box $inst [list [expr { $x0 - $grow }] [expr { $y0 - $grow }] \
                                      [expr { $x1 + $grow }] [expr { $y1 + $grow }]]] left bottom right top
          odb::dbObstruction_create $block $via1 $left $bottom $right $top
        }
      }
    }
  }
}
