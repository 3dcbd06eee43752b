// DLL delay code: coarse walk and fine search, then filtered tracking with a lock monitor.
module telsil_dll_ctrl #(
  parameter bit FINE_GROWS_DELAY = 1'b1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       guard,
  input  logic       load,
  input  logic       search,            // one cycle, starts the walk
  input  logic [3:0] preset_coarse,
  input  logic [7:0] preset_fine,
  input  logic [7:0] coarse_step_fine,  // fine codes in one coarse step
  output logic [3:0] coarse,
  output logic [7:0] fine,
  output logic       searching,
  output logic       locked,
  output logic       lost,              // one cycle
  output logic [7:0] measured_step,
  output logic       step_measured,     // one cycle, measured_step is new
  output logic       failed             // second search ended near a fine rail
);

  localparam int WINDOW      = 32;
  localparam int THRESHOLD   = 16;
  localparam int RAIL_MARGIN = 16;
  localparam int COUNT_BITS  = $clog2(WINDOW);
  localparam int LOSS_COUNT  = 64;
  localparam int WALK_FINE   = 192;   // delay code, three quarters of the range
  localparam int FINE_LOW    = 16;    // search results outside 16 to 239 fail
  localparam int FINE_HIGH   = 239;

  // FALLING-EDGE CAPTURE
  logic early_fall;
  logic guard_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_fall <= 1'b0;
      guard_fall <= 1'b1;
    end else begin
      early_fall <= early;
      guard_fall <= guard;
    end
  end

  // DECISION WINDOW
  // A window of 32 decisions must lean at least 24 to 8 one way before
  // the code moves, so the arbiter's bang-bang dither never reaches the taps.
  logic                     grow;
  logic [COUNT_BITS-1:0]    count;
  logic signed [7:0]        sum;
  logic signed [7:0]        sum_next;
  logic                     window_end;
  logic                     move;

  always_comb begin
    grow       = early_fall || !guard_fall;
    sum_next   = grow ? sum + 8'sd1 : sum - 8'sd1;
    window_end = (count == COUNT_BITS'(WINDOW - 1));
    move       = window_end && (sum_next >= THRESHOLD || sum_next <= -THRESHOLD);
  end

  // CODE STEP AND COARSE HOP
  // Coarse is taken to have the same sense as fine. A hop moves coarse
  // toward the rail that fine is nearing and moves fine back by one coarse
  // step, so the delay stays put.
  logic              code_up;
  logic signed [9:0] target;
  logic [3:0]        coarse_next;
  logic [7:0]        fine_next;

  always_comb begin
    code_up     = ((sum_next > 0) == FINE_GROWS_DELAY);
    target      = code_up ? 10'(fine) + 10'sd1 : 10'(fine) - 10'sd1;
    coarse_next = coarse;
    if (code_up && target >= 10'sd256 - RAIL_MARGIN && coarse != 4'd15) begin
      coarse_next = coarse + 4'd1;
      target      = target - 10'(coarse_step_fine);
    end else if (!code_up && target < RAIL_MARGIN && coarse != 4'd0) begin
      coarse_next = coarse - 4'd1;
      target      = target + 10'(coarse_step_fine);
    end
  end

  assign fine_next = (target < 0) ? 8'd0 : (target > 10'sd255) ? 8'd255 : 8'(target);

  // ACQUISITION
  // Codes are handled as delay codes here, larger meaning more delay, and
  // mapped to the DAC's sense on the way out. Coarse is walked up from the
  // shortest delay with fine at code 192 until the line is too long, so the
  // target lies below 192 at that coarse code even when a coarse step spans
  // 171 fine codes. Fine is then searched by halving at that coarse code
  // and at the one below. The pair nearer mid-scale is kept, and where
  // neither search ends at a rail their difference is the measured coarse
  // step. Each decision is taken on the fourth cycle after a code change,
  // so the gate lines have settled. A result outside 16 to 239 runs the
  // whole search once more, and a second one sets failed.
  localparam logic [2:0] TRACK       = 3'd0;
  localparam logic [2:0] WALK        = 3'd1;
  localparam logic [2:0] SEARCH_HIGH = 3'd2;
  localparam logic [2:0] SEARCH_LOW  = 3'd3;

  logic [2:0] phase;
  logic [1:0] settle;
  logic [3:0] coarse_delay;
  logic [7:0] fine_delay;
  logic [6:0] search_step;
  logic [7:0] fine_high;        // result at the walk's coarse code
  logic       decide;
  logic [7:0] fine_next_delay;
  logic       search_end;
  logic       retried;
  logic       keep_high;
  logic [7:0] result_delay;
  logic       result_bad;

  function automatic logic [3:0] coarse_code(input logic [3:0] code);
    return FINE_GROWS_DELAY ? code : 4'd15 - code;
  endfunction

  function automatic logic [7:0] fine_code(input logic [7:0] code);
    return FINE_GROWS_DELAY ? code : 8'd255 - code;
  endfunction

  function automatic logic [7:0] distance_to_mid(input logic [7:0] code);
    return (code >= 8'd128) ? code - 8'd128 : 8'd128 - code;
  endfunction

  assign decide          = (settle == 2'd3);
  assign fine_next_delay = grow ? fine_delay + 8'(search_step) : fine_delay - 8'(search_step);
  assign search_end      = (search_step == 7'd1);

  // SEARCH RESULT
  always_comb begin
    keep_high    = (phase == SEARCH_LOW) && (distance_to_mid(fine_high) <= distance_to_mid(fine_next_delay));
    result_delay = keep_high ? fine_high : fine_next_delay;
    result_bad   = (result_delay < 8'(FINE_LOW)) || (result_delay > 8'(FINE_HIGH));
  end

  // LOCK MONITOR
  // Loss of lock is fine resting on a rail, or one direction for 64 windows
  // in a row. A step of a few codes, such as a supply step, is taken up in
  // a few windows and does not count.
  logic [6:0] rail_count;
  logic [6:0] move_count;
  logic       last_up;
  logic       at_rail;

  assign at_rail = (fine == 8'd0) || (fine == 8'd255);

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count         <= '0;
      sum           <= '0;
      coarse        <= 4'd0;
      fine          <= 8'd128;
      phase         <= TRACK;
      settle        <= '0;
      coarse_delay  <= '0;
      fine_delay    <= 8'd128;
      search_step   <= 7'd64;
      fine_high     <= '0;
      searching     <= 1'b0;
      locked        <= 1'b0;
      lost          <= 1'b0;
      measured_step <= '0;
      step_measured <= 1'b0;
      rail_count    <= '0;
      move_count    <= '0;
      last_up       <= 1'b0;
      retried       <= 1'b0;
      failed        <= 1'b0;
    end else if (load) begin
      count      <= '0;
      sum        <= '0;
      coarse     <= preset_coarse;
      fine       <= preset_fine;
      phase      <= TRACK;
      searching  <= 1'b0;
      locked     <= 1'b1;
      lost       <= 1'b0;
      rail_count <= '0;
      move_count <= '0;
      failed     <= 1'b0;
    end else if (search) begin
      phase        <= WALK;
      settle       <= '0;
      coarse_delay <= 4'd0;
      fine_delay   <= 8'(WALK_FINE);
      coarse       <= coarse_code(4'd0);
      fine         <= fine_code(8'(WALK_FINE));
      searching    <= 1'b1;
      locked       <= 1'b0;
      lost         <= 1'b0;
      retried      <= 1'b0;
      failed       <= 1'b0;
    end else if (phase != TRACK) begin
      settle        <= settle + 1'b1;
      step_measured <= 1'b0;
      if (decide)
        case (phase)
          WALK:
            if (grow && coarse_delay != 4'd15) begin
              coarse_delay <= coarse_delay + 1'b1;
              coarse       <= coarse_code(coarse_delay + 1'b1);
            end else begin
              phase       <= SEARCH_HIGH;
              search_step <= 7'd64;
              fine_delay  <= 8'd128;
              fine        <= fine_code(8'd128);
            end

          // The high search ends one coarse step down with a low search,
          // unless it is at coarse 0, and both end the same way: a result
          // near a fine rail walks once more, and then sets failed.
          SEARCH_HIGH, SEARCH_LOW:
            if (!search_end) begin
              search_step <= search_step >> 1;
              fine_delay  <= fine_next_delay;
              fine        <= fine_code(fine_next_delay);
            end else if (phase == SEARCH_HIGH && coarse_delay != 4'd0) begin
              fine_high    <= fine_next_delay;
              phase        <= SEARCH_LOW;
              search_step  <= 7'd64;
              coarse_delay <= coarse_delay - 1'b1;
              coarse       <= coarse_code(coarse_delay - 1'b1);
              fine_delay   <= 8'd128;
              fine         <= fine_code(8'd128);
            end else begin
              if (phase == SEARCH_LOW && fine_high > 8'd1 && fine_next_delay < 8'd254) begin
                measured_step <= fine_next_delay - fine_high;
                step_measured <= 1'b1;
              end
              if (result_bad && !retried) begin
                retried      <= 1'b1;
                phase        <= WALK;
                coarse_delay <= 4'd0;
                fine_delay   <= 8'(WALK_FINE);
                coarse       <= coarse_code(4'd0);
                fine         <= fine_code(8'(WALK_FINE));
              end else begin
                if (keep_high)
                  coarse <= coarse_code(coarse_delay + 1'b1);
                fine      <= fine_code(result_delay);
                phase     <= TRACK;
                count     <= '0;
                sum       <= '0;
                searching <= 1'b0;
                locked    <= !result_bad;
                failed    <= result_bad;
              end
            end

          default:
            phase <= TRACK;
        endcase
    end else begin
      count         <= count + 1'b1;
      sum           <= window_end ? 8'sd0 : sum_next;
      step_measured <= 1'b0;
      lost          <= 1'b0;
      if (move) begin
        coarse <= coarse_next;
        fine   <= fine_next;
      end

      if (locked) begin
        rail_count <= at_rail ? rail_count + 1'b1 : '0;
        if (window_end)
          move_count <= !move ? '0 : (code_up == last_up) ? move_count + 1'b1 : 7'd1;
        if (move)
          last_up <= code_up;
        if ((at_rail && rail_count == 7'(LOSS_COUNT - 1)) ||
            (window_end && move && code_up == last_up && move_count == 7'(LOSS_COUNT - 1))) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end
      end
    end
  end

endmodule
