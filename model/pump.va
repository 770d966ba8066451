// Charge pump model

`include "disciplines.vams"

module umbrack_pump(up, dn, c0, c1, c2, c3, c4, loop_en, bias, ctrl);
  input up, dn, c0, c1, c2, c3, c4, loop_en, bias;
  inout ctrl;
  electrical up, dn, c0, c1, c2, c3, c4, loop_en, bias, ctrl;
  electrical up_lag, dn_lag;

  parameter real supply = 1.8;
  parameter real up_a = 0, up_b = 0.925e-6;
  parameter real dn_a = 0, dn_b = 0.925e-6;
  parameter real offset_charge = 0, overlap = 250e-12;
  parameter real gain = 1;
  parameter real enabled = 1;
  parameter real edge_lag = 10e-12;

  real code, room_up, room_dn, on;

  analog begin
    // Pass up and dn through a short lag, so that the time step is cut at every edge. The bridge sets no
    // breakpoint where its ramp ends, and with the decks' 1 ns step limit a step across a ramp lost up to
    // 0.5 fC of a cycle's charge near lock.
    I(up_lag) <+ V(up_lag) - V(up)/supply + ddt(edge_lag*V(up_lag));
    I(dn_lag) <+ V(dn_lag) - V(dn)/supply + ddt(edge_lag*V(dn_lag));

    code = (V(c0) + 2*V(c1) + 4*V(c2) + 8*V(c3) + 16*V(c4))/supply;

    // fold back within 0.15 to 0.45 V of a rail
    room_up = min(max((supply - V(ctrl) - 0.15)/0.3, 0), 1);
    room_dn = min(max((V(ctrl) - 0.15)/0.3, 0), 1);

    // net charge at lock, delivered while up and dn overlap as the transistor pump's is
    on = enabled*V(loop_en)/supply*V(bias)/supply;
    I(ctrl) <+ -on*(gain*((up_a + up_b*code)*V(up_lag)*room_up - (dn_a + dn_b*code)*V(dn_lag)*room_dn)
      + offset_charge/overlap*V(up_lag)*V(dn_lag));
  end
endmodule
