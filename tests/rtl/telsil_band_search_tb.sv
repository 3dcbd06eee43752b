// Unit bench of the band search against a behavioural DCO and divider.
`timescale 1ns/1ps

module telsil_band_search_tb;

  `include "check.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  always #10 clk = ~clk;

  // DCO AND DIVIDER, ONE PER SENSE
  // The ring runs at f0 + kband (band speed - 16) + kdco (fine speed - 64),
  // where a speed code is the code itself for the faster-with-code sense
  // and its complement for the other. div2 toggles on every ring period and
  // clocks the Johnson counter, whose first stage is the divider output.
  real offset = 0.0;                    // Hz
  real kband = 12.0e6;
  real kdco = 1.0e6;

  logic [4:0]        band [2];
  logic [6:0]        fine [2];
  logic              busy [2];
  logic              done [2];
  logic [14:0]       preset [2];
  logic signed [2:0] gain_adjust [2];
  logic [15:0]       band_step [2];
  logic [4:0]        johnson [2];
  real               frequency [2];

  for (genvar sense = 0; sense < 2; sense++) begin : dco
    telsil_band_search #(.SPEEDS_UP_WITH_CODE(sense[0])) dut (
      .clk, .rst_n, .div_clock(johnson[sense][0]), .div_state(johnson[sense]), .start,
      .band(band[sense]), .fine(fine[sense]), .busy(busy[sense]), .done(done[sense]),
      .preset(preset[sense]), .gain_adjust(gain_adjust[sense]), .band_step(band_step[sense])
    );

    real band_speed;
    real fine_speed;

    initial begin
      johnson[sense] = '0;
      forever begin
        band_speed = sense ? real'(band[sense]) : 31.0 - real'(band[sense]);
        fine_speed = sense ? real'(fine[sense]) : 127.0 - real'(fine[sense]);
        frequency[sense] = 1.0e9 + offset + kband * (band_speed - 16.0) + kdco * (fine_speed - 64.0);
        #(2.0e9 / frequency[sense]);
        johnson[sense] = {johnson[sense][3:0], ~johnson[sense][4]};
      end
    end
  end

  // Frequency at a fractional fine code, for the preset check.
  function automatic real preset_frequency(input int sense);
    real band_speed;
    real fine_speed;
    band_speed = sense ? real'(band[sense]) : 31.0 - real'(band[sense]);
    fine_speed = real'(preset[sense]) / 256.0;
    if (!sense)
      fine_speed = 127.0 - fine_speed;
    return 1.0e9 + offset + kband * (band_speed - 16.0) + kdco * (fine_speed - 64.0);
  endfunction

  int  cycles_taken;
  real error_hz;
  real expected_step;

  task automatic search(input real offset_hz, input real kband_hz, input real kdco_hz,
                        input int expected_adjust);
    offset = offset_hz;
    kband = kband_hz;
    kdco = kdco_hz;
    @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    cycles_taken = 1;
    while ((busy[0] || busy[1]) && cycles_taken < 1000) begin
      @(posedge clk);
      #1 cycles_taken++;
    end
    expected_step = kband_hz / kdco_hz;
    for (int sense = 0; sense < 2; sense++) begin
      error_hz = preset_frequency(sense) - 1.0e9;
      $display("offset %0.1f MHz kdco %0.2f MHz sense %0d: band %0d, preset %0.2f, error %0.2f MHz, adjust %0d, step %0.2f against %0.2f, %0d cycles",
               offset_hz / 1e6, kdco_hz / 1e6, sense, band[sense], real'(preset[sense]) / 256.0,
               error_hz / 1e6, gain_adjust[sense], real'(band_step[sense]) / 256.0, expected_step,
               cycles_taken);
      check(error_hz < 2.0e6 && error_hz > -2.0e6,
            $sformatf("offset %0.1f MHz sense %0d, preset leaves %0.2f MHz", offset_hz / 1e6, sense, error_hz / 1e6));
      check(gain_adjust[sense] == expected_adjust,
            $sformatf("offset %0.1f MHz sense %0d, gain adjust %0d", offset_hz / 1e6, sense, gain_adjust[sense]));
      // Each count is one of about eight in a band step, so two of them
      // leave up to a quarter of the step.
      check(real'(band_step[sense]) / 256.0 > 0.7 * expected_step &&
            real'(band_step[sense]) / 256.0 < 1.3 * expected_step,
            $sformatf("offset %0.1f MHz sense %0d, band step", offset_hz / 1e6, sense));
    end
    check(cycles_taken <= 460, $sformatf("search took %0d cycles", cycles_taken));
  endtask

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    check(is_known({band[0], band[1], fine[0], fine[1], preset[0], preset[1]}), "known after reset");

    // TARGETS
    // A target at a band centre, near a band edge, inside one count of an
    // edge, far off in both directions, and with a slow Kdco.
    search(0.0, 12.0e6, 1.0e6, 0);
    search(6.1e6, 12.0e6, 1.0e6, 0);
    search(-5.9e6, 12.0e6, 1.0e6, 0);
    search(150.3e6, 12.0e6, 1.0e6, 0);
    search(-170.7e6, 12.0e6, 1.0e6, 0);
    search(23.0e6, 9.0e6, 0.3e6, -2);
    search(-41.0e6, 20.0e6, 2.0e6, 1);

    finish_bench();
  end

endmodule
