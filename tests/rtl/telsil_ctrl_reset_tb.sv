// Reset test of the whole controller: no output bit unknown after reset release.
`timescale 1ns/1ps

module telsil_ctrl_reset_tb;

  `include "check.svh"

  localparam int CYCLES = 3000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] therm = '0;
  logic       lead = 1'b0;
  logic       early = 1'b0;
  logic       guard = 1'b1;
  logic       div_clock = 1'b0;
  logic [4:0] div_state = '0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;

  wire [7:0] prdata;
  wire       pready;
  wire [4:0] dco_band;
  wire [6:0] dco_fine;
  wire [3:0] dll_coarse;
  wire [7:0] dll_fine;
  wire [9:0] mask;
  wire [7:0] trim;
  wire       bias_en, dco_en, div_rst;
  wire       dll_lock, dll_fail, band_done, band_fail, pll_lock, cal_done, cal_fail, lock_lost;
  wire       injection_on, locked;

  telsil_ctrl dut (.*);

  // BENIGN INPUTS
  // A 50 MHz reference, a free-running Johnson counter at 500 MHz, and
  // detectors that alternate so no loop runs to a rail.
  always #10 clk = ~clk;

  always #1 begin
    div_state = {div_state[3:0], ~div_state[4]};
    div_clock = div_state[0];
  end

  always @(posedge clk) begin
    #2;
    lead = ~lead;
    early = ~early;
  end

  wire [81:0] outputs = {prdata, pready, dco_band, dco_fine, dll_coarse, dll_fine, mask, trim,
                         bias_en, dco_en, div_rst, dll_lock, dll_fail, band_done, band_fail,
                         pll_lock, cal_done, cal_fail, lock_lost, injection_on, locked};

  function automatic int unknown_bits(input logic [81:0] bits);
    int count = 0;
    for (int i = 0; i < 82; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        count++;
    return count;
  endfunction

  int unknowns = 0;
  int cycle_unknowns;

  initial begin
    // The falling reset edge comes after time zero, so every flip-flop sees it.
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #4 rst_n = 1'b1;

    repeat (CYCLES) begin
      @(posedge clk);
      #5;
      cycle_unknowns = unknown_bits(outputs);
      @(negedge clk);
      #5;
      cycle_unknowns += unknown_bits(outputs);
      if (cycle_unknowns != 0 && unknowns == 0)
        $display("first unknown output at %0.1f ns: %b", $realtime, outputs);
      unknowns += cycle_unknowns;
    end

    $display("reset_unknowns = %0d", unknowns);
    check(unknowns == 0, $sformatf("%0d unknown output bits after reset release", unknowns));
    finish_bench();
  end

endmodule
