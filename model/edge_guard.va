`include "disciplines.vams"

module edge_guard(in);
  input in;
  electrical in;

  parameter real vdd = 1.8;
  parameter real edge_step = 3.5e-12 from (0:inf);

  analog begin
    if (V(in) > 0.05*vdd && V(in) < 0.95*vdd)
      $bound_step(edge_step);
  end
endmodule
