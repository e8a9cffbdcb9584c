// kaumix_shift: the rf-coupled active bias under drive. it rectifies the rf on its held base and
// raises the core current, which pulls the quad collectors' level down.
//   TAU d(ms)/dt = v_rf^2 - ms                    mean square of the drive, the bias loop's lag
//   a  = sqrt(2 ms)                                its amplitude
//   dv = DVMAX tanh(VK (I0(a / AK) - 1) / DVMAX)   the junction's rectified current, modified bessel
//                                                  law, up to the largest fall that was simulated
`timescale 1ps / 1ps
module kaumix_shift #(
    parameter real DT = 10e-12,     // time step, s
    parameter real TAU = 6e-9,      // bias loop time constant, s
    parameter real VK = 0.01,       // V
    parameter real AK = 0.1,        // V
    parameter real DVMAX = 0.8      // V
) (
    input  logic clk,
    input  real  v_rf,
    output real  dv
);
  real ms = 0.0;

  // modified bessel function of the first kind, order 0: sum of (x^2/4)^k / (k!)^2
  function automatic real i0(input real x);
    real term, sum;
    term = 1.0;
    sum  = 1.0;
    for (int k = 1; k < 60; k++) begin
      term = term * (x * x / 4.0) / (real'(k) * real'(k));
      sum  = sum + term;
    end
    return sum;
  endfunction

  always_ff @(posedge clk) ms <= ms + (v_rf * v_rf - ms) * DT / TAU;
  always_comb dv = DVMAX * $tanh(VK * (i0($sqrt(2.0 * ms) / AK) - 1.0) / DVMAX);
endmodule
