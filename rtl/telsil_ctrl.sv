// Logic top of the telsil clock: start-up sequencer, loops, injection and registers.
module telsil_ctrl #(
  parameter bit FINE_SPEEDS_UP_WITH_CODE = 1'b0,   // the DCO is slower at a larger fine code
  parameter bit FINE_GROWS_DELAY         = 1'b1    // the delay line is longer at a larger code
) (
  input  logic       clk,           // reference
  input  logic       rst_n,

  // ANALOG DETECTORS
  input  logic [7:0] therm,
  input  logic       lead,
  input  logic       early,
  input  logic       guard,
  input  logic       div_clock,     // divider output
  input  logic [4:0] div_state,     // div10 Johnson state

  // REGISTER BUS
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // CODES AND ENABLES
  output logic [4:0] dco_band,
  output logic [6:0] dco_fine,
  output logic [3:0] dll_coarse,
  output logic [7:0] dll_fine,
  output logic [9:0] mask,
  output logic [7:0] trim,
  output logic       bias_en,
  output logic       dco_en,
  output logic       div_rst,

  // STATUS
  output logic       dll_lock,
  output logic       dll_fail,
  output logic       band_done,
  output logic       band_fail,
  output logic       pll_lock,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lock_lost,     // sticky
  output logic       injection_on,
  output logic       locked
);

  localparam logic [2:0] STEP_START     = 3'd0;
  localparam logic [2:0] STEP_DLL       = 3'd1;
  localparam logic [2:0] STEP_BAND      = 3'd2;
  localparam logic [2:0] STEP_ACQUIRE   = 3'd3;
  localparam logic [2:0] STEP_CALIBRATE = 3'd4;
  localparam logic [2:0] STEP_RUN       = 3'd5;
  localparam logic [2:0] STEP_GAIN      = 3'd6;

  localparam logic [1:0] MODE_OFF = 2'd0;
  localparam logic [1:0] MODE_ALL = 2'd2;

  localparam int START_CYCLES    = 50;    // bias settling, 1 us
  localparam int RAISED_CYCLES   = 64;    // raised gains in all, each acquire
  localparam int LOCK_CYCLES     = 64;
  localparam int ACQUIRE_TIMEOUT = 250;
  localparam int LOSS_CYCLES     = 16;    // saturated cycles that count as loss of lock
  localparam int LOCK_VALUE      = 3;     // half LSB, so within 2 LSB

  // SEQUENCER STATE
  logic [9:0] timer;
  logic [6:0] raised_count;
  logic [6:0] lock_count;
  logic [4:0] loss_count;
  logic [6:0] hop_wait;
  logic [4:0] band;
  logic [6:0] integral_code;
  logic       hop_up;
  logic       hop_down;
  logic [1:0] band_move;      // band step waiting for the integrator
  logic       band_move_up;
  logic [1:0] rail_wait;      // injection masked before the trim returns to mid-scale
  logic       acquire_retried;
  logic       band_rerun;
  logic [1:0] mode_before;
  logic       mode_changed;
  logic       recalibrate;      // a change from mode off, trim stale

  // LOOP GAIN
  logic              gain_start;
  logic signed [9:0] gain_offset;
  logic              gain_done;
  logic              gain_fallback;
  logic [2:0]        kp_mantissa;
  logic [3:0]        kp_set_shift;
  logic [8:0]        gain_cycles;
  logic              gain_measured;
  logic signed [2:0] gain_adjust;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic       enable;
  logic [1:0] mode;
  logic       restart;
  logic [3:0] phase_index;
  logic [7:0] density;
  logic [7:0] seed;
  logic       seed_load;
  logic [3:0] kp_shift;
  logic [3:0] ki_shift;
  logic [3:0] window;
  logic       clear_lock_lost;
  logic [3:0] override;
  logic [4:0] band_value;
  logic [6:0] fine_value;
  logic [3:0] dll_coarse_value;
  logic [7:0] dll_fine_value;
  logic [7:0] trim_value;
  logic [2:0] step;

  telsil_regs registers (
    .clk, .rst_n(reset_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .enable, .mode, .restart, .phase_index, .density, .seed, .seed_load,
    .kp_shift, .ki_shift, .window, .clear_lock_lost, .override,
    .band_value, .fine_value, .dll_coarse_value, .dll_fine_value, .trim_value,
    .status ({lock_lost, cal_fail, cal_done, pll_lock, band_fail, band_done, dll_fail, dll_lock}),
    .injection_on, .locked,
    .step, .band(dco_band), .fine(dco_fine), .dll_coarse, .dll_fine, .trim,
    .loop_gain(gain_cycles[8] ? 8'hff : gain_cycles[7:0]),
    .kp_set({gain_fallback, kp_mantissa, kp_set_shift})
  );

  // TDC VALUE
  logic signed [5:0] tdc_value;
  logic              tdc_saturated;
  logic              tdc_valid;
  logic [5:0]        tdc_magnitude;
  logic              tdc_near;          // inside the injection window
  logic              tdc_locked;        // within 2 LSB

  telsil_tdc_value tdc (
    .clk, .rst_n(reset_n), .therm, .lead,
    .value(tdc_value), .saturated(tdc_saturated), .valid(tdc_valid)
  );

  assign tdc_magnitude = tdc_value[5] ? 6'(-tdc_value) : 6'(tdc_value);
  assign tdc_near      = tdc_valid && tdc_magnitude < {1'b0, window, 1'b0};
  assign tdc_locked    = tdc_valid && tdc_magnitude <= 6'(LOCK_VALUE);

  // LOOP GAIN STEP
  telsil_gain gain (
    .clk, .rst_n(reset_n), .start(gain_start), .value(tdc_value), .valid(tdc_valid), .gain_adjust,
    .offset(gain_offset), .busy(), .done(gain_done), .fallback(gain_fallback),
    .mantissa(kp_mantissa), .shift(kp_set_shift), .cycles(gain_cycles)
  );

  // PI FILTER
  // Until the gain step the Kdco bin's adjustment moves both register
  // shifts, and after it the measured Kp acts with Ki at Kp/32. The plan's
  // Kp/16 puts the phase-step bandwidth at about 1.67 MHz at 0.10 a cycle,
  // over the 1.6 MHz limit. Only while the TDC is saturated, for at most 64
  // cycles an acquire, are Kp doubled and Ki quadrupled, so no raised gain
  // ever closes the loop.
  localparam int KI_RATIO = 5;

  logic               filter_load;
  logic [14:0]        filter_preset;
  logic               filter_hold;
  logic               gains_raised;
  logic               gains_measured;
  logic signed [5:0]  kp_scaled;
  logic signed [5:0]  ki_scaled;
  logic [3:0]         kp_applied;
  logic [3:0]         ki_applied;
  logic [2:0]         mantissa_applied;
  logic [6:0]         loop_fine;
  logic               hop;
  logic signed [16:0] hop_step;

  function automatic logic [3:0] shift_clamp(input logic signed [5:0] shift);
    return (shift < 0) ? 4'd0 : (shift > 6'sd15) ? 4'd15 : shift[3:0];
  endfunction

  always_comb begin
    gains_raised   = (step == STEP_ACQUIRE) && !div_rst && tdc_saturated &&
                     raised_count != 7'(RAISED_CYCLES);
    gains_measured = gain_measured && !gain_fallback;
    if (gains_measured) begin
      kp_scaled = 6'(kp_set_shift) - (gains_raised ? 6'sd1 : 6'sd0);
      ki_scaled = 6'(kp_set_shift) + 6'(KI_RATIO) - (gains_raised ? 6'sd2 : 6'sd0);
    end else begin
      kp_scaled = 6'(kp_shift) + 6'(gain_adjust) - (gains_raised ? 6'sd1 : 6'sd0);
      ki_scaled = 6'(ki_shift) + 6'(gain_adjust) - (gains_raised ? 6'sd2 : 6'sd0);
    end
    kp_applied       = shift_clamp(kp_scaled);
    ki_applied       = shift_clamp(ki_scaled);
    mantissa_applied = gains_measured ? kp_mantissa : 3'd0;
  end

  // The integrator also holds until the first value after the divider's
  // release, and through the gain step and the calibration.
  assign filter_hold = (step == STEP_CALIBRATE) || (step == STEP_BAND) || (step == STEP_DLL) ||
                       (step == STEP_START) || (step == STEP_GAIN) ||
                       (step == STEP_ACQUIRE && (div_rst || timer < 10'd3)) ||
                       (step == STEP_RUN && injection_on && tdc_saturated);

  telsil_pi_filter #(
    .FINE_SPEEDS_UP_WITH_CODE (FINE_SPEEDS_UP_WITH_CODE)
  ) filter (
    .clk, .rst_n(reset_n), .value(tdc_value), .mantissa(mantissa_applied),
    .kp_shift(kp_applied), .ki_shift(ki_applied), .hold(filter_hold),
    .proportional_off(step == STEP_GAIN), .offset(step == STEP_GAIN ? gain_offset : 10'sd0),
    .load(filter_load), .preset(filter_preset), .hop, .hop_step, .fine(loop_fine)
  );

  // DLL
  logic [3:0] loop_dll_coarse;
  logic [7:0] loop_dll_fine;
  logic [7:0] coarse_step_fine;
  logic       dll_search;
  logic       dll_searching;
  logic       dll_tracking_locked;
  logic       dll_lost;
  logic [7:0] dll_measured_step;
  logic       dll_step_measured;
  logic       dll_search_failed;

  telsil_dll_ctrl #(
    .FINE_GROWS_DELAY (FINE_GROWS_DELAY)
  ) dll (
    .clk, .rst_n(reset_n), .early, .guard, .load(1'b0), .search(dll_search),
    .preset_coarse(4'd0), .preset_fine(8'd128), .coarse_step_fine,
    .coarse(loop_dll_coarse), .fine(loop_dll_fine), .searching(dll_searching),
    .locked(dll_tracking_locked), .lost(dll_lost), .measured_step(dll_measured_step),
    .step_measured(dll_step_measured), .failed(dll_search_failed)
  );

  // BAND SEARCH
  logic        band_start;
  logic [4:0]  search_band;
  logic [6:0]  search_fine;
  logic        band_busy;
  logic        band_finished;
  logic [14:0] band_preset;
  logic signed [2:0] band_gain_adjust;
  logic [15:0] band_step;
  logic        band_search_failed;

  telsil_band_search #(
    .SPEEDS_UP_WITH_CODE (FINE_SPEEDS_UP_WITH_CODE)
  ) band_search (
    .clk, .rst_n(reset_n), .div_clock, .div_state, .start(band_start),
    .band(search_band), .fine(search_fine), .busy(band_busy), .done(band_finished),
    .preset(band_preset), .gain_adjust(band_gain_adjust), .band_step, .failed(band_search_failed)
  );

  // CALIBRATION AND TRIM TRACKING
  logic       calibrate_start;
  logic [7:0] calibrate_from;
  logic [7:0] loop_trim;
  logic       calibrate_busy;
  logic       calibrate_done;
  logic       calibrate_fail;
  logic       trim_track;
  logic       trim_near_rail;
  logic [3:0] recent_pulses;

  telsil_calibrate calibration (
    .clk, .rst_n(reset_n), .start(calibrate_start), .start_trim(calibrate_from), .value(tdc_value),
    .track(trim_track), .long_window(mode == 2'd1 || mode == 2'd2), .pulses(recent_pulses),
    .trim(loop_trim), .busy(calibrate_busy),
    .done(calibrate_done), .fail(calibrate_fail), .near_rail(trim_near_rail)
  );

  // INJECTION CODE
  // Calibration runs all-phase whatever the mode register says, and the
  // register's mode reaches the pulses only after a good calibration.
  localparam logic [1:0] MODE_CHAOTIC = 2'd3;

  logic [1:0] applied_mode;
  logic [5:0] skip_count;
  logic       skip;

  always_comb begin
    if (step == STEP_CALIBRATE)
      applied_mode = MODE_ALL;
    else if (step == STEP_RUN && injection_on && cal_done && !recalibrate)
      applied_mode = mode;
    else
      applied_mode = MODE_OFF;
  end

  // The periodic modes drop one pulse every 64 cycles, so the trim
  // tracking sees the pulse count vary.
  assign skip = (skip_count == 6'd63) && step == STEP_RUN &&
                applied_mode != MODE_OFF && applied_mode != MODE_CHAOTIC;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      skip_count <= '0;
    else
      skip_count <= skip_count + 1'b1;
  end

  telsil_code_gen code (
    .clk, .rst_n(reset_n), .load(seed_load), .skip, .mode(applied_mode),
    .density, .seed, .phase_index, .mask
  );

  // PULSE COUNT FOR THE TRACKING
  // A mask written at an edge fires windows 6 to 10 before the next edge
  // and windows 1 to 5 after it. The value registered at an edge measured
  // the edge before, so the pulses just ahead of that edge are windows 6
  // to 10 of the mask two edges before it and windows 1 to 5 of the one
  // three edges before it.
  logic [9:0] mask_delay [3];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mask_delay[0] <= '0;
      mask_delay[1] <= '0;
      mask_delay[2] <= '0;
    end else begin
      mask_delay[0] <= mask;
      mask_delay[1] <= mask_delay[0];
      mask_delay[2] <= mask_delay[1];
    end
  end

  always_comb begin
    recent_pulses = '0;
    for (int k = 0; k < 5; k++)
      recent_pulses = recent_pulses + 4'(mask_delay[1][k + 5]) + 4'(mask_delay[2][k]);
  end

  // SEQUENCER
  localparam int HOP_MARGIN = 16;    // fine codes from a rail that start a band hop
  localparam int HOP_WAIT   = 64;    // cycles between hops


  assign integral_code = filter.integral[22:16];
  assign hop_up        = integral_code >= 7'(128 - HOP_MARGIN);
  assign hop_down      = integral_code < 7'(HOP_MARGIN);
  assign mode_changed  = (mode != mode_before);
  assign recalibrate   = mode_changed && (mode_before == MODE_OFF);
  assign trim_track    = (step == STEP_RUN) && injection_on && cal_done && !mode_changed;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step             <= STEP_START;
      timer            <= '0;
      raised_count     <= '0;
      lock_count       <= '0;
      loss_count       <= '0;
      hop_wait         <= '0;
      band_move        <= '0;
      band_move_up     <= 1'b0;
      rail_wait        <= '0;
      acquire_retried  <= 1'b0;
      band_rerun       <= 1'b0;
      mode_before      <= 2'd0;
      gain_adjust      <= 3'sd0;
      gain_measured    <= 1'b0;
      gain_start       <= 1'b0;
      filter_load      <= 1'b1;
      filter_preset    <= {7'd64, 8'd0};
      hop              <= 1'b0;
      hop_step         <= '0;
      dll_search       <= 1'b0;
      band_start       <= 1'b0;
      calibrate_start  <= 1'b0;
      calibrate_from   <= 8'd128;
      band             <= 5'd16;
      coarse_step_fine <= 8'd170;
      bias_en          <= 1'b0;
      dco_en           <= 1'b0;
      div_rst          <= 1'b1;
      dll_lock         <= 1'b0;
      dll_fail         <= 1'b0;
      band_done        <= 1'b0;
      band_fail        <= 1'b0;
      pll_lock         <= 1'b0;
      cal_done         <= 1'b0;
      cal_fail         <= 1'b0;
      lock_lost        <= 1'b0;
      injection_on     <= 1'b0;
    end else if (restart || !enable) begin
      step            <= STEP_START;
      timer           <= '0;
      filter_load     <= 1'b1;
      filter_preset   <= {7'd64, 8'd0};
      hop             <= 1'b0;
      dll_search      <= 1'b0;
      band_start      <= 1'b0;
      calibrate_start <= 1'b0;
      gain_start      <= 1'b0;
      gain_measured   <= 1'b0;
      bias_en         <= 1'b0;
      dco_en          <= 1'b0;
      div_rst         <= 1'b1;
      rail_wait       <= '0;
      acquire_retried <= 1'b0;
      band_rerun      <= 1'b0;
      dll_lock        <= 1'b0;
      dll_fail        <= 1'b0;
      band_done       <= 1'b0;
      band_fail       <= 1'b0;
      pll_lock        <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      injection_on    <= 1'b0;
    end else begin
      filter_load     <= 1'b0;
      hop             <= 1'b0;
      dll_search      <= 1'b0;
      band_start      <= 1'b0;
      calibrate_start <= 1'b0;
      gain_start      <= 1'b0;
      timer           <= timer + 1'b1;
      mode_before     <= mode;
      if (clear_lock_lost)
        lock_lost <= 1'b0;
      if (dll_step_measured)
        coarse_step_fine <= dll_measured_step;

      // The hop reaches the integrator one edge after it is asked for and
      // the fine code one edge later, so the band waits two edges to move
      // with it.
      band_move <= {band_move[0], 1'b0};
      if (band_move[1])
        band <= band_move_up ? band + 1'b1 : band - 1'b1;

      // Loss of DLL lock after the DLL step restarts from that step.
      if (dll_lost && step != STEP_START && step != STEP_DLL) begin
        step            <= STEP_DLL;
        dll_search      <= 1'b1;
        div_rst         <= 1'b1;
        dll_lock        <= 1'b0;
        band_done       <= 1'b0;
        pll_lock        <= 1'b0;
        cal_done        <= 1'b0;
        injection_on    <= 1'b0;
        filter_load     <= 1'b1;
        acquire_retried <= 1'b0;
        band_rerun      <= 1'b0;
      end else
        case (step)
          // Bias and ring start, divider held.
          STEP_START: begin
            bias_en <= 1'b1;
            dco_en  <= 1'b1;
            div_rst <= 1'b1;
            if (timer == 10'(START_CYCLES - 1)) begin
              step       <= STEP_DLL;
              dll_search <= 1'b1;
            end
          end

          // A DLL search that ends near a fine rail twice sets dll_fail,
          // which holds until a restart, and the search runs again.
          STEP_DLL:
            if (!dll_search && !dll_searching && dll_search_failed) begin
              dll_fail   <= 1'b1;
              dll_search <= 1'b1;
            end else if (!dll_search && !dll_searching && dll_tracking_locked) begin
              step       <= STEP_BAND;
              dll_lock   <= 1'b1;
              band_start <= 1'b1;
              div_rst    <= 1'b0;
            end

          // The divider runs for the count and is reset again at the end,
          // so acquire can release it on a reference edge. A search that
          // ends at an end band with its preset clamped sets band_fail,
          // which holds until a restart, and runs again.
          STEP_BAND:
            if (band_finished && band_search_failed) begin
              band_fail  <= 1'b1;
              band_start <= 1'b1;
            end else if (band_finished) begin
              step          <= STEP_ACQUIRE;
              band          <= search_band;
              band_done     <= 1'b1;
              gain_adjust   <= band_gain_adjust;
              filter_preset <= band_preset;
              filter_load   <= 1'b1;
              div_rst       <= 1'b1;
              timer         <= '0;
              raised_count  <= '0;
              lock_count    <= '0;
              gain_measured <= 1'b0;
            end

          STEP_ACQUIRE: begin
            if (div_rst) begin
              div_rst <= 1'b0;
              timer   <= '0;
            end

            if (gains_raised)
              raised_count <= raised_count + 1'b1;

            lock_count <= tdc_locked ? lock_count + 1'b1 : '0;

            // The first lock after a band search measures the loop gain,
            // and the loop then locks again at the gains it set.
            if (lock_count == 7'(LOCK_CYCLES - 1) && tdc_locked && !gain_measured) begin
              step       <= STEP_GAIN;
              gain_start <= 1'b1;
              pll_lock   <= 1'b1;
            end else if (lock_count == 7'(LOCK_CYCLES - 1) && tdc_locked) begin
              step            <= STEP_CALIBRATE;
              pll_lock        <= 1'b1;
              cal_done        <= 1'b0;
              cal_fail        <= 1'b0;
              injection_on    <= 1'b1;
              calibrate_start <= 1'b1;
              calibrate_from  <= 8'd128;
              acquire_retried <= 1'b0;
              band_rerun      <= 1'b0;

            // ACQUIRE TIME-OUT
            // The first time-out retries from the reloaded preset with the
            // divider released again, sharing the 64 raised cycles of the
            // first try, and the second reruns the band search. A time-out
            // after both sets band_fail and runs the band search again, so a
            // ring that comes back into range, as after a fast supply ramp,
            // still locks.
            end else if (!div_rst && timer == 10'(ACQUIRE_TIMEOUT - 1)) begin
              if (!acquire_retried) begin
                acquire_retried <= 1'b1;
                filter_load     <= 1'b1;
                div_rst         <= 1'b1;
                lock_count      <= '0;
              end else begin
                step            <= STEP_BAND;
                band_start      <= 1'b1;
                band_done       <= 1'b0;
                acquire_retried <= 1'b0;
                band_rerun      <= 1'b1;
                if (band_rerun)
                  band_fail <= 1'b1;
              end
            end
          end

          STEP_GAIN:
            if (gain_done) begin
              step          <= STEP_ACQUIRE;
              gain_measured <= 1'b1;
              timer         <= '0;
              lock_count    <= '0;
              raised_count  <= '0;
            end

          // A failed calibration leaves the integer-N loop running with the
          // injection off.
          STEP_CALIBRATE:
            if (!calibrate_start && !calibrate_busy) begin
              step       <= STEP_RUN;
              loss_count <= '0;
              hop_wait   <= '0;
              cal_done   <= calibrate_done;
              cal_fail   <= !calibrate_done;
              if (!calibrate_done)
                injection_on <= 1'b0;
            end

          STEP_RUN: begin
            if (!injection_on && cal_done && tdc_near && rail_wait == 2'd0)
              injection_on <= 1'b1;

            if (hop_wait != 7'(HOP_WAIT))
              hop_wait <= hop_wait + 1'b1;

            loss_count <= tdc_saturated ? loss_count + 1'b1 : '0;
            if (tdc_saturated && loss_count == 5'(LOSS_CYCLES - 1)) begin
              step         <= STEP_ACQUIRE;
              timer        <= '0;
              raised_count <= '0;
              lock_count   <= '0;
              pll_lock     <= 1'b0;
              lock_lost    <= 1'b1;
              injection_on <= 1'b0;

            // MODE OFF TO INJECTION
            // The trim has not tracked through mode off, so a change from
            // off to an injection mode recalibrates from the held trim
            // before the new mode reaches the pulses. It goes ahead of a
            // band hop, which waits a cycle, so the change is never missed.
            end else if (recalibrate && cal_done && injection_on) begin
              step            <= STEP_CALIBRATE;
              calibrate_start <= 1'b1;
              calibrate_from  <= loop_trim;
              cal_done        <= 1'b0;

            // BAND HOP
            // Near a fine rail the band steps one code toward that side and
            // the integrator moves back by the measured band step, with the
            // injection left on. A hop past the last band reruns the search.
            end else if ((hop_up || hop_down) && hop_wait == 7'(HOP_WAIT)) begin
              if ((hop_up && band == 5'd31) || (hop_down && band == 5'd0)) begin
                step         <= STEP_BAND;
                band_start   <= 1'b1;
                band_done    <= 1'b0;
                pll_lock     <= 1'b0;
                injection_on <= 1'b0;
                div_rst      <= 1'b0;
              end else begin
                band_move    <= 2'b01;
                band_move_up <= hop_up;
                hop          <= 1'b1;
                hop_step     <= hop_up ? -17'(signed'({1'b0, band_step})) : 17'(signed'({1'b0, band_step}));
                hop_wait     <= '0;
              end

            // TRIM RAIL
            // Tracking near a trim rail: the injection is masked for three
            // cycles, the trim returns to mid-scale and the whole
            // calibration reruns, stiffness check and restarts included,
            // with the loss-of-lock count off as in the calibrate step. Its
            // 16-code steps find the nearest aligned zero whatever the trim
            // LSB. The move is larger than the ring
            // could follow, so it is made with no pulse in flight.
            end else if (rail_wait != 2'd0) begin
              rail_wait <= rail_wait - 1'b1;
              if (rail_wait == 2'd1) begin
                step            <= STEP_CALIBRATE;
                calibrate_start <= 1'b1;
                cal_done        <= 1'b0;
                injection_on    <= 1'b1;
              end
            end else if (trim_near_rail && cal_done && injection_on) begin
              injection_on   <= 1'b0;
              rail_wait      <= 2'd3;
              calibrate_from <= 8'd128;
            end
          end

          default:
            step <= STEP_START;
        endcase
    end
  end

  assign locked = (step == STEP_RUN) && pll_lock && dll_lock;

  // OUTPUT CODES
  // The band search holds the DCO codes until the loop closes in acquire.
  logic loop_open;

  assign loop_open  = (step == STEP_START) || (step == STEP_DLL) || (step == STEP_BAND);
  assign dco_band   = override[0] ? band_value : loop_open ? search_band : band;
  assign dco_fine   = override[1] ? fine_value : loop_open ? search_fine : loop_fine;
  assign dll_coarse = override[2] ? dll_coarse_value : loop_dll_coarse;
  assign dll_fine   = override[2] ? dll_fine_value   : loop_dll_fine;
  assign trim       = override[3] ? trim_value       : loop_trim;

endmodule
