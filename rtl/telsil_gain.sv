// Loop gain step: the open loop's drift under a fine offset sets Kp for 0.10 a cycle.
module telsil_gain (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic signed [5:0] value,       // half TDC LSB
  input  logic              valid,
  input  logic signed [2:0] gain_adjust, // the Kdco bin, -2 to 2
  output logic signed [9:0] offset,      // fine codes, 8 fractional bits
  output logic              busy,
  output logic              done,        // one cycle
  output logic              fallback,
  output logic [2:0]        mantissa,
  output logic [3:0]        shift,
  output logic [8:0]        cycles       // mean of the two directions
);

  localparam int OFFSET     = 64;     // a quarter fine code in the 1 MHz bin
  localparam int LOW_COUNT  = 2;
  localparam int HIGH_COUNT = 5;
  localparam int TIMEOUT    = 256;

  // A quarter code over 3 LSB gives Kp = 0.05 D N / 3 = N / 240 fine codes
  // a half LSB for 0.10 a cycle, with N the harmonic mean of the two counts,
  // so the rate's mean cancels a frequency error left by the held integrator.
  // Each Kdco bin below 1 MHz doubles the offset and each bin above halves
  // it, which keeps the counts at 10 to 60 over the bins and TDC LSBs of 25
  // to 60 ps, and the shift moves with it.
  localparam int DIVISOR_SCALE = 120;

  function automatic logic signed [9:0] adjust_offset(input logic signed [2:0] bin);
    return bin[2] ? 10'(OFFSET) <<< (-bin) : 10'(OFFSET) >>> bin;
  endfunction

  function automatic logic [3:0] shift_clamp(input logic signed [5:0] value);
    return (value < 0) ? 4'd0 : (value > 6'sd15) ? 4'd15 : value[3:0];
  endfunction

  logic signed [9:0] step_offset;
  logic signed [2:0] adjust;

  assign step_offset = adjust_offset(adjust);

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] RISE      = 3'd1;
  localparam logic [2:0] FALL      = 3'd2;
  localparam logic [2:0] DIVIDE    = 3'd3;
  localparam logic [2:0] NORMALIZE = 3'd4;

  logic [2:0]  phase;
  logic [8:0]  timer;
  logic        marked;
  logic [8:0]  mark;
  logic [7:0]  rise_cycles;
  logic [7:0]  fall_cycles;
  logic        second_pair;

  // TDC COUNT
  logic [5:0] magnitude;
  logic [4:0] count;

  assign magnitude = value[5] ? 6'(-value) : 6'(value);
  assign count     = magnitude[5:1];

  // PAIR CHECK
  // The directions agree when they differ by at most a quarter of their mean.
  logic [8:0] pair_sum;
  logic [7:0] pair_difference;
  logic       pair_apart;

  assign pair_sum        = 9'(rise_cycles) + 9'(fall_cycles);
  assign pair_difference = (rise_cycles > fall_cycles) ? rise_cycles - fall_cycles : fall_cycles - rise_cycles;
  assign pair_apart      = 9'(pair_difference) > (pair_sum >> 3);

  // SERIAL DIVISION
  logic [31:0] dividend;
  logic [15:0] divisor;
  logic [15:0] remainder;
  logic [17:0] quotient;
  logic [5:0]  divide_count;
  logic [17:0] trial;

  assign trial = {1'b0, remainder, dividend[31]} - {2'b0, divisor};

  // MANTISSA AND SHIFT
  // Kp is the quotient over 2^16; its leading one sets the shift and the
  // next three bits, rounded, the mantissa.
  logic [4:0]  leading;
  logic [20:0] normalized;
  logic [3:0]  rounded;
  logic signed [5:0] shift_raw;

  always_comb begin
    leading = '0;
    for (int k = 0; k < 18; k++)
      if (quotient[k])
        leading = 5'(k);
    normalized = 21'(quotient) << (5'd17 - leading);
    rounded    = {1'b0, normalized[16:14]} + 4'(normalized[13]);
    shift_raw  = 6'sd16 - 6'(leading) + 6'(adjust);
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      timer        <= '0;
      marked       <= 1'b0;
      mark         <= '0;
      rise_cycles  <= '0;
      fall_cycles  <= '0;
      second_pair  <= 1'b0;
      adjust       <= '0;
      offset       <= '0;
      done         <= 1'b0;
      fallback     <= 1'b0;
      mantissa     <= '0;
      shift        <= 4'd3;
      cycles       <= '0;
      dividend     <= '0;
      divisor      <= '0;
      remainder    <= '0;
      quotient     <= '0;
      divide_count <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase       <= RISE;
        timer       <= '0;
        marked      <= 1'b0;
        second_pair <= 1'b0;
        adjust      <= gain_adjust;
        offset      <= adjust_offset(gain_adjust);
        fallback    <= 1'b0;
      end else
        case (phase)
          // The count rises from 2 to 5 under +D, then falls from 5 to 2
          // under -D, on the same side of the zero.
          RISE: begin
            timer <= timer + 1'b1;
            if (valid && !marked && count >= 5'(LOW_COUNT)) begin
              marked <= 1'b1;
              mark   <= timer;
            end else if (valid && marked && count >= 5'(HIGH_COUNT)) begin
              rise_cycles <= 8'(timer - mark);
              phase       <= FALL;
              timer       <= '0;
              marked      <= 1'b0;
              offset      <= -step_offset;
            end
          end

          FALL: begin
            timer <= timer + 1'b1;
            if (valid && !marked && count < 5'(HIGH_COUNT)) begin
              marked <= 1'b1;
              mark   <= timer;
            end else if (valid && marked && count < 5'(LOW_COUNT)) begin
              fall_cycles <= 8'(timer - mark);
              timer       <= '0;
              marked      <= 1'b0;
              phase       <= DIVIDE;
              offset      <= '0;
            end
          end

          // A pair whose directions disagree is taken once more.
          DIVIDE:
            if (timer == '0) begin
              timer <= 9'd1;
              if (pair_apart && !second_pair) begin
                second_pair <= 1'b1;
                phase       <= RISE;
                timer       <= '0;
                offset      <= step_offset;
              end else begin
                cycles       <= pair_sum >> 1;
                dividend     <= {16'(rise_cycles) * 16'(fall_cycles), 16'd0};
                divisor      <= 16'(DIVISOR_SCALE) * 16'(pair_sum);
                remainder    <= '0;
                quotient     <= '0;
                divide_count <= '0;
              end
            end else begin
              divide_count <= divide_count + 1'b1;
              dividend     <= dividend << 1;
              if (!trial[17]) begin
                remainder <= trial[15:0];
                quotient  <= {quotient[16:0], 1'b1};
              end else begin
                remainder <= {remainder[14:0], dividend[31]};
                quotient  <= {quotient[16:0], 1'b0};
              end
              if (divide_count == 6'd31)
                phase <= NORMALIZE;
            end

          NORMALIZE: begin
            if (quotient == '0) begin
              mantissa <= '0;
              shift    <= 4'd15;
            end else if (rounded[3]) begin
              mantissa <= '0;
              shift    <= shift_clamp(shift_raw - 6'sd1);
            end else begin
              mantissa <= rounded[2:0];
              shift    <= shift_clamp(shift_raw);
            end
            done  <= 1'b1;
            phase <= IDLE;
          end

          default:
            phase <= IDLE;
        endcase

      // A direction that has not finished within 256 cycles keeps the bin's gains.
      if (!start && (phase == RISE || phase == FALL) && timer == 9'(TIMEOUT - 1)) begin
        fallback <= 1'b1;
        done     <= 1'b1;
        offset   <= '0;
        phase    <= IDLE;
      end
    end
  end

  assign busy = (phase != IDLE);

endmodule
