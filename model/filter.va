// Filter bypass switch model

`include "disciplines.vams"

module umbrack_bypass(ctrl, mid, cal);
  inout ctrl, mid;
  input cal;
  electrical ctrl, mid, cal;

  parameter real supply = 1.8;
  parameter real r_switch = 400;

  analog I(ctrl, mid) <+ V(ctrl, mid)*V(cal)/supply/r_switch;
endmodule
