// kaumix_quad: the switching quad and its collector node.
//   s = tanh(KLO v_lo / (2 VT))                  a bipolar pair's share, lo at the quad bases
//   TAU dv_c/dt = R i_rf s - v_c                 the loads r || c, differential
`timescale 1ps / 1ps
module kaumix_quad #(
    parameter real DT = 10e-12,     // time step, s
    parameter real KLO = 0.5,       // lo at the bases over the lo source's emf
    parameter real VT = 0.02585,    // V
    parameter real R = 440.0,       // collector node, differential, ohm
    parameter real TAU = 0.7e-9     // its time constant, s
) (
    input  logic clk,
    input  real  i_rf,
    input  real  v_lo,              // differential emf of the lo source, V
    output real  v_c
);
  real s;
  real v = 0.0;
  always_comb s = $tanh(KLO * v_lo / (2.0 * VT));
  always_ff @(posedge clk) v <= v + (R * i_rf * s - v) * DT / TAU;
  assign v_c = v;
endmodule
