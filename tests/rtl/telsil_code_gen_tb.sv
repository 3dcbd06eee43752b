// Unit bench of the injection code generator in its four modes.
`timescale 1ns/1ps

module telsil_code_gen_tb;

  `include "check.svh"

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic       skip = 1'b0;
  logic [1:0] mode = 2'd0;
  logic [7:0] density = 8'd51;
  logic [7:0] seed = 8'd1;
  logic [3:0] phase_index = 4'd0;
  logic [9:0] mask;

  always #10 clk = ~clk;

  telsil_code_gen dut (.*);

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic reseed(input logic [7:0] value);
    seed = value;
    load = 1'b1;
    cycles(1);
    load = 1'b0;
  endtask

  // MASK TIMING
  // Every mask change must fall on a rising reference edge.
  always @(mask)
    if (rst_n && $realtime > 0.0)
      check(clk === 1'b1 && ($realtime - 10.0 * $floor($realtime / 10.0)) == 0.0,
            $sformatf("mask changed away from a rising edge, at %0.3f ns", $realtime));

  logic [7:0] density_list [5] = '{8'd26, 8'd51, 8'd77, 8'd128, 8'd230};

  real      share;
  real      tolerance;
  int       ones;
  int       phase_ones [10];
  int       changes;
  bit       repeats;
  logic [9:0] history [1000];
  logic [9:0] first_run [64];
  bit         seeds_differ;

  initial begin
    // RESET
    cycles(2);
    check(mask === 10'd0, "mask cleared in reset");
    rst_n = 1'b1;
    cycles(2);
    check(is_known(mask), "known mask after reset");

    // OFF
    mode = 2'd0;
    for (int i = 0; i < 20; i++) begin
      cycles(1);
      check(mask == 10'd0, "off mode injects nothing");
    end

    // SINGLE PHASE
    mode = 2'd1;
    for (int k = 0; k < 10; k++) begin
      phase_index = 4'(k);
      cycles(1);
      check(mask == 10'(1 << k), $sformatf("single phase %0d gave %b", k, mask));
      cycles(5);
      check(mask == 10'(1 << k), $sformatf("single phase %0d is periodic", k));
    end
    phase_index = 4'd12;
    cycles(1);
    check(mask == 10'd0, "phase index beyond 9 selects nothing");

    // ALL PHASES
    mode = 2'd2;
    cycles(1);
    check(mask == 10'h3ff, "all-phase mode");
    cycles(10);
    check(mask == 10'h3ff, "all-phase mode is periodic");

    // LOAD STOPS INJECTION
    load = 1'b1;
    cycles(1);
    check(mask == 10'd0, "no injection while loading");
    load = 1'b0;

    // CHAOTIC DENSITY
    // Over 1000 cycles the share of enabled phases must be within 5% of
    // density/256, or three binomial sigmas where that is wider, and each
    // phase's own share within four sigmas.
    mode = 2'd3;
    foreach (density_list[j]) begin
      density = density_list[j];
      share = density / 256.0;
      reseed(8'd1);
      cycles(1);
      ones = 0;
      foreach (phase_ones[k])
        phase_ones[k] = 0;
      for (int i = 0; i < 1000; i++) begin
        cycles(1);
        history[i] = mask;
        ones += $countones(mask);
        for (int k = 0; k < 10; k++)
          phase_ones[k] += mask[k];
      end
      $display("density %0d: share %0.4f against %0.4f", density, ones / 10000.0, share);
      tolerance = 3.0 * $sqrt(share * (1.0 - share) / 10000.0);
      if (tolerance < 0.05 * share)
        tolerance = 0.05 * share;
      check(ones / 10000.0 - share < tolerance && share - ones / 10000.0 < tolerance,
            $sformatf("density %0d gave share %f against %f", density, ones / 10000.0, share));
      tolerance = 4.0 * $sqrt(share * (1.0 - share) / 1000.0);
      for (int k = 0; k < 10; k++)
        check(phase_ones[k] / 1000.0 - share < tolerance && share - phase_ones[k] / 1000.0 < tolerance,
              $sformatf("density %0d phase %0d share %f", density, k, phase_ones[k] / 1000.0));

      // No period up to 200 cycles may fit the whole record.
      for (int period = 1; period <= 200; period++) begin
        repeats = 1'b1;
        for (int i = period; i < 1000; i++)
          if (history[i] != history[i - period])
            repeats = 1'b0;
        check(!repeats, $sformatf("density %0d repeats with period %0d", density, period));
      end
    end

    // SEEDS
    density = 8'd128;
    reseed(8'd1);
    for (int i = 0; i < 64; i++) begin
      cycles(1);
      first_run[i] = mask;
    end
    reseed(8'd1);
    for (int i = 0; i < 64; i++) begin
      cycles(1);
      check(mask == first_run[i], "same seed gives the same sequence");
    end
    reseed(8'd2);
    seeds_differ = 1'b0;
    for (int i = 0; i < 64; i++) begin
      cycles(1);
      if (mask != first_run[i])
        seeds_differ = 1'b1;
    end
    check(seeds_differ, "another seed gives another sequence");

    // MODE CHANGE
    mode = 2'd2;
    cycles(1);
    check(mask == 10'h3ff, "mode change takes effect at the next edge");
    mode = 2'd0;
    cycles(1);
    check(mask == 10'd0, "off takes effect at the next edge");

    // SKIPPED PULSE
    // A skip drops the lowest enabled phase for one cycle only.
    mode = 2'd2;
    cycles(1);
    skip = 1'b1;
    cycles(1);
    skip = 1'b0;
    check(mask == 10'b11_1111_1110, $sformatf("all-phase skip gave %b", mask));
    cycles(1);
    check(mask == 10'h3ff, "all phases back after the skip");
    mode = 2'd1;
    phase_index = 4'd6;
    cycles(1);
    skip = 1'b1;
    cycles(1);
    skip = 1'b0;
    check(mask == 10'd0, "single-phase skip leaves no pulse");
    cycles(1);
    check(mask == 10'b00_0100_0000, "single phase back after the skip");
    mode = 2'd0;
    cycles(1);

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(mask === 10'd0, "asynchronous reset of the mask");

    finish_bench();
  end

endmodule
