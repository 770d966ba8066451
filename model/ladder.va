// Ladder and buffer model

`include "disciplines.vams"

module umbrack_ladder(cal, t0, t1, bias, out);
  input cal, t0, t1, bias;
  inout out;
  electrical cal, t0, t1, bias, out;

  parameter real supply = 1.8;
  parameter real mid = 0.85;
  parameter real tap_a = 0.6;
  parameter real tap_b = 1.1;
  parameter real g = 1e-3;
  parameter real i_max = 100e-6;

  real a, b, tap;

  analog begin
    a = V(t0)/supply;
    b = V(t1)/supply;
    tap = mid + a*(1 - b)*(tap_a - mid) + b*(1 - a)*(tap_b - mid);
    I(out) <+ -V(cal)/supply*V(bias)/supply*i_max*tanh(g*(tap - V(out))/i_max);
  end
endmodule
