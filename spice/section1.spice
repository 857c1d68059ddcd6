* first-order section
.subckt section1 inp inn outp outn p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss

Xcore inp inn vg_p vg_n outp outn p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss s1_core

* integrator
Xota vg_n vg_p outp outn cmfb fold_p fold_n vbn vbnc vbp vbpc vbt vdd vss ota
Xcmfb outp outn cmfb vcmo vbcm p1 p1b p2 p2b vdd vss cmfb

* wire loads, the OTA's and CMFB's ports included
Cw_outp outp vss 13f
Cw_outn outn vss 13f
Cw_cmfb cmfb vss 3f
Cw_foldp fold_p vss 5f
Cw_foldn fold_n vss 5f
.ends section1
