// Elliptic low-pass filter, real-number model
`timescale 1ns / 1ps
module elliptic_lowpass_model (
  input  logic       clk,
  input  real        vin,
  input  logic [4:0] trim,
  output real        vout
);
  import charge_pkg::*;

  real aa, s1, hq, lq;
  real noise_uv = 0.0;
  int seed = 1;
  int code;

  antialias_rc rc (.vin(vin), .vout());
  section1 u_section1 ();
  biquad_hq u_biquad_hq ();
  biquad_lq u_biquad_lq ();

  initial begin
    noise_uv = real_arg("noise_uv", noise_uv);
    seed = int'(real_arg("noise_seed", seed));
    vout = 0.0;
  end

  // draw one sample of unit normal noise
  function automatic real normal();
    real first, second;
    first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // signed trim code, sign bit and magnitude
  always @(trim) code = trim[4] ? -int'(trim & 5'hf) : int'(trim & 5'hf);

  // The sections are stepped from here in cascade order, because each section's delay-free
  // paths need the value that the section before it holds at the end of the same phase.

  // phase 1 ends at the falling clk edge, where the output is sampled
  always @(negedge clk) begin
    rc.advance(aa);
    u_section1.end_phase1(aa, s1);
    u_biquad_hq.end_phase1(s1, hq);
    u_biquad_lq.end_phase1(hq, code, lq);
    rc.release_c2();
    vout = lq + (noise_uv != 0.0 ? noise_uv * 1e-6 * normal() : 0.0);
  end

  // phase 2 ends at the rising clk edge
  always @(posedge clk) begin
    rc.advance(aa);
    u_section1.end_phase2(aa, s1);
    u_biquad_hq.end_phase2(s1, hq);
    u_biquad_lq.end_phase2(hq, code, lq);
    rc.connect_c2();
  end

endmodule
