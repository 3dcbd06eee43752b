// Unit bench of the signed TDC value.
`timescale 1ns/1ps

module telsil_tdc_value_tb;

  `include "check.svh"

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [7:0]        therm = '0;
  logic              lead = 1'b0;
  logic signed [5:0] value;
  logic              saturated;
  logic              valid;

  always #10 clk = ~clk;

  telsil_tdc_value dut (.*);

  // Drives a code before the falling edge and returns the value registered
  // at the following rising edge.
  task automatic measure(input logic [7:0] code, input logic sign,
                         input int expected, input bit expected_saturated);
    @(posedge clk);
    #1 therm = code;
    lead = sign;
    @(posedge clk);
    #1;
    check(value == expected,
          $sformatf("therm %b lead %b gave %0d, expected %0d", code, sign, value, expected));
    check(saturated == expected_saturated,
          $sformatf("therm %b saturated flag %b", code, saturated));
  endtask

  initial begin
    // RESET
    repeat (3) @(posedge clk);
    check(value === 6'sd0 && saturated === 1'b0 && valid === 1'b0, "value while in reset");
    @(negedge clk);
    #3 rst_n = 1'b1;

    // VALID FLAG
    // Reset is released after a falling edge, so the first rising edge has
    // no capture behind it.
    @(posedge clk);
    #1 check(valid === 1'b0, "value flagged valid before a falling edge");
    @(posedge clk);
    #1 check(valid === 1'b1, "value not flagged valid after a falling edge");

    // KNOWN CODES
    measure(8'b0000_0000, 1'b1,   1, 1'b0);
    measure(8'b0000_0000, 1'b0,  -1, 1'b0);
    measure(8'b0000_0001, 1'b1,   3, 1'b0);
    measure(8'b0000_0111, 1'b0,  -7, 1'b0);
    measure(8'b0111_1111, 1'b1,  15, 1'b0);
    measure(8'b1111_1111, 1'b1,  17, 1'b1);
    measure(8'b1111_1111, 1'b0, -17, 1'b1);
    measure(8'b0000_1011, 1'b1,   7, 1'b0);

    // FALLING-EDGE CAPTURE
    // A code changed after the falling edge must not reach this cycle's value.
    @(posedge clk);
    #1 therm = 8'b0000_0011;
    lead = 1'b1;
    @(negedge clk);
    #1 therm = 8'b1111_1111;
    lead = 1'b0;
    @(posedge clk);
    #1 check(value == 5, $sformatf("late change leaked into value %0d", value));

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(value === 6'sd0 && saturated === 1'b0 && valid === 1'b0, "asynchronous reset of value");

    finish_bench();
  end

endmodule
