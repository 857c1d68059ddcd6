* low-Q biquad
.subckt biquad_lq inp inn outp outn trimp trimn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss

Xcore inp inn o1_p o1_n vg1_p vg1_n outp outn vg2_p vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss lq_core

* first integrator, trimmed at its folding nodes
Xota1 vg1_n vg1_p o1_p o1_n cmfb1 trimp trimn vbn vbnc vbp vbpc vbt vdd vss ota
Xcmfb1 o1_p o1_n cmfb1 vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* second integrator, the filter output
Xota2 vg2_n vg2_p outp outn cmfb2 fold2_p fold2_n vbn vbnc vbp vbpc vbt vdd vss ota
Xcmfb2 outp outn cmfb2 vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* wire loads, the OTAs' and CMFBs' ports included
Cw_o1p o1_p vss 13f
Cw_o1n o1_n vss 13f
Cw_outp outp vss 15f
Cw_outn outn vss 15f
Cw_cmfb1 cmfb1 vss 3f
Cw_cmfb2 cmfb2 vss 3f
Cw_trimp trimp vss 5f
Cw_trimn trimn vss 5f
Cw_fold2p fold2_p vss 5f
Cw_fold2n fold2_n vss 5f
.ends biquad_lq
