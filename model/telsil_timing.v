// Behavioural timing of the PFD and TDC, DLL, phase selector and pulse generator.
`timescale 1ps/1fs

module telsil_timing (
  input  wire [31:0] din,   // {ref, div, mask[9:0], trim[7:0], dll_coarse[3:0], dll_fine[7:0]}
  output wire [11:0] dout   // {inj, guard, early, lead, therm[7:0]}
);
`include "telsil_timing_params.vh"

  wire       reference  = din[31];
  wire       div        = din[30];
  wire [9:0] mask       = din[29:20];
  wire [7:0] trim       = din[19:12];
  wire [3:0] dll_coarse = din[11:8];
  wire [7:0] dll_fine   = din[7:0];

  reg       guard = 1'b0;
  reg       early = 1'b0;
  reg       lead = 1'b0;
  reg [7:0] therm = 8'h00;
  wire      inj;

  assign dout = {inj, guard, early, lead, therm};

  // PFD AND TDC
  // The skew is resolved TDC_DELAY after each ref edge from the latest divider edge. A divider edge
  // more than half a reference period old has not arrived yet, so the divider is late.
  realtime div_time = -1.0e9;
  realtime skew;
  integer  code;

  always @(posedge div)
    div_time = $realtime;

  always @(posedge reference) begin
    skew = -$realtime;
    #(TDC_DELAY);
    skew = skew + div_time;
    if (skew < -10000.0)
      skew = 1.0e6;
    skew = skew - TDC_ZERO;
    code = $rtoi((skew < 0.0 ? -skew : skew) / TDC_LSB);
    therm <= 8'hff >> (8 - (code > 8 ? 8 : code));
    lead <= skew > 0.0;
  end

  // DLL TAPS
  real stage;

  always @(*)
    stage = (DLL_DELAY_MIN + dll_coarse * DLL_COARSE_STEP + dll_fine * DLL_FINE_STEP) / 10.0;

  // Each edge has its own assignment of a constant, because the right-hand side of a delayed
  // assignment is read when the delay ends under vlnggen. A copy of ref goes wrong past half a period.
  reg [10:0] tap = 11'b0;
  reg        mid6 = 1'b1;

  genvar k;
  generate
    for (k = 0; k <= 10; k = k + 1) begin : line
      always @(posedge reference)
        tap[k] <= #(TAP0_DELAY + k * stage + tap_error(k)) 1'b1;
      always @(negedge reference)
        tap[k] <= #(TAP0_DELAY + k * stage + tap_error(k)) 1'b0;
    end
  endgenerate

  always @(posedge reference)
    mid6 <= #(TAP0_DELAY + 5.5 * stage + tap_error(5)) 1'b0;
  always @(negedge reference)
    mid6 <= #(TAP0_DELAY + 5.5 * stage + tap_error(5)) 1'b1;

  // DLL DETECTORS
  always @(posedge tap[10])
    if (!tap[0])
      early <= #(ARBITER_DELAY) 1'b1;

  reg guard_sample = 1'b0;

  always @(posedge tap[0]) begin
    if (!tap[10])
      early <= #(ARBITER_DELAY) 1'b0;
    guard_sample = tap[7];
    guard <= #(FLOP_DELAY) guard_sample;
  end

  // PHASE SELECTOR AND PULSE GENERATOR
  // The mask is retimed at the end of window 5, so a new mask never changes inside a window.
  reg [9:0] mask_retimed = 10'b0;
  reg [9:0] fire = 10'b0;

  always @(negedge mid6)
    mask_retimed <= mask;

  generate
    for (k = 1; k <= 10; k = k + 1) begin : path
      always @(posedge tap[k])
        if (mask_retimed[k - 1]) begin
          fire[k - 1] <= #(path_delay(k) + PULSE_DELAY + trim * TRIM_LSB) 1'b1;
          fire[k - 1] <= #(path_delay(k) + PULSE_DELAY + trim * TRIM_LSB + PULSE_WIDTH) 1'b0;
        end
    end
  endgenerate

  assign inj = |fire;

endmodule
