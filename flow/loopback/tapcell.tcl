# end caps and taps from our own cell, then the CML cells at fixed places

# The platform's tap script only cuts rows, because the kit has no tap cell.
# epb_tap_1 serves as both, so every row ends in it.
# Taps stand 160 um apart in a row, so that the receiver fits between two.
# Every cell carries its own ties, so LU.b needs no closer taps.
tapcell -distance 80 -tapcell_master epb_tap_1 -endcap_master epb_tap_1

# CML cells
# The bias cell and both converters are fixed here, before the grid, so that
# the power step can tie the receiver's VSST to the rail where it stands.
# Each goes into the first gap between taps that holds it, in rows taken from
# the middle of the core outwards, widest cell first.
set block [ord::get_db_block]
set cml_masters {epb_cml2cmos_1 epb_bias_1 epb_cmos2cml_1}

proc row_gaps {block row} {
  set box [$row getBBox]
  set taken {}
  foreach inst [$block getInsts] {
    if { ![$inst isPlaced] } {
      continue
    }
    set bbox [$inst getBBox]
    if { [$bbox yMin] < [$box yMax] && [$bbox yMax] > [$box yMin] } {
      lappend taken [list [$bbox xMin] [$bbox xMax]]
    }
  }
  set gaps {}
  set x [$box xMin]
  foreach span [lsort -integer -index 0 $taken] {
    lassign $span left right
    if { $left > $x } {
      lappend gaps [list $x $left]
    }
    set x [expr { max($x, $right) }]
  }
  if { [$box xMax] > $x } {
    lappend gaps [list $x [$box xMax]]
  }
  return $gaps
}

set rows [lsort -command {apply {{a b} {
  expr { [[$a getBBox] yMin] - [[$b getBBox] yMin] }
}}} [$block getRows]]
set middle [expr { [llength $rows] / 2 }]
set order {}
for {set step 0} {$step < [llength $rows]} {incr step} {
  set index [expr { $middle + (($step % 2) ? -($step + 1) / 2 : $step / 2) }]
  if { $index >= 0 && $index < [llength $rows] } {
    lappend order [lindex $rows $index]
  }
}

foreach master_name $cml_masters {
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] ne $master_name } {
      continue
    }
    set width [[$inst getMaster] getWidth]
    set placed 0
    foreach row $order {
      set site [[$row getSite] getWidth]
      set origin [[$row getBBox] xMin]
      foreach gap [row_gaps $block $row] {
        lassign $gap left right
        set x [expr { $origin + (($left - $origin + $site - 1) / $site) * $site }]
        if { $x + $width <= $right } {
          set touch [$inst isDoNotTouch]
          $inst setDoNotTouch false
          $inst setOrient [$row getOrient]
          $inst setLocation $x [[$row getBBox] yMin]
          $inst setPlacementStatus FIRM
          $inst setDoNotTouch $touch
          set placed 1
          break
        }
      }
      if { $placed } {
        break
      }
    }
    if { !$placed } {
      utl::error FLW 901 "No gap between taps holds [$inst getName] ($master_name)."
    }
    puts "placed [$inst getName] at [$inst getLocation] [$inst getOrient]"
  }
}

source [file join [file dirname [info script]] pin_cuts.tcl]
