// kaumix: real-number model of the mixer macro, rf and lo emfs in (50 ohm sources, differential),
// the if voltage across the 400 ohm load out. parameters come from block simulations at one corner
// (kaumix/model.py fits them); one clock tick is one time step DT.
`timescale 1ps / 1ps
module kaumix #(
    parameter real DT = 10e-12,
    parameter real VT = 0.02585,
    parameter real I8 = 4.0e-3, parameter real STEP = 0.02, parameter real VCM8 = 2.0, parameter real RCM = 260.0,
    parameter real K = 1.0, parameter real RE = 40.0,
    parameter real TAU_D = 6e-9, parameter real VK = 0.01, parameter real AK = 0.1, parameter real DVMAX = 0.8,
    parameter real KLO = 0.5, parameter real R = 440.0, parameter real TAU_C = 0.7e-9,
    parameter real ABUF = 0.94, parameter real VA = 1.3, parameter real KS = 2.0, parameter real VFL = 1.3, parameter real KH = 0.0,
    parameter real VH = 3.0, parameter real P = 2.0
) (
    input  logic       clk,
    input  logic [3:0] trim,
    input  real        v_rf,
    input  real        v_lo,
    output real        v_if,
    output real        i_core
);
  real v_cm0, i_rf, dv, v_c, v_cm;

  kaumix_bias #(.I8(I8), .STEP(STEP), .VCM8(VCM8), .RCM(RCM)) bias (.trim, .i_core, .v_cm0);
  kaumix_gm #(.K(K), .RE(RE), .VT(VT)) gm (.v_rf, .i_core, .i_rf);
  kaumix_shift #(.DT(DT), .TAU(TAU_D), .VK(VK), .AK(AK), .DVMAX(DVMAX)) shift (.clk, .v_rf, .dv);
  kaumix_quad #(.DT(DT), .KLO(KLO), .VT(VT), .R(R), .TAU(TAU_C)) quad (.clk, .i_rf, .v_lo, .v_c);
  assign v_cm = v_cm0 - dv;
  kaumix_out #(.ABUF(ABUF), .VA(VA), .KS(KS), .VFL(VFL), .KH(KH), .VH(VH), .P(P)) out (.v_c, .v_cm, .v_if);
endmodule
