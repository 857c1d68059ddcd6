* low-Q biquad capacitors and switches
.subckt lq_core inp inn o1_p o1_n vg1_p vg1_n outp outn vg2_p vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss

* K1 input, cross-coupled, sampled in phase 1 and given in phase 2
Xk1p_in k1_p inn p1 p1b vdd vss tg wn=2 wp=2
Xk1n_in k1_n inp p1 p1b vdd vss tg wn=2 wp=2
Xk1p_cm k1_p vcmo p2 p2b vdd vss tg wn=2 wp=2
Xk1n_cm k1_n vcmo p2 p2b vdd vss tg wn=2 wp=2

* K4 feedback from the output
Xk4p_out k4_p outp p1 p1b vdd vss tg wn=2 wp=2
Xk4n_out k4_n outn p1 p1b vdd vss tg wn=2 wp=2
Xk4p_cm k4_p vcmo p2 p2b vdd vss tg wn=2 wp=2
Xk4n_cm k4_n vcmo p2 p2b vdd vss tg wn=2 wp=2

* first integrator top plates
Xsum1p_cm sum1_p vcmi p1e vdd vss nswitch wn=2
Xsum1n_cm sum1_n vcmi p1e vdd vss nswitch wn=2
Xsum1p_vg sum1_p vg1_p p2e vdd vss nswitch wn=2
Xsum1n_vg sum1_n vg1_n p2e vdd vss nswitch wn=2

* K5 from the first integrator, delay-free in phase 1
Xk5p_in k5_p o1_p p1 p1b vdd vss tg wn=2 wp=2
Xk5n_in k5_n o1_n p1 p1b vdd vss tg wn=2 wp=2
Xk5p_cm k5_p vcmo p2 p2b vdd vss tg wn=2 wp=2
Xk5n_cm k5_n vcmo p2 p2b vdd vss tg wn=2 wp=2

* K6 damping from the own output
Xk6p_out k6_p outp p1 p1b vdd vss tg wn=2 wp=2
Xk6n_out k6_n outn p1 p1b vdd vss tg wn=2 wp=2
Xk6p_cm k6_p vcmo p2 p2b vdd vss tg wn=2 wp=2
Xk6n_cm k6_n vcmo p2 p2b vdd vss tg wn=2 wp=2

* second integrator top plates
Xsum2p_vg sum2_p vg2_p p1e vdd vss nswitch wn=2
Xsum2n_vg sum2_n vg2_n p1e vdd vss nswitch wn=2
Xsum2p_cm sum2_p vcmi p2e vdd vss nswitch wn=2
Xsum2n_cm sum2_n vcmi p2e vdd vss nswitch wn=2

* wire loads
Cw_vg1p vg1_p vss 4f
Cw_vg1n vg1_n vss 4f
Cw_vg2p vg2_p vss 4f
Cw_vg2n vg2_n vss 4f
Cw_sum1p sum1_p vss 3f
Cw_sum1n sum1_n vss 3f
Cw_sum2p sum2_p vss 3f
Cw_sum2n sum2_n vss 3f
Cw_k1p k1_p vss 2f
Cw_k1n k1_n vss 2f
Cw_k4p k4_p vss 2f
Cw_k4n k4_n vss 2f
Cw_k5p k5_p vss 2f
Cw_k5n k5_n vss 2f
Cw_k6p k6_p vss 2f
Cw_k6n k6_n vss 2f

* begin capacitors written by python3 -m filtertools.capacitors
* +0.10 dB of DC gain in section1 and 1.2% more Q in biquad_hq centre the passband against the anti-alias droop and the finite OTA gain
* k1 71.44 fF, 1.4289 units
XCk1_pr sum1_p k1_p sky130_fd_pr__cap_mim_m3_1 w=10.908 l=3.08
XCk1_nr sum1_n k1_n sky130_fd_pr__cap_mim_m3_1 w=10.908 l=3.08
* k4 50.00 fF, 1.0000 units
XCk4_p0 sum1_p k4_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCk4_n0 sum1_n k4_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* ca 325.41 fF, 6.5082 units
XCca_p0 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p1 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p2 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p3 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p4 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_pr vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=11.768 l=3.014
XCca_n0 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n1 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n2 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n3 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n4 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_nr vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=11.768 l=3.014
* k5 124.51 fF, 2.4901 units
XCk5_p0 sum2_p k5_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCk5_pr sum2_p k5_p sky130_fd_pr__cap_mim_m3_1 w=11.573 l=3.028
XCk5_n0 sum2_n k5_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCk5_nr sum2_n k5_n sky130_fd_pr__cap_mim_m3_1 w=11.573 l=3.028
* k6 66.48 fF, 1.3297 units
XCk6_pr sum2_p k6_p sky130_fd_pr__cap_mim_m3_1 w=9.809 l=3.188
XCk6_nr sum2_n k6_n sky130_fd_pr__cap_mim_m3_1 w=9.809 l=3.188
* k3 50.00 fF, 1.0000 units
XCk3_p0 vg2_p inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCk3_n0 vg2_n inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* cb 260.54 fF, 5.2107 units
XCcb_p0 vg2_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_p1 vg2_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_p2 vg2_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_p3 vg2_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_pr vg2_p outp sky130_fd_pr__cap_mim_m3_1 w=8.429 l=3.378
XCcb_n0 vg2_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_n1 vg2_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_n2 vg2_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_n3 vg2_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_nr vg2_n outn sky130_fd_pr__cap_mim_m3_1 w=8.429 l=3.378
* end capacitors
.ends lq_core
