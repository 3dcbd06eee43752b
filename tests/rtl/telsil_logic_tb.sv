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
  localparam logic [2:0] STEP_GAIN      = 3'd6;
  localparam logic [7:0] ALL_STEPS      = 8'b0111_1111;

  localparam int  LOCK_LIMIT   = 2000;    // 40 us
  localparam real WORST_ERROR  = 50.0;    // ps
  localparam real TRIM_WINDOW  = 15.0;    // ps, the calibration residual's budget
  localparam int  SEED         = 20261220;
  localparam real SUPPLY_STEP  = 5.0 / 18.0;    // 5 mV of 1.8 V, percent
  localparam real GAIN_TARGET  = 0.10;    // proportional gain a cycle
  localparam real GAIN_SPREAD  = 0.15;
  localparam real REFERENCE    = 20.0e-9;
  localparam int  SWEEP_POINTS = 24;      // strong and weak zero positions over one period
  localparam real WEAK_TARGET  = 0.01;    // slope of the scaled weak zero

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
  real duty = 0.5;

  initial begin
    #20;
    forever begin
      clk = 1'b1;
      #(20.0 * duty) clk = 1'b0;
      #(20.0 * (1.0 - duty));
    end
  end

  // The controller runs with its own parameter defaults, as it ships.
  telsil_ctrl dut (.*);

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
  real base_line = 0.0;

  task automatic set_conditions(input real kelvin, input real percent);
    temperature = kelvin;
    supply = percent;
    model.frequency_shift = base_shift - 1.0e6 * kelvin + 25.0e6 * percent;
    model.line_scale = base_line + (66.0 * kelvin - 200.0 * percent) / 20000.0;
    model.pulse_shift = base_pulse + 0.5 * kelvin - 15.0 * percent;
    model.retune();
  endtask

  // INJECTION ERROR
  // Each phase's pulse centre against the point where the zero-pull offset
  // falls on a ring whose divider edge sits at the PFD's zero, in the
  // reference's time base, worst over the ten phases.
  localparam real RING_PERIOD = 1.0e12 / (20.0 * 50.0e6);    // ps

  function automatic real wrap_period(input real error);
    return error - RING_PERIOD * $floor(error / RING_PERIOD + 0.5);
  endfunction

  // The line is taken as its mean over the last 64 cycles, two of the DLL's
  // tracking windows, since its fine code alternates between the two codes
  // either side of 20 ns. The zero-pull point is the pull table's own strong
  // zero, a few ps from zero offset, as the bench finds it.
  localparam int LINE_HISTORY = 64;

  real line_history [LINE_HISTORY];
  int  line_next = 0;
  real line_mean = 20000.0;

  initial
    foreach (line_history[i])
      line_history[i] = 20000.0;

  always @(posedge clk) begin
    line_history[line_next] = model.line_delay;
    line_next = (line_next + 1) % LINE_HISTORY;
    line_mean = 0.0;
    foreach (line_history[i])
      line_mean += line_history[i] / LINE_HISTORY;
  end

  function automatic real phase_error_at(input int k, input real code);
    real centre;
    real zero;
    centre = TAP0_DELAY + k * line_mean / 10.0 + tap_error(k) + path_delay(k) + PULSE_DELAY
             + model.pulse_shift + code * model.trim_lsb + 0.5 * PULSE_WIDTH;
    zero = ZERO_PHASE * RING_PERIOD - DIVIDER_DELAY + STRONG_ZERO;
    return wrap_period(centre - zero);
  endfunction

  function automatic real phase_error(input int k);
    return phase_error_at(k, real'(trim));
  endfunction

  function automatic real injection_error();
    real worst = 0.0;
    for (int k = 1; k <= 10; k++)
      if (magnitude(phase_error(k)) > worst)
        worst = magnitude(phase_error(k));
    return worst;
  endfunction

  function automatic real mean_error_at(input real code);
    real sum = 0.0;
    for (int k = 1; k <= 10; k++)
      sum += phase_error_at(k, code);
    return sum / 10.0;
  endfunction

  function automatic real mean_error();
    return mean_error_at(real'(trim));
  endfunction

  // The trim code nearest mid-scale where the mean error lands on a given
  // offset, the strong zero's at 0 ps and the weak zero's at WEAK_ZERO.
  function automatic real zero_code(input real offset);
    return 128.0 + wrap_period(offset - mean_error_at(128.0)) / model.trim_lsb;
  endfunction

  function automatic string zero_reached();
    if (cal_fail)
      return "cal_fail";
    if (!cal_done)
      return "no calibration";
    if (magnitude(mean_error()) <= TRIM_WINDOW)
      return "the strong zero";
    if (magnitude(wrap_period(mean_error() - WEAK_ZERO)) < magnitude(mean_error()))
      return "the weak zero";
    return "the strong zero, outside the window";
  endfunction

  // SET LOOP GAIN
  // The proportional gain a cycle that the applied Kp gives on the case's
  // own Kdco and TDC LSB. After a good gain step that Kp is the measured
  // one, and after a fallback it is the Kdco bin's.
  function automatic real set_gain();
    return 2.0 * (1.0 + real'(dut.mantissa_applied) / 8.0) * 2.0 ** (-real'(dut.kp_applied))
           * magnitude(model.kdco) * REFERENCE / (F0 * model.tdc_lsb * 1.0e-12);
  endfunction

  task automatic expect_gain(input string what);
    $display("  set gain %0.3f", set_gain());
    $display("  gain step: %0d cycles, mantissa %0d, shift %0d, fallback %0d, %0.1f%% from %0.2f", dut.gain_cycles,
             dut.kp_mantissa, dut.kp_set_shift, dut.gain_fallback,
             100.0 * (set_gain() - GAIN_TARGET) / GAIN_TARGET, GAIN_TARGET);
    check(!dut.gain_fallback, $sformatf("%s: gain step fell back", what));
    check(magnitude(set_gain() - GAIN_TARGET) <= GAIN_SPREAD * GAIN_TARGET,
          $sformatf("%s: set gain %0.3f", what, set_gain()));
  endtask

  // STIFFNESS SUMS
  // Each stiffness check's sum in half LSB over its 32 cycles, taken on the
  // cycle it is compared with the acceptance, 40, so a rejected zero shows.
  string stiffness_sums = "";
  int    stiffness_rejections = 0;

  always @(posedge clk) begin
    #1;
    if (dut.calibration.phase == dut.calibration.STIFFNESS &&
        dut.calibration.toggle_count == 6'(dut.calibration.TOGGLE_SETTLE + dut.calibration.TOGGLE_CYCLES)) begin
      stiffness_sums = $sformatf("%s %0d", stiffness_sums, dut.calibration.stiff_sum);
      stiffness_rejections += (dut.calibration.stiff_sum < dut.calibration.STIFF_SUM);
    end
  end

  // CASE BOOKKEEPING
  string corner;
  string case_name;
  int    case_failed_before;
  int    failed_cases = 0;
  string failed_list = "";

  task automatic begin_case(input string name);
    case_name = name;
    case_failed_before = failed;
    stiffness_sums = "";
  endtask

  task automatic end_case();
    if (failed != case_failed_before) begin
      failed_cases++;
      failed_list = {failed_list, " ", case_name};
      $display("case %s: FAIL", case_name);
    end else
      $display("case %s: pass", case_name);
  endtask

  task automatic finish_part();
    if (failed_cases == 0)
      failed_list = " none";
    $display("failed cases:%s", failed_list);
    $display("checks passed %0d, failed %0d", passed, failed);
    $display("failures = %0d", failed_cases);
    $finish;
  endtask

  // HELD FRACTION AT ONE HALF
  // With the held integrator's fraction at exactly one half the sigma-delta
  // flips the fine code every cycle in step with the stiffness check's
  // toggle, the worst case for the check. The fraction is set as each
  // calibration starts. Setting it alone would also move the ring by up to
  // half a fine code, and the steady TDC offset of that error keeps one sign
  // over the whole weak basin, so the search would never stop at the weak
  // zero. The ring is moved back by the same frequency.
  bit  half_fraction = 1'b0;
  int  fraction_sets = 0;
  real fraction_moved;

  always @(posedge clk) begin
    #1;
    if (half_fraction && dut.step == STEP_CALIBRATE && dut.calibrate_start) begin
      fraction_moved = 0.5 - real'(dut.filter.integral[15:0]) / 65536.0;
      dut.filter.integral[15:0] = 16'h8000;
      base_shift -= FINE_SIGN * model.kdco * fraction_moved;
      set_conditions(temperature, supply);
      fraction_sets++;
    end
  end

  // COLD START
  // Resets the controller, sets the registers and runs to the run step or
  // a failure flag, noting each step reached, the cycles taken, the band searches,
  // the acquire retries and the cycles spent in acquire.
  logic [7:0] steps_seen;
  int         start_cycles;
  int         start_searches;
  int         start_retries;
  int         acquire_cycles;

  task automatic cold_start(input logic [1:0] mode);
    logic [2:0] last_step;
    logic       last_retried;
    #3 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    write(4'h2, 8'd51);
    write(4'h0, {5'd0, mode, 1'b1});
    steps_seen = '0;
    start_cycles = 6;
    start_searches = 0;
    start_retries = 0;
    acquire_cycles = 0;
    last_step = dut.step;
    last_retried = 1'b0;
    while (!(dut.step == STEP_RUN && (cal_done || cal_fail)) && !band_fail && !dll_fail &&
           start_cycles < 3 * LOCK_LIMIT) begin
      steps_seen[dut.step] = 1'b1;
      start_searches += (dut.step == STEP_BAND && last_step != STEP_BAND);
      start_retries += (dut.acquire_retried && !last_retried);
      acquire_cycles += (dut.step == STEP_ACQUIRE);
      last_step = dut.step;
      last_retried = dut.acquire_retried;
      cycles(1);
      start_cycles++;
    end
    steps_seen[dut.step] = 1'b1;
  endtask

  task automatic expect_lock(input string what);
    $display("  %s: %0.2f us to run, steps %b, acquire %0d cycles, band searches %0d, retries %0d, trim %0d, mean error %0.1f ps, worst %0.1f ps",
             what, start_cycles * 0.02, steps_seen, acquire_cycles, start_searches, start_retries, trim,
             mean_error(), injection_error());
    check(steps_seen == ALL_STEPS, $sformatf("%s: steps reached %b", what, steps_seen));
    check(locked && cal_done && !cal_fail,
          $sformatf("%s: not locked and calibrated (step %0d, pll_lock %b, dll_lock %b, cal_done %b, cal_fail %b)",
                    what, dut.step, pll_lock, dll_lock, cal_done, cal_fail));
    check(start_cycles <= LOCK_LIMIT, $sformatf("%s: lock took %0.2f us", what, start_cycles * 0.02));
    check(magnitude(mean_error()) <= TRIM_WINDOW,
          $sformatf("%s: calibration %0.1f ps from the zero-pull point", what, mean_error()));
  endtask

  // A cold start that must lock within the first acquire's time-out.
  task automatic expect_first_acquire(input string what);
    expect_lock(what);
    check(start_searches == 1 && start_retries == 0,
          $sformatf("%s: %0d band searches and %0d acquire retries", what, start_searches, start_retries));
  endtask

  task automatic restore();
    duty = 0.5;
    model.duty = 0.5;
    model.kdco = KDCO;
    model.tdc_lsb = TDC_LSB;
    model.trim_lsb = TRIM_LSB;
    model.pull_scale = 1.0;
    model.weak_scale = 1.0;
    half_fraction = 1'b0;
    base_shift = 0.0;
    base_pulse = 0.0;
    base_line = 0.0;
    set_conditions(0.0, 0.0);
  endtask

  // DRIFT RAMP INTO A TRIM RAIL
  // The pulse path drifts at half a trim code every 300 cycles, slower
  // than the tracking's one code a window, toward the nearer trim rail or
  // a given one, until the controller returns the trim to mid-scale and
  // recalibrates. Neither lock loss nor a return to acquire is allowed.
  localparam int NEARER_RAIL = 0;
  localparam int BOTTOM_RAIL = 1;

  task automatic trim_rail_ramp(input string name, input real lsb, input int rail);
    real        direction;
    real        rate;
    int         ramp_cycles;
    int         settle_cycles;
    int         acquires;
    logic [2:0] last_step;
    logic [7:0] trim_before;
    logic [7:0] trim_restart;
    begin_case(name);
    restore();
    model.trim_lsb = lsb;
    cold_start(2'd3);
    expect_lock($sformatf("trim LSB %0.1f ps", lsb));
    write(4'h6, 8'h80);

    // Later pulses move the trim down.
    direction = (rail == BOTTOM_RAIL || trim < 8'd128) ? 1.0 : -1.0;
    rate = direction * lsb / 600.0;
    ramp_cycles = 0;
    acquires = 0;
    last_step = dut.step;
    trim_before = trim;
    while (!(dut.step == STEP_CALIBRATE && dut.calibrate_start) && ramp_cycles < 150000) begin
      base_pulse += rate;
      set_conditions(0.0, 0.0);
      trim_before = trim;
      cycles(1);
      ramp_cycles++;
      acquires += (dut.step == STEP_ACQUIRE && last_step != STEP_ACQUIRE);
      last_step = dut.step;
    end
    cycles(1);
    trim_restart = dut.calibration.trim;
    $display("  trim LSB %0.1f ps: rail recovery after %0d cycles from trim %0d, calibration from %0d",
             lsb, ramp_cycles, trim_before, trim_restart);
    check(dut.step == STEP_CALIBRATE && trim_restart == 8'd128,
          $sformatf("trim LSB %0.1f ps: no recalibration from mid-scale", lsb));
    settle_cycles = 0;
    last_step = dut.step;
    while (!(dut.step == STEP_RUN && (cal_done || cal_fail)) && settle_cycles < 1000) begin
      cycles(1);
      settle_cycles++;
      acquires += (dut.step == STEP_ACQUIRE && last_step != STEP_ACQUIRE);
      last_step = dut.step;
    end
    for (int i = 0; i < 500; i++) begin
      cycles(1);
      acquires += (dut.step == STEP_ACQUIRE && last_step != STEP_ACQUIRE);
      last_step = dut.step;
    end
    $display("  trim LSB %0.1f ps: recalibrated in %0d cycles to trim %0d, mean error %0.1f ps, stiffness sums%s, on %s, lock lost %0d, acquire entered %0d times",
             lsb, settle_cycles, trim, mean_error(), stiffness_sums, zero_reached(), lock_lost, acquires);
    check(locked && cal_done && !cal_fail && !lock_lost && acquires == 0,
          $sformatf("trim LSB %0.1f ps: not locked and calibrated after the recovery", lsb));
    check(trim >= 8'd16 && trim <= 8'd239 && magnitude(mean_error()) <= TRIM_WINDOW,
          $sformatf("trim LSB %0.1f ps: trim %0d, %0.1f ps from the zero-pull point", lsb, trim, mean_error()));
    end_case();
  endtask

  // STRONG ZERO OVER ONE PERIOD
  // The pulse path is shifted by a 24th of a ring period at a time, which
  // carries the strong zero through every position against the mid-scale
  // start of the calibration. Each position is a cold start.
  task automatic zero_sweep();
    for (int k = 0; k < SWEEP_POINTS; k++) begin
      begin_case($sformatf("zero_sweep_%s_%02d", corner, k));
      restore();
      base_pulse = k * RING_PERIOD / SWEEP_POINTS;
      set_conditions(0.0, 0.0);
      cold_start(2'd3);
      expect_lock($sformatf("pulse path +%0.1f ps", base_pulse));
      $display("  strong zero at trim %0.1f, weak zero at trim %0.1f, stiffness sums%s, ended on %s",
               zero_code(0.0), zero_code(WEAK_ZERO), stiffness_sums, zero_reached());
      end_case();
    end
  endtask

  // WEAK ZERO NEVER ACCEPTED
  // On the tt table with the weak zero's slope scaled to 0.01 and the held
  // integrator's fraction at one half, the weak zero is swept over the
  // trim range. Every calibration must end on the strong zero or with
  // cal_fail, and the sweep must show the weak zero to the stiffness check
  // at least once, or it has not tested it.
  task automatic weak_zero_sweep();
    int shown = 0;
    for (int k = 0; k < SWEEP_POINTS; k++) begin
      begin_case($sformatf("weak_zero_%s_%02d", corner, k));
      restore();
      model.weak_scale = WEAK_TARGET / WEAK_SLOPE;
      model.weak_early = WEAK_EARLY;
      model.weak_late = WEAK_LATE;
      half_fraction = 1'b1;
      fraction_sets = 0;
      stiffness_rejections = 0;
      base_pulse = k * RING_PERIOD / SWEEP_POINTS;
      set_conditions(0.0, 0.0);
      cold_start(2'd3);
      $display("  weak zero at trim %0.1f, strong zero at trim %0.1f: %0.2f us to run, trim %0d, mean error %0.1f ps, fraction set %0d times, stiffness sums%s, ended on %s",
               zero_code(WEAK_ZERO), zero_code(0.0), start_cycles * 0.02, trim, mean_error(), fraction_sets,
               stiffness_sums, zero_reached());
      check(fraction_sets >= 1, "weak zero: the fraction was never set");
      check(dut.step == STEP_RUN && pll_lock, "weak zero: integer-N loop not locked");
      check(!(cal_done && zero_reached() == "the weak zero"),
            $sformatf("weak zero: calibration accepted %0.1f ps from the strong zero", mean_error()));
      check(cal_fail || (cal_done && magnitude(mean_error()) <= TRIM_WINDOW),
            $sformatf("weak zero: calibration %0.1f ps from the strong zero", mean_error()));
      shown += (stiffness_rejections != 0);
      stiffness_rejections = 0;
      end_case();
    end

    begin_case($sformatf("weak_zero_%s_shown", corner));
    $display("  a zero rejected by the stiffness check in %0d of %0d positions", shown, SWEEP_POINTS);
    check(shown != 0, "weak zero: never shown to the stiffness check");
    end_case();
  endtask

  // WRITES INSIDE ONE STEP
  // Register writes at seeded random cycles while the sequence is in a
  // given step, undefined values among them. Every output stays known, the
  // mask stays off in the gain step and all-phase in the calibration, and
  // the start still ends locked and calibrated on the strong zero, with the
  // mask following the last mode written.
  int seed_state;

  task automatic step_writes(input logic [2:0] target, output int landed, output bit unknown,
                             output bit wrong_mask);
    int         waited;
    int         action;
    logic [2:0] write_step;
    landed = 0;
    unknown = 1'b0;
    wrong_mask = 1'b0;
    waited = 0;
    while (dut.step != target && waited < 3 * LOCK_LIMIT) begin
      cycles(1);
      waited++;
    end
    while (dut.step == target && landed < 60) begin
      cycles($urandom(seed_state) % 3);
      action = $urandom(seed_state) % 6;
      write_step = dut.step;
      case (action)
        0: write(4'h0, {4'd0, 3'($urandom(seed_state) % 8), 1'b1});
        1: write(4'h2, 8'($urandom(seed_state)));
        2: write(4'h1, 8'($urandom(seed_state) % 12));
        3: write(4'h3, 8'($urandom(seed_state)));
        4: write(4'h5, 8'($urandom(seed_state) % 4));
        default: write(4'he + 4'($urandom(seed_state) % 2), 8'($urandom(seed_state)));
      endcase
      landed += (write_step == target && dut.step == target);
      unknown |= !is_known({dco_band, dco_fine, dll_coarse, dll_fine, mask, trim, prdata});
      if (dut.step == STEP_GAIN)
        wrong_mask |= (mask != 10'd0);
      else if (dut.step == STEP_CALIBRATE)
        wrong_mask |= (mask != 10'h3ff && mask != 10'd0);
    end
  endtask

  task automatic writes_in_step(input string name, input logic [2:0] target, input int least);
    int         landed;
    bit         unknown;
    bit         wrong_mask;
    logic [7:0] kp_read;
    begin_case(name);
    restore();
    fork
      cold_start(2'd3);
      step_writes(target, landed, unknown, wrong_mask);
    join
    cycles(20);
    $display("  %0d writes inside step %0d, mode %0d at the end, step %0d, trim %0d, mean error %0.1f ps, ended on %s",
             landed, target, dut.registers.mode, dut.step, trim, mean_error(), zero_reached());
    check(landed >= least, $sformatf("%s: %0d writes inside the step", name, landed));
    check(!unknown, $sformatf("%s: unknown output", name));
    check(!wrong_mask, $sformatf("%s: mask wrong inside the step", name));
    check(dut.registers.density != 8'd0 && dut.registers.phase_index <= 4'd9 && dut.registers.window != 4'd0,
          $sformatf("%s: undefined value taken", name));
    check(locked && cal_done && !lock_lost && magnitude(mean_error()) <= TRIM_WINDOW,
          $sformatf("%s: not locked and calibrated, %0.1f ps from the zero-pull point", name, mean_error()));
    case (dut.registers.mode)
      2'd0: check(mask == 10'd0, $sformatf("%s: mask not off in mode off", name));
      2'd1: check(mask == (10'd1 << dut.registers.phase_index) || mask == 10'd0,
                  $sformatf("%s: single-phase mask wrong", name));
      2'd2: check(mask == 10'h3ff || $countones(mask) == 9, $sformatf("%s: all-phase mask wrong", name));
      default: ;
    endcase
    expect_gain(name);
    read(4'hf, kp_read);
    check(kp_read == {dut.gain_fallback, dut.kp_mantissa, dut.kp_set_shift},
          $sformatf("%s: KP_SET reads %h", name, kp_read));
    end_case();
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
  int         action;
  int         wait_cycles;

  int    dll_drops;
  int    hops;
  int    recalibrations;
  logic [3:0] coarse_before;
  real   kdco_edges [3] = '{0.34e6, 0.68e6, 1.37e6};
  real   lsb_edges [2] = '{25.0, 60.0};

  string part;

  initial begin
    seed_state = SEED;
    if (!$value$plusargs("corner=%s", corner))
      corner = "tt";
    if (!$value$plusargs("part=%s", part))
      part = "list";

    // CORNER PART
    // Every corner's fit runs the shipped controller's check, its cold start
    // and the strong-zero sweep, and ff's also the drift into the bottom
    // trim rail.
    if (part == "corner") begin
      // SHIPPED CONTROLLER
      // The fit's measured code senses must be the controller's defaults,
      // and a cold start on them must lock with the DLL found.
      begin_case({"shipped_defaults_", corner});
      restore();
      $display("  fitted senses: fine speeds up %0d, line grows with code %0d; shipped %0d and %0d", FINE_SPEEDS_UP,
               FINE_GROWS, dut.FINE_SPEEDS_UP_WITH_CODE, dut.FINE_GROWS_DELAY);
      check(dut.FINE_SPEEDS_UP_WITH_CODE == FINE_SPEEDS_UP, "shipped defaults: DCO fine sense differs from the fit's");
      check(dut.FINE_GROWS_DELAY == FINE_GROWS, "shipped defaults: delay line sense differs from the fit's");
      cold_start(2'd3);
      $display("  shipped defaults: step %0d after %0.2f us, DLL code %0d/%0d, dll_fail %0d, locked %0d",
               dut.step, start_cycles * 0.02, dll_coarse, dll_fine, dll_fail, locked);
      check(locked && !dll_fail && start_cycles <= LOCK_LIMIT,
            $sformatf("shipped defaults: no lock within %0.0f us", LOCK_LIMIT * 0.02));
      end_case();

      begin_case({"cold_start_", corner});
      restore();
      cold_start(2'd3);
      expect_first_acquire({"cold start at ", corner});
      expect_gain({"cold start at ", corner});
      cycles(200);
      check(locked && !lock_lost && injection_error() <= WORST_ERROR,
            $sformatf("cold start: chaotic run error %0.1f ps", injection_error()));
      end_case();

      zero_sweep();

      if (corner == "ff")
        trim_rail_ramp("trim_rail_bottom_ff", TRIM_LSB, BOTTOM_RAIL);
      finish_part();
    end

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

    // KDCO AND TDC BIN EDGES
    // The fastest Kdco of each gain bin with the finest and the coarsest
    // TDC LSB must lock within the first acquire's time-out.
    foreach (kdco_edges[i])
      foreach (lsb_edges[j]) begin
        begin_case($sformatf("kdco_%0dkhz_tdc_%0dps", int'(kdco_edges[i] / 1.0e3), int'(lsb_edges[j])));
        restore();
        model.kdco = kdco_edges[i];
        model.tdc_lsb = lsb_edges[j];
        cold_start(2'd3);
        $display("  gain adjust %0d", dut.gain_adjust);
        expect_first_acquire($sformatf("Kdco %0.2f MHz, TDC %0.0f ps", kdco_edges[i] / 1.0e6, lsb_edges[j]));
        expect_gain($sformatf("Kdco %0.2f MHz, TDC %0.0f ps", kdco_edges[i] / 1.0e6, lsb_edges[j]));
        end_case();
      end

    // UNREACHABLE BANDS
    // A ring too slow even at the fastest band and fine code, and one too
    // fast at the slowest, must set band_fail at the end of the first
    // search, at the end band, and keep the loop open while it searches.
    for (int k = 0; k < 2; k++) begin
      begin_case(k == 0 ? "band_unreachable_slow" : "band_unreachable_fast");
      restore();
      base_shift = (k == 0) ? -0.5e9 : 0.8e9;
      set_conditions(0.0, 0.0);
      cold_start(2'd3);
      band_searches = start_searches;
      data = FINE_SPEEDS_UP ? {3'd0, dut.band_search.best_speed} : 8'd31 - {3'd0, dut.band_search.best_speed};
      seen = 1'b0;
      step_before = dut.step;
      for (int i = 0; i < 1000; i++) begin
        cycles(1);
        seen |= pll_lock || injection_on || mask != 10'd0 || dut.step > STEP_BAND;
        band_searches += (dut.step == STEP_BAND && dut.band_start);
      end
      $display("  ring %0.0f MHz off: band_fail %0d after %0.2f us at band %0d, dll_fail %0d, %0d searches in 20 us more",
               base_shift / 1.0e6, band_fail, start_cycles * 0.02, data, dll_fail, band_searches - start_searches);
      check(band_fail && !dll_fail && start_searches == 1 && data == ((k == 0) ? 8'd0 : 8'd31),
            "unreachable band: band_fail not set at the end band of the first search");
      check(!seen && band_searches > start_searches, "unreachable band: the loop closed or the search stopped");
      read(4'h6, data);
      check(data[3] && !data[1] && !data[4], $sformatf("unreachable band: status %b", data));
      end_case();
    end

    // UNREACHABLE DELAY LINE
    // A line a quarter short, too short at its longest code, must set
    // dll_fail after two searches and search again with no band search.
    begin_case("dll_too_short");
    restore();
    base_line = -0.25;
    set_conditions(0.0, 0.0);
    cold_start(2'd3);
    seen = 1'b0;
    for (int i = 0; i < 1000; i++) begin
      cycles(1);
      seen |= dll_lock || dut.step != STEP_DLL || injection_on;
    end
    $display("  line %0.1f ps at the end: step %0d, DLL code %0d/%0d, dll_fail %0d after %0.2f us, band searches %0d",
             model.line_delay, dut.step, dll_coarse, dll_fine, dll_fail, start_cycles * 0.02, start_searches);
    check(dll_fail && !seen && !band_fail && start_searches == 0,
          "unreachable line: dll_fail not set, or the sequence went past the DLL step");
    read(4'h6, data);
    check(data[1] && !data[0], $sformatf("unreachable line: status %b", data));
    end_case();

    // TRIM RAIL RECOVERY
    trim_rail_ramp("trim_rail_5p9ps", 5.9, NEARER_RAIL);
    trim_rail_ramp("trim_rail_10p0ps", 10.0, NEARER_RAIL);

    weak_zero_sweep();

    // COARSE HOP
    // The line shrinks by 10% over 20,000 cycles, so DLL fine reaches the
    // hop margin and coarse steps up with fine re-centred. dll_lock must
    // hold and tap 10 stay within 50 ps of 20 ns.
    begin_case("dll_coarse_hop");
    restore();
    cold_start(2'd3);
    expect_lock("before the coarse hop");
    write(4'h6, 8'h80);
    coarse_before = dll_coarse;
    dll_drops = 0;
    hops = 0;
    line_worst = 0.0;
    for (int i = 1; i <= 22000; i++) begin
      if (i <= 20000)
        base_line = -0.10 * i / 20000.0;
      set_conditions(0.0, 0.0);
      cycles(1);
      dll_drops += !dll_lock;
      hops += (dll_coarse != coarse_before);
      coarse_before = dll_coarse;
      if (magnitude(model.line_delay - 20000.0) > line_worst)
        line_worst = magnitude(model.line_delay - 20000.0);
    end
    $display("  coarse hop: %0d hops, DLL code %0d/%0d, coarse step %0d, worst tap 10 error %0.1f ps, unlocked cycles %0d, lock lost %0d",
             hops, dll_coarse, dll_fine, dut.coarse_step_fine, line_worst, dll_drops, lock_lost);
    check(hops >= 1 && dll_drops == 0 && locked && !lock_lost, "coarse hop: dll_lock or the lock not held");
    check(line_worst <= WORST_ERROR, $sformatf("coarse hop: tap 10 %0.1f ps from 20 ns", line_worst));
    end_case();

    // SUPPLY STEP
    // A 5 mV step moves the line by about 56 ps and the ring by about
    // 7 MHz. dll_lock must hold and tap 10 return within 50 ps. The PLL's
    // own lock is printed.
    begin_case("supply_step_5mv");
    restore();
    cold_start(2'd3);
    expect_lock("before the supply step");
    write(4'h6, 8'h80);
    set_conditions(0.0, SUPPLY_STEP);
    dll_drops = 0;
    worst = 0.0;
    for (int i = 1; i <= 3000; i++) begin
      cycles(1);
      dll_drops += !dll_lock;
      if (injection_error() > worst)
        worst = injection_error();
    end
    $display("  supply step: DLL code %0d/%0d, tap 10 error %0.1f ps, worst injection error %0.1f ps, unlocked cycles %0d, lock lost %0d",
             dll_coarse, dll_fine, model.line_delay - 20000.0, worst, dll_drops, lock_lost);
    check(dll_drops == 0, "supply step: dll_lock not held");
    check(magnitude(model.line_delay - 20000.0) <= WORST_ERROR,
          $sformatf("supply step: tap 10 %0.1f ps from 20 ns", model.line_delay - 20000.0));
    end_case();

    // DRIFT THROUGH MODE OFF
    // The pulse path moves 40 ps late while the mode is off, where the trim
    // cannot track. The change back to chaotic must recalibrate before the
    // pulses return, with the tracking sums cleared.
    begin_case("mode_off_drift");
    restore();
    cold_start(2'd3);
    expect_lock("before mode off");
    write(4'h0, {5'd0, 2'd0, 1'b1});
    cycles(300);
    base_pulse = 40.0;
    set_conditions(0.0, 0.0);
    cycles(300);
    $display("  mode off: trim %0d, %0.1f ps from the zero-pull point", trim, mean_error());
    write(4'h0, {5'd0, 2'd3, 1'b1});
    cycles(1);
    check(dut.step == STEP_CALIBRATE && dut.calibration.track_count == 12'd0,
          "mode off to chaotic: no recalibration or tracking sums left");
    count = 0;
    while (!(dut.step == STEP_RUN && (cal_done || cal_fail)) && count < 1000) begin
      cycles(1);
      count++;
    end
    cycles(50);
    $display("  back to chaotic: recalibrated in %0d cycles, trim %0d, mean error %0.1f ps", count, trim,
             mean_error());
    check(locked && cal_done && !lock_lost && magnitude(mean_error()) <= TRIM_WINDOW,
          $sformatf("mode off to chaotic: %0.1f ps from the zero-pull point", mean_error()));
    end_case();

    // BAND EDGES
    // Targets half a band step from a band centre, inside one count of the
    // edge, on both sides.
    begin_case("band_edge_high");
    restore();
    base_shift = 0.5 * magnitude(KBAND) + 0.3e6;
    set_conditions(0.0, 0.0);
    cold_start(2'd3);
    expect_lock($sformatf("band edge, %0.1f MHz", base_shift / 1.0e6));
    end_case();

    begin_case("band_edge_low");
    restore();
    base_shift = -0.5 * magnitude(KBAND) + 0.2e6;
    set_conditions(0.0, 0.0);
    cold_start(2'd3);
    expect_lock($sformatf("band edge, %0.1f MHz", base_shift / 1.0e6));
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
    write(4'h6, 8'h80);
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
    // output stays known, the lock holds, and in the run step the mask
    // follows the mode. A change from off to an injection mode runs the
    // calibration again, with all-phase pulses.
    begin_case("mode_writes");
    restore();
    cold_start(2'd3);
    seen = 1'b0;
    recalibrations = 0;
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
      recalibrations += (dut.step == STEP_CALIBRATE);
      check(dut.registers.density != 8'd0 && dut.registers.phase_index <= 4'd9 &&
            dut.registers.window != 4'd0, "writes: undefined value taken");
      if (dut.step == STEP_CALIBRATE)
        check(mask == 10'h3ff || mask == 10'd0, "writes: calibration mask not all-phase");
      else if (mode_now == 2'd0)
        check(mask == 10'd0, "writes: mask not off in mode off");
      else if (mode_now == 2'd2)
        check(mask == 10'h3ff || $countones(mask) == 9, "writes: all-phase mask wrong");
      else if (mode_now == 2'd1)
        check(mask == (10'd1 << dut.registers.phase_index) || mask == 10'd0,
              "writes: single-phase mask wrong");
    end
    count = 0;
    while (!(dut.step == STEP_RUN && cal_done) && count < 1000) begin
      cycles(1);
      count++;
    end
    $display("  writes: %0d checks inside a recalibration, step %0d at the end", recalibrations, dut.step);
    check(!seen, "writes: unknown output");
    check(locked && !lock_lost, "writes: lock lost");
    end_case();

    writes_in_step("writes_gain_step", STEP_GAIN, 4);
    writes_in_step("writes_calibrate_step", STEP_CALIBRATE, 20);

    finish_part();
  end

endmodule
