# receiver tails tied to VSS

# The receiver's tails return through VSST, a Metal1 pin inside the cell that
# global_connect has already put on VSS. Nothing routes a ground net, so a
# Metal1 strip is drawn from each VSST piece straight down to the cell's own VSS
# rail, wherever the drop keeps its spacing to the cell's other Metal1.
source [file join [file dirname [info script]] cell_box.tcl]

set block [ord::get_db_block]
set metal1 [[ord::get_db_tech] findLayer Metal1]
set spacing [$metal1 getSpacing]
set vss [$block findNet VSS]

proc apart {a b gap} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  expr { $bx0 - $ax1 >= $gap || $ax0 - $bx1 >= $gap || $by0 - $ay1 >= $gap || $ay0 - $by1 >= $gap }
}

proc metal1_boxes {boxes layer} {
  set found {}
  foreach box $boxes {
    if { [$box getTechLayer] eq $layer } {
      lappend found [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
  return $found
}

foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set tails [$master findMTerm VSST]
  if { $tails eq "NULL" } {
    continue
  }

  # shapes in the master's own coordinates
  set pieces {}
  foreach pin [$tails getMPins] {
    lappend pieces {*}[metal1_boxes [$pin getGeometry] $metal1]
  }
  set rail {}
  set others [metal1_boxes [$master getObstructions] $metal1]
  foreach term [$master getMTerms] {
    set name [$term getName]
    foreach pin [$term getMPins] {
      foreach box [metal1_boxes [$pin getGeometry] $metal1] {
        if { $name eq "VSS" } {
          if { [lindex $box 1] < 0 && [lindex $box 2] - [lindex $box 0] == [$master getWidth] } {
            set rail $box
          }
        } elseif { $name ne "VSST" } {
          lappend others $box
        }
      }
    }
  }
  if { $rail eq "" } {
    utl::error FLW 902 "[$master getName] has no VSS rail on Metal1 along its lower edge."
  }

  set swire [odb::dbSWire_create $vss ROUTED]
  set ties 0
  foreach piece $pieces {
    lassign $piece x0 y0 x1 y1
    set drop [list $x0 [lindex $rail 3] $x1 $y0]
    if { $y0 <= [lindex $rail 3] } {
      continue
    }
    set clear 1
    foreach other $others {
      if { ![apart $drop $other $spacing] } {
        set clear 0
        break
      }
    }
    if { !$clear } {
      continue
    }
    # overlap the rail and the piece, so that the strip merges with both
    lassign [place_box $inst [list $x0 [lindex $rail 1] $x1 $y1]] left bottom right top
    odb::dbSBox_create $swire $metal1 $left $bottom $right $top STRIPE
    incr ties
  }
  if { $ties == 0 } {
    utl::error FLW 903 "No VSST piece of [$inst getName] drops to its VSS rail clear of other Metal1."
  }
  puts "tied VSST of [$inst getName] to VSS with $ties strips"
}
