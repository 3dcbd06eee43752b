// Unit bench of the filtered DLL tracking, both fine-code senses.
`timescale 1ns/1ps

module telsil_dll_ctrl_tb;

  `include "check.svh"

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       early = 1'b0;
  logic       guard = 1'b1;
  logic       load = 1'b0;
  logic [3:0] preset_coarse = 4'd8;
  logic [7:0] preset_fine = 8'd128;
  logic [7:0] coarse_step_fine = 8'd170;
  logic [3:0] coarse_current;   // larger fine code is less delay
  logic [7:0] fine_current;
  logic [3:0] coarse_delay;     // larger fine code is more delay
  logic [7:0] fine_delay;

  always #10 clk = ~clk;

  telsil_dll_ctrl #(.FINE_GROWS_DELAY(1'b0)) current (
    .clk, .rst_n, .early, .guard, .load, .preset_coarse, .preset_fine, .coarse_step_fine,
    .coarse(coarse_current), .fine(fine_current)
  );

  telsil_dll_ctrl #(.FINE_GROWS_DELAY(1'b1)) delay (
    .clk, .rst_n, .early, .guard, .load, .preset_coarse, .preset_fine, .coarse_step_fine,
    .coarse(coarse_delay), .fine(fine_delay)
  );

  typedef enum {GROW, SHRINK} decision_t;

  // One decision a cycle, driven just after a rising edge, read at the
  // falling edge and counted at the next rising edge.
  task automatic decide(input decision_t decision, input bit by_guard = 1'b0);
    if (decision == GROW) begin
      early = !by_guard;
      guard = !by_guard;
    end else begin
      early = 1'b0;
      guard = 1'b1;
    end
    @(posedge clk);
    #1;
  endtask

  task automatic start(input logic [3:0] coarse_code, input logic [7:0] fine_code);
    preset_coarse = coarse_code;
    preset_fine = fine_code;
    @(posedge clk);
    #1 load = 1'b1;
    @(posedge clk);
    #1 load = 1'b0;
  endtask

  initial begin
    // RESET
    repeat (2) @(posedge clk);
    #1 check(coarse_current === 4'd0 && fine_current === 8'd128, "reset code");
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 check(is_known({coarse_current, fine_current, coarse_delay, fine_delay}), "known codes after reset");

    // ALTERNATING DECISIONS
    start(4'd8, 8'd128);
    for (int i = 0; i < 320; i++)
      decide(decision_t'(i % 2));
    check(fine_current == 8'd128 && fine_delay == 8'd128 && coarse_current == 4'd8,
          "alternating decisions left the code alone");

    // THIRTY-TWO GROW DECISIONS
    start(4'd8, 8'd128);
    for (int i = 0; i < 31; i++)
      decide(GROW);
    check(fine_current == 8'd128 && fine_delay == 8'd128, "no move before the window ends");
    decide(GROW);
    check(fine_current == 8'd127, $sformatf("grow on a current DAC gave %0d", fine_current));
    check(fine_delay == 8'd129, $sformatf("grow on a delay-sense DAC gave %0d", fine_delay));

    // GUARD LOW GROWS TOO
    start(4'd8, 8'd128);
    for (int i = 0; i < 32; i++)
      decide(GROW, 1'b1);
    check(fine_current == 8'd127 && fine_delay == 8'd129, "guard low grows the delay");

    // THIRTY-TWO SHRINK DECISIONS
    start(4'd8, 8'd128);
    for (int i = 0; i < 32; i++)
      decide(SHRINK);
    check(fine_current == 8'd129 && fine_delay == 8'd127, "shrink moves the other way");

    // THRESHOLD
    start(4'd8, 8'd128);
    for (int i = 0; i < 32; i++)
      decide(decision_t'(i >= 23));
    check(fine_current == 8'd128, "23 to 9 is below the threshold");
    for (int i = 0; i < 32; i++)
      decide(decision_t'(i >= 24));
    check(fine_current == 8'd127, "24 to 8 reaches the threshold");

    // COARSE HOP UP
    // Fine 240 is within 16 codes of the top rail, so coarse steps and fine
    // drops by one coarse step.
    start(4'd8, 8'd239);
    for (int i = 0; i < 32; i++)
      decide(GROW);
    check(coarse_delay == 4'd9 && fine_delay == 8'd70,
          $sformatf("hop up gave coarse %0d fine %0d", coarse_delay, fine_delay));
    check(coarse_current == 4'd8 && fine_current == 8'd238, "no hop away from the rail");

    // COARSE HOP DOWN
    start(4'd8, 8'd16);
    for (int i = 0; i < 32; i++)
      decide(GROW);
    check(coarse_current == 4'd7 && fine_current == 8'd185,
          $sformatf("hop down gave coarse %0d fine %0d", coarse_current, fine_current));

    // COARSE AT ITS RAIL
    start(4'd15, 8'd255);
    for (int i = 0; i < 64; i++)
      decide(GROW);
    check(coarse_delay == 4'd15 && fine_delay == 8'd255, "fine holds at the rail");
    check(coarse_current == 4'd15 && fine_current == 8'd253, "current sense steps down twice");

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(coarse_delay === 4'd0 && fine_delay === 8'd128, "asynchronous reset of the code");

    finish_bench();
  end

endmodule
