// Stand-in for the loop controller: PI filter, sigma-delta and chaotic mask, with the cosimulation wrapper's ports.
`timescale 1ps/1ps

// The 42 output bits are split in two ports because the Icarus shim handles at most 32 bits a port.
// The flat bit list that d_cosim sees is the same as for dout[41:0].
module loop_standin #(
  parameter integer MODE = 3,          // 0 off, 3 chaotic
  parameter integer DENSITY = 128,     // mask bit probability, 1/256 units
  parameter integer SEED = 32'h1d872b41,
  parameter integer KP = 14418,        // fine LSB per TDC LSB, Q16
  parameter integer KI = 1024,         // fine LSB per TDC LSB per cycle, Q16
  parameter integer FINE_START = 64,
  parameter integer BAND = 16,
  parameter integer TRIM = 128,
  parameter integer DLL_COARSE = 5,
  parameter integer DLL_FINE = 0
) (
  input  wire [12:0] din,        // {ref, rst_n, guard, early, lead, therm[7:0]}
  output wire [9:0]  dout_high,  // dout[41:32] = {trim[7:0], mask[9:8]}
  output wire [31:0] dout_low    // dout[31:0] = {mask[7:0], dll_fine, dll_coarse, dco_band, dco_fine}
);

  wire       reference = din[12];
  wire       rst_n     = din[11];
  wire       lead      = din[8];
  wire [7:0] therm     = din[7:0];

  reg [7:0] trim = 8'd0;
  reg [9:0] mask = 10'b0;
  reg [7:0] dll_fine = 8'd0;
  reg [3:0] dll_coarse = 4'd0;
  reg [4:0] dco_band = 5'd0;
  reg [6:0] dco_fine = 7'd0;

  // The shim passes on changes only, so the start codes are loaded 1 ps after time zero.
  initial begin
    #1;
    trim = TRIM[7:0];
    dll_fine = DLL_FINE[7:0];
    dll_coarse = DLL_COARSE[3:0];
    dco_band = BAND[4:0];
    dco_fine = FINE_START[6:0];
  end

  assign dout_high = {trim, mask[9:8]};
  assign dout_low  = {mask[7:0], dll_fine, dll_coarse, dco_band, dco_fine};

  // TDC CAPTURE
  reg       lead_held = 1'b0;
  reg [3:0] count_held = 4'd0;

  function [3:0] ones(input [7:0] bits);
    integer i;
    begin
      ones = 4'd0;
      for (i = 0; i < 8; i = i + 1)
        ones = ones + bits[i];
    end
  endfunction

  always @(negedge reference) begin
    lead_held <= lead;
    count_held <= ones(therm);
  end

  // PI FILTER AND SIGMA-DELTA
  // The TDC value is mid-rise in half LSB units, so the gains are halved below.
  reg signed [31:0] integral = FINE_START <<< 16;
  reg signed [31:0] residue = 0;
  reg signed [31:0] error_half;
  reg signed [31:0] target;
  reg signed [31:0] code;

  always @(posedge reference or negedge rst_n)
    if (!rst_n) begin
      integral <= FINE_START <<< 16;
      residue <= 0;
      dco_fine <= FINE_START[6:0];
    end else begin
      error_half = lead_held ? 2 * count_held + 1 : -(2 * count_held + 1);
      integral <= integral + (KI * error_half) / 2;
      target = integral + (KP * error_half) / 2 + residue;
      code = target >>> 16;
      residue <= target - (code <<< 16);
      dco_fine <= code < 0 ? 7'd0 : code > 127 ? 7'd127 : code[6:0];
    end

  // CHAOTIC MASK
  reg [31:0] state = SEED;
  integer    bit_index;

  function [31:0] xorshift(input [31:0] value);
    reg [31:0] next;
    begin
      next = value ^ (value << 13);
      next = next ^ (next >> 17);
      xorshift = next ^ (next << 5);
    end
  endfunction

  always @(posedge reference or negedge rst_n)
    if (!rst_n)
      mask <= 10'b0;
    else if (MODE == 3) begin
      for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1) begin
        state = xorshift(state);
        mask[bit_index] <= state[7:0] < DENSITY;
      end
    end else
      mask <= 10'b0;

endmodule
