// Logic bench: the controller closed around the behavioural loop model, case by case.
`timescale 1ns/1ps

module telsil_logic_tb;

  `include "check.svh"
  `include "telsil_model_parameters.svh"

  localparam logic [2:0] STEP_START     = 3'd0;
  localparam logic [2:0] STEP_DLL       = 3'd1;
  localparam logic [2:0] STEP_BAND      = 3'd2;
  localparam logic [2:0] STEP_ACQUIRE   = 3'd3;
  localparam logic [2:0] STEP_CALIBRATE = 3'd4;
  localparam logic [2:0] STEP_RUN       = 3'd5;

  localparam int  LOCK_LIMIT   = 2000;    // 40 us
  localparam real WORST_ERROR  = 50.0;    // ps
  localparam real TRIM_WINDOW  = 15.0;    // ps
  localparam int  SEED         = 20261220;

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
  logic       band_done;
  logic       pll_lock;
  logic       cal_done;
  logic       cal_fail;
  logic       lock_lost;
  logic       injection_on;
  logic       locked;

  // REFERENCE
  real duty = 0.5;

  initial begin
    #20;
    forever begin
      clk = 1'b1;
      #(20.0 * duty) clk = 1'b0;
      #(20.0 * (1.0 - duty));
    end
  end

  telsil_ctrl #(
    .FINE_SPEEDS_UP_WITH_CODE (FINE_SPEEDS_UP),
    .FINE_GROWS_DELAY         (FINE_GROWS)
  ) dut (.*);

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

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(posedge clk);
    #2 psel = 1'b1;
    paddr = address;
    @(posedge clk);
    #2 penable = 1'b1;
    data = prdata;
    @(posedge clk);
    #2 psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // CONDITIONS
  // Temperature in kelvin and supply in percent from the corner: the ring
  // moves -1 MHz a kelvin and +25 MHz a percent, the line 66 ps a kelvin
  // and -200 ps a percent, and the pulse path 0.5 ps a kelvin and -15 ps a
  // percent.
  real temperature = 0.0;
  real supply = 0.0;
  real base_shift = 0.0;
  real base_pulse = 0.0;

  task automatic set_conditions(input real kelvin, input real percent);
    temperature = kelvin;
    supply = percent;
    model.frequency_shift = base_shift - 1.0e6 * kelvin + 25.0e6 * percent;
    model.line_scale = (66.0 * kelvin - 200.0 * percent) / 20000.0;
    model.pulse_shift = base_pulse + 0.5 * kelvin - 15.0 * percent;
    model.retune();
  endtask

  // INJECTION ERROR
  // Each phase's pulse centre against the point where the zero-pull offset
  // falls on a ring whose divider edge sits at the PFD's zero, in the
  // reference's time base, worst over the ten phases.
  function automatic real phase_error(input int k);
    real period;
    real centre;
    real zero;
    real error;
    period = 1.0e12 / (20.0 * 50.0e6);
    centre = TAP0_DELAY + k * model.line_delay / 10.0 + tap_error(k) + path_delay(k) + PULSE_DELAY
             + model.pulse_shift + real'(trim) * TRIM_LSB + 0.5 * PULSE_WIDTH;
    zero = ZERO_PHASE * period - DIVIDER_DELAY;
    error = centre - zero;
    return error - period * $floor(error / period + 0.5);
  endfunction

  function automatic real injection_error();
    real worst = 0.0;
    for (int k = 1; k <= 10; k++)
      if (magnitude(phase_error(k)) > worst)
        worst = magnitude(phase_error(k));
    return worst;
  endfunction

  function automatic real mean_error();
    real sum = 0.0;
    for (int k = 1; k <= 10; k++)
      sum += phase_error(k);
    return sum / 10.0;
  endfunction

  // CASE BOOKKEEPING
  string case_name;
  int    case_failed_before;
  int    failed_cases = 0;
  string failed_list = "";

  task automatic begin_case(input string name);
    case_name = name;
    case_failed_before = failed;
  endtask

  task automatic end_case();
    if (failed != case_failed_before) begin
      failed_cases++;
      failed_list = {failed_list, " ", case_name};
      $display("case %s: FAIL", case_name);
    end else
      $display("case %s: pass", case_name);
  endtask

  // COLD START
  // Resets the controller, sets the registers and runs to the run step,
  // noting each step reached and the cycles taken.
  logic [5:0] steps_seen;
  int         start_cycles;

  task automatic cold_start(input logic [1:0] mode);
    #3 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    write(4'h2, 8'd51);
    write(4'h0, {5'd0, mode, 1'b1});
    steps_seen = '0;
    start_cycles = 6;
    while (!(dut.step == STEP_RUN && (cal_done || cal_fail)) && start_cycles < 3 * LOCK_LIMIT) begin
      steps_seen[dut.step] = 1'b1;
      cycles(1);
      start_cycles++;
    end
    steps_seen[dut.step] = 1'b1;
  endtask

  task automatic expect_lock(input string what);
    $display("  %s: %0.2f us to run, steps %b, trim %0d, mean error %0.1f ps, worst %0.1f ps",
             what, start_cycles * 0.02, steps_seen, trim, mean_error(), injection_error());
    check(steps_seen == 6'b111111, $sformatf("%s: steps reached %b", what, steps_seen));
    check(locked && cal_done && !cal_fail, $sformatf("%s: not locked and calibrated", what));
    check(start_cycles <= LOCK_LIMIT, $sformatf("%s: lock took %0.2f us", what, start_cycles * 0.02));
    check(magnitude(mean_error()) <= TRIM_WINDOW,
          $sformatf("%s: calibration %0.1f ps from the zero-pull point", what, mean_error()));
  endtask

  task automatic restore();
    duty = 0.5;
    model.duty = 0.5;
    model.kdco = KDCO;
    model.tdc_lsb = TDC_LSB;
    model.pull_scale = 1.0;
    base_shift = 0.0;
    base_pulse = 0.0;
    set_conditions(0.0, 0.0);
  endtask

  // CASE STATE
  int         count;
  int         band_searches;
  bit         seen;
  bit         rail_seen;
  real        worst;
  real        line_worst;
  real        worst_mean;
  real        worst_tap;
  logic [2:0] step_before;
  logic [7:0] data;
  logic [1:0] mode_now;
  int         seed_state;
  int         action;
  int         wait_cycles;

  initial begin
    seed_state = SEED;

    // NORMAL COLD START
    begin_case("cold_start");
    restore();
    base_shift = 23.0e6;
    set_conditions(0.0, 0.0);
    cold_start(2'd3);
    expect_lock("cold start");
    cycles(200);
    check(locked && !lock_lost && injection_error() <= WORST_ERROR,
          $sformatf("cold start: chaotic run error %0.1f ps", injection_error()));
    end_case();

    // CALIBRATION THAT CANNOT SUCCEED
    begin_case("calibration_fail");
    restore();
    model.pull_scale = 0.0;
    cold_start(2'd3);
    $display("  no pull: cal_fail %0d, trim %0d", cal_fail, trim);
    check(cal_fail && !cal_done, "no pull: cal_fail not set");
    cycles(2);
    seen = 1'b0;
    count = 0;
    repeat (100) begin
      seen |= (mask != 10'd0);
      count += (dut.tdc_magnitude <= 6'd3);
      cycles(1);
    end
    check(!seen && !injection_on, "no pull: injection not off");
    check(pll_lock && count == 100, $sformatf("no pull: integer-N loop within 2 LSB in %0d of 100 cycles", count));
    end_case();

    // PULSE PATH OFFSETS
    // The first pulse 0.3 ns late, then nine more offsets over one DCO period.
    for (int k = 0; k < 10; k++) begin
      begin_case($sformatf("offset_%0dps", 300 + 100 * k));
      restore();
      base_pulse = 300.0 + 100.0 * k;
      set_conditions(0.0, 0.0);
      cold_start(2'd3);
      expect_lock($sformatf("pulse %0.0f ps late", base_pulse));
      end_case();
    end

    // SLOW KDCO AND A COARSE TDC
    begin_case("kdco_0p3_tdc_60ps");
    restore();
    model.kdco = 0.3e6;
    model.tdc_lsb = 60.0;
    base_shift = -8.0e6;
    set_conditions(0.0, 0.0);
    cold_start(2'd3);
    $display("  gain adjust %0d", dut.gain_adjust);
    expect_lock("Kdco 0.3 MHz, TDC 60 ps");
    end_case();

    // BAND EDGES
    // Targets half a band step from a band centre, inside one count of the
    // edge, on both sides.
    begin_case("band_edge_high");
    restore();
    base_shift = 6.3e6;
    set_conditions(0.0, 0.0);
    cold_start(2'd3);
    expect_lock("band edge, +6.3 MHz");
    end_case();

    begin_case("band_edge_low");
    restore();
    base_shift = -5.8e6;
    set_conditions(0.0, 0.0);
    cold_start(2'd3);
    expect_lock("band edge, -5.8 MHz");
    end_case();

    // REFERENCE DUTY
    begin_case("duty_40");
    restore();
    duty = 0.4;
    model.duty = 0.4;
    cold_start(2'd3);
    expect_lock("40% duty");
    end_case();

    begin_case("duty_60");
    restore();
    duty = 0.6;
    model.duty = 0.6;
    cold_start(2'd3);
    expect_lock("60% duty");
    end_case();

    // TEMPERATURE AND SUPPLY RAMPS
    // +40 K over 400 us, then the supply to +5% over 160 us and to -5% over
    // 320 us, in chaotic mode. DLL fine must never reach a rail and tap 10
    // must stay within 50 ps of 20 ns.
    begin_case("ramps");
    restore();
    cold_start(2'd3);
    expect_lock("before the ramps");
    rail_seen = 1'b0;
    line_worst = 0.0;
    for (int i = 1; i <= 44000; i++) begin
      if (i <= 20000)
        set_conditions(40.0 * i / 20000.0, 0.0);
      else if (i <= 28000)
        set_conditions(40.0, 5.0 * (i - 20000) / 8000.0);
      else
        set_conditions(40.0, 5.0 - 10.0 * (i - 28000) / 16000.0);
      cycles(1);
      rail_seen |= (dll_fine == 8'd0 || dll_fine == 8'd255);
      if (magnitude(model.line_delay - 20000.0) > line_worst)
        line_worst = magnitude(model.line_delay - 20000.0);
    end
    $display("  ramps: worst tap 10 error %0.1f ps, DLL code %0d/%0d, band %0d, step %0d",
             line_worst, dll_coarse, dll_fine, dco_band, dut.step);
    check(!rail_seen, "ramps: DLL fine reached a rail");
    check(line_worst <= WORST_ERROR, $sformatf("ramps: tap 10 %0.1f ps from 20 ns", line_worst));
    end_case();

    // FORCED DLL FINE RAIL
    begin_case("dll_rail");
    restore();
    cold_start(2'd3);
    cycles(50);
    force dut.dll.fine = 8'd0;
    count = 0;
    while (dll_lock && count < 100) begin
      cycles(1);
      count++;
    end
    release dut.dll.fine;
    $display("  DLL rail: lock dropped after %0d cycles", count);
    check(!dll_lock && count >= 64, "DLL rail: lock not dropped after 64 cycles");
    count = 0;
    while (!locked && count < 3 * LOCK_LIMIT) begin
      cycles(1);
      count++;
    end
    $display("  DLL rail: relocked in %0.2f us, line %0.1f ps", count * 0.02, model.line_delay);
    check(locked && count <= LOCK_LIMIT, $sformatf("DLL rail: relock took %0.2f us", count * 0.02));
    check(magnitude(model.line_delay - 20000.0) <= WORST_ERROR, "DLL rail: line off after relock");
    end_case();

    // SUPPLY DROOP IN CHAOTIC MODE
    // A 2.5% droop over 500 us must keep the lock, run no band search and
    // hold the injection error within 50 ps.
    begin_case("droop_chaotic");
    restore();
    cold_start(2'd3);
    expect_lock("before the droop");
    cycles(300);
    write(4'h6, 8'h20);
    worst = 0.0;
    band_searches = 0;
    step_before = dut.step;
    for (int i = 1; i <= 25500; i++) begin
      if (i <= 25000)
        set_conditions(0.0, -2.5 * i / 25000.0);
      cycles(1);
      if (dut.step == STEP_BAND && step_before != STEP_BAND)
        band_searches++;
      step_before = dut.step;
      if (injection_error() > worst) begin
        worst = injection_error();
        worst_mean = mean_error();
        worst_tap = model.line_delay - 20000.0;
      end
    end
    $display("  droop: worst injection error %0.1f ps (mean %0.1f ps, tap 10 %0.1f ps), band %0d, lock lost %0d, band searches %0d",
             worst, worst_mean, worst_tap, dco_band, lock_lost, band_searches);
    check(locked && !lock_lost, "droop: lock not held");
    check(band_searches == 0, "droop: band search run");
    check(worst <= WORST_ERROR, $sformatf("droop: injection error %0.1f ps", worst));
    end_case();

    // TRACKING IN SINGLE-PHASE MODE
    // The pulse path moves 40 ps late after lock, and the skipped pulse
    // must bring the trim back within 15 ps over eight long windows.
    begin_case("tracking_single");
    restore();
    cold_start(2'd1);
    expect_lock("single-phase");
    base_pulse = 40.0;
    set_conditions(0.0, 0.0);
    cycles(8 * 4096);
    $display("  single-phase tracking: trim %0d, calibration error %0.1f ps", trim, mean_error());
    check(locked && !lock_lost, "single-phase tracking: lock lost");
    check(magnitude(mean_error()) <= TRIM_WINDOW,
          $sformatf("single-phase tracking: %0.1f ps from the zero-pull point", mean_error()));
    end_case();

    // MODE CHANGES AND REGISTER WRITES
    // Writes at seeded random cycles, undefined values among them. Every
    // output stays known, the lock holds, and the mask follows the mode.
    begin_case("mode_writes");
    restore();
    cold_start(2'd3);
    seen = 1'b0;
    for (int i = 0; i < 40; i++) begin
      wait_cycles = $urandom(seed_state) % 50;
      cycles(wait_cycles);
      action = $urandom(seed_state) % 6;
      case (action)
        0: write(4'h0, {4'd0, 3'($urandom(seed_state) % 8), 1'b1});
        1: write(4'h2, 8'($urandom(seed_state)));
        2: write(4'h1, 8'($urandom(seed_state) % 12));
        3: write(4'h3, 8'($urandom(seed_state)));
        4: write(4'h5, 8'($urandom(seed_state) % 4));
        default: write(4'hf, 8'($urandom(seed_state)));
      endcase
      cycles(3);
      seen |= !is_known({dco_band, dco_fine, dll_coarse, dll_fine, mask, trim, prdata});
      mode_now = dut.registers.mode;
      check(dut.registers.density != 8'd0 && dut.registers.phase_index <= 4'd9 &&
            dut.registers.window != 4'd0, "writes: undefined value taken");
      if (mode_now == 2'd0)
        check(mask == 10'd0, "writes: mask not off in mode off");
      else if (mode_now == 2'd2)
        check(mask == 10'h3ff || $countones(mask) == 9, "writes: all-phase mask wrong");
      else if (mode_now == 2'd1)
        check(mask == (10'd1 << dut.registers.phase_index) || mask == 10'd0,
              "writes: single-phase mask wrong");
    end
    check(!seen, "writes: unknown output");
    check(locked && !lock_lost, "writes: lock lost");
    end_case();

    // RESULT
    if (failed_cases == 0)
      failed_list = " none";
    $display("failed cases:%s", failed_list);
    $display("checks passed %0d, failed %0d", passed, failed);
    $display("failures = %0d", failed_cases);
    $finish;
  end

endmodule
