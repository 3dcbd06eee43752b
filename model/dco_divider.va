`include "disciplines.vams"
`include "constants.vams"

module dco_divider(band4, band3, band2, band1, band0,
                   fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                   inj, pull, div, offset, excess);
  input band4, band3, band2, band1, band0;
  input fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  input inj, pull;
  output div, offset;
  inout excess;
  electrical band4, band3, band2, band1, band0;
  electrical fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  electrical inj, pull, div, offset, excess;

  // FREQUENCY TABLE
  parameter real f0 = 1.0e9;
  parameter real band_ref = 16;
  parameter real fine_ref = 64;
  parameter real kband = 12.0e6;
  parameter real kdco = 1.0e6;
  parameter real fine_sign = 1 from [-1:1];

  // INJECTION
  parameter real zero_phase = 0.25;
  parameter real pulse_width = 120e-12 from (0:inf);

  // DIVIDER
  parameter real ratio = 20 from (0:inf);
  parameter real divider_delay = 100e-12;
  parameter real edge_time = 60e-12 from (0:inf);

  // START AND STEP CONTROL
  parameter real phase0 = 0;
  parameter real vdd = 1.8;
  parameter real code_high = 1.0 from (0:inf);
  parameter real edge_step = 3.5e-12 from (0:inf);
  parameter real pulse_step = 10e-12 from (0:inf);
  parameter real idle_step = 1e-9 from (0:inf);

  real band, fine, freq, rate, phase, divided, within, distance, half_cycles, to_edge;

  analog begin
    // Codes
    band = (16*V(band4) + 8*V(band3) + 4*V(band2) + 2*V(band1) + V(band0)) / code_high;
    fine = (64*V(fine6) + 32*V(fine5) + 16*V(fine4) + 8*V(fine3)
            + 4*V(fine2) + 2*V(fine1) + V(fine0)) / code_high;

    // Frequency and pull
    freq = f0 + kband*(band - band_ref) + fine_sign*kdco*(fine - fine_ref);
    rate = (freq - f0) + V(inj)/vdd * V(pull)*1e-12 * freq / pulse_width;

    // Phase as nominal ramp plus excess
    // The ramp is kept out of the solved node so that reltol acts on the excess phase only.
    // The excess phase is a port because the integrator has no DC solution: the deck holds it
    // at zero for the operating point with .ic.
    I(excess) <+ ddt(V(excess));
    I(excess) <+ -rate;
    phase = phase0 + f0*$abstime + V(excess);

    // Divider output
    // The divider rises divider_delay after the a/b crossing that ends each count of ratio
    // cycles. Its edges are linear ramps of edge_time, so no ring waveform sets the step.
    divided = (phase - zero_phase - divider_delay*freq) / ratio;
    within = divided - floor(divided);
    if (within < 0.5)
      distance = min(within, 0.5 - within);
    else
      distance = -min(within - 0.5, 1 - within);
    V(div) <+ vdd * min(max(0.5 + distance * ratio / (freq * edge_time), 0), 1);
    V(offset) <+ 1e12/freq * (phase - zero_phase - floor(phase - zero_phase + 0.5));

    // Step control
    half_cycles = 2*divided;
    to_edge = (floor(half_cycles) + 1 - half_cycles) * ratio / (2*freq);
    $bound_step(max(edge_step, min(idle_step, 0.5*to_edge)));
    if (V(inj) > 0.05*vdd)
      $bound_step(pulse_step);
  end
endmodule
