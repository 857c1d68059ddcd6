* high-Q biquad capacitors and switches
.subckt hq_core inp inn o1_p o1_n vg1_p vg1_n o2_p o2_n vg2_p vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss

* K1 input, cross-coupled, sampled in phase 1 and given in phase 2
Xk1p_in k1_p inn p1 p1b vdd vss tg wn=2 wp=2
Xk1n_in k1_n inp p1 p1b vdd vss tg wn=2 wp=2
Xk1p_cm k1_p vcmo p2 p2b vdd vss tg wn=2 wp=2
Xk1n_cm k1_n vcmo p2 p2b vdd vss tg wn=2 wp=2

* K4 feedback from the second integrator
Xk4p_out k4_p o2_p p1 p1b vdd vss tg wn=2 wp=2
Xk4n_out k4_n o2_n p1 p1b vdd vss tg wn=2 wp=2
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

* second integrator top plates
Xsum2p_vg sum2_p vg2_p p1e vdd vss nswitch wn=2
Xsum2n_vg sum2_n vg2_n p1e vdd vss nswitch wn=2
Xsum2p_cm sum2_p vcmi p2e vdd vss nswitch wn=2
Xsum2n_cm sum2_n vcmi p2e vdd vss nswitch wn=2


* begin capacitors written by python3 -m filtertools.capacitors
* +0.10 dB of DC gain in section1 and 1.2% more Q in biquad_hq centre the passband against the anti-alias droop and the finite OTA gain
* k1 57.60 fF, 1.1519 units
XCk1_pr sum1_p k1_p sky130_fd_pr__cap_mim_m3_1 w=7.701 l=3.518
XCk1_nr sum1_n k1_n sky130_fd_pr__cap_mim_m3_1 w=7.701 l=3.518
* k4 82.71 fF, 1.6543 units
XCk4_pr sum1_p k4_p sky130_fd_pr__cap_mim_m3_1 w=13.323 l=2.92
XCk4_nr sum1_n k4_n sky130_fd_pr__cap_mim_m3_1 w=13.323 l=2.92
* k6 50.00 fF, 1.0000 units
XCk6_p0 vg1_p o2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCk6_n0 vg1_n o2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* ca 250.19 fF, 5.0037 units
XCca_p0 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p1 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p2 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p3 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_pr vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 w=5.174 l=4.563
XCca_n0 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n1 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n2 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n3 vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_nr vg1_n o1_n sky130_fd_pr__cap_mim_m3_1 w=5.174 l=4.563
* k5 56.08 fF, 1.1216 units
XCk5_pr sum2_p k5_p sky130_fd_pr__cap_mim_m3_1 w=7.304 l=3.612
XCk5_nr sum2_n k5_n sky130_fd_pr__cap_mim_m3_1 w=7.304 l=3.612
* k3 50.00 fF, 1.0000 units
XCk3_p0 vg2_p inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCk3_n0 vg2_n inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* cb 167.34 fF, 3.3467 units
XCcb_p0 vg2_p o2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_p1 vg2_p o2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_pr vg2_p o2_p sky130_fd_pr__cap_mim_m3_1 w=10.0 l=3.167
XCcb_n0 vg2_n o2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_n1 vg2_n o2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCcb_nr vg2_n o2_n sky130_fd_pr__cap_mim_m3_1 w=10.0 l=3.167
* end capacitors
.ends hq_core
