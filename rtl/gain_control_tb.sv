// =============================================================================
// gain_control_tb.sv  Every input code against the step equation
// =============================================================================
`timescale 1ns/10ps

module gain_control_tb;

  localparam int GROUPS     = 8;
  localparam int LAST_STATE = 8;
  localparam int LB = 0, HB = 1;

  // ---- unit table of each array ----
  // Group 0 is the fixed part, always on the output side.
  function automatic int units(input int band, input int group);
    case (group)
      //                 LB   HB
      0: return band == LB ? 16 : 15;
      1: return band == LB ?  4 :  4;
      2: return band == LB ?  3 :  3;
      3: return band == LB ?  4 :  3;
      4: return band == LB ?  3 :  3;
      5: return band == LB ?  2 :  3;
      6: return band == LB ?  3 :  2;
      7: return band == LB ?  2 :  2;
      8: return band == LB ?  2 :  2;
      default: return 0;
    endcase
  endfunction

  // ---- device under test ----
  logic       band_lb, band_hb;
  logic [3:0] gain;
  logic [7:0] steer, steer_n;
  logic       band_lb_line, band_hb_line;

  gain_control dut (.*);

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL band_lb=%b band_hb=%b gain=%0d: %s", band_lb, band_hb, gain, message);
  endtask

  // ---- output-side units in a state, from the unit table ----
  function automatic int target_units(input int band, input int state);
    int total = 0;
    for (int group = 0; group <= GROUPS; group++)
      if (group == 0 || group > state)
        total += units(band, group);
    return total;
  endfunction

  // ---- the table against the step equation ----
  // Each state must land within QUANTUM_DB of n dB below state 0. The counts
  // lean to the higher gain where the array's own loss would read a state low.
  localparam real QUANTUM_DB = 0.6;

  task automatic check_table(input string name, input int band);
    real step_db;
    for (int state = 0; state <= LAST_STATE; state++) begin
      step_db = 20.0 * $log10(1.0 * target_units(band, state) / target_units(band, 0));
      if (step_db + state > QUANTUM_DB || step_db + state < -QUANTUM_DB)
        fail($sformatf("%s unit table puts state %0d at %.2f dB", name, state, step_db));
    end
  endtask

  // ---- one array under the shared thermometer ----
  task automatic check_array(input string name, input int band, input int state);
    int output_side = units(band, 0);

    for (int group = 1; group <= GROUPS; group++) begin
      if (!steer[group-1])
        output_side += units(band, group);
      if (group > 1 && steer[group-1] && !steer[group-2])
        fail($sformatf("%s group %0d dumped before group %0d", name, group, group - 1));
    end

    if (output_side != target_units(band, state))
      fail($sformatf("%s state %0d has %0d output-side units, not %0d",
                     name, state, output_side, target_units(band, state)));
  endtask

  // ---- all 64 codes ----
  initial begin
    check_table("lb", LB);
    check_table("hb", HB);

    for (int code = 0; code < 64; code++) begin
      int state;

      {band_lb, band_hb, gain} = code[5:0];
      state = gain > LAST_STATE ? LAST_STATE : gain;
      #1;

      // The decoder has no reset, so every output must be known once the inputs are.
      // The XOR reduction is X for any X or Z bit.
      if (^{steer, steer_n, band_lb_line, band_hb_line} === 1'bx)
        fail("output unknown or floating");
      if (steer_n !== ~steer) fail("steer_n is not the complement of steer");

      if (band_lb_line !== band_lb) fail("band_lb_line differs from band_lb");
      if (band_hb_line !== band_hb) fail("band_hb_line differs from band_hb");

      check_array("lb", LB, state);
      check_array("hb", HB, state);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
