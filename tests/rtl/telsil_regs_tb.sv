// Unit bench of the APB register block.
`timescale 1ns/1ps

module telsil_regs_tb;

  `include "check.svh"

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready;
  logic       enable;
  logic [1:0] mode;
  logic       restart;
  logic [3:0] phase_index;
  logic [7:0] density;
  logic [7:0] seed;
  logic       seed_load;
  logic [3:0] kp_shift;
  logic [3:0] ki_shift;
  logic [3:0] window;
  logic       clear_lock_lost;
  logic [3:0] override;
  logic [4:0] band_value;
  logic [6:0] fine_value;
  logic [3:0] dll_coarse_value;
  logic [7:0] dll_fine_value;
  logic [7:0] trim_value;
  logic [7:0] status = 8'ha5;
  logic       injection_on = 1'b1;
  logic       locked = 1'b0;
  logic [2:0] step = 3'd5;
  logic [4:0] band = 5'd19;
  logic [6:0] fine = 7'd77;
  logic [3:0] dll_coarse = 4'd6;
  logic [7:0] dll_fine = 8'd140;
  logic [7:0] trim = 8'd99;
  logic [7:0] loop_gain = 8'd31;
  logic [7:0] kp_set = 8'h93;

  always #10 clk = ~clk;

  telsil_regs dut (.*);

  // BUS CYCLES
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(posedge clk);
    #1 psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk);
    #1 penable = 1'b1;
    @(posedge clk);
    #1 psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(posedge clk);
    #1 psel = 1'b1;
    paddr = address;
    @(posedge clk);
    #1 penable = 1'b1;
    check(pready === 1'b1, "pready low in an access phase");
    data = prdata;
    @(posedge clk);
    #1 psel = 1'b0;
    penable = 1'b0;
  endtask

  logic [7:0] data;
  int         restart_cycles;
  int         seed_cycles;

  always @(posedge clk) begin
    restart_cycles += restart;
    seed_cycles += seed_load;
  end

  initial begin
    restart_cycles = 0;
    seed_cycles = 0;

    // RESET VALUES
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    check(enable && mode == 2'd0 && phase_index == 4'd0 && density == 8'd51 && seed == 8'd1 &&
          kp_shift == 4'd3 && ki_shift == 4'd8 && window == 4'd2 && override == 4'd0,
          "reset values");

    // SETTINGS
    write(4'h0, 8'b0000_0111);
    write(4'h1, 8'd7);
    write(4'h2, 8'd26);
    write(4'h3, 8'd9);
    write(4'h4, 8'h94);
    write(4'h5, 8'd3);
    check(enable && mode == 2'd3 && phase_index == 4'd7 && density == 8'd26 && seed == 8'd9 &&
          kp_shift == 4'd4 && ki_shift == 4'd9 && window == 4'd3, "settings written");
    check(seed_cycles == 1, $sformatf("seed write gave %0d load cycles", seed_cycles));
    read(4'h0, data);
    check(data == 8'b0000_0111, $sformatf("control reads %b", data));
    read(4'h4, data);
    check(data == 8'h94, $sformatf("gains read %h", data));

    // UNDEFINED VALUES
    // Each is dropped and the field keeps its value.
    write(4'h0, 8'b0000_1011);
    check(mode == 2'd3 && enable, "undefined mode 5 dropped, enable still written");
    write(4'h0, 8'b0000_0100);
    check(mode == 2'd2 && !enable, "mode 2 with enable low");
    write(4'h1, 8'd10);
    check(phase_index == 4'd7, "phase 10 dropped");
    write(4'h2, 8'd0);
    check(density == 8'd26, "density 0 dropped");
    write(4'h5, 8'd0);
    check(window == 4'd3, "window 0 dropped");

    // READ-ONLY GAIN REGISTERS
    write(4'he, 8'h5a);
    write(4'hf, 8'hff);
    check(enable == 1'b0 && mode == 2'd2 && phase_index == 4'd7 && density == 8'd26 &&
          seed == 8'd9 && override == 4'd0, "writes to 0xe and 0xf change nothing");
    read(4'he, data);
    check(data == 8'd31, "0xe reads the measured loop gain");
    read(4'hf, data);
    check(data == 8'h93, "0xf reads the set Kp and gain_fallback");

    // STROBES
    write(4'h0, 8'b0001_0001);
    repeat (2) @(posedge clk);
    check(restart_cycles == 1, $sformatf("restart lasted %0d cycles", restart_cycles));
    check(enable, "restart write sets enable too");
    fork
      write(4'h6, 8'h80);
      begin
        repeat (3) @(posedge clk);
        #2 check(clear_lock_lost === 1'b1, "status write of bit 7 clears lock_lost");
      end
    join

    // READ-BACK AND OVERRIDE
    read(4'h6, data);
    check(data == 8'ha5, "status read");
    read(4'h7, data);
    check(data == 8'h0d, "step read with injection on");
    read(4'h8, data);
    check(data == 8'd19, "band read");
    read(4'h9, data);
    check(data == 8'd77, "fine read");
    read(4'ha, data);
    check(data == 8'd6, "DLL coarse read");
    read(4'hb, data);
    check(data == 8'd140, "DLL fine read");
    read(4'hc, data);
    check(data == 8'd99, "trim read");
    write(4'h8, 8'd21);
    write(4'h9, 8'd50);
    write(4'ha, 8'd3);
    write(4'hb, 8'd60);
    write(4'hc, 8'd70);
    write(4'hd, 8'hff);
    check(band_value == 5'd21 && fine_value == 7'd50 && dll_coarse_value == 4'd3 &&
          dll_fine_value == 8'd60 && trim_value == 8'd70 && override == 4'hf,
          "override values and bits written");

    // RESET AGAIN
    #3 rst_n = 1'b0;
    #1 check(enable && mode == 2'd0 && override == 4'd0 && is_known(prdata), "asynchronous reset");

    finish_bench();
  end

endmodule
