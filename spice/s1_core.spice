* first-order section capacitors and switches
.subckt s1_core inp inn vg_p vg_n outp outn p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss

* C2 input, cross-coupled, delay-free in phase 1
Xc2p_in c2_p inn p1 p1b vdd vss tg wn=2 wp=2
Xc2n_in c2_n inp p1 p1b vdd vss tg wn=2 wp=2
Xc2p_cm c2_p vcmo p2 p2b vdd vss tg wn=2 wp=2
Xc2n_cm c2_n vcmo p2 p2b vdd vss tg wn=2 wp=2

* C3 damping from the own output
Xc3p_out c3_p outp p1 p1b vdd vss tg wn=2 wp=2
Xc3n_out c3_n outn p1 p1b vdd vss tg wn=2 wp=2
Xc3p_cm c3_p vcmo p2 p2b vdd vss tg wn=2 wp=2
Xc3n_cm c3_n vcmo p2 p2b vdd vss tg wn=2 wp=2

* shared top plates, opened first on the early phases
Xsump_vg sum_p vg_p p1e vdd vss nswitch wn=2
Xsumn_vg sum_n vg_n p1e vdd vss nswitch wn=2
Xsump_cm sum_p vcmi p2e vdd vss nswitch wn=2
Xsumn_cm sum_n vcmi p2e vdd vss nswitch wn=2

* wire loads
Cw_vgp vg_p vss 4f
Cw_vgn vg_n vss 4f
Cw_sump sum_p vss 3f
Cw_sumn sum_n vss 3f
Cw_c2p c2_p vss 2f
Cw_c2n c2_n vss 2f
Cw_c3p c3_p vss 2f
Cw_c3n c3_n vss 2f

* begin capacitors written by python3 -m filtertools.capacitors
* +0.10 dB of DC gain in section1 and 1.2% more Q in biquad_hq centre the passband against the anti-alias droop and the finite OTA gain
* c1 50.00 fF, 1.0000 units
XCc1_p0 vg_p inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCc1_n0 vg_n inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* c2 100.00 fF, 2.0000 units
XCc2_p0 sum_p c2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCc2_p1 sum_p c2_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCc2_n0 sum_n c2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCc2_n1 sum_n c2_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* c3 98.36 fF, 1.9672 units
XCc3_pr sum_p c3_p sky130_fd_pr__cap_mim_m3_1 w=16.583 l=2.789
XCc3_nr sum_n c3_n sky130_fd_pr__cap_mim_m3_1 w=16.583 l=2.789
* ca 530.53 fF, 10.6107 units
XCca_p0 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p1 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p2 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p3 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p4 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p5 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p6 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p7 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_p8 vg_p outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_pr vg_p outp sky130_fd_pr__cap_mim_m3_1 w=12.862 l=2.945
XCca_n0 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n1 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n2 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n3 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n4 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n5 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n6 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n7 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_n8 vg_n outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCca_nr vg_n outn sky130_fd_pr__cap_mim_m3_1 w=12.862 l=2.945
* end capacitors
.ends s1_core
