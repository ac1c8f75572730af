// =============================================================================
// gain_control.sv  Band lines and the steering thermometer
// =============================================================================
module gain_control (
  input  logic       band_lb,
  input  logic       band_hb,
  input  logic [3:0] gain,
  output logic [7:0] steer,
  output logic [7:0] steer_n,
  output logic       band_lb_line,
  output logic       band_hb_line
);

  // ---- gain state ----
  logic [3:0] state;

  assign state = gain[3] ? 4'd8 : gain;

  // ---- steering thermometer, shared by both arrays ----
  // Group k of each array moves to the dump side in every state from k on.
  // An inactive array ignores it: its cascode lifts the off level to the on
  // level from the band line.
  always_comb
    for (int group = 1; group <= 8; group++)
      steer[group-1] = state >= group;

  assign steer_n = ~steer;

  // ---- band lines ----
  assign band_lb_line = band_lb;
  assign band_hb_line = band_hb;

endmodule
