* high-Q biquad
.subckt biquad_hq inp inn outp outn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss

Xcore inp inn o1_p o1_n vg1_p vg1_n outp outn vg2_p vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss hq_core

* first integrator
Xota1 vg1_n vg1_p o1_p o1_n cmfb1 fold1_p fold1_n vbn vbnc vbp vbpc vbt vdd vss ota
Xcmfb1 o1_p o1_n cmfb1 vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* second integrator
Xota2 vg2_n vg2_p outp outn cmfb2 fold2_p fold2_n vbn vbnc vbp vbpc vbt vdd vss ota
Xcmfb2 outp outn cmfb2 vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* wire loads
* The leaf cells hold devices only, so their port wiring is loaded here. Inner nets of hq_core (top plates
* and switch nodes) carry no estimate until the block is extracted, because the switches' junctions dominate there.
Cw_o1p o1_p vss 13f
Cw_o1n o1_n vss 13f
Cw_outp outp vss 13f
Cw_outn outn vss 13f
Cw_vg1p vg1_p vss 4f
Cw_vg1n vg1_n vss 4f
Cw_vg2p vg2_p vss 4f
Cw_vg2n vg2_n vss 4f
Cw_cmfb1 cmfb1 vss 3f
Cw_cmfb2 cmfb2 vss 3f
Cw_fold1p fold1_p vss 5f
Cw_fold1n fold1_n vss 5f
Cw_fold2p fold2_p vss 5f
Cw_fold2n fold2_n vss 5f
.ends biquad_hq
