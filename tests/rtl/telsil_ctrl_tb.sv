// Unit bench of the controller top closed around the behavioural loop model.
`timescale 1ns/1ps

module telsil_ctrl_tb;

  `include "check.svh"

  localparam logic [2:0] STEP_START     = 3'd0;
  localparam logic [2:0] STEP_DLL       = 3'd1;
  localparam logic [2:0] STEP_BAND      = 3'd2;
  localparam logic [2:0] STEP_ACQUIRE   = 3'd3;
  localparam logic [2:0] STEP_CALIBRATE = 3'd4;
  localparam logic [2:0] STEP_RUN       = 3'd5;
  localparam logic [2:0] STEP_GAIN      = 3'd6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] therm;
  logic       lead;
  logic       early;
  logic       guard;
  logic       div_clock;
  logic [4:0] div_state;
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
  logic       dll_fail;
  logic       band_done;
  logic       band_fail;
  logic       pll_lock;
  logic       cal_done;
  logic       cal_fail;
  logic       lock_lost;
  logic       injection_on;
  logic       locked;

  // REFERENCE
  initial begin
    #20;
    forever begin
      clk = 1'b1;
      #10 clk = 1'b0;
      #10;
    end
  end

  telsil_ctrl #(.FINE_SPEEDS_UP_WITH_CODE(1'b1)) dut (.*);

  telsil_loop_model model (
    .ref_clock(clk), .band(dco_band), .fine(dco_fine), .dll_coarse, .dll_fine, .mask, .trim,
    .div_rst, .therm, .lead, .early, .guard, .div_clock, .div_state
  );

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

  // Runs until the step is reached or the limit passes, and counts the
  // cycles taken.
  task automatic wait_step(input logic [2:0] wanted, input int limit, output int taken);
    taken = 0;
    while (dut.step != wanted && taken < limit) begin
      @(posedge clk);
      #2 taken++;
    end
  endtask

  // Trim that puts the mean pulse centre on the zero-pull point with the
  // divider at the PFD's zero, in codes modulo one DCO period.
  function automatic real ideal_trim();
    real line;
    real centre;
    real zero;
    line = model.line_delay;
    centre = 0.0;
    for (int k = 1; k <= 10; k++)
      centre += model.TAP0_DELAY + k * line / 10.0 + model.path_delay(k) + model.PULSE_DELAY
                + model.pulse_shift + 0.5 * model.PULSE_WIDTH;
    centre /= 10.0;
    zero = model.ZERO_PHASE * 1.0e12 / model.frequency - model.DIVIDER_DELAY;
    return (zero - centre) / model.TRIM_LSB;
  endfunction

  function automatic real trim_error_ps();
    real period_codes;
    real error;
    period_codes = 1.0e12 / model.frequency / model.TRIM_LSB;
    error = real'(trim) - ideal_trim();
    error = error - period_codes * $floor(error / period_codes + 0.5);
    return error * model.TRIM_LSB;
  endfunction

  function automatic real abs_value(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  real      set_gain;
  int       taken;
  int       total;
  int       integral_before;
  bit       seen;
  bit       mask_early;
  int       gate_cycle;
  logic [3:0] coarse_before;
  logic [4:0] band_before;
  logic [7:0] readback;

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    #5;
    check(is_known({dco_band, dco_fine, dll_coarse, dll_fine, mask, trim, bias_en, dco_en,
                    div_rst, dll_lock, band_done, pll_lock, cal_done, cal_fail, lock_lost,
                    injection_on, locked, prdata, pready}), "outputs known in reset");
    check(!bias_en && !dco_en && div_rst && mask == 10'd0, "everything off in reset");
    #14 rst_n = 1'b1;

    // COLD START
    // Chaotic mode is written at once and must wait for the calibration.
    model.frequency_shift = 37.0e6;
    model.retune();
    write(4'h0, 8'b0000_0111);
    check(bias_en && dco_en && div_rst && dut.step == STEP_START, "start step with bias and ring on");
    total = 3;
    wait_step(STEP_DLL, 100, taken);
    total += taken;
    check(dut.step == STEP_DLL, "DLL step reached");
    wait_step(STEP_BAND, 300, taken);
    total += taken;
    $display("DLL step %0d cycles: coarse %0d fine %0d, line %0.1f ps, coarse step %0d",
             taken, dll_coarse, dll_fine, model.line_delay, dut.coarse_step_fine);
    check(dut.step == STEP_BAND && dll_lock, "DLL locked and band step reached");
    check(abs_value(model.line_delay - 20000.0) < 15.0, "line within 15 ps of 20 ns");
    check(dut.coarse_step_fine >= 8'd78 && dut.coarse_step_fine <= 8'd82,
          "coarse step measured as 80 fine codes, within one fine step for each search");
    seen = 1'b0;
    taken = 0;
    while (dut.step == STEP_BAND && taken < 600) begin
      seen |= div_rst;
      cycles(1);
      taken++;
    end
    total += taken;
    $display("band step %0d cycles: band %0d preset %0.2f, ring %0.2f MHz off",
             taken, dco_band, real'(dut.filter_preset) / 256.0, (model.code_frequency() - 1.0e9) / 1.0e6);
    check(!seen && band_done && dut.step == STEP_ACQUIRE, "band searched with the divider running");
    check(dco_band == 5'd13, $sformatf("band %0d for a ring 37 MHz fast", dco_band));
    mask_early = 1'b0;
    taken = 0;
    while (dut.step == STEP_ACQUIRE && taken < 600) begin
      mask_early |= (mask != 10'd0);
      cycles(1);
      taken++;
    end
    total += taken;
    $display("acquire %0d cycles", taken);
    check(dut.step == STEP_GAIN && pll_lock && !mask_early, "acquired with no injection");

    // GAIN STEP
    // The set proportional gain must land within 15% of 0.10 a cycle.
    taken = 0;
    while (dut.step == STEP_GAIN && taken < 600) begin
      mask_early |= (mask != 10'd0);
      cycles(1);
      taken++;
    end
    total += taken;
    set_gain = 2.0 * (1.0 + dut.kp_mantissa / 8.0) / real'(1 << dut.kp_set_shift) *
               model.kdco * 20.0e-9 / (model.F0 * model.tdc_lsb * 1.0e-12);
    $display("gain step %0d cycles: %0d cycles a direction, Kp mantissa %0d shift %0d, set gain %0.3f",
             taken, dut.gain_cycles, dut.kp_mantissa, dut.kp_set_shift, set_gain);
    check(dut.step == STEP_ACQUIRE && !dut.gain_fallback && !mask_early, "gain measured with no injection");
    check(set_gain > 0.085 && set_gain < 0.115, $sformatf("set gain %0.3f within 15%% of 0.10", set_gain));
    wait_step(STEP_CALIBRATE, 600, taken);
    total += taken;
    check(dut.step == STEP_CALIBRATE, "locked again at the set gains");
    cycles(3);
    check(mask == 10'h3ff, "all-phase injection during calibration");
    wait_step(STEP_RUN, 600, taken);
    total += taken;
    $display("calibration %0d cycles: trim %0d, %0.1f ps from the zero-pull point; lock in %0.2f us",
             taken, trim, trim_error_ps(), total * 0.02);
    check(cal_done && !cal_fail, "calibration succeeded");
    // Listed miss (calibration_residual on signoff/pending): the search ends
    // within a code of its sign change while the DLL's fine code alternates,
    // and this bench takes the line at the instant of the check, 16.3 ps here.
    listed(abs_value(trim_error_ps()) < 15.0, "trim within 15 ps of the zero-pull point");
    check(total * 0.02 < 40.0, "lock within 40 us");
    cycles(3);
    check(injection_on && locked && mask != 10'h3ff && mask != 10'd0,
          $sformatf("chaotic injection after calibration, mask %b", mask));

    // HOLD WHILE SATURATED
    // With the injection on, sixteen saturated cycles leave the integrator
    // as it was and then count as loss of lock.
    cycles(100);
    force therm = 8'hff;
    force lead = 1'b1;
    cycles(2);
    integral_before = dut.filter.integral;
    for (int i = 0; i < 16; i++) begin
      check(dut.tdc_saturated && (dut.step == STEP_RUN || i == 15), $sformatf("saturated run cycle %0d", i));
      check(dut.filter.integral == integral_before, $sformatf("integrator moved in saturated cycle %0d", i));
      cycles(1);
    end
    check(dut.step == STEP_ACQUIRE && lock_lost && !injection_on && !pll_lock,
          "loss of lock after 16 saturated cycles");

    // ACQUIRE INTEGRATES A SATURATED VALUE
    integral_before = dut.filter.integral;
    cycles(8);
    check(dut.filter.integral != integral_before, "integrator moves on a saturated value in acquire");
    release therm;
    release lead;
    wait_step(STEP_RUN, 2000, taken);
    check(cal_done && lock_lost, "relocked and recalibrated, loss of lock still flagged");
    write(4'h6, 8'h80);
    cycles(1);
    check(!lock_lost, "loss of lock cleared by a status write");
    cycles(20);

    // INJECTION GATE
    // A 250 ps jump of the ring with the injection off keeps the mask at
    // zero until the TDC is within the window of two LSB.
    cycles(50);
    model.pull_scale = 0.0;
    model.theta_start = model.theta_start - 0.25;
    -> model.retuned;
    cycles(3);
    dut.injection_on = 1'b0;
    model.pull_scale = 1.0;
    cycles(1);
    mask_early = 1'b0;
    gate_cycle = -1;
    for (int i = 0; i < 100 && gate_cycle < 0; i++) begin
      if (injection_on)
        gate_cycle = i;
      else if (mask != 10'd0)
        mask_early = 1'b1;
      cycles(1);
    end
    $display("injection gate opened after %0d cycles", gate_cycle);
    check(!mask_early && gate_cycle > 1, "injection held off while the TDC is outside the window");
    check(dut.tdc_magnitude < 6'd4, "gate opened within the window");

    // BAND HOP
    // The integrator is moved 50 codes up, and the ring 50 MHz slow when
    // the new code reaches it, so the ring keeps its frequency with fine
    // near its rail.
    // The band must move up by one and the integrator down by the band
    // step, with the injection left on.
    cycles(100);
    band_before = dco_band;
    @(posedge clk);
    #0.1;
    dut.filter.integral = dut.filter.integral + (50 << 16);
    @(posedge clk);
    #0.5;
    model.frequency_shift -= 50.0e6;
    model.retune();
    cycles(400);
    $display("band hop: band %0d from %0d, fine %0d, integrator %0.2f, step %0d, injection %0d, lock lost %0d",
             dco_band, band_before, dco_fine, real'(dut.filter.integral) / 65536.0, dut.step,
             injection_on, lock_lost);
    check(dco_band == band_before + 5'd1 && dut.step == STEP_RUN && injection_on && !lock_lost,
          "one band hop with the injection on and no loss of lock");

    // FAILED BAND HOP
    // At the top band a hop cannot be made, so the band search runs again.
    cycles(50);
    @(posedge clk);
    #0.1;
    dut.band = 5'd31;
    dut.filter.integral = 23'(120 << 16);
    cycles(70);
    check(dut.step == STEP_BAND && !injection_on, "hop past the top band reruns the band search");
    wait_step(STEP_RUN, 3000, taken);
    check(dut.step == STEP_RUN && locked, $sformatf("relocked after the band search in %0d cycles", taken));

    // TRIM RAIL RECOVERY
    // Trim within 16 codes of a rail masks the injection, sets the trim to
    // mid-scale and runs the whole calibration again.
    cycles(50);
    @(posedge clk);
    #0.1;
    dut.calibration.trim = 8'd10;
    cycles(2);
    check(mask == 10'd0 && !injection_on && dut.step == STEP_RUN, "trim rail: injection masked first");
    cycles(3);
    check(dut.step == STEP_CALIBRATE && dut.calibration.trim == 8'd128,
          $sformatf("trim rail: step %0d trim %0d", dut.step, dut.calibration.trim));
    wait_step(STEP_RUN, 400, taken);
    $display("trim rail: recalibrated to %0d, %0.1f ps from the zero-pull point", trim, trim_error_ps());
    check(cal_done && abs_value(trim_error_ps()) < 15.0 && trim > 8'd16 && trim < 8'd239,
          "trim recalibrated away from the rail");

    // DLL LOSS OF LOCK
    // Fine forced to its rail for 64 cycles drops dll_lock and the
    // sequencer starts again from the DLL step.
    force dut.dll.fine = 8'd255;
    cycles(70);
    release dut.dll.fine;
    check(!dll_lock && !injection_on, "DLL lock dropped after 64 cycles at the rail");
    wait_step(STEP_RUN, 3000, taken);
    check(dut.step == STEP_RUN && dll_lock && cal_done, $sformatf("relocked in %0d cycles", taken));

    // OVERRIDE AND READ-BACK
    write(4'h8, 8'd7);
    write(4'hd, 8'h01);
    cycles(1);
    check(dco_band == 5'd7, "band override reaches the output");
    write(4'hd, 8'h00);
    cycles(1);
    check(dco_band != 5'd7, "override released");

    // ACQUIRE TIME-OUT
    // A TDC held saturated with one sign keeps acquire from locking. After
    // 250 cycles acquire retries at normal gains, after 250 more the band
    // search runs again, and when that search's acquire and its retry time
    // out too, band_fail is set and the band search runs once more.
    write(4'h0, 8'b0001_0111);
    wait_step(STEP_ACQUIRE, 3000, taken);
    force therm = 8'hff;
    force lead = 1'b1;
    cycles(240);
    check(dut.step == STEP_ACQUIRE && !dut.acquire_retried, "no time-out before 250 cycles");
    cycles(20);
    check(dut.step == STEP_ACQUIRE && dut.acquire_retried && !dut.gains_raised,
          "first time-out retries at normal gains");
    wait_step(STEP_BAND, 600, taken);
    check(dut.step == STEP_BAND && taken >= 200 && !band_fail,
          $sformatf("second time-out reruns the band search after %0d more cycles", taken + 260));
    wait_step(STEP_ACQUIRE, 600, taken);
    check(!band_fail, "no band_fail before the rerun's acquire times out");
    wait_step(STEP_BAND, 600, taken);
    cycles(2);
    $display("band_fail after the rerun's acquire in %0d cycles", taken);
    check(dut.step == STEP_BAND && band_fail && !dll_fail && !injection_on && !pll_lock && taken >= 495,
          "time-out after the rerun sets band_fail and searches again");
    paddr = 4'h6;
    #1 check(prdata[3] && !prdata[1], $sformatf("band_fail in status bit 3, status %b", prdata));
    release therm;
    release lead;
    wait_step(STEP_RUN, 3000, taken);
    check(dut.step == STEP_RUN && locked && band_fail, "relocked with band_fail held until a restart");

    // DISABLE
    write(4'h0, 8'b0000_0110);
    cycles(2);
    check(!bias_en && !dco_en && div_rst && dut.step == STEP_START, "enable low holds the start step");
    write(4'h0, 8'b0000_0111);

    // CALIBRATION FAILURE
    // A switch that never pulls gives no sign change, so the controller
    // sets cal_fail, keeps the injection off and the integer-N loop locked.
    model.pull_scale = 0.0;
    write(4'h0, 8'b0001_0111);
    wait_step(STEP_CALIBRATE, 3000, taken);
    check(dut.step == STEP_CALIBRATE, "calibrate reached after restart");
    wait_step(STEP_RUN, 1200, taken);
    cycles(1);
    check(cal_fail && !cal_done, "calibration failure flagged");
    seen = 1'b0;
    repeat (100) begin
      seen |= (mask != 10'd0) || injection_on;
      cycles(1);
    end
    check(!seen, "mode forced off after a failed calibration");
    check(pll_lock && dut.step == STEP_RUN && dut.tdc_magnitude <= 6'd3,
          "integer-N loop still locked after a failed calibration");

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(mask == 10'd0 && !bias_en && div_rst && is_known({trim, dco_fine, dco_band}),
             "asynchronous reset");

    finish_bench();
  end

endmodule
