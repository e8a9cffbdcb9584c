// kaumix_out: the collectors through the if buffers into the 400 ohm load, and their clipping: a
// memoryless am-am curve, the rapp law. its ceiling is the buffers' class-a limit, or lower on either
// side of the collectors' level: high, a rising collector's follower saturates (its bootstrapped
// collector is held under vccg); low, the floor of the buffers' sinks and the quad.
//   vsat = min(VA, KS (v_cm - VFL), KH (VH - v_cm))     KH = 0: no ceiling seen above the level
//   u    = ABUF v_c
//   v_if = u / (1 + |u / vsat|^(2P))^(1 / (2P))
`timescale 1ps / 1ps
module kaumix_out #(
    parameter real ABUF = 0.94,     // buffer gain at the if
    parameter real VA = 1.3,        // class-a ceiling, V
    parameter real KS = 2.0,        // ceiling a volt of collector level
    parameter real VFL = 1.3,       // collector level at which the ceiling is zero, V
    parameter real KH = 0.0,        // ceiling a volt of headroom above the level
    parameter real VH = 3.0,        // collector level at which that headroom is zero, V
    parameter real P = 2.0          // rapp smoothness
) (
    input  real v_c,
    input  real v_cm,
    output real v_if
);
  real vsat, u;
  always_comb begin
    vsat = KS * (v_cm - VFL);
    if (vsat > VA) vsat = VA;
    if (KH > 0.0 && KH * (VH - v_cm) < vsat) vsat = KH * (VH - v_cm);
    if (vsat < 1e-3) vsat = 1e-3;
    u    = ABUF * v_c;
    v_if = u / $pow(1.0 + $pow((u < 0.0 ? -u : u) / vsat, 2.0 * P), 1.0 / (2.0 * P));
  end
endmodule
