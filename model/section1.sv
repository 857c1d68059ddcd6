// First-order section
`timescale 1ns / 1ps
module section1;
  import charge_pkg::*;

  localparam int PASSES = 8;

  // capacitors in fF, as in the section netlist
  real c1 = 50.0;
  real c2 = 100.0;
  real c3 = 98.36;
  real ca = 530.53;

  // its OTA
  real gain = 1000.0;
  real settling = 0.0;
  real offset = 0.0;
  real cubic = 0.0;

  // state at the end of the last phase
  real out = 0.0;
  real vg = 0.0;
  real in_before = 0.0;

  initial begin
    c1 = real_arg("s1_c1", c1);
    c2 = real_arg("s1_c2", c2);
    c3 = real_arg("s1_c3", c3);
    ca = real_arg("s1_ca", ca);
    gain = real_arg("s1_gain", gain);
    settling = real_arg("s1_settling", settling);
    offset = real_arg("s1_offset", offset);
    cubic = real_arg("s1_cubic", cubic);
  end

  // end of phase 1: C2 and C3 come onto the virtual ground empty
  // ca (vg - out) + c1 (vg - in) + c2 (vg + in) + c3 (vg - out) = charge
  task automatic end_phase1(input real in, output real result);
    real charge, far, target;
    charge = ca * (vg - out) + c1 * (vg - in_before);
    far = c1 * in - c2 * in;
    target = out;
    repeat (PASSES)
      target = amplifier(charge, ca + c1 + c2 + c3, ca + c3, far, gain, offset, cubic, target);
    out = settle(out, target, settling);
    vg = virtual_ground(charge, ca + c1 + c2 + c3, ca + c3, far, out);
    in_before = in;
    result = out;
  endtask

  // end of phase 2: C2 and C3 leave with their charge, C1 follows the input
  // ca (vg - out) + c1 (vg - in) = charge
  task automatic end_phase2(input real in, output real result);
    real charge, far, target;
    charge = ca * (vg - out) + c1 * (vg - in_before);
    far = c1 * in;
    target = out;
    repeat (PASSES)
      target = amplifier(charge, ca + c1, ca, far, gain, offset, cubic, target);
    out = settle(out, target, settling);
    vg = virtual_ground(charge, ca + c1, ca, far, out);
    in_before = in;
    result = out;
  endtask

endmodule
