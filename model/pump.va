// Charge pump model

`include "disciplines.vams"

module umbrack_pump(up, dn, c0, c1, c2, c3, c4, loop_en, bias, ctrl);
  input up, dn, c0, c1, c2, c3, c4, loop_en, bias;
  inout ctrl;
  electrical up, dn, c0, c1, c2, c3, c4, loop_en, bias, ctrl;

  parameter real supply = 1.8;
  parameter real up_a = 0, up_b = 1.85e-6;
  parameter real dn_a = 0, dn_b = 1.85e-6;
  parameter real offset_charge = 0, overlap = 250e-12;
  parameter real gain = 1;
  parameter real enabled = 1;

  real code, room_up, room_dn, on;

  analog begin
    code = (V(c0) + 2*V(c1) + 4*V(c2) + 8*V(c3) + 16*V(c4))/supply;

    // fold back within 0.15 to 0.45 V of a rail
    room_up = min(max((supply - V(ctrl) - 0.15)/0.3, 0), 1);
    room_dn = min(max((V(ctrl) - 0.15)/0.3, 0), 1);

    // net charge at lock, delivered while up and dn overlap as the transistor pump's is
    on = enabled*V(loop_en)/supply*V(bias)/supply;
    I(ctrl) <+ -on*(gain*((up_a + up_b*code)*V(up)/supply*room_up - (dn_a + dn_b*code)*V(dn)/supply*room_dn)
      + offset_charge/overlap*V(up)/supply*V(dn)/supply);
  end
endmodule
