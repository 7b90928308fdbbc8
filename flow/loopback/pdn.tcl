# power grid of the loopback block

# global connections
# global_connect skips do-not-touch instances (ODB-0383), which would leave the
# chain's supplies open. We clear the flag around it and set it again after.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept $inst
    $inst setDoNotTouch false
  }
}

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSST$} -ground
global_connect

foreach inst $kept {
  $inst setDoNotTouch true
}

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The platform's grid (5 um ring, 75.6 um strap pitch) stops with PDN-0185 on a
# core this small, so the ring is narrower and the straps closer.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {3.0} -spacings {2.0} \
  -core_offsets {2.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {20.0} -offset {5.0} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
