// Event-driven rendering of the behavioural loop model around the controller.
`timescale 1ns/1ps

module telsil_loop_model (
  input  logic       ref_clock,
  input  logic [4:0] band,
  input  logic [6:0] fine,
  input  logic [3:0] dll_coarse,
  input  logic [7:0] dll_fine,
  input  logic [9:0] mask,
  input  logic [7:0] trim,
  input  logic       div_rst,
  output logic [7:0] therm,
  output logic       lead,
  output logic       early,
  output logic       guard,
  output logic       div_clock,
  output logic [4:0] div_state
);

  `include "telsil_model_parameters.svh"

  localparam real PS     = 1.0e-3;   // ns
  localparam real PERIOD = 20.0;     // reference, ns
  localparam real LINE_TIME_CONSTANT = 15.0;

  // CONDITIONS SET BY THE BENCH
  real kdco            = KDCO;
  real kband           = KBAND;
  real tdc_lsb         = TDC_LSB;
  real trim_lsb        = TRIM_LSB;
  real frequency_shift = 0.0;    // Hz, supply and temperature on the ring
  real line_scale      = 0.0;    // relative change of the line's delay
  real pulse_shift     = 0.0;    // ps added to the pulse path
  real pull_scale      = 1.0;    // 0 for a switch that never pulls
  real weak_scale      = 1.0;    // on the weak zero's basin alone
  real weak_early      = 0.0;    // ps, edges of that basin
  real weak_late       = 0.0;
  real duty            = 0.5;    // of the reference, for the guard

  // DCO PHASE
  // The phase in cycles is linear between events. Codes reach the ring
  // LOGIC_DELAY after they change, and each pulse adds the pull table's
  // shift at its centre.
  real  theta_start = 0.0;
  real  time_start = 0.0;
  real  frequency = F0;
  event retuned;

  logic [4:0] band_applied = 5'd16;
  logic [6:0] fine_applied = 7'd64;

  always @(band) band_applied <= #(LOGIC_DELAY * PS) band;
  always @(fine) fine_applied <= #(LOGIC_DELAY * PS) fine;

  function automatic real phase_at(input real t);
    return theta_start + frequency * (t - time_start) * 1.0e-9;
  endfunction

  function automatic real code_frequency();
    return F0 + kband * (real'(band_applied) - BAND_REF)
           + FINE_SIGN * kdco * (real'(fine_applied) - FINE_REF) + frequency_shift;
  endfunction

  task automatic retune();
    theta_start = phase_at($realtime);
    time_start = $realtime;
    frequency = code_frequency();
    -> retuned;
  endtask

  always @(band_applied or fine_applied) retune();

  function automatic real wrap_half(input real cycles);
    return cycles - $floor(cycles + 0.5);
  endfunction

  // The table is copied into arrays once and searched by halving, since
  // the header's case functions cost a comparison a point on every call.
  real table_offset [PULL_POINTS];
  real table_shift [PULL_POINTS];

  initial
    for (int k = 0; k < PULL_POINTS; k++) begin
      table_offset[k] = pull_offset(k);
      table_shift[k] = pull_shift(k);
    end

  function automatic real pull_at(input real offset);
    int low;
    int high;
    int middle;
    if (offset <= table_offset[0])
      return table_shift[0];
    if (offset >= table_offset[PULL_POINTS - 1])
      return table_shift[PULL_POINTS - 1];
    low = 0;
    high = PULL_POINTS - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (offset >= table_offset[middle])
        low = middle;
      else
        high = middle;
    end
    return table_shift[low] + (table_shift[high] - table_shift[low])
           * (offset - table_offset[low]) / (table_offset[high] - table_offset[low]);
  endfunction

  // The weak zero's basin runs from the unstable zero late of the strong
  // zero through the wrap at half a period to the one early of it, both
  // zeros of the table, so scaling it alone keeps the pull continuous.
  function automatic real basin_scale(input real offset);
    return (offset >= weak_late || offset <= weak_early) ? weak_scale : 1.0;
  endfunction

  real pulse_offset_last;    // ps, offset of the last pulse, for the bench
  int  pulse_total = 0;

  task automatic kick();
    real theta;
    real offset;
    theta = phase_at($realtime);
    offset = wrap_half(theta - ZERO_PHASE) / frequency * 1.0e12;
    pulse_offset_last = offset;
    pulse_total++;
    theta_start = theta + pull_scale * basin_scale(offset) * pull_at(offset) * 1.0e-12 * frequency;
    time_start = $realtime;
    -> retuned;
  endtask

  // DIVIDER
  // div2 rises at every even phase and clocks the Johnson counter. The
  // counter's first stage, the divider output, rises on the first div2
  // edge after the reset is released.
  real theta_next;
  real wait_time;
  int  position = 0;
  real divider_edge = -1.0e9;

  initial begin
    div_state = '0;
    div_clock = 1'b0;
    forever begin
      if (div_rst !== 1'b0) begin
        position = 0;
        div_state = '0;
        div_clock <= #(DIVIDER_DELAY * PS) 1'b0;
        wait (div_rst === 1'b0);
      end
      theta_next = 2.0 * $floor(phase_at($realtime) / 2.0) + 2.0;
      while (div_rst === 1'b0) begin
        wait_time = (theta_next - phase_at($realtime)) / frequency * 1.0e9;
        // Times below the 1 ps precision would not advance, so the edge is
        // taken at once.
        if (wait_time < 0.001) begin
          position = (position + 1) % 10;
          div_state = {div_state[3:0], ~div_state[4]};
          if (position == 1)
            div_clock <= #(DIVIDER_DELAY * PS) 1'b1;
          else if (position == 6)
            div_clock <= #(DIVIDER_DELAY * PS) 1'b0;
          theta_next += 2.0;
        end else begin
          fork
            #(wait_time);
            @(retuned);
            @(posedge div_rst);
          join_any
          disable fork;
        end
      end
    end
  end

  always @(posedge div_clock) divider_edge = $realtime;

  // DELAY LINE
  // The line's delay follows its code with a first-order lag of 15 ns and
  // each tap takes a tenth of it, plus its own error.
  real line_delay = 20000.0;   // ps, settled at the current code
  real line_target;

  function automatic real tap_time(input int k, input real edge_time);
    return edge_time + (TAP0_DELAY + real'(k) * line_delay / 10.0 + tap_error(k)) * PS;
  endfunction

  // Reference level at a time, from the last rising edge_time and the duty.
  function automatic bit reference_high(input real t, input real edge_time);
    real phase;
    phase = (t - edge_time) - PERIOD * $floor((t - edge_time) / PERIOD);
    return phase < duty * PERIOD;
  endfunction

  // REFERENCE EDGE
  real         reference_edge = 0.0;
  logic [10:1] window_tap = '0;    // toggled at each window's tap edge

  initial begin
    therm = '0;
    lead = 1'b1;
    early = 1'b0;
    guard = 1'b1;
  end

  always @(posedge ref_clock) begin
    reference_edge = $realtime;
    line_target = (1.0 + line_scale) * (DLL_DELAY_MIN + real'(dll_coarse) * DLL_COARSE_STEP
                                        + real'(dll_fine) * DLL_FINE_STEP);
    line_delay = line_target + (line_delay - line_target) * $exp(-PERIOD / LINE_TIME_CONSTANT);
    handle_edge($realtime, tap_time(7, $realtime), tap_time(10, $realtime));
  end

  task automatic handle_edge(input real edge_time, input real tap7, input real tap10);
    fork
      // PFD and TDC
      begin
        real skew;
        int  count;
        #(TDC_DELAY * PS);
        skew = (divider_edge - edge_time) * 1.0e3;
        if (skew < -0.5 * PERIOD * 1.0e3) begin
          count = 8;
          lead = 1'b1;
        end else begin
          count = int'($floor((skew < 0.0 ? -skew : skew) / tdc_lsb));
          if (count > 8)
            count = 8;
          lead = (skew > 0.0);
        end
        therm = 8'((9'd1 << count) - 9'd1);
      end

      // ARBITER AND GUARD
      // Tap 10 of this edge_time against tap 0 of the next, and tap 7 sampled
      // by that tap 0.
      begin
        real next_tap0;
        next_tap0 = edge_time + PERIOD + TAP0_DELAY * PS;
        #(next_tap0 + ARBITER_DELAY * PS - $realtime);
        early = (tap10 < next_tap0);
        #((FLOP_DELAY - ARBITER_DELAY) * PS);
        guard = reference_high(next_tap0 - (tap7 - edge_time), edge_time);
      end

      // SELECTOR AND PULSES
      // The mask is retimed at the end of window 5 and serves windows 6 to
      // 10 of this cycle and 1 to 5 of the next.
      begin
        logic [9:0] retimed;
        #(tap_time(5, edge_time) - edge_time + 1.0);
        retimed = mask;
        for (int w = 6; w <= 10; w++)
          if (retimed[w - 1])
            window_tap[w] <= #(tap_time(w, edge_time) - $realtime) ~window_tap[w];
        for (int w = 1; w <= 5; w++)
          if (retimed[w - 1])
            window_tap[w] <= #(tap_time(w, edge_time + PERIOD) - $realtime) ~window_tap[w];
      end
    join_none
  endtask

  // PULSES
  // One process a window, since iverilog gives the children that an
  // automatic task forks the arguments of its last call, which fired every
  // pulse at window 5's time. The trim is read when the tap edge reaches the
  // pulse generator, as the DAC does, so windows 1 to 5 of the next cycle
  // take the next cycle's trim.
  for (genvar w = 1; w <= 10; w++) begin : pulse
    real centre;

    always @(window_tap[w]) begin
      centre = (path_delay(w) + PULSE_DELAY + pulse_shift + real'(trim) * trim_lsb + 0.5 * PULSE_WIDTH) * PS;
      #(centre);
      kick();
    end
  end

endmodule
