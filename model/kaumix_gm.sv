// kaumix_gm: the degenerated transconductance pair, from the rf source's emf to its differential
// collector current.
//   g_m  = K / (VT / (i_core / 2) + RE)
//   i_rf = g_m v_rf
`timescale 1ps / 1ps
module kaumix_gm #(
    parameter real K = 1.0,         // input network's transfer times the pair's, A/A
    parameter real RE = 40.0,       // degeneration a side, ohm
    parameter real VT = 0.02585     // thermal voltage at the corner, V
) (
    input  real v_rf,               // differential emf of the rf source, V
    input  real i_core,
    output real i_rf
);
  real g_m;
  always_comb begin
    g_m  = K / (VT / (i_core / 2.0) + RE);
    i_rf = g_m * v_rf;
  end
endmodule
