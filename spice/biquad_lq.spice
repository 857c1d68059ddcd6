* low-Q biquad
.subckt biquad_lq inp inn outp outn trimp trimn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss

Xcore inp inn o1_p o1_n vg1_p vg1_n outp outn vg2_p vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss lq_core

* first integrator, trimmed at its folding nodes
Xota1 vg1_n vg1_p o1_p o1_n cmfb1 trimp trimn vbn vbnc vbp vbpc vbt vdd vss ota
Xcmfb1 o1_p o1_n cmfb1 vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* second integrator, the filter output
Xota2 vg2_n vg2_p outp outn cmfb2 fold2_p fold2_n vbn vbnc vbp vbpc vbt vdd vss ota
Xcmfb2 outp outn cmfb2 vcmo vbcm p1 p1b p2 p2b vdd vss cmfb
.ends biquad_lq
