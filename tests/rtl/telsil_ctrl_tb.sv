// Unit bench of the controller top around a per-cycle behavioural loop.
`timescale 1ns/1ps

module telsil_ctrl_tb;

  `include "check.svh"

  localparam real TDC_LSB   = 35.0;     // ps
  localparam real TRIM_LSB  = 8.0;      // ps
  localparam real KDCO      = 1.0e6;    // Hz per fine LSB
  localparam real KBAND     = 12.0e6;   // Hz per band
  localparam real REFERENCE = 20000.0;  // ps
  localparam real BETA      = 0.3;      // share of the offset removed by one pulse

  localparam logic [2:0] STEP_ACQUIRE   = 3'd3;
  localparam logic [2:0] STEP_CALIBRATE = 3'd4;
  localparam logic [2:0] STEP_RUN       = 3'd5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] therm = '0;
  logic       lead = 1'b0;
  logic       early = 1'b0;
  logic       guard = 1'b1;
  logic       div_clock = 1'b0;
  logic [4:0] div_state = '0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready;
  logic [4:0] dco_band;
  logic [6:0] dco_fine;
  logic [3:0] dll_coarse;
  logic [7:0] dll_fine;
  logic [9:0] mask;
  logic [7:0] trim;
  logic       bias_en;
  logic       dco_en;
  logic       div_rst;
  logic       dll_lock;
  logic       band_done;
  logic       pll_lock;
  logic       cal_done;
  logic       cal_fail;
  logic       lock_lost;
  logic       injection_on;
  logic       locked;

  always #10 clk = ~clk;

  // The DLL alternates its decisions, so it holds its code.
  always @(posedge clk) early <= ~early;

  telsil_ctrl dut (.*);

  // LOOP MODEL
  // offset is the divider edge after the reference edge in ps. The DCO
  // frequency of the last cycle moves it, each injected pulse removes BETA
  // of its distance from the pulse point, and the pulse point moves with
  // trim. The mid-rise TDC reads it 1 ns after the edge.
  real        offset = 0.0;
  real        frequency_error = 3.0e6;    // Hz at band 16, fine 64
  real        pulse_point = 150.0;        // ps, at trim 128
  bit         pull_enabled = 1'b1;
  bit         saturate = 1'b0;
  logic [6:0] fine_last = 7'd64;
  logic [4:0] band_last = 5'd16;
  logic [9:0] mask_last = '0;
  logic [7:0] trim_last = 8'd128;

  function automatic real wrap(input real value, input real period);
    return value - period * $floor(value / period + 0.5);
  endfunction

  real frequency;
  real target;
  int  count;

  always @(posedge clk) begin
    #1;
    if (div_rst) begin
      offset = 3000.0;
    end else begin
      // larger fine is slower in this sense
      frequency = 1.0e9 + frequency_error + KBAND * (real'(band_last) - 16.0)
                  - KDCO * (real'(fine_last) - 64.0);
      offset += REFERENCE * (1.0e9 - frequency) / 1.0e9;
      offset = wrap(offset, REFERENCE);
      if (pull_enabled)
        for (int k = 0; k < 10; k++)
          if (mask_last[k]) begin
            target = pulse_point + (real'(trim_last) - 128.0) * TRIM_LSB;
            target = offset + wrap(target - offset, 1000.0);
            offset += BETA * (target - offset);
          end
    end
    count = int'($floor((offset < 0.0 ? -offset : offset) / TDC_LSB));
    if (count > 8 || saturate)
      count = 8;
    therm = 8'((9'd1 << count) - 9'd1);
    lead  = (offset > 0.0);
    fine_last = dco_fine;
    band_last = dco_band;
    mask_last = mask;
    trim_last = trim;
  end

  // BUS
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(posedge clk);
    #2 psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk);
    #2 penable = 1'b1;
    @(posedge clk);
    #2 psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic wait_step(input logic [2:0] wanted, input int limit, output int taken);
    taken = 0;
    while (dut.step != wanted && taken < limit) begin
      @(posedge clk);
      #2 taken++;
    end
  endtask

  task automatic reset_controller();
    #2 rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
  endtask

  function automatic int ones(input logic [9:0] bits);
    return $countones(bits);
  endfunction

  int      taken;
  real     zero_trim;
  int      integral_before;
  bit      mask_seen;
  bit      mask_before_window;
  int      window_cycle;

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    cycles(2);
    check(is_known({dco_band, dco_fine, dll_coarse, dll_fine, mask, trim, bias_en, dco_en,
                    div_rst, dll_lock, band_done, pll_lock, cal_done, cal_fail, lock_lost,
                    injection_on, locked, prdata, pready}), "outputs known in reset");
    check(!bias_en && !dco_en && div_rst && mask == 10'd0, "everything off in reset");
    rst_n = 1'b1;

    // COLD START
    // The mode register asks for chaotic injection during acquire, and it
    // must wait for the calibration.
    cycles(4);
    check(bias_en && dco_en && div_rst, "bias and ring enabled, divider held");
    write(4'h0, 8'b0000_0111);
    wait_step(STEP_ACQUIRE, 100, taken);
    check(dut.step == STEP_ACQUIRE && !div_rst, "acquire reached with the divider released");
    mask_seen = 1'b0;
    while (dut.step == STEP_ACQUIRE && taken < 2000) begin
      mask_seen |= (mask != 10'd0);
      cycles(1);
      taken++;
    end
    check(!mask_seen, "no injection during acquire");
    check(dut.step == STEP_CALIBRATE && pll_lock, $sformatf("acquire ended in step %0d", dut.step));
    $display("acquire took %0d cycles", taken);
    cycles(3);
    check(mask == 10'h3ff, "all-phase injection during calibration");
    wait_step(STEP_RUN, 400, taken);
    zero_trim = 128.0 - pulse_point / TRIM_LSB;
    $display("calibration took %0d cycles, trim %0d against %0.2f", taken, trim, zero_trim);
    check(cal_done && !cal_fail, "calibration succeeded");
    check(real'(trim) > zero_trim - 1.5 && real'(trim) < zero_trim + 1.5, "trim at the zero-pull point");
    cycles(3);
    check(injection_on && locked && ones(mask) != 10 && mask != 10'd0,
          $sformatf("chaotic injection after calibration, mask %b", mask));

    // HOLD WHILE SATURATED
    // With the injection on, sixteen saturated cycles leave the integrator
    // as it was, and then count as loss of lock.
    saturate = 1'b1;
    cycles(2);
    integral_before = dut.filter.integral;
    for (int i = 0; i < 16; i++) begin
      check(dut.tdc_saturated && dut.step == STEP_RUN,
            $sformatf("saturated run cycle %0d", i));
      check(dut.filter.integral == integral_before,
            $sformatf("integrator moved in saturated cycle %0d", i));
      cycles(1);
    end
    check(dut.step == STEP_ACQUIRE && lock_lost && !injection_on && !pll_lock,
          "loss of lock after 16 saturated cycles");
    saturate = 1'b0;

    // ACQUIRE INTEGRATES A SATURATED VALUE
    integral_before = dut.filter.integral;
    saturate = 1'b1;
    cycles(8);
    check(dut.filter.integral != integral_before, "integrator moves on a saturated value in acquire");
    saturate = 1'b0;
    wait_step(STEP_RUN, 2000, taken);
    check(cal_done && lock_lost, "relocked and recalibrated, loss of lock still flagged");
    write(4'h6, 8'h20);
    cycles(1);
    check(!lock_lost, "loss of lock cleared by a status write");

    // INJECTION GATE
    // A 200 ps error with the injection off must keep the mask at zero until
    // the TDC comes within the window of two LSB.
    pull_enabled = 1'b0;
    repeat (3) begin
      offset = 200.0;
      cycles(1);
    end
    offset = 200.0;
    dut.injection_on = 1'b0;
    pull_enabled = 1'b1;
    cycles(1);
    mask_before_window = 1'b0;
    window_cycle = -1;
    for (int i = 0; i < 100 && window_cycle < 0; i++) begin
      if (dut.tdc_valid && (dut.tdc_value > 3 || dut.tdc_value < -3))
        mask_before_window |= (mask != 10'd0) || injection_on;
      else if (dut.tdc_valid)
        window_cycle = i;
      cycles(1);
    end
    check(!mask_before_window, "injection held off while the TDC is outside the window");
    check(window_cycle > 0, $sformatf("TDC came within the window at cycle %0d", window_cycle));
    cycles(3);
    check(injection_on && mask != 10'd0, "injection on once the TDC is within the window");

    // CALIBRATION FAILURE
    // Pulses that never pull leave the ring to the proportional path alone
    // once the integrator holds, and a ring 0.5 MHz fast then sits on one
    // side of the TDC whatever the trim. The controller must set cal_fail,
    // keep the injection off and the integer-N loop locked.
    write(4'h0, 8'b0001_0111);
    pull_enabled = 1'b0;
    wait_step(STEP_CALIBRATE, 3000, taken);
    check(dut.step == STEP_CALIBRATE, "calibrate reached after restart");
    frequency_error += 0.5e6;
    wait_step(STEP_RUN, 400, taken);
    $display("failed calibration took %0d cycles, trim %0d", taken, trim);
    check(cal_fail && !cal_done, "calibration failure flagged");
    cycles(1);
    mask_seen = 1'b0;
    repeat (100) begin
      mask_seen |= (mask != 10'd0) || injection_on;
      cycles(1);
    end
    check(!mask_seen, "mode forced off after a failed calibration");
    check(pll_lock && dut.step == STEP_RUN && dut.tdc_value <= 3 && dut.tdc_value >= -3,
          "integer-N loop still locked after a failed calibration");

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(mask == 10'd0 && !bias_en && div_rst && is_known({trim, dco_fine, dco_band}),
             "asynchronous reset");

    finish_bench();
  end

endmodule
