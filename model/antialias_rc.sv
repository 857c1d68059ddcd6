// Anti-alias RC
`timescale 1ns / 1ps
module antialias_rc (input real vin, output real vout);
  import charge_pkg::*;

  // kit values of the RC and the fixture's source, per side
  real r_ohm = 2000.0;
  real source_ohm = 100.0;
  real cdiff_ff = 9199.0;
  real ccm_ff = 1005.0;
  real step_ns = 1.0;

  // section1 capacitors on the node
  real c1_ff = 50.0;
  real c2_ff = 100.0;

  real node_ff;
  real held = 0.0;
  real v = 0.0;
  realtime last = 0.0;
  logic sharing = 1'b0;

  initial begin
    r_ohm = real_arg("aa_r_ohm", r_ohm);
    source_ohm = real_arg("source_r_ohm", source_ohm);
    cdiff_ff = real_arg("aa_cdiff_ff", cdiff_ff);
    ccm_ff = real_arg("aa_ccm_ff", ccm_ff);
    step_ns = real_arg("aa_step_ns", step_ns);
    c1_ff = real_arg("s1_c1", c1_ff);
    c2_ff = real_arg("s1_c2", c2_ff);
    if (step_ns <= 0.0)
      $fatal(1, "model: aa_step_ns must be positive");
  end

  // integrate the half circuit up to now, the input held since its last change
  // Each side sees its own common-mode capacitor, twice the differential one and C1 to the virtual
  // ground; C2 adds to it in phase 1.
  task automatic advance(output real value);
    real dt, tau_ns;
    node_ff = 2.0 * cdiff_ff + ccm_ff + c1_ff + (sharing ? c2_ff : 0.0);
    tau_ns = (r_ohm + source_ohm) * node_ff * 1e-6;
    while (last < $realtime) begin
      dt = ($realtime - last < step_ns) ? $realtime - last : step_ns;
      if (tau_ns > 0.0)
        v = held + (v - held) * $exp(-dt / tau_ns);
      else
        v = held;
      last = last + dt;
    end
    value = v;
  endtask

  // share charge with section1's C2, reset in phase 2, as phase 1 starts
  task automatic connect_c2();
    node_ff = 2.0 * cdiff_ff + ccm_ff + c1_ff;
    if (r_ohm + source_ohm > 0.0)
      v = v * node_ff / (node_ff + c2_ff);
    sharing = 1'b1;
  endtask

  task automatic release_c2();
    sharing = 1'b0;
  endtask

  always @(vin) begin
    advance(vout);
    held = vin;
  end

endmodule
