// Ring oscillator model

`include "constants.vams"
`include "disciplines.vams"

module umbrack_ring(ctrl, b0, b1, b2, b3, bias, bypass, cal, t0, t1, p0, p1, p2, p3, p4, s, osc, x, y, gate, freq);
  input ctrl, b0, b1, b2, b3, bias, bypass, cal, t0, t1, p0, p1, p2, p3, p4, s;
  output osc, x, y, gate, freq;
  electrical ctrl, b0, b1, b2, b3, bias, bypass, cal, t0, t1, p0, p1, p2, p3, p4, s, osc, x, y, gate, freq;

  parameter real vdd = 1.8;
  parameter real fref = 31.25e6;
  parameter real vtap_a = 0.6;
  parameter real vtap_b = 1.1;

  // frequency at the mid tap, bands 0 (fastest) to 15, bias settled
  parameter real fm0 = 1.5e9;
  parameter real fm1 = 1.3e9;
  parameter real fm2 = 1.2e9;
  parameter real fm3 = 1.1e9;
  parameter real fm4 = 1.0e9;
  parameter real fm5 = 0.95e9;
  parameter real fm6 = 0.9e9;
  parameter real fm7 = 0.85e9;
  parameter real fm8 = 0.8e9;
  parameter real fm9 = 0.75e9;
  parameter real fm10 = 0.7e9;
  parameter real fm11 = 0.65e9;
  parameter real fm12 = 0.6e9;
  parameter real fm13 = 0.55e9;
  parameter real fm14 = 0.5e9;
  parameter real fm15 = 0.45e9;

  // ctrl shape r(c) = f / f_mid, a cubic in c - vmid inside [vlo, vhi], straight to the end points outside,
  // given in four bands and interpolated on the band index between them
  parameter real vmid = 0.85;
  parameter real vlo = 0.45;
  parameter real vhi = 1.25;
  parameter real vfloor = 0.2;
  parameter real ba = 0;
  parameter real bb = 3;
  parameter real bc = 7;
  parameter real bd = 15;
  parameter real sa0 = 1, sa1 = 0.8, sa2 = 0, sa3 = 0, safloor = 0.3, satop = 1.5;
  parameter real sb0 = 1, sb1 = 0.8, sb2 = 0, sb3 = 0, sbfloor = 0.3, sbtop = 1.5;
  parameter real sc0 = 1, sc1 = 0.8, sc2 = 0, sc3 = 0, scfloor = 0.3, sctop = 1.5;
  parameter real sd0 = 1, sd1 = 0.8, sd2 = 0, sd3 = 0, sdfloor = 0.3, sdtop = 1.5;

  // ring bias copy against the filtered gate (source-gate voltage of the copy), as a broken line
  parameter real g0 = 0.0, g1 = 1.0, g2 = 1.1, g3 = 1.2, g4 = 1.3, g5 = 1.4;
  parameter real q0 = 0.5, q1 = 0.5, q2 = 0.7, q3 = 0.9, q4 = 1.0, q5 = 1.1;
  parameter real gon = 1.2;
  parameter real tau_filter = 1.6e-6;
  parameter real tau_bypass = 30e-9;

  // bench knobs
  parameter real scale = 1.0;
  parameter real gain = 1.0;
  parameter real offset = 0.0;

  // step bounds: a step lands land past each edge, and the phasor turns at most turn a step
  parameter real land = 2e-12;
  parameter real turn = 0.2;

  real c, band, w, k0, k1, k2, k3, kfloor, ktop, u, r, ratio, g, fmid, f, carrier, ratio_tap, n, df, r2, theta, half, since, step;

  analog begin
    // band from the bank bits
    band = (V(b0) > vdd/2 ? 1 : 0) + (V(b1) > vdd/2 ? 2 : 0) + (V(b2) > vdd/2 ? 4 : 0) + (V(b3) > vdd/2 ? 8 : 0);

    // shape coefficients at this band
    if (band <= bb) begin
      w = (band - ba)/(bb - ba);
      k0 = sa0 + w*(sb0 - sa0); k1 = sa1 + w*(sb1 - sa1); k2 = sa2 + w*(sb2 - sa2); k3 = sa3 + w*(sb3 - sa3);
      kfloor = safloor + w*(sbfloor - safloor); ktop = satop + w*(sbtop - satop);
    end else if (band <= bc) begin
      w = (band - bb)/(bc - bb);
      k0 = sb0 + w*(sc0 - sb0); k1 = sb1 + w*(sc1 - sb1); k2 = sb2 + w*(sc2 - sb2); k3 = sb3 + w*(sc3 - sb3);
      kfloor = sbfloor + w*(scfloor - sbfloor); ktop = sbtop + w*(sctop - sbtop);
    end else begin
      w = (band - bc)/(bd - bc);
      k0 = sc0 + w*(sd0 - sc0); k1 = sc1 + w*(sd1 - sc1); k2 = sc2 + w*(sd2 - sc2); k3 = sc3 + w*(sd3 - sc3);
      kfloor = scfloor + w*(sdfloor - scfloor); ktop = sctop + w*(sdtop - sctop);
    end

    // frequency against ctrl at the mid tap's bias
    c = V(ctrl);
    if (c < vlo) begin
      u = vlo - vmid;
      r = k0 + k1*u + k2*u*u + k3*u*u*u;
      r = kfloor + (r - kfloor)*(max(c, vfloor) - vfloor)/(vlo - vfloor);
    end else if (c > vhi) begin
      u = vhi - vmid;
      r = k0 + k1*u + k2*u*u + k3*u*u*u;
      r = r + (ktop - r)*(min(c, vdd) - vhi)/(vdd - vhi);
    end else begin
      u = c - vmid;
      r = k0 + k1*u + k2*u*u + k3*u*u*u;
    end
    r = 1 + gain*(r - 1);

    // bias copy through its filter
    g = V(gate);
    if (g <= g1)
      ratio = q0 + (q1 - q0)*(max(g, g0) - g0)/(g1 - g0);
    else if (g <= g2)
      ratio = q1 + (q2 - q1)*(g - g1)/(g2 - g1);
    else if (g <= g3)
      ratio = q2 + (q3 - q2)*(g - g2)/(g3 - g2);
    else if (g <= g4)
      ratio = q3 + (q4 - q3)*(g - g3)/(g4 - g3);
    else
      ratio = q4 + (q5 - q4)*(min(g, g5) - g4)/(g5 - g4);
    I(gate) <+ ddt(1e-12*V(gate))
      - 1e-12*(gon*V(bias)/vdd - V(gate))*((1 - V(bypass)/vdd)/tau_filter + V(bypass)/vdd/tau_bypass);

    // frequency, held above 1 MHz
    fmid = (band < 1 ? fm0 : band < 2 ? fm1 : band < 3 ? fm2 : band < 4 ? fm3 : band < 5 ? fm4 : band < 6 ? fm5
      : band < 7 ? fm6 : band < 8 ? fm7 : band < 9 ? fm8 : band < 10 ? fm9 : band < 11 ? fm10 : band < 12 ? fm11
      : band < 13 ? fm12 : band < 14 ? fm13 : band < 15 ? fm14 : fm15);
    f = max(scale*fmid*r*ratio + offset, 1e6);
    V(freq) <+ f*1e-9;

    // Carry the phase on the frequency the ring should run at in this step of the sequence: the tap's
    // while cal is high, N f_ref after. The phasor then turns slowly and the steps stay long. A change of
    // carrier moves the output's phase once, at a band, tap or N change, where the loop is open or a count
    // settles.
    if (V(cal) > vdd/2) begin
      u = (V(t0) > vdd/2 && V(t1) < vdd/2 ? vtap_a : V(t1) > vdd/2 && V(t0) < vdd/2 ? vtap_b : vmid) - vmid;
      ratio_tap = 1 + gain*(k1*u + k2*u*u + k3*u*u*u + k0 - 1);
      carrier = max(scale*fmid*ratio_tap + offset, 1e6);
    end else begin
      n = (V(s) > vdd/2 ? 1 : 0) + (V(p0) > vdd/2 ? 2 : 0) + (V(p1) > vdd/2 ? 4 : 0) + (V(p2) > vdd/2 ? 8 : 0)
        + (V(p3) > vdd/2 ? 16 : 0) + (V(p4) > vdd/2 ? 32 : 0);
      carrier = n > 0 ? n*fref : max(scale*fmid + offset, 1e6);
    end

    // phasor turning at f - carrier, held on the unit circle
    df = f - carrier;
    r2 = V(x)*V(x) + V(y)*V(y);
    I(x) <+ ddt(1e-12*V(x)) - 1e-12*(-`M_TWO_PI*df*V(y) + 1e7*V(x)*(1 - r2));
    I(y) <+ ddt(1e-12*V(y)) - 1e-12*(`M_TWO_PI*df*V(x) + 1e7*V(y)*(1 - r2));

    // Ring output, rising where theta crosses a whole turn. The edge is four times steeper than a sine so
    // that a step landed 2 ps past it clears the bridge threshold by far more than Newton's tolerance.
    theta = `M_TWO_PI*carrier*$abstime + atan2(V(y), V(x));
    V(osc) <+ vdd/2*(1 + tanh(4*sin(theta))/tanh(4));

    // land a step just past each edge, and keep the phasor's turn per step small
    half = theta/`M_PI;
    since = (half - floor(half))/(2*f);
    step = 1/(2*f) - since + land;

    // A step cut short by the simulator's own limit can end on an edge, where the bridge can't tell the
    // level. At N = 16 the ring's half period equals the 1 ns step limit, so a ring running a few ppm slow
    // walks its steps onto its edges and the divider loses a cycle. Land such a step past the edge.
    if (since < land/2)
      step = land - since;

    // Leave the turn unbounded while the bias is off, since the ring's phase means nothing before enable
    if (abs(df) > 1 && V(bias) > vdd/4)
      step = min(step, turn/(`M_TWO_PI*abs(df)));
    $bound_step(max(step, land/4));
  end
endmodule

// The loop's other analog models share this file's compiled library
`include "pump.va"
`include "ladder.va"
