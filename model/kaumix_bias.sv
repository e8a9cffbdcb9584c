// kaumix_bias: the trimmed bias generator as the core sees it.
//   i_core = I8 (1 + STEP (trim - 8))            the 4-bit current dac, a line through code 8
//   v_cm0  = VCM8 - RCM (i_core - I8)            the quad collectors' level at rest
`timescale 1ps / 1ps
module kaumix_bias #(
    parameter real I8 = 4.0e-3,     // core current at code 8, A
    parameter real STEP = 0.02,     // relative current step a code
    parameter real VCM8 = 2.0,      // collector level at code 8, V
    parameter real RCM = 260.0      // its fall a core ampere, ohm
) (
    input  logic [3:0] trim,
    output real        i_core,
    output real        v_cm0
);
  always_comb begin
    i_core = I8 * (1.0 + STEP * (real'(trim) - 8.0));
    v_cm0  = VCM8 - RCM * (i_core - I8);
  end
endmodule
