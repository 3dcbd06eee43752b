// Reset test and closed-loop sign check of the run-mode loop logic.
`timescale 1ns/1ps

module telsil_loop_tb;

  `include "check.svh"

  localparam real TDC_LSB      = 35.0e-12;
  localparam real KDCO         = 1.0e6;     // Hz per fine LSB
  localparam real DCO_OFFSET   = -5.0e6;    // at code 64
  localparam real OUTPUT_CLOCK = 1.0e9;
  localparam real REFERENCE    = 20.0e-9;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic        guard = 1'b1;
  logic        load = 1'b0;
  logic        hold = 1'b0;
  logic [1:0]  mode = 2'd0;
  logic [7:0]  density = 8'd51;
  logic [7:0]  seed = 8'd7;
  logic [3:0]  phase_index = 4'd3;
  logic [3:0]  kp_shift = 4'd3;
  logic [3:0]  ki_shift = 4'd8;
  logic [4:0]  preset_band = 5'd11;
  logic [14:0] preset_fine = {7'd64, 8'd0};
  logic [3:0]  preset_coarse = 4'd6;
  logic [7:0]  preset_dll_fine = 8'd100;
  logic [7:0]  coarse_step_fine = 8'd170;
  logic [7:0]  preset_trim = 8'd77;

  always #10 clk = ~clk;

  // TWO LOOPS, ONE PER DCO SENSE
  logic [7:0] therm [2];
  logic       lead [2];
  logic [4:0] dco_band [2];
  logic [6:0] dco_fine [2];
  logic [3:0] dll_coarse [2];
  logic [7:0] dll_fine [2];
  logic [9:0] mask [2];
  logic [7:0] trim [2];
  logic       tdc_saturated [2];
  real        phase_error [2];   // divider edge after reference edge, s

  for (genvar sense = 0; sense < 2; sense++) begin : loop
    telsil_loop #(.FINE_SPEEDS_UP_WITH_CODE(sense[0])) dut (
      .clk, .rst_n, .therm(therm[sense]), .lead(lead[sense]), .early, .guard,
      .load, .hold, .mode, .density, .seed, .phase_index, .kp_shift, .ki_shift,
      .preset_band, .preset_fine, .preset_coarse, .preset_dll_fine, .coarse_step_fine,
      .preset_trim, .dco_band(dco_band[sense]), .dco_fine(dco_fine[sense]),
      .dll_coarse(dll_coarse[sense]), .dll_fine(dll_fine[sense]), .mask(mask[sense]),
      .trim(trim[sense]), .tdc_saturated(tdc_saturated[sense])
    );

    // DCO AND TDC MODEL
    // The divider edge drifts by the DCO's frequency error each reference
    // cycle, and the PFD code settles 2 ns after the rising edge.
    real frequency;
    int  count;

    initial begin
      phase_error[sense] = 0.0;
      therm[sense] = '0;
      lead[sense] = 1'b0;
    end

    always @(posedge clk) begin
      #2;
      frequency = OUTPUT_CLOCK + DCO_OFFSET
                  + (sense ? 1.0 : -1.0) * KDCO * (real'(dco_fine[sense]) - 64.0);
      if (rst_n && !load)
        phase_error[sense] += REFERENCE * (OUTPUT_CLOCK - frequency) / OUTPUT_CLOCK;
      count = int'($floor((phase_error[sense] < 0.0 ? -phase_error[sense] : phase_error[sense]) / TDC_LSB));
      if (count > 8)
        count = 8;
      therm[sense] = 8'((9'd1 << count) - 9'd1);
      lead[sense] = (phase_error[sense] > 0.0);
    end
  end

  function automatic bit outputs_known(input int sense);
    return is_known({dco_band[sense], dco_fine[sense], dll_coarse[sense], dll_fine[sense],
                     mask[sense], trim[sense], tdc_saturated[sense]});
  endfunction

  real fine_sum [2];
  real error_peak [2];
  bit  all_known;
  logic [7:0] dll_before;

  initial begin
    // RESET
    // The falling reset edge is driven after time zero, because a variable
    // initialized low gives the flip-flops no edge to act on.
    #0.5 rst_n = 1'b0;
    #0.5;
    for (int s = 0; s < 2; s++)
      check(outputs_known(s), "outputs known with reset asserted before any clock");
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    all_known = 1'b1;
    repeat (100) begin
      @(posedge clk);
      #1;
      for (int s = 0; s < 2; s++)
        all_known &= outputs_known(s);
    end
    check(all_known, "no unknown output in 100 cycles after reset");

    // PRESETS
    @(posedge clk);
    #1 load = 1'b1;
    repeat (2) @(posedge clk);
    #1 load = 1'b0;
    check(dco_band[0] == 5'd11 && dco_fine[0] == 7'd64 && dll_coarse[0] == 4'd6 &&
          dll_fine[0] == 8'd100 && trim[0] == 8'd77 && mask[0] == 10'd0, "presets loaded");

    // CLOSED LOOP
    // The DCO starts 5 MHz slow, so the code must settle 5 LSB above 64 for
    // a faster-with-code DCO and 5 below for the other.
    phase_error[0] = 0.0;
    phase_error[1] = 0.0;
    repeat (300) @(posedge clk);
    fine_sum = '{0.0, 0.0};
    error_peak = '{0.0, 0.0};
    repeat (200) begin
      @(posedge clk);
      #3;
      for (int s = 0; s < 2; s++) begin
        fine_sum[s] += dco_fine[s];
        if (phase_error[s] > error_peak[s])
          error_peak[s] = phase_error[s];
        if (-phase_error[s] > error_peak[s])
          error_peak[s] = -phase_error[s];
      end
    end
    $display("settled code %0.2f and %0.2f, peak error %0.1f ps and %0.1f ps",
             fine_sum[1] / 200.0, fine_sum[0] / 200.0, error_peak[1] * 1e12, error_peak[0] * 1e12);
    check(fine_sum[1] / 200.0 > 68.5 && fine_sum[1] / 200.0 < 69.5, "faster-with-code DCO settles at 69");
    check(fine_sum[0] / 200.0 > 58.5 && fine_sum[0] / 200.0 < 59.5, "slower-with-code DCO settles at 59");
    check(error_peak[1] < 2.0 * TDC_LSB && error_peak[0] < 2.0 * TDC_LSB, "phase error within 2 LSB");

    // INJECTION AND DLL OUTPUTS
    mode = 2'd1;
    repeat (2) @(posedge clk);
    #1 check(mask[0] == 10'b00_0000_1000, "single-phase mask through the loop");
    // Early low and guard high have shrunk the delay since the presets, and
    // two windows of early high must grow it again.
    check(dll_fine[0] < 8'd100, "DLL shrinks its delay through the loop");
    dll_before = dll_fine[0];
    early = 1'b1;
    repeat (64) @(posedge clk);
    #1 check(dll_fine[0] > dll_before, "DLL grows its delay through the loop");

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1;
    for (int s = 0; s < 2; s++)
      check(outputs_known(s) && mask[s] == 10'd0, "outputs known and no injection in reset");

    finish_bench();
  end

endmodule
