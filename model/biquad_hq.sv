// High-Q biquad
`timescale 1ns / 1ps
module biquad_hq;
  import charge_pkg::*;

  localparam int PASSES = 12;

  // capacitors in fF, from the extracted block where the testbench gives them
  real k1 = 57.60;
  real k4 = 82.71;
  real k6 = 50.00;
  real ca = 250.19;
  real k5 = 56.08;
  real k3 = 50.00;
  real cb = 167.34;

  // first and second OTA
  real gain1 = 1000.0, gain2 = 1000.0;
  real settling1 = 0.0, settling2 = 0.0;
  real offset1 = 0.0, offset2 = 0.0;
  real cubic1 = 0.0, cubic2 = 0.0;

  // state at the end of the last phase
  real o1 = 0.0, vg1 = 0.0;
  real o2 = 0.0, vg2 = 0.0;
  real in_before = 0.0;
  real k1_charge = 0.0, k4_charge = 0.0;

  initial begin
    k1 = real_arg("hq_k1", k1);
    k4 = real_arg("hq_k4", k4);
    k6 = real_arg("hq_k6", k6);
    ca = real_arg("hq_ca", ca);
    k5 = real_arg("hq_k5", k5);
    k3 = real_arg("hq_k3", k3);
    cb = real_arg("hq_cb", cb);
    gain1 = real_arg("hq1_gain", gain1);
    gain2 = real_arg("hq2_gain", gain2);
    settling1 = real_arg("hq1_settling", settling1);
    settling2 = real_arg("hq2_settling", settling2);
    offset1 = real_arg("hq1_offset", offset1);
    offset2 = real_arg("hq2_offset", offset2);
    cubic1 = real_arg("hq1_cubic", cubic1);
    cubic2 = real_arg("hq2_cubic", cubic2);
  end

  // end of phase 1: K1 samples -in and K4 samples o2, K5 gives o1 to the second integrator
  // vg1: ca (vg1 - o1) + k6 (vg1 + o2) = charge1
  // vg2: cb (vg2 - o2) + k5 (vg2 - o1) + k3 (vg2 + in) = charge2
  // The two are coupled through K5 and K6 and are solved by repeated substitution, which
  // shrinks the error by K5 K6 / (CA CB), about 0.07, a pass.
  task automatic end_phase1(input real in, output real result);
    real charge1, charge2, far1, far2, target1, target2;
    charge1 = ca * (vg1 - o1) + k6 * (vg1 + o2);
    charge2 = cb * (vg2 - o2) + k3 * (vg2 + in_before);
    target1 = o1;
    target2 = o2;
    repeat (PASSES) begin
      far1 = -k6 * target2;
      target1 = amplifier(charge1, ca + k6, ca, far1, gain1, offset1, cubic1, target1);
      far2 = k5 * target1 - k3 * in;
      target2 = amplifier(charge2, cb + k5 + k3, cb, far2, gain2, offset2, cubic2, target2);
    end
    o1 = settle(o1, target1, settling1);
    o2 = settle(o2, target2, settling2);
    far1 = -k6 * o2;
    far2 = k5 * o1 - k3 * in;
    vg1 = virtual_ground(charge1, ca + k6, ca, far1, o1);
    vg2 = virtual_ground(charge2, cb + k5 + k3, cb, far2, o2);

    // sampled charges, right plates at ground
    k1_charge = k1 * in;
    k4_charge = -k4 * o2;
    in_before = in;
    result = o2;
  endtask

  // end of phase 2: K1 and K4 give their charge to vg1, K5 is reset
  // vg2: cb (vg2 - o2) + k3 (vg2 + in) = charge2
  // vg1: ca (vg1 - o1) + k6 (vg1 + o2) + k1 vg1 + k4 vg1 = charge1
  task automatic end_phase2(input real in, output real result);
    real charge1, charge2, far1, far2, target1, target2;
    charge1 = ca * (vg1 - o1) + k6 * (vg1 + o2) + k1_charge + k4_charge;
    charge2 = cb * (vg2 - o2) + k3 * (vg2 + in_before);
    target1 = o1;
    target2 = o2;
    repeat (PASSES) begin
      far2 = -k3 * in;
      target2 = amplifier(charge2, cb + k3, cb, far2, gain2, offset2, cubic2, target2);
      far1 = -k6 * target2;
      target1 = amplifier(charge1, ca + k6 + k1 + k4, ca, far1, gain1, offset1, cubic1, target1);
    end
    o1 = settle(o1, target1, settling1);
    o2 = settle(o2, target2, settling2);
    far1 = -k6 * o2;
    far2 = -k3 * in;
    vg1 = virtual_ground(charge1, ca + k6 + k1 + k4, ca, far1, o1);
    vg2 = virtual_ground(charge2, cb + k3, cb, far2, o2);
    in_before = in;
    result = o2;
  endtask

endmodule
