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

  logic       lost_current;
  logic       locked_current;

  telsil_dll_ctrl #(.FINE_GROWS_DELAY(1'b0)) current (
    .clk, .rst_n, .early, .guard, .load, .search(1'b0), .preset_coarse, .preset_fine,
    .coarse_step_fine, .coarse(coarse_current), .fine(fine_current), .searching(),
    .locked(locked_current), .lost(lost_current), .measured_step(), .step_measured(), .failed()
  );

  telsil_dll_ctrl #(.FINE_GROWS_DELAY(1'b1)) delay (
    .clk, .rst_n, .early, .guard, .load, .search(1'b0), .preset_coarse, .preset_fine,
    .coarse_step_fine, .coarse(coarse_delay), .fine(fine_delay), .searching(), .locked(),
    .lost(), .measured_step(), .step_measured(), .failed()
  );

  // LINES FOR THE SEARCH
  // Each line's tap 10 delay follows its own codes with two cycles of lag,
  // 16 ns at the shortest, 800 ps a coarse step and 800/170 ps a fine step,
  // plus an offset that the bench sets.
  localparam real COARSE_PS = 800.0;
  localparam real FINE_PS   = 800.0 / 170.0;

  logic       search = 1'b0;
  logic [1:0] line_early;
  logic [3:0] line_coarse [2];
  logic [7:0] line_fine [2];
  logic       line_searching [2];
  logic       line_locked [2];
  logic [7:0] line_step [2];
  logic       line_step_measured [2];
  logic       line_failed [2];
  real        line_offset = 0.0;
  real        line_delay [2];
  real        line_history [2][2];

  for (genvar sense = 0; sense < 2; sense++) begin : line
    telsil_dll_ctrl #(.FINE_GROWS_DELAY(sense[0])) dut (
      .clk, .rst_n, .early(line_early[sense]), .guard(1'b1), .load(1'b0), .search,
      .preset_coarse(4'd0), .preset_fine(8'd0), .coarse_step_fine(8'd170),
      .coarse(line_coarse[sense]), .fine(line_fine[sense]), .searching(line_searching[sense]),
      .locked(line_locked[sense]), .lost(), .measured_step(line_step[sense]),
      .step_measured(line_step_measured[sense]), .failed(line_failed[sense])
    );

    real coarse_delay_code;
    real fine_delay_code;

    always @(posedge clk) begin
      #2;
      coarse_delay_code = sense ? real'(line_coarse[sense]) : 15.0 - real'(line_coarse[sense]);
      fine_delay_code = sense ? real'(line_fine[sense]) : 255.0 - real'(line_fine[sense]);
      line_history[sense][1] = line_history[sense][0];
      line_history[sense][0] = 16000.0 + line_offset + COARSE_PS * coarse_delay_code
                               + FINE_PS * fine_delay_code;
      line_delay[sense] = line_history[sense][1];
      line_early[sense] = (line_delay[sense] < 20000.0);
    end
  end

  int  search_cycles;
  int  lost_cycle;
  real line_error;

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

  real line_offset_list [5] = '{0.0, -1333.0, 2222.0, -3900.0, 411.0};

  task automatic run_search();
    @(posedge clk);
    #1 search = 1'b1;
    @(posedge clk);
    #1 search = 1'b0;
    search_cycles = 1;
    while ((line_searching[0] || line_searching[1]) && search_cycles < 400) begin
      @(posedge clk);
      #1 search_cycles++;
    end
    repeat (3) @(posedge clk);
    #3;
  endtask

  int  fine_lowest;
  int  fine_highest;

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

    // LOCK MONITOR, FINE AT A RAIL
    // Sixty-four cycles on the rail drop the lock.
    start(4'd15, 8'd0);
    check(locked_current, "locked after a preset");
    lost_cycle = -1;
    for (int i = 0; i < 80; i++) begin
      decide(decision_t'(i % 2));
      if (lost_current && lost_cycle < 0)
        lost_cycle = i;
    end
    check(lost_cycle == 63 && !locked_current,
          $sformatf("rail loss after %0d cycles", lost_cycle + 1));

    // LOCK MONITOR, ONE DIRECTION
    // A step of five codes is taken up in five windows and keeps the lock,
    // while 64 windows that all move one way drop it.
    start(4'd8, 8'd128);
    for (int i = 0; i < 5 * 32; i++)
      decide(SHRINK);
    for (int i = 0; i < 320; i++)
      decide(decision_t'(i % 2));
    check(fine_current == 8'd133 && locked_current, "five-code step tracked with the lock held");
    start(4'd8, 8'd128);
    lost_cycle = -1;
    for (int i = 0; i < 64 * 32 + 8; i++) begin
      decide(SHRINK);
      if (lost_current && lost_cycle < 0)
        lost_cycle = i;
    end
    check(lost_cycle == 64 * 32 - 1 && !locked_current,
          $sformatf("one-way loss after %0d cycles", lost_cycle + 1));

    // WALK AND SEARCH
    // The line is placed at several offsets, and each search must end
    // within one fine step of 20 ns with the coarse step measured as 170.
    foreach (line_offset_list[i]) begin
      line_offset = line_offset_list[i];
      run_search();
      for (int sense = 0; sense < 2; sense++) begin
        line_error = line_delay[sense] - 20000.0;
        $display("offset %0.0f ps, sense %0d: coarse %0d fine %0d, error %0.1f ps, step %0d, %0d cycles",
                 line_offset, sense, line_coarse[sense], line_fine[sense], line_error,
                 line_step[sense], search_cycles);
        check(line_locked[sense] && line_error > -1.01 * FINE_PS && line_error < 1.01 * FINE_PS,
              $sformatf("offset %0.0f ps, sense %0d, ended %0.1f ps from 20 ns", line_offset, sense, line_error));
        check(line_fine[sense] >= 8'd16 && line_fine[sense] <= 8'd239,
              $sformatf("offset %0.0f ps, sense %0d, fine %0d near a rail", line_offset, sense, line_fine[sense]));
      end
      check(search_cycles <= 175, $sformatf("search took %0d cycles", search_cycles));
    end
    check(line_step[0] >= 8'd169 && line_step[0] <= 8'd171 && line_step[1] >= 8'd169 &&
          line_step[1] <= 8'd171, "coarse step measured");

    // TARGETS OVER A WHOLE COARSE STEP
    // Seventeen line offsets 50 ps apart cover one 800 ps coarse step. With
    // the walk at fine 192 every search must end between fine 16 and 239,
    // within one fine step of 20 ns, in one pass.
    fine_lowest = 255;
    fine_highest = 0;
    for (int k = 0; k <= 16; k++) begin
      line_offset = 50.0 * k;
      run_search();
      for (int sense = 0; sense < 2; sense++) begin
        line_error = line_delay[sense] - 20000.0;
        if (int'(sense ? line_fine[sense] : 255 - line_fine[sense]) < fine_lowest)
          fine_lowest = sense ? line_fine[sense] : 255 - line_fine[sense];
        if (int'(sense ? line_fine[sense] : 255 - line_fine[sense]) > fine_highest)
          fine_highest = sense ? line_fine[sense] : 255 - line_fine[sense];
        check(line_locked[sense] && !line_failed[sense] && line_error > -1.01 * FINE_PS &&
              line_error < 1.01 * FINE_PS && line_fine[sense] >= 8'd16 && line_fine[sense] <= 8'd239,
              $sformatf("offset %0.0f ps, sense %0d: fine %0d, %0.1f ps from 20 ns", line_offset, sense,
                        line_fine[sense], line_error));
      end
      check(search_cycles <= 175, $sformatf("offset %0.0f ps: search took %0d cycles", line_offset, search_cycles));
    end
    $display("targets over a coarse step: fine delay codes %0d to %0d", fine_lowest, fine_highest);

    // LINE THAT CANNOT REACH 20 NS
    // At its longest code the line gives 19.2 ns, so both searches end at
    // the fine rail and the second sets failed.
    line_offset = -10000.0;
    run_search();
    $display("short line: coarse %0d fine %0d, failed %0d and %0d, %0d cycles", line_coarse[1], line_fine[1],
             line_failed[0], line_failed[1], search_cycles);
    check(line_failed[0] && line_failed[1] && !line_locked[0] && !line_locked[1],
          "a line short of 20 ns sets failed");
    check(search_cycles > 175 && search_cycles <= 350, $sformatf("two searches took %0d cycles", search_cycles));
    line_offset = 0.0;
    run_search();
    check(!line_failed[0] && !line_failed[1] && line_locked[0] && line_locked[1], "a new search clears failed");

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(coarse_delay === 4'd0 && fine_delay === 8'd128, "asynchronous reset of the code");

    finish_bench();
  end

endmodule
