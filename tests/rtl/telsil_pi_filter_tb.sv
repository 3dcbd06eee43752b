// Unit bench of the PI filter and its sigma-delta, both fine-code senses.
`timescale 1ns/1ps

module telsil_pi_filter_tb;

  `include "check.svh"

  localparam int FRACTION = 16;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic signed [5:0] value = '0;
  logic [2:0]        mantissa = 3'd0;
  logic [3:0]        kp_shift = 4'd3;
  logic [3:0]        ki_shift = 4'd8;
  logic              hold = 1'b0;
  logic              proportional_off = 1'b0;
  logic signed [9:0] offset = '0;
  logic              load = 1'b0;
  logic [14:0]       preset = {7'd64, 8'd0};
  logic              hop = 1'b0;
  logic signed [16:0] hop_step = '0;
  logic [6:0]        fine_faster;   // larger code is faster
  logic [6:0]        fine_slower;   // larger code is slower

  always #10 clk = ~clk;

  telsil_pi_filter #(.FINE_SPEEDS_UP_WITH_CODE(1'b1)) faster (
    .clk, .rst_n, .value, .mantissa, .kp_shift, .ki_shift, .hold, .proportional_off, .offset,
    .load, .preset, .hop, .hop_step, .fine(fine_faster)
  );

  telsil_pi_filter #(.FINE_SPEEDS_UP_WITH_CODE(1'b0)) slower (
    .clk, .rst_n, .value, .mantissa, .kp_shift, .ki_shift, .hold, .proportional_off, .offset,
    .load, .preset, .hop, .hop_step, .fine(fine_slower)
  );

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic start(input logic [14:0] code);
    preset = code;
    load = 1'b1;
    cycles(1);
    load = 1'b0;
  endtask

  real sum;
  int  integral_before;

  initial begin
    // RESET
    cycles(2);
    check(fine_faster === 7'd64 && fine_slower === 7'd64, "mid-scale code in reset");
    rst_n = 1'b1;
    cycles(2);
    check(is_known({fine_faster, fine_slower}), "known codes after reset");

    // PRESET
    value = 6'sd1;
    start({7'd70, 8'd0});
    check(fine_faster == 7'd70 && fine_slower == 7'd70, "preset reaches the code at once");

    // SIGN, DCO SLOW
    // A positive value must raise a faster-with-code DCO's code and lower the other.
    start({7'd64, 8'd0});
    value = 6'sd5;
    cycles(40);
    check(fine_faster > 7'd64, $sformatf("slow DCO, faster sense gave %0d", fine_faster));
    check(fine_slower < 7'd64, $sformatf("slow DCO, slower sense gave %0d", fine_slower));

    // SIGN, DCO FAST
    start({7'd64, 8'd0});
    value = -6'sd5;
    cycles(40);
    check(fine_faster < 7'd64, $sformatf("fast DCO, faster sense gave %0d", fine_faster));
    check(fine_slower > 7'd64, $sformatf("fast DCO, slower sense gave %0d", fine_slower));

    // PROPORTIONAL STEP
    // Value 9 at kp_shift 3 adds 9/8, so the first code is 65 with no carry.
    hold = 1'b1;
    start({7'd64, 8'd0});
    value = 6'sd9;
    cycles(1);
    check(fine_faster == 7'd65, $sformatf("proportional step gave %0d", fine_faster));
    check(fine_slower == 7'd62, $sformatf("negated proportional step gave %0d", fine_slower));

    // MANTISSA
    // Value 9 at kp_shift 3 and mantissa 7 adds 9 x 15/64, so the first code is 66.
    start({7'd64, 8'd0});
    mantissa = 3'd7;
    value = 6'sd9;
    cycles(1);
    check(fine_faster == 7'd66, $sformatf("proportional step with mantissa 7 gave %0d", fine_faster));
    mantissa = 3'd0;

    // GAIN STEP OFFSET
    // With the proportional path off, a quarter-code offset moves the
    // sigma-delta's mean by a quarter code whatever the value.
    proportional_off = 1'b1;
    offset = 10'sd64;
    start({7'd64, 8'd0});
    value = 6'sd9;
    sum = 0.0;
    for (int i = 0; i < 64; i++) begin
      cycles(1);
      sum += fine_faster;
    end
    check(sum / 64.0 > 64.25 - 1.0 / 64.0 && sum / 64.0 < 64.25 + 1.0 / 64.0,
          $sformatf("offset mean %f against 64.25", sum / 64.0));
    proportional_off = 1'b0;
    offset = '0;

    // INTEGRATOR STEP
    // Sixteen cycles of value 1 at ki_shift 4 add exactly one code.
    hold = 1'b0;
    kp_shift = 4'd15;
    ki_shift = 4'd4;
    start({7'd64, 8'd0});
    value = 6'sd1;
    cycles(16);
    check(faster.integral == (65 << FRACTION),
          $sformatf("integral after 16 steps is %h", faster.integral));
    check(slower.integral == (63 << FRACTION),
          $sformatf("negated integral after 16 steps is %h", slower.integral));

    // HOLD
    hold = 1'b1;
    integral_before = faster.integral;
    value = 6'sd17;
    cycles(50);
    check(faster.integral == integral_before, "integrator frozen by hold");
    hold = 1'b0;

    // BAND HOP
    // A hop adds its step to the integrator even while it holds.
    hold = 1'b1;
    kp_shift = 4'd15;
    start({7'd100, 8'd0});
    hop_step = -17'sd3200;
    hop = 1'b1;
    cycles(1);
    hop = 1'b0;
    check(faster.integral == ((100 << FRACTION) - (3200 << (FRACTION - 8))),
          $sformatf("hop left the integral at %h", faster.integral));
    cycles(2);
    check(fine_faster == 7'd87 || fine_faster == 7'd88, $sformatf("code after the hop %0d", fine_faster));
    hold = 1'b0;

    // SIGMA-DELTA MEAN
    // The proportional term alternates by 2^-15, far below the 1/64 limit.
    hold = 1'b1;
    kp_shift = 4'd15;
    start({7'd70, 8'd77});
    sum = 0.0;
    for (int i = 0; i < 256; i++) begin
      value = (i % 2 == 0) ? 6'sd1 : -6'sd1;
      cycles(1);
      sum += fine_faster;
      check(fine_faster == 7'd70 || fine_faster == 7'd71,
            $sformatf("dither left 70 to 71 with %0d", fine_faster));
    end
    check((sum / 256.0 - (70.0 + 77.0 / 256.0)) < 1.0 / 64.0 &&
          (sum / 256.0 - (70.0 + 77.0 / 256.0)) > -1.0 / 64.0,
          $sformatf("sigma-delta mean %f against %f", sum / 256.0, 70.0 + 77.0 / 256.0));

    // SATURATION
    hold = 1'b0;
    kp_shift = 4'd0;
    ki_shift = 4'd0;
    start({7'd64, 8'd0});
    value = 6'sd17;
    cycles(20);
    check(fine_faster == 7'd127 && fine_slower == 7'd0, "codes saturate at the rails");
    check(faster.integral == {7'd127, 16'hffff} && slower.integral == 0,
          "integrators clamp at the rails");
    value = -6'sd17;
    cycles(20);
    check(fine_faster == 7'd0 && fine_slower == 7'd127, "codes saturate at the other rails");

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(fine_faster === 7'd64 && fine_slower === 7'd64, "asynchronous reset of the code");

    finish_bench();
  end

endmodule
