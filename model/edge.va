// Time step bound around the threshold crossings of a logic input of the model.
`include "disciplines.vams"

module flashlock_edge(in);
  input in;
  electrical in;

  parameter real vdd = 1.8;
  parameter real steepest = 4e10;      // V/s, the fastest edge expected
  parameter real edge_step = 2e-12;    // least step bound at the threshold

  real distance;

  analog begin
    // The XSPICE bridges see a crossing only at a time point, and a 50 ps step across a
    // reference edge put the detector's reference edge 46 ps late. While the input is in
    // transit the steps close in on the threshold instead.
    distance = abs(V(in) - vdd / 2);
    if (V(in) > 0.02 * vdd && V(in) < 0.98 * vdd)
      $bound_step(max(0.4 * distance / steepest, edge_step));
  end
endmodule
