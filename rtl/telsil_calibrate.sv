// Pulse trim: calibration on the averaged TDC sign, then tracking on the pulse-count correlation.
module telsil_calibrate #(
  parameter int SETTLE  = 8,    // cycles after a trim step before averaging
  parameter int AVERAGE = 16    // TDC values summed for one sign
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [7:0]        start_trim,
  input  logic signed [5:0] value,       // half TDC LSB, positive when the divider is late
  input  logic              track,
  input  logic              long_window, // periodic modes, whose count varies once in 64 cycles
  input  logic [3:0]        pulses,      // pulses ahead of the edge that value measured
  output logic [7:0]        trim,
  output logic              busy,
  output logic              done,
  output logic              fail,
  output logic              near_rail
);

  // The ring follows a step only while the pulse stays inside the pull's
  // restoring lobe, which ends about 190 ps late of the zero in the tt fit,
  // so a coarse step is 16 codes: 110 ps at tt and 135 ps at ss.
  localparam int COARSE_STEP  = 16;
  localparam int CONFIRM_STEP = 4;
  localparam int CONFIRM_SUM  = 8;     // half LSB over the average, a quarter LSB a value
  localparam int RESTART_STEP = 64;
  localparam int RESTARTS     = 2;

  // STIFFNESS CHECK
  // The trim toggles 8 codes either side of the result every cycle and the
  // TDC value is summed against the toggle three edges before it, whose
  // pulses set the divider edge that the value measured. At the strong zero
  // the ring follows the pulses within the cycle and the sum averages 0.7 to
  // 2 LSB a cycle; at the weak zero it follows about a tenth of the step,
  // and the mid-rise TDC's half LSB, which a sign that merely follows the
  // toggle reaches, stays under the 0.625 LSB asked for. The 0.75 LSB first
  // planned refused the strong zero at ss, whose sums go down to 0.69 LSB.
  localparam int TOGGLE_STEP   = 8;
  localparam int TOGGLE_LAG    = 2;
  localparam int TOGGLE_SETTLE = 2;
  localparam int TOGGLE_CYCLES = 32;
  localparam int STIFF_SUM     = 40;   // half LSB over the 32 cycles, 0.625 LSB a cycle
  localparam int RAIL_MARGIN  = 16;
  localparam int SHORT_BITS   = 8;     // 256 cycles a chaotic window
  localparam int LONG_BITS    = 12;    // 4096 cycles a periodic window
  localparam int LEAST_SPREAD = 16;    // pulse-count spread below which no move is made
  localparam int COUNT_BITS   = $clog2(SETTLE + AVERAGE);

  localparam logic [2:0] IDLE          = 3'd0;
  localparam logic [2:0] FIRST         = 3'd1;
  localparam logic [2:0] COARSE        = 3'd2;
  localparam logic [2:0] HALVING       = 3'd3;
  localparam logic [2:0] CONFIRM_EARLY = 3'd4;
  localparam logic [2:0] CONFIRM_LATE  = 3'd5;
  localparam logic [2:0] STIFFNESS     = 3'd6;

  logic [2:0] phase;
  logic [1:0] restarts;

  // AVERAGED SIGN
  // The first SETTLE cycles after a step are skipped, which covers the
  // ring following the pulses and the two registers ahead of the value.
  logic [COUNT_BITS-1:0] count;
  logic signed [10:0]    sum;
  logic signed [10:0]    sum_next;
  logic                  averaging;
  logic                  measured;
  logic                  late;

  always_comb begin
    averaging = (count >= COUNT_BITS'(SETTLE));
    sum_next  = averaging ? sum + 11'(value) : sum;
    measured  = (count == COUNT_BITS'(SETTLE + AVERAGE - 1));
    late      = (sum_next > 0);
  end

  // TRIM ARITHMETIC
  // A late divider means late pulses, so trim moves down.
  logic [5:0]        step;
  logic              first_late;
  logic [7:0]        centre;
  logic              at_rail;
  logic signed [9:0] moved;
  logic signed [9:0] halved;
  logic [7:0]        step_trim;
  logic [7:0]        half_step_trim;

  function automatic logic [7:0] clamp(input logic signed [9:0] code);
    return (code < 0) ? 8'd0 : (code > 10'sd255) ? 8'd255 : 8'(code);
  endfunction

  always_comb begin
    at_rail    = late ? (trim == 8'd0) : (trim == 8'd255);
    moved      = late ? 10'(trim) - 10'(step) : 10'(trim) + 10'(step);
    halved     = late ? 10'(trim) - 10'(step >> 1) : 10'(trim) + 10'(step >> 1);
    step_trim      = clamp(moved);
    half_step_trim = clamp(halved);
  end

  // TRACKING
  // Late pulses put the divider later in cycles with more pulses, so the
  // covariance of the value and the pulse count has the sign of the trim
  // error. It is compared with an eighth of the count's own spread (its
  // sum of squared deviations), which makes the limit a slope of 1/8 half
  // LSB a pulse whatever the mode. The periodic modes drop one pulse in
  // 64 cycles, so their window is 16 times longer to gather the same spread.
  logic [11:0]         track_count;
  logic signed [20:0]  sum_product;
  logic signed [17:0]  sum_value;
  logic [15:0]         sum_pulses;
  logic [18:0]         sum_squares;
  logic                track_end;

  assign track_end = long_window ? (track_count == 12'((1 << LONG_BITS) - 1))
                                 : (track_count == 12'((1 << SHORT_BITS) - 1));

  // SERIAL PRODUCTS
  // At the end of a window the sums hold while the products of the value
  // sum and of the pulse sum with the pulse sum are formed by shift and
  // add over 16 cycles, one pulse-sum bit a cycle from the bottom. Each
  // product register takes the multiplier in its low half and the
  // accumulated partial product in its high half.
  logic                multiplying;
  logic [4:0]          multiply_count;
  logic signed [34:0]  value_product;    // sum_value times sum_pulses
  logic [32:0]         pulse_product;    // sum_pulses squared
  logic signed [18:0]  value_partial;
  logic [16:0]         pulse_partial;
  logic                products_ready;

  assign value_partial  = value_product[34:16] + (value_product[0] ? 19'(sum_value) : 19'sd0);
  assign pulse_partial  = pulse_product[32:16] + (pulse_product[0] ? 17'(sum_pulses) : 17'd0);
  assign products_ready = multiplying && (multiply_count == 5'd16);

  // DECISION
  logic signed [21:0]  covariance;
  logic signed [21:0]  spread;
  logic signed [21:0]  limit;

  always_comb begin
    if (long_window) begin
      covariance = 22'(sum_product) - 22'(value_product >>> LONG_BITS);
      spread     = 22'(sum_squares) - 22'(pulse_product >> LONG_BITS);
    end else begin
      covariance = 22'(sum_product) - 22'(value_product >>> SHORT_BITS);
      spread     = 22'(sum_squares) - 22'(pulse_product >> SHORT_BITS);
    end
    limit = spread >>> 3;
  end

  assign near_rail = (trim < 8'(RAIL_MARGIN)) || (trim > 8'(255 - RAIL_MARGIN));

  // RESTART
  // A search that fails starts again 64 codes toward mid-scale from where
  // it ended, at most twice, before cal_fail.
  logic [7:0]             restart_from;
  logic                   restart;
  logic [TOGGLE_LAG:0]    toggle_history;
  logic [5:0]             toggle_count;
  logic signed [11:0]     stiff_sum;
  logic [7:0]             failed_at;
  logic                   stiff_end;
  logic                   failing;

  // A rail with no sign change, a confirmation with too small a sum, or a
  // zero that the ring does not follow.
  assign stiff_end = (phase == STIFFNESS) && (toggle_count == 6'(TOGGLE_SETTLE + TOGGLE_CYCLES));
  assign failing   = (measured && phase == COARSE && late == first_late && at_rail) ||
                     (measured && phase == CONFIRM_EARLY && sum_next > -11'(CONFIRM_SUM)) ||
                     (measured && phase == CONFIRM_LATE && sum_next < 11'(CONFIRM_SUM)) ||
                     (stiff_end && stiff_sum < signed'(12'(STIFF_SUM)));

  assign failed_at    = (phase == COARSE) ? trim : centre;
  assign restart_from = (failed_at < 8'd128) ? failed_at + 8'(RESTART_STEP) : failed_at - 8'(RESTART_STEP);
  assign restart      = (restarts != 2'(RESTARTS));

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      restarts    <= '0;
      toggle_history <= '0;
      toggle_count   <= '0;
      stiff_sum      <= '0;
      count       <= '0;
      sum         <= '0;
      step        <= 6'(COARSE_STEP);
      first_late  <= 1'b0;
      centre      <= 8'd128;
      trim        <= 8'd128;
      done        <= 1'b0;
      fail        <= 1'b0;
      track_count <= '0;
      sum_product <= '0;
      sum_value   <= '0;
      sum_pulses  <= '0;
      sum_squares <= '0;
      multiplying    <= 1'b0;
      multiply_count <= '0;
      value_product  <= '0;
      pulse_product  <= '0;
    end else if (start) begin
      phase       <= FIRST;
      restarts    <= '0;
      count       <= '0;
      sum         <= '0;
      step        <= 6'(COARSE_STEP);
      trim        <= start_trim;
      done        <= 1'b0;
      fail        <= 1'b0;
      track_count <= '0;
      sum_product <= '0;
      sum_value   <= '0;
      sum_pulses  <= '0;
      sum_squares <= '0;
      multiplying <= 1'b0;
    end else if (phase == IDLE) begin
      if (!track) begin
        track_count <= '0;
        sum_product <= '0;
        sum_value   <= '0;
        sum_pulses  <= '0;
        sum_squares <= '0;
        multiplying <= 1'b0;
      end else if (products_ready) begin
        track_count <= '0;
        sum_product <= '0;
        sum_value   <= '0;
        sum_pulses  <= '0;
        sum_squares <= '0;
        multiplying <= 1'b0;
        if (spread >= 22'(LEAST_SPREAD) && covariance > limit && trim != 8'd0)
          trim <= trim - 1'b1;
        else if (spread >= 22'(LEAST_SPREAD) && covariance < -limit && trim != 8'd255)
          trim <= trim + 1'b1;
      end else if (multiplying) begin
        multiply_count <= multiply_count + 1'b1;
        value_product  <= {value_partial[18], value_partial, value_product[15:1]};
        pulse_product  <= {1'b0, pulse_partial, pulse_product[15:1]};
      end else if (track_end) begin
        multiplying    <= 1'b1;
        multiply_count <= '0;
        value_product  <= {19'sd0, sum_pulses};
        pulse_product  <= {17'd0, sum_pulses};
      end else begin
        track_count <= track_count + 1'b1;
        sum_product <= sum_product + 21'(value * signed'({1'b0, pulses}));
        sum_value   <= sum_value + 18'(value);
        sum_pulses  <= sum_pulses + 16'(pulses);
        sum_squares <= sum_squares + 19'(pulses * pulses);
      end
    end else if (failing) begin
      count <= '0;
      sum   <= '0;
      if (restart) begin
        restarts <= restarts + 1'b1;
        trim     <= restart_from;
        step     <= 6'(COARSE_STEP);
        phase    <= FIRST;
      end else begin
        trim  <= failed_at;
        fail  <= 1'b1;
        phase <= IDLE;
      end
    end else if (phase == STIFFNESS) begin
      toggle_history <= {toggle_history[TOGGLE_LAG-1:0], !toggle_history[0]};
      toggle_count   <= toggle_count + 1'b1;
      trim           <= toggle_history[0] ? clamp(10'(centre) - 10'(TOGGLE_STEP))
                                          : clamp(10'(centre) + 10'(TOGGLE_STEP));
      if (toggle_count >= 6'(TOGGLE_SETTLE))
        stiff_sum <= toggle_history[TOGGLE_LAG] ? stiff_sum + 12'(value) : stiff_sum - 12'(value);
      if (stiff_end) begin
        trim  <= centre;
        done  <= 1'b1;
        phase <= IDLE;
      end
    end else begin
      count <= measured ? '0 : count + 1'b1;
      sum   <= measured ? '0 : sum_next;

      if (measured) begin
        case (phase)
          FIRST: begin
            first_late <= late;
            trim       <= step_trim;
            phase      <= COARSE;
          end

          // Coarse steps go on while the sign holds.
          COARSE:
            if (late == first_late)
              trim <= step_trim;
            else begin
              step  <= step >> 1;
              trim  <= half_step_trim;
              phase <= HALVING;
            end

          HALVING:
            if (step == 6'd1) begin
              centre <= trim;
              trim   <= clamp(10'(trim) - 10'(CONFIRM_STEP));
              phase  <= CONFIRM_EARLY;
            end else begin
              step <= step >> 1;
              trim <= half_step_trim;
            end

          // Each confirmation needs a sum of at least a quarter LSB a value,
          // so the dither of a ring that the pulses do not move cannot pass
          // for a zero.
          CONFIRM_EARLY: begin
            trim  <= clamp(10'(centre) + 10'(CONFIRM_STEP));
            phase <= CONFIRM_LATE;
          end

          CONFIRM_LATE: begin
            trim           <= clamp(10'(centre) + 10'(TOGGLE_STEP));
            toggle_history <= (TOGGLE_LAG + 1)'(1);
            toggle_count   <= '0;
            stiff_sum      <= '0;
            phase          <= STIFFNESS;
          end

          default:
            phase <= IDLE;
        endcase
      end
    end
  end

  assign busy = (phase != IDLE);

endmodule
