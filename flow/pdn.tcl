# =============================================================================
# pdn.tcl  Supply grid of the decoder on Metal1 to Metal5
# =============================================================================
# The platform's grid lives on TopMetal1 and TopMetal2 with a 75.6 um pitch,
# which neither fits the decoder's small core nor leaves the top metals to
# the RF layout.

# ---- global connections ----
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# ---- voltage domain ----
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---- rails, stripes and ring ----
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring    -grid {grid} -layers {Metal4 Metal5} -widths {1.8} -spacings {0.6} \
  -core_offsets {1.2}
add_pdn_stripe  -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_stripe  -grid {grid} -layer {Metal4} -width {1.2} -pitch {10.08} -offset {4.8} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
