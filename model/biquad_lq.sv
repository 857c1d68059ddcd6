// Low-Q biquad
`timescale 1ns / 1ps
module biquad_lq;
  import charge_pkg::*;

  localparam int PASSES = 8;

  // capacitors in fF, as in the section netlist
  real k1 = 71.44;
  real k4 = 50.00;
  real ca = 325.41;
  real k5 = 124.51;
  real k6 = 66.48;
  real k3 = 50.00;
  real cb = 260.54;

  // first and second OTA, the output
  real gain1 = 1000.0, gain2 = 1000.0;
  real settling1 = 0.0, settling2 = 0.0;
  real offset1 = 0.0, offset2 = 0.0;
  real cubic1 = 0.0, cubic2 = 0.0;

  // output shift of one trim step, in V
  real trim_step = 2.0e-3;

  // state at the end of the last phase
  real o1 = 0.0, vg1 = 0.0;
  real o2 = 0.0, vg2 = 0.0;
  real in_before = 0.0;
  real k1_charge = 0.0, k4_charge = 0.0;

  initial begin
    k1 = real_arg("lq_k1", k1);
    k4 = real_arg("lq_k4", k4);
    ca = real_arg("lq_ca", ca);
    k5 = real_arg("lq_k5", k5);
    k6 = real_arg("lq_k6", k6);
    k3 = real_arg("lq_k3", k3);
    cb = real_arg("lq_cb", cb);
    gain1 = real_arg("lq1_gain", gain1);
    gain2 = real_arg("lq2_gain", gain2);
    settling1 = real_arg("lq1_settling", settling1);
    settling2 = real_arg("lq2_settling", settling2);
    offset1 = real_arg("lq1_offset", offset1);
    offset2 = real_arg("lq2_offset", offset2);
    cubic1 = real_arg("lq1_cubic", cubic1);
    cubic2 = real_arg("lq2_cubic", cubic2);
    trim_step = real_arg("trim_step_mv", trim_step * 1e3) * 1e-3;
  end

  // offset of the first OTA with the trim code added
  // The trim DAC's current into that OTA's folding nodes acts as an input offset. The step is
  // given at the output, so it is referred back through -(K1 + K4) / K4, the DC gain from
  // that offset to the output; a negative code lowers the output.
  function automatic real trimmed_offset(input int code);
    return offset1 - code * trim_step * k4 / (k1 + k4);
  endfunction

  // end of phase 1: K1 samples -in and K4 samples o2, K5 and K6 give o1 and o2 to vg2
  // vg1: ca (vg1 - o1) = charge1
  // vg2: cb (vg2 - o2) + k5 (vg2 - o1) + k6 (vg2 - o2) + k3 (vg2 + in) = charge2
  task automatic end_phase1(input real in, input int code, output real result);
    real charge1, charge2, far2, target1, target2;
    charge1 = ca * (vg1 - o1);
    charge2 = cb * (vg2 - o2) + k3 * (vg2 + in_before);
    target1 = o1;
    target2 = o2;
    repeat (PASSES) begin
      target1 = amplifier(charge1, ca, ca, 0.0, gain1, trimmed_offset(code), cubic1, target1);
      far2 = k5 * target1 - k3 * in;
      target2 = amplifier(charge2, cb + k5 + k6 + k3, cb + k6, far2, gain2, offset2, cubic2, target2);
    end
    o1 = settle(o1, target1, settling1);
    o2 = settle(o2, target2, settling2);
    far2 = k5 * o1 - k3 * in;
    vg1 = virtual_ground(charge1, ca, ca, 0.0, o1);
    vg2 = virtual_ground(charge2, cb + k5 + k6 + k3, cb + k6, far2, o2);

    // sampled charges, right plates at ground
    k1_charge = k1 * in;
    k4_charge = -k4 * o2;
    in_before = in;
    result = o2;
  endtask

  // end of phase 2: K1 and K4 give their charge to vg1, K5 and K6 are reset
  // vg1: ca (vg1 - o1) + k1 vg1 + k4 vg1 = charge1
  // vg2: cb (vg2 - o2) + k3 (vg2 + in) = charge2
  task automatic end_phase2(input real in, input int code, output real result);
    real charge1, charge2, far2, target1, target2;
    charge1 = ca * (vg1 - o1) + k1_charge + k4_charge;
    charge2 = cb * (vg2 - o2) + k3 * (vg2 + in_before);
    target1 = o1;
    target2 = o2;
    repeat (PASSES) begin
      target1 = amplifier(charge1, ca + k1 + k4, ca, 0.0, gain1, trimmed_offset(code), cubic1, target1);
      far2 = -k3 * in;
      target2 = amplifier(charge2, cb + k3, cb, far2, gain2, offset2, cubic2, target2);
    end
    o1 = settle(o1, target1, settling1);
    o2 = settle(o2, target2, settling2);
    far2 = -k3 * in;
    vg1 = virtual_ground(charge1, ca + k1 + k4, ca, 0.0, o1);
    vg2 = virtual_ground(charge2, cb + k3, cb, far2, o2);
    in_before = in;
    result = o2;
  endtask

endmodule
