// Unit bench of the loop gain step against an open loop that drifts with the fine offset.
`timescale 1ns/1ps

module telsil_gain_tb;

  `include "check.svh"

  localparam real REFERENCE_PERIOD = 20.0e-9;
  localparam real F0               = 1.0e9;
  localparam int  LATENCY          = 3;       // cycles from the fine code to the value

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic signed [5:0] value = '0;
  logic              valid = 1'b1;
  logic signed [2:0] gain_adjust = '0;
  logic signed [9:0] offset;
  logic              busy;
  logic              done;
  logic              fallback;
  logic [2:0]        mantissa;
  logic [3:0]        shift;
  logic [8:0]        cycles;

  always #10 clk = ~clk;

  telsil_gain dut (.*);

  // OPEN LOOP
  // The divider drifts by the offset's fine codes times the loop gain in TDC
  // LSB a code and a cycle, plus a frequency error that the held integrator
  // left; the mid-rise TDC reads it LATENCY cycles later.
  real               gain_per_code;
  real               frequency_error;
  real               phase;
  logic signed [9:0] offset_pipe [LATENCY];

  function automatic logic signed [5:0] tdc(input real skew);
    int count;
    count = int'($floor((skew < 0.0 ? -skew : skew)));
    if (count > 8)
      count = 8;
    return (skew >= 0.0) ? 6'(2 * count + 1) : -6'(2 * count + 1);
  endfunction

  always @(posedge clk) begin
    phase = phase + gain_per_code * real'(offset_pipe[LATENCY - 1]) / 256.0 + frequency_error;
    for (int k = LATENCY - 1; k > 0; k--)
      offset_pipe[k] <= offset_pipe[k - 1];
    offset_pipe[0] <= offset;
    value <= tdc(phase);
  end

  real set_gain;
  int  taken;

  // The band search's bin, in counts over 32 codes at 20.48 counts a MHz.
  function automatic logic signed [2:0] bin(input real kdco);
    int counts;
    counts = int'($floor(kdco * 1.0e-6 * 20.48));
    return (counts <= 7) ? -3'sd2 : (counts <= 14) ? -3'sd1 : (counts <= 28) ? 3'sd0 : (counts <= 57) ? 3'sd1 : 3'sd2;
  endfunction

  task automatic measure(input real kdco, input real tdc_lsb, input real error, input real start_phase);
    gain_per_code   = kdco * REFERENCE_PERIOD / F0 / (tdc_lsb * 1.0e-12);
    gain_adjust     = bin(kdco);
    frequency_error = error;
    phase           = start_phase;
    @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    taken = 1;
    while (!done && taken < 2000) begin
      @(posedge clk);
      #1 taken++;
    end
    set_gain = 2.0 * (1.0 + mantissa / 8.0) / real'(1 << shift) * gain_per_code;
    $display("kdco %0.2f MHz, TDC LSB %0.1f ps, error %0.3f LSB a cycle: %0d cycles a direction, mantissa %0d shift %0d, set gain %0.4f in %0d cycles",
             kdco * 1.0e-6, tdc_lsb, error, cycles, mantissa, shift, set_gain, taken);
  endtask

  real kdco_plus;
  real tdc_lsb_plus;
  real kdco_edges [3] = '{0.34e6, 0.68e6, 1.37e6};
  real lsb_edges  [2] = '{25.0, 60.0};

  initial begin
    foreach (offset_pipe[k])
      offset_pipe[k] = '0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;

    // ONE FIT
    // With +kdco and +tdc_lsb the bench measures that loop alone and prints
    // the setting, for the comparison with the wrapper's preset.
    if ($value$plusargs("kdco=%f", kdco_plus) && $value$plusargs("tdc_lsb=%f", tdc_lsb_plus)) begin
      measure(kdco_plus, tdc_lsb_plus, 0.0, 0.3);
      $display("setting %0d %0d %0d", mantissa, shift, fallback);
      check(done && !fallback, "the fit's gain step ends without a time-out");
      finish_bench();
    end

    // BIN EDGES
    // Kdco at the top of each bin and TDC LSB of 25 and 60 ps, each with a
    // held frequency error of either sign, must set 0.10 a cycle within 15%.
    foreach (kdco_edges[i])
      foreach (lsb_edges[j])
        for (int sign = -1; sign <= 1; sign += 2) begin
          measure(kdco_edges[i], lsb_edges[j], sign * 0.01, -0.4 * sign);
          check(!fallback && set_gain > 0.085 && set_gain < 0.115,
                $sformatf("set gain %0.4f at %0.2f MHz and %0.1f ps", set_gain, kdco_edges[i] * 1.0e-6, lsb_edges[j]));
          check(taken < 600, $sformatf("gain step took %0d cycles", taken));
        end

    // TIME-OUT
    // A loop too slow to reach count 5 in 256 cycles keeps the bin's gains.
    measure(0.02e6, 60.0, 0.0, 0.0);
    check(fallback && done, "a loop that never reaches count 5 sets gain_fallback");

    finish_bench();
  end

endmodule
