// melrect: behavioural model of the 915 MHz harvesting front end (architecture, section 7).
// Ports: VSTORE (storage rail), PG (power-good, swings to VSTORE), GND, PIN (available power in
// dBm, as a voltage: a system bench steps or ramps it). Continuous time only (OpenVAF: no cross,
// timer, transition, idtmod or absdelay). Parameters per corner: model/melrect_CORNER.inc,
// written by python/melrect/fit_model.py (make model-fit) from the project's transistor runs.
//
// Into VSTORE:  i = i_harvest(P, V) - i_clamp(V, rdy) - iq - ddt(cstore V)
//   harvest:  the rectifier's output from short circuit to open circuit, fitted at each power P
//             (dBm) on a forced-VSTORE I-V:  i_harvest = isc (1 - (V/voc)^n); past voc the same law
//             goes negative (the bridge conducting back from the rail). With x = (P - pref)/10:
//               ln isc = c0 + c1 x + c2 x^2 + c3 x^3,  ln voc = a0 + ...,  n = d0 + ...
//             over the fitted powers pmin..pmax; outside them isc scales with the power and voc with
//             its square root from the nearest end.
//   clamp:    the shunt, a softplus knee before RDY (start-up stacks) and after it (the
//             VREF-controlled loop):  i = g vs ln(1 + exp((V - vk) / vs)), blended by rdy.
//   RDY:      state node R, tau_rdy dR/dt = on(V) - R, on(V) = 1 while V is above the reference's
//             minimum vrdy; rdy = 1 once R passes 1/2 (delay tau_rdy ln 2 after a step).
//   PG:       state node G with continuous positive feedback:
//               tau_pg dG/dt = rdy * s((V - vth(G)) / wpg) - G,  vth(G) = vrise - vhyst G,
//             s(u) = (1 + tanh u) / 2; PG = VSTORE * G (low until RDY).
`include "constants.vams"
`include "disciplines.vams"

module melrect(VSTORE, PG, GND, PIN);
  inout VSTORE, PG, GND, PIN;
  electrical VSTORE, PG, GND, PIN;
  electrical R, G;                  // state nodes: reference settled, power good (volts = 0..1)

  // harvest (fitted)
  parameter real pref = -4.0;       // dBm, centre of the power polynomials
  parameter real pmin = -13.0, pmax = 5.0;                  // dBm, the fitted range
  parameter real c0 = -9.0, c1 = 0.0, c2 = 0.0, c3 = 0.0;  // ln(isc / 1 A)
  parameter real a0 = 0.0, a1 = 0.0, a2 = 0.0, a3 = 0.0;   // ln(voc / 1 V)
  parameter real d0 = 1.8, d1 = 0.0, d2 = 0.0, d3 = 0.0;   // n
  parameter real vsm = 0.005;       // V, keeps V/voc positive at 0 V
  // clamp before RDY (start-up stacks) and after it (loop at the knee)
  parameter real vk0 = 1.0, g0 = 1e-3, vs0 = 0.05;
  parameter real vk1 = 1.5, g1 = 1e-2, vs1 = 0.01;
  parameter real iq = 300e-9;       // A, reference and detector
  parameter real cstore = 41e-12;   // F, on-chip store (CL, wells)
  // RDY
  parameter real vrdy = 0.9, wrdy = 0.01, tau_rdy = 20e-6;
  // PG
  parameter real vrise = 1.1, vhyst = 0.11, wpg = 0.005, tau_pg = 1e-6;

  real p, pc, x, voc, isc, n, vp, v, ih, icl0, icl1, rdy, on, vth, gs;

  analog function real softplus;     // ln(1 + e^u), without overflow
    input u;
    real u;
    begin
      if (u > 30.0) softplus = u;
      else softplus = ln(1.0 + exp(u));
    end
  endfunction

  analog begin
    p = V(PIN, GND);
    pc = min(max(p, pmin), pmax);
    x = (pc - pref) / 10.0;
    v = V(VSTORE, GND);
    isc = exp(c0 + x * (c1 + x * (c2 + x * c3))) * pow(10.0, (p - pc) / 10.0);
    voc = exp(a0 + x * (a1 + x * (a2 + x * a3))) * pow(10.0, (p - pc) / 20.0);
    n = d0 + x * (d1 + x * (d2 + x * d3));
    vp = vsm * softplus(v / vsm);
    ih = isc * (1.0 - pow(vp / voc, n));

    icl0 = g0 * vs0 * softplus((v - vk0) / vs0);
    icl1 = g1 * vs1 * softplus((v - vk1) / vs1);

    // RDY: the reference settles while VSTORE is above its minimum
    on = 0.5 * (1.0 + tanh((v - vrdy) / wrdy));
    I(R, GND) <+ V(R, GND) - on;
    I(R, GND) <+ ddt(tau_rdy * V(R, GND));
    rdy = 0.5 * (1.0 + tanh((V(R, GND) - 0.5) / 0.02));

    // PG: hysteresis by positive feedback of its own state
    vth = vrise - vhyst * V(G, GND);
    gs = rdy * 0.5 * (1.0 + tanh((v - vth) / wpg));
    I(G, GND) <+ V(G, GND) - gs;
    I(G, GND) <+ ddt(tau_pg * V(G, GND));

    I(VSTORE, GND) <+ -ih + (1.0 - rdy) * icl0 + rdy * icl1 + iq * 0.5 * (1.0 + tanh(v / 0.05));
    I(VSTORE, GND) <+ ddt(cstore * v);
    V(PG, GND) <+ v * V(G, GND);
  end
endmodule
