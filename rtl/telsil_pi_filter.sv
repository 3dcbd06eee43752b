// Proportional-integral loop filter with a first-order sigma-delta on the DCO fine code.
module telsil_pi_filter #(
  parameter bit FINE_SPEEDS_UP_WITH_CODE = 1'b0
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic signed [5:0] value,       // half TDC LSB, positive when the DCO is slow
  input  logic [2:0]        mantissa,    // both gains times 1 + mantissa/8
  input  logic [3:0]        kp_shift,
  input  logic [3:0]        ki_shift,
  input  logic              hold,
  input  logic              proportional_off,
  input  logic signed [9:0] offset,      // fine codes added, 8 fractional bits
  input  logic              load,
  input  logic [14:0]       preset,      // fine code, 8 fractional bits
  input  logic              hop,
  input  logic signed [16:0] hop_step,   // fine codes added, 8 fractional bits
  output logic [6:0]        fine
);

  localparam int FRACTION = 16;
  localparam int CODE_TOP = FRACTION + 7;   // integrator width, code 0 to 128
  localparam int WIDTH    = FRACTION + 12;  // signed working width

  localparam logic [CODE_TOP-1:0] INTEGRAL_MAX = '1;
  localparam logic [CODE_TOP-1:0] INTEGRAL_MID = CODE_TOP'(64) << FRACTION;

  logic [CODE_TOP-1:0] integral;
  logic [FRACTION-1:0] residue;

  // GAIN PATHS
  // Shifts act on the value in half TDC LSB, so each gain is
  // (1 + mantissa/8) 2^-shift fine LSB per half LSB. Sixteen fractional bits
  // keep every shift up to 13 exact, which avoids a floor bias from the
  // arithmetic shift.
  logic signed [WIDTH-1:0] error;
  logic signed [WIDTH-1:0] factor;
  logic signed [WIDTH-1:0] error_scaled;
  logic signed [WIDTH-1:0] proportional;
  logic signed [WIDTH-1:0] integral_step;

  always_comb begin
    error         = FINE_SPEEDS_UP_WITH_CODE ? WIDTH'(value) : -WIDTH'(value);
    factor        = WIDTH'(4'd8 + 4'(mantissa));
    error_scaled  = (error * factor) <<< (FRACTION - 3);
    proportional  = error_scaled >>> kp_shift;
    if (proportional_off)
      proportional = '0;
    integral_step = error_scaled >>> ki_shift;
  end

  // INTEGRATOR
  logic signed [WIDTH-1:0] integral_sum;
  logic [CODE_TOP-1:0]     integral_next;

  assign integral_sum  = hop ? signed'(WIDTH'(integral)) + (WIDTH'(hop_step) <<< (FRACTION - 8))
                             : signed'(WIDTH'(integral)) + integral_step;
  assign integral_next = (integral_sum < 0) ? '0 :
                         (integral_sum > signed'(WIDTH'(INTEGRAL_MAX))) ? INTEGRAL_MAX :
                         integral_sum[CODE_TOP-1:0];

  // SIGMA-DELTA
  logic signed [WIDTH-1:0]       total;
  logic [WIDTH-FRACTION-1:0]     total_whole;
  logic [FRACTION:0]             residue_sum;
  logic [6:0]                    fine_next;

  assign total       = signed'(WIDTH'(integral)) + proportional + (WIDTH'(offset) <<< (FRACTION - 8));
  assign total_whole = total[WIDTH-1:FRACTION];
  assign residue_sum = {1'b0, residue} + {1'b0, total[FRACTION-1:0]};
  assign fine_next   = total_whole[WIDTH-FRACTION-1] ? 7'd0 :
                       (total_whole >= (WIDTH - FRACTION)'(127)) ? 7'd127 :
                       total_whole[6:0] + 7'(residue_sum[FRACTION]);

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= INTEGRAL_MID;
      residue  <= '0;
      fine     <= 7'd64;
    end else if (load) begin
      integral <= {preset, (FRACTION - 8)'(0)};
      residue  <= '0;
      fine     <= preset[14:8];
    end else begin
      if (!hold || hop)
        integral <= integral_next;
      residue <= residue_sum[FRACTION-1:0];
      fine    <= fine_next;
    end
  end

endmodule
