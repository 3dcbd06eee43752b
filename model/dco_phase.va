`include "disciplines.vams"
`include "constants.vams"

module dco_phase(band4, band3, band2, band1, band0,
                 fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                 inj, pull, out, offset);
  input band4, band3, band2, band1, band0;
  input fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  input inj, pull;
  output out, offset;
  electrical band4, band3, band2, band1, band0;
  electrical fine6, fine5, fine4, fine3, fine2, fine1, fine0;
  electrical inj, pull, out, offset;
  electrical excess;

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

  // START AND OUTPUT
  parameter real phase0 = 0;
  parameter real vdd = 1.8;
  parameter real code_high = 1.0 from (0:inf);
  parameter real steepness = 20;
  parameter real edge_step = 3.5e-12 from (0:inf);
  parameter real edge_margin = 0.05e-12 from (0:inf);
  parameter real pulse_step = 10e-12 from (0:inf);

  real band, fine, freq, rate, phase, half_cycles, to_edge;

  analog begin
    // Codes
    band = (16*V(band4) + 8*V(band3) + 4*V(band2) + 2*V(band1) + V(band0)) / code_high;
    fine = (64*V(fine6) + 32*V(fine5) + 16*V(fine4) + 8*V(fine3)
            + 4*V(fine2) + 2*V(fine1) + V(fine0)) / code_high;

    // Frequency and pull
    freq = f0 + kband*(band - band_ref) + fine_sign*kdco*(fine - fine_ref);
    rate = (freq - f0) + V(inj)/code_high * V(pull)*1e-12 * freq / pulse_width;

    // Phase as nominal ramp plus excess
    // The ramp is kept out of the solved node so that reltol acts on the excess phase only.
    I(excess) <+ ddt(V(excess));
    I(excess) <+ -rate;
    phase = phase0 + f0*$abstime + V(excess);

    // Outputs
    V(out) <+ 0.5*vdd*(1 + tanh(steepness*sin(`M_TWO_PI*phase)));
    V(offset) <+ 1e12/freq * (phase - zero_phase - floor(phase - zero_phase + 0.5));

    // Step control
    // Steps halve toward each output edge, and the last one ends just past it, so the
    // adc_bridge sees the edge within edge_margin. A pulse can stop or reverse the phase, so the
    // speed toward the edge has a floor.
    half_cycles = 2*phase;
    to_edge = (floor(half_cycles) + 1 - half_cycles) / (2*max(f0 + rate, 0.1*freq));
    if (to_edge < 2*edge_step)
      $bound_step(to_edge + edge_margin);
    else
      $bound_step(0.5*to_edge);
    if (V(inj) > 0.05*code_high)
      $bound_step(pulse_step);
  end
endmodule
