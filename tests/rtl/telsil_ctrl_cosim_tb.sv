// Bench of the d_cosim wrapper's three starts and its output map.
`timescale 1ns/1ps

module telsil_ctrl_cosim_tb;

  `include "check.svh"

  localparam int INTEGRAL = 70 * 65536 + 32768;

  logic [7:0] therm = 8'b0000_0001;
  logic       lead = 1'b1;
  logic       early = 1'b0;
  logic       guard = 1'b1;
  logic       rst_n = 1'b0;
  logic       ref_clock = 1'b0;
  logic       div_clock = 1'b0;
  logic [4:0] div_state = '0;
  wire [18:0] din = {div_state, div_clock, ref_clock, rst_n, guard, early, lead, therm};

  wire [12:0] run_high, calibrate_high, cold_high;
  wire [31:0] run_low, calibrate_low, cold_low;
  wire [44:0] run_out = {run_high, run_low};
  wire [44:0] calibrate_out = {calibrate_high, calibrate_low};
  wire [44:0] cold_out = {cold_high, cold_low};

  // The first reference edge comes at 20 ns, as in the loop bench.
  initial begin
    #20;
    forever begin
      ref_clock = 1'b1;
      #10 ref_clock = 1'b0;
      #10;
    end
  end

  telsil_ctrl_cosim #(
    .START(1), .BAND(12), .INTEGRAL(INTEGRAL), .RESIDUE(32768), .DLL_COARSE(5), .DLL_FINE(100),
    .TRIM(90), .MODE(3), .DENSITY(128), .SEED(7), .INJECTION_WINDOW(2)
  ) run (.din, .dout_high(run_high), .dout_low(run_low));

  telsil_ctrl_cosim #(
    .START(2), .BAND(12), .INTEGRAL(INTEGRAL), .TRIM(120), .MODE(1), .PHASE_INDEX(4)
  ) calibrate (.din, .dout_high(calibrate_high), .dout_low(calibrate_low));

  telsil_ctrl_cosim #(
    .START(0), .MODE(3), .DENSITY(40), .SEED(9), .PHASE_INDEX(6), .KP_SHIFT(4), .KI_SHIFT(9),
    .INJECTION_WINDOW(3)
  ) cold (.din, .dout_high(cold_high), .dout_low(cold_low));

  // OUTPUT FIELDS
  function automatic logic [6:0] fine_of(input logic [44:0] out);
    return out[6:0];
  endfunction

  int integral_first;

  initial begin
    // PRESETS BEFORE THE FIRST EDGE
    #10;
    check(run_out[6:0] == 7'd70 && run_out[11:7] == 5'd12 && run_out[15:12] == 4'd5 &&
          run_out[23:16] == 8'd100 && run_out[33:24] == 10'd0 && run_out[41:34] == 8'd90 &&
          run_out[44:42] == 3'b110, $sformatf("run presets on the outputs, %h", run_out));
    check(run.ctrl.step == 3'd5 && run.ctrl.filter.integral == INTEGRAL &&
          run.ctrl.filter.residue == 16'd32768 && !run.ctrl.injection_on && run.ctrl.dll.locked &&
          run.ctrl.locked,
          "run state preset with the injection off");
    check(calibrate.ctrl.step == 3'd4 && calibrate_out[41:34] == 8'd120 &&
          calibrate.ctrl.calibration.busy, "calibrate state preset");
    check(is_known(run_out), $sformatf("run outputs known before the first edge, %b", run_out));
    check(is_known(calibrate_out), $sformatf("calibrate outputs known before the first edge, %b", calibrate_out));
    check(is_known(cold_out), $sformatf("cold outputs known before the first edge, %b", cold_out));

    // FIRST EDGE RUNS THE STEP
    // The run instance's PI filter acts on the first edge, and the
    // calibrate instance turns on all-phase injection.
    @(posedge ref_clock);
    #1;
    check(run.ctrl.step == 3'd5, "run step kept at the first edge");
    check(calibrate_out[33:24] == 10'h3ff, "all-phase injection from the first edge of calibration");
    check(calibrate.ctrl.calibration.count == 1, "calibration counting from the first edge");
    integral_first = run.ctrl.filter.integral;
    @(posedge ref_clock);
    #1;
    check(run.ctrl.filter.integral != integral_first, "integrator moving in run mode");

    // INJECTION GATE
    // therm reads one LSB, inside the window. The first value is registered
    // on the second edge, so the gate opens on the third and the mask
    // follows on the fourth.
    check(!run.ctrl.injection_on && run_out[33:24] == 10'd0, "injection off before a valid value");
    @(posedge ref_clock);
    #1 check(run.ctrl.injection_on, "injection on once the TDC is within the window");
    @(posedge ref_clock);
    #1 check(run_out[33:24] != 10'd0, "chaotic mask after the gate opens");

    // COLD START
    repeat (6) @(posedge ref_clock);
    #1 rst_n = 1'b1;
    repeat (24) @(posedge ref_clock);
    #1;
    check(cold.ctrl.registers.mode == 2'd3 && cold.ctrl.registers.density == 8'd40 &&
          cold.ctrl.registers.seed == 8'd9 && cold.ctrl.registers.phase_index == 4'd6 &&
          cold.ctrl.registers.kp_shift == 4'd4 && cold.ctrl.registers.ki_shift == 4'd9 &&
          cold.ctrl.registers.window == 4'd3 && cold.ctrl.registers.enable,
          "cold start registers written over the bus");
    check(cold_out[44:42] == 3'b111 && cold.ctrl.step == 3'd0, "cold start in its first step");

    finish_bench();
  end

endmodule
