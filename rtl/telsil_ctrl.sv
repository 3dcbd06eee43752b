// Logic top of the telsil clock: start-up sequencer, loops, injection and registers.
module telsil_ctrl #(
  parameter bit FINE_SPEEDS_UP_WITH_CODE = 1'b0,
  parameter bit FINE_GROWS_DELAY         = 1'b0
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
  output logic       band_done,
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

  localparam logic [1:0] MODE_OFF = 2'd0;
  localparam logic [1:0] MODE_ALL = 2'd2;

  localparam int START_CYCLES    = 50;    // bias settling, 1 us
  localparam int RANGE_CYCLES    = 16;    // in range before the gains drop
  localparam int LOCK_CYCLES     = 64;
  localparam int ACQUIRE_TIMEOUT = 512;
  localparam int LOSS_CYCLES     = 16;    // saturated cycles that count as loss of lock
  localparam int LOCK_VALUE      = 3;     // half LSB, so within 2 LSB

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
    .status ({locked, injection_on, lock_lost, cal_fail, cal_done, pll_lock, band_done, dll_lock}),
    .step, .band(dco_band), .fine(dco_fine), .dll_coarse, .dll_fine, .trim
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

  // PI FILTER
  // Acquire doubles the proportional gain and raises the integral gain
  // four times until the TDC has stayed in range, and keeps integrating
  // while it is saturated so a large residual is still pulled in. A larger
  // proportional gain rings against the three cycles of loop latency.
  logic        filter_load;
  logic [14:0] filter_preset;
  logic        filter_hold;
  logic        gains_raised;
  logic [3:0]  kp_applied;
  logic [3:0]  ki_applied;
  logic [6:0]  loop_fine;

  always_comb begin
    kp_applied = kp_shift;
    ki_applied = ki_shift;
    if (gains_raised) begin
      kp_applied = (kp_shift > 4'd1) ? kp_shift - 4'd1 : 4'd0;
      ki_applied = (ki_shift > 4'd2) ? ki_shift - 4'd2 : 4'd0;
    end
  end

  assign filter_hold = (step == STEP_CALIBRATE) ||
                       (step == STEP_RUN && injection_on && tdc_saturated);

  telsil_pi_filter #(
    .FINE_SPEEDS_UP_WITH_CODE (FINE_SPEEDS_UP_WITH_CODE)
  ) filter (
    .clk, .rst_n(reset_n), .value(tdc_value), .kp_shift(kp_applied), .ki_shift(ki_applied),
    .hold(filter_hold), .load(filter_load), .preset(filter_preset), .fine(loop_fine)
  );

  // DLL
  logic [3:0] loop_dll_coarse;
  logic [7:0] loop_dll_fine;
  logic [7:0] coarse_step_fine;

  telsil_dll_ctrl #(
    .FINE_GROWS_DELAY (FINE_GROWS_DELAY)
  ) dll (
    .clk, .rst_n(reset_n), .early, .guard, .load(1'b0),
    .preset_coarse(4'd0), .preset_fine(8'd128), .coarse_step_fine,
    .coarse(loop_dll_coarse), .fine(loop_dll_fine)
  );

  // CALIBRATION
  logic       calibrate_start;
  logic [7:0] loop_trim;
  logic       calibrate_busy;
  logic       calibrate_done;
  logic       calibrate_fail;

  telsil_calibrate calibration (
    .clk, .rst_n(reset_n), .start(calibrate_start), .start_trim(8'd128), .value(tdc_value),
    .trim(loop_trim), .busy(calibrate_busy), .done(calibrate_done), .fail(calibrate_fail)
  );

  // INJECTION CODE
  // Calibration runs all-phase whatever the mode register says, and the
  // register's mode reaches the pulses only after a good calibration.
  logic [1:0] applied_mode;

  always_comb begin
    if (step == STEP_CALIBRATE)
      applied_mode = MODE_ALL;
    else if (step == STEP_RUN && injection_on && cal_done)
      applied_mode = mode;
    else
      applied_mode = MODE_OFF;
  end

  telsil_code_gen code (
    .clk, .rst_n(reset_n), .load(seed_load), .mode(applied_mode),
    .density, .seed, .phase_index, .mask
  );

  // SEQUENCER
  logic [9:0] timer;
  logic [4:0] range_count;
  logic [6:0] lock_count;
  logic [4:0] loss_count;
  logic [4:0] band;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step             <= STEP_START;
      timer            <= '0;
      range_count      <= '0;
      lock_count       <= '0;
      loss_count       <= '0;
      gains_raised     <= 1'b0;
      filter_load      <= 1'b1;
      filter_preset    <= {7'd64, 8'd0};
      calibrate_start  <= 1'b0;
      band             <= 5'd16;
      coarse_step_fine <= 8'd170;
      bias_en          <= 1'b0;
      dco_en           <= 1'b0;
      div_rst          <= 1'b1;
      dll_lock         <= 1'b0;
      band_done        <= 1'b0;
      pll_lock         <= 1'b0;
      cal_done         <= 1'b0;
      cal_fail         <= 1'b0;
      lock_lost        <= 1'b0;
      injection_on     <= 1'b0;
    end else if (restart || !enable) begin
      step            <= STEP_START;
      timer           <= '0;
      filter_load     <= 1'b1;
      calibrate_start <= 1'b0;
      bias_en         <= 1'b0;
      dco_en          <= 1'b0;
      div_rst         <= 1'b1;
      dll_lock        <= 1'b0;
      band_done       <= 1'b0;
      pll_lock        <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      injection_on    <= 1'b0;
    end else begin
      filter_load     <= 1'b0;
      calibrate_start <= 1'b0;
      timer           <= timer + 1'b1;
      if (clear_lock_lost)
        lock_lost <= 1'b0;

      case (step)
        // Bias and ring start, divider held.
        STEP_START: begin
          bias_en <= 1'b1;
          dco_en  <= 1'b1;
          div_rst <= 1'b1;
          if (timer == 10'(START_CYCLES - 1)) begin
            step         <= STEP_ACQUIRE;
            timer        <= '0;
            range_count  <= '0;
            lock_count   <= '0;
            gains_raised <= 1'b1;
            filter_load  <= 1'b1;
            div_rst      <= 1'b0;
            dll_lock     <= 1'b1;
            band_done    <= 1'b1;
          end
        end

        STEP_ACQUIRE: begin
          if (!tdc_valid || tdc_saturated)
            range_count <= '0;
          else if (range_count != 5'(RANGE_CYCLES))
            range_count <= range_count + 1'b1;
          if (range_count == 5'(RANGE_CYCLES))
            gains_raised <= 1'b0;

          lock_count <= (tdc_locked && !gains_raised) ? lock_count + 1'b1 : '0;

          if (lock_count == 7'(LOCK_CYCLES - 1) && tdc_locked) begin
            step            <= STEP_CALIBRATE;
            pll_lock        <= 1'b1;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            injection_on    <= 1'b1;
            calibrate_start <= 1'b1;
          end else if (timer == 10'(ACQUIRE_TIMEOUT - 1)) begin
            timer        <= '0;
            range_count  <= '0;
            lock_count   <= '0;
            gains_raised <= 1'b1;
            filter_load  <= 1'b1;
          end
        end

        // A failed calibration leaves the integer-N loop running with the
        // injection off.
        STEP_CALIBRATE:
          if (!calibrate_start && !calibrate_busy) begin
            step       <= STEP_RUN;
            loss_count <= '0;
            cal_done   <= calibrate_done;
            cal_fail   <= !calibrate_done;
            if (!calibrate_done)
              injection_on <= 1'b0;
          end

        STEP_RUN: begin
          if (!injection_on && cal_done && tdc_near)
            injection_on <= 1'b1;

          loss_count <= tdc_saturated ? loss_count + 1'b1 : '0;
          if (tdc_saturated && loss_count == 5'(LOSS_CYCLES - 1)) begin
            step         <= STEP_ACQUIRE;
            timer        <= '0;
            range_count  <= '0;
            lock_count   <= '0;
            gains_raised <= 1'b1;
            pll_lock     <= 1'b0;
            lock_lost    <= 1'b1;
            injection_on <= 1'b0;
          end
        end

        default:
          step <= STEP_START;
      endcase
    end
  end

  assign locked = (step == STEP_RUN) && pll_lock && dll_lock;

  // OUTPUT CODES
  assign dco_band   = override[0] ? band_value       : band;
  assign dco_fine   = override[1] ? fine_value       : loop_fine;
  assign dll_coarse = override[2] ? dll_coarse_value : loop_dll_coarse;
  assign dll_fine   = override[2] ? dll_fine_value   : loop_dll_fine;
  assign trim       = override[3] ? trim_value       : loop_trim;

endmodule
