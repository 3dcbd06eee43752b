// DCO band search on the divider count, with Kdco and the integrator preset.
module telsil_band_search #(
  parameter bit SPEEDS_UP_WITH_CODE = 1'b0   // band and fine banks share one sense
) (
  input  logic              clk,              // reference
  input  logic              rst_n,
  input  logic              div_clock,
  input  logic [4:0]        div_state,
  input  logic              start,            // one cycle
  output logic [4:0]        band,
  output logic [6:0]        fine,             // fine code while searching
  output logic              busy,
  output logic              done,             // one cycle
  output logic [14:0]       preset,           // fine code, 8 fractional bits
  output logic signed [2:0] gain_adjust,      // added to both gain shifts
  output logic [15:0]       band_step,        // fine codes in one band, 8 fractional bits
  output logic              failed            // with done: an end band with its preset clamped
);

  localparam int WINDOW         = 64;    // reference cycles a count
  localparam int SETTLE         = 2;
  localparam int TARGET         = 640;   // div2 cycles in 64 reference cycles at 1 GHz
  localparam int COUNT_MODULUS  = 2560;
  localparam int KDCO_SPAN      = 32;    // fine codes between the two Kdco counts
  localparam int KDCO_LOW_FINE  = 64;
  localparam int KDCO_HIGH_FINE = KDCO_LOW_FINE + KDCO_SPAN;

  // DIVIDER-DOMAIN COUNT
  // Two Gray copies of the divider count, one taken on the rising and one
  // on the falling divider edge, so one of them is always far from a change.
  logic [7:0] count_rise;
  logic [7:0] count_fall;
  logic [7:0] binary_rise;

  function automatic logic [7:0] to_gray(input logic [7:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [7:0] from_gray(input logic [7:0] value);
    logic [7:0] result;
    result[7] = value[7];
    for (int i = 6; i >= 0; i--)
      result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  always_ff @(posedge div_clock or negedge rst_n) begin
    if (!rst_n) begin
      binary_rise <= '0;
      count_rise  <= '0;
    end else begin
      binary_rise <= binary_rise + 1'b1;
      count_rise  <= to_gray(binary_rise + 1'b1);
    end
  end

  always_ff @(negedge div_clock or negedge rst_n) begin
    if (!rst_n)
      count_fall <= '0;
    else
      count_fall <= count_rise;
  end

  // SYNCHRONIZERS
  logic [7:0] rise_meta, rise_sync;
  logic [7:0] fall_meta, fall_sync;
  logic [4:0] state_meta, state_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_meta  <= '0;
      rise_sync  <= '0;
      fall_meta  <= '0;
      fall_sync  <= '0;
      state_meta <= '0;
      state_sync <= '0;
    end else begin
      rise_meta  <= count_rise;
      rise_sync  <= rise_meta;
      fall_meta  <= count_fall;
      fall_sync  <= fall_meta;
      state_meta <= div_state;
      state_sync <= state_meta;
    end
  end

  // COUNT IN div2 CYCLES
  // The Johnson position p runs 0 to 9, and the divider output rises as p
  // goes from 0 to 1 and falls as it goes from 5 to 6. The rising copy is
  // read for p of 3 to 7 and the falling copy, which lags by one count
  // for p of 1 to 5, for the rest.
  logic [3:0]  position;
  logic [2:0]  ones;
  logic [7:0]  edges;
  logic [11:0] total;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 5; i++)
      ones = ones + 3'(state_sync[i]);
    position = state_sync[4] ? 4'd10 - 4'(ones) : 4'(ones);
    if (position >= 4'd3 && position <= 4'd7)
      edges = from_gray(rise_sync);
    else if (position == 4'd1 || position == 4'd2)
      edges = from_gray(fall_sync) + 1'b1;
    else
      edges = from_gray(fall_sync);
    total = 12'(edges) * 12'd10 + ((position == 4'd0) ? 12'd9 : 12'(position) - 12'd1);
  end

  // MEASUREMENT
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] KDCO   = 3'd2;
  localparam logic [2:0] PRESET = 3'd3;
  localparam logic [2:0] STEP   = 3'd4;

  logic [2:0]          phase;
  logic [6:0]          timer;
  logic [11:0]         total_start;
  logic signed [12:0]  difference;
  logic signed [10:0]  error;            // counts from the target
  logic                measured;

  always_comb begin
    difference = 13'(total) - 13'(total_start);
    if (difference < 0)
      difference = difference + 13'(COUNT_MODULUS);
    error    = 11'(difference - 13'(TARGET));
    measured = (timer == 7'(SETTLE + WINDOW));
  end

  // SEARCH ARITHMETIC
  // Band codes are handled as speed codes, larger meaning faster.
  logic [4:0]          speed;
  logic [3:0]          speed_step;
  logic [4:0]          best_speed;
  logic signed [10:0]  best_error;
  logic signed [10:0]  previous_error;
  logic signed [10:0]  kdco_counts;      // counts over 32 fine codes
  logic [10:0]         band_counts;      // counts in one band step
  logic [10:0]         best_magnitude;
  logic [10:0]         error_magnitude;
  logic                slowest_counted;

  function automatic logic [4:0] band_code(input logic [4:0] code);
    return SPEEDS_UP_WITH_CODE ? code : 5'd31 - code;
  endfunction

  function automatic logic [6:0] fine_code(input logic [6:0] code);
    return SPEEDS_UP_WITH_CODE ? code : 7'd127 - code;
  endfunction

  assign best_magnitude  = best_error[10] ? 11'(-best_error) : 11'(best_error);
  assign error_magnitude = error[10] ? 11'(-error) : 11'(error);

  // DIVIDER
  // A sequential restoring divider serves the preset and the band step.
  logic [23:0] dividend;
  logic [10:0] divisor;
  logic [23:0] quotient;
  logic [23:0] remainder_work;
  logic [4:0]  divide_count;
  logic        dividing;
  logic [24:0] trial;

  assign trial = {remainder_work[23:0], dividend[23]} - {14'd0, divisor};

  // PRESET AND GAINS
  // The preset moves fine from 64 by the residual over Kdco, toward the
  // target. Kdco is compared with 1 MHz a code, which is 20.5 counts over
  // 32 codes, and each factor of two away moves both gain shifts by one.
  // These gains hold only until the controller's gain step measures the
  // whole loop gain, since the TDC LSB follows the same drive as Kdco.
  logic [10:0]         kdco_magnitude;
  logic                preset_down;      // fine speed code moves down
  logic signed [16:0]  preset_work;

  assign kdco_magnitude = kdco_counts[10] ? 11'(-kdco_counts) : 11'(kdco_counts);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      timer          <= '0;
      total_start    <= '0;
      speed          <= 5'd16;
      speed_step     <= 4'd8;
      best_speed     <= 5'd16;
      best_error     <= 11'sd1023;
      previous_error <= '0;
      kdco_counts    <= 11'sd20;
      band_counts    <= 11'd8;
      band           <= band_code(5'd16);
      fine           <= 7'd64;
      busy           <= 1'b0;
      done           <= 1'b0;
      preset         <= {7'd64, 8'd0};
      gain_adjust    <= '0;
      band_step      <= {8'd12, 8'd0};
      dividend       <= '0;
      divisor        <= 11'd1;
      quotient       <= '0;
      remainder_work <= '0;
      divide_count   <= '0;
      dividing       <= 1'b0;
      preset_down    <= 1'b0;
      preset_work    <= '0;
      slowest_counted <= 1'b0;
      failed         <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase      <= SEARCH;
        timer      <= '0;
        speed      <= 5'd16;
        speed_step <= 4'd8;
        best_error <= 11'sd1023;
        band       <= band_code(5'd16);
        fine       <= fine_code(7'(KDCO_LOW_FINE));
        busy       <= 1'b1;
        failed     <= 1'b0;
        slowest_counted <= 1'b0;
      end else if (phase == SEARCH || phase == KDCO) begin
        timer <= measured ? '0 : timer + 1'b1;
        if (timer == 7'(SETTLE))
          total_start <= total;

        if (measured && phase == SEARCH) begin
          previous_error <= error;
          if (error_magnitude < best_magnitude) begin
            best_error <= error;
            best_speed <= speed;
          end
          if (speed_step != 4'd0) begin
            // a slow DCO (negative error) moves to a faster band
            speed      <= error[10] ? speed + 5'(speed_step) : speed - 5'(speed_step);
            band       <= band_code(error[10] ? speed + 5'(speed_step) : speed - 5'(speed_step));
            speed_step <= speed_step >> 1;
          end else if (speed == 5'd1 && error > 0 && !slowest_counted) begin
            // The halving reaches speed 1 at the lowest, so a DCO still fast
            // there is counted once more at speed 0.
            if (error_magnitude < best_magnitude) begin
              best_error <= error;
              best_speed <= speed;
            end
            slowest_counted <= 1'b1;
            speed           <= 5'd0;
            band            <= band_code(5'd0);
          end else begin
            // The last two counts are one band apart and give the band step.
            if (error_magnitude < best_magnitude) begin
              best_error <= error;
              best_speed <= speed;
              band       <= band_code(speed);
            end else
              band <= band_code(best_speed);
            band_counts <= (error > previous_error) ? 11'(error - previous_error)
                                                    : 11'(previous_error - error);
            phase       <= KDCO;
            fine        <= fine_code(7'(KDCO_HIGH_FINE));
          end
        end

        // The first Kdco count is the best band's own at fine 64.
        if (measured && phase == KDCO) begin
          kdco_counts    <= error - best_error;
          fine           <= fine_code(7'(KDCO_LOW_FINE));
          phase          <= PRESET;
          dividing       <= 1'b0;
          divide_count   <= '0;
        end
      end else if (phase == PRESET || phase == STEP) begin
        if (!dividing) begin
          // residual times 32 codes times 256, over the counts in 32 codes
          if (phase == PRESET) begin
            dividend    <= 24'(best_magnitude) << 13;
            preset_down <= !best_error[10];
          end else
            dividend <= 24'(band_counts) << 13;
          divisor        <= (kdco_magnitude == 11'd0) ? 11'd1 : kdco_magnitude;
          quotient       <= '0;
          remainder_work <= '0;
          divide_count   <= 5'd24;
          dividing       <= 1'b1;
        end else if (divide_count != 5'd0) begin
          divide_count <= divide_count - 1'b1;
          dividend     <= dividend << 1;
          if (!trial[24]) begin
            remainder_work <= trial[23:0];
            quotient       <= {quotient[22:0], 1'b1};
          end else begin
            remainder_work <= {remainder_work[22:0], dividend[23]};
            quotient       <= {quotient[22:0], 1'b0};
          end
        end else if (phase == PRESET) begin
          preset_work <= preset_down ? 17'sd16384 - 17'(quotient) : 17'sd16384 + 17'(quotient);
          dividing    <= 1'b0;
          phase       <= STEP;
        end else begin
          band_step <= (quotient > 24'hffff) ? 16'hffff : quotient[15:0];
          failed <= (best_speed == 5'd0 || best_speed == 5'd31) &&
                    (preset_work < 0 || preset_work > 17'sd32767);
          // fine speed code to the DAC code, clamped to the fine range
          if (preset_work < 0)
            preset <= SPEEDS_UP_WITH_CODE ? 15'd0 : 15'h7fff;
          else if (preset_work > 17'sd32767)
            preset <= SPEEDS_UP_WITH_CODE ? 15'h7fff : 15'd0;
          else
            preset <= SPEEDS_UP_WITH_CODE ? preset_work[14:0] : 15'h7f00 - preset_work[14:0];
          if (kdco_magnitude >= 11'd58)
            gain_adjust <= 3'sd2;
          else if (kdco_magnitude >= 11'd29)
            gain_adjust <= 3'sd1;
          else if (kdco_magnitude <= 11'd7)
            gain_adjust <= -3'sd2;
          else if (kdco_magnitude <= 11'd14)
            gain_adjust <= -3'sd1;
          else
            gain_adjust <= 3'sd0;
          phase <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
        end
      end
    end
  end

endmodule
