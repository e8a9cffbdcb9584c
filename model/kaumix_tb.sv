// kaumix_tb: the model's compression bench, as bench/p1db.sp is the transistors'. rf available power
// stepped from +pstart dbm, +pstep db apart, +steps steps of +step_ns each, ramped over 1 ns at each
// step's start; lo +plo dbm; trim +trim. for each step it prints the available input power and the
// 100 mhz power in the 400 ohm load over the step's last if period (a dft over whole periods).
`timescale 1ps / 1ps
module kaumix_tb #(
    parameter real DT = 10e-12,
    parameter real VT = 0.02585,
    parameter real I8 = 4.0e-3, parameter real STEP = 0.02, parameter real VCM8 = 2.0, parameter real RCM = 260.0,
    parameter real K = 1.0, parameter real RE = 40.0,
    parameter real TAU_D = 6e-9, parameter real VK = 0.01, parameter real AK = 0.1, parameter real DVMAX = 0.8,
    parameter real KLO = 0.5, parameter real R = 440.0, parameter real TAU_C = 0.7e-9,
    parameter real ABUF = 0.94, parameter real VA = 1.3, parameter real KS = 2.0, parameter real VFL = 1.3, parameter real KH = 0.0,
    parameter real VH = 3.0, parameter real P = 2.0
);
  localparam real PI = 3.14159265358979;
  localparam real F_RF = 900e6, F_LO = 1e9, F_IF = 100e6, LOAD = 400.0;

  logic clk = 1'b0;
  logic [3:0] trim;
  real v_rf, v_lo, v_if, i_core;

  kaumix #(.DT(DT), .VT(VT), .I8(I8), .STEP(STEP), .VCM8(VCM8), .RCM(RCM), .K(K), .RE(RE), .TAU_D(TAU_D),
           .VK(VK), .AK(AK), .DVMAX(DVMAX), .KLO(KLO), .R(R), .TAU_C(TAU_C), .ABUF(ABUF), .VA(VA), .KS(KS),
           .VFL(VFL), .KH(KH), .VH(VH), .P(P)) dut (.clk, .trim, .v_rf, .v_lo, .v_if, .i_core);

  // differential emf of a 50 ohm source of this available power: p = a^2 / (8 * 50)
  function automatic real emf(input real dbm);
    return $sqrt(400.0 * 1e-3 * $pow(10.0, dbm / 10.0));
  endfunction

  real pstart, pstep, step_ns, plo, t, level, c, s, amp, pout;
  int steps, code, per_step, per_if, n;

  initial begin
    if (!$value$plusargs("pstart=%f", pstart)) pstart = -24.0;
    if (!$value$plusargs("pstep=%f", pstep)) pstep = 2.0;
    if (!$value$plusargs("steps=%d", steps)) steps = 13;
    if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 60.0;
    if (!$value$plusargs("plo=%f", plo)) plo = 0.0;
    if (!$value$plusargs("trim=%d", code)) code = 8;
    trim = 4'(code);
    per_step = int'(step_ns * 1e-9 / DT);
    per_if = int'(1.0 / (F_IF * DT));
    n = 0;
    for (int k = 0; k < steps; k++) begin
      c = 0.0;
      s = 0.0;
      for (int j = 0; j < per_step; j++) begin
        t = real'(n) * DT;
        level = (k == 0) ? pstart : pstart + pstep * (real'(k) - 1.0 + ((j * DT < 1e-9) ? j * DT / 1e-9 : 1.0));
        v_rf = emf(level) * $sin(2.0 * PI * F_RF * t);
        v_lo = emf(plo) * $sin(2.0 * PI * F_LO * t);
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        if (j >= per_step - per_if) begin
          c = c + v_if * $cos(2.0 * PI * F_IF * t);
          s = s + v_if * $sin(2.0 * PI * F_IF * t);
        end
        n++;
      end
      amp = 2.0 * $sqrt(c * c + s * s) / real'(per_if);
      pout = 10.0 * $log10(amp * amp / (2.0 * LOAD) / 1e-3);
      $display("step%0d_pin_dbm = %.6f", k, pstart + pstep * k);
      $display("step%0d_pout_dbm = %.6f", k, pout);
    end
    $display("icore_ma = %.6f", i_core * 1e3);
    $finish;
  end
endmodule
