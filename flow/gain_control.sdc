# =============================================================================
# gain_control.sdc  Port budgets of the decoder against a virtual clock
# =============================================================================
# The decoder has no clock. A 10 ns virtual clock holds every port path to
# half of the 20 ns gain change, with room for the RC filters on the bases.
set period    10.0
set input_max  2.0
set output_max 2.0

# ---- virtual clock ----
create_clock -name vclk -period $period

# ---- drive and load ----
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- port delays ----
set_input_delay  -clock vclk -max $input_max  [all_inputs]
set_input_delay  -clock vclk -min 0.0         [all_inputs]
set_output_delay -clock vclk -max $output_max [all_outputs]
set_output_delay -clock vclk -min 0.0         [all_outputs]
